package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root tools layout_rules.py]
set folder [file join $root build tests layout_rule_cases]
file delete -force $folder
file mkdir $folder
exec klayout -b -r [file join $here cases layout_rule_cases.py] -rd out=$folder

set names {lu_b metal1_wide metal1_10um metal2to5_wide metal2to5_10um topmetal2_wide}

proc figures {gds args} {
    set output [exec klayout -b -r $::script -rd gds=$gds {*}$args 2>@1]
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+)_violations = (\d+)$} $line -> name count]} {
            dict set found $name $count
        }
    }
    return $found
}

proc counts {gds} {
    set found [figures $gds]
    set result {}
    foreach name [concat $::names wide_spacing] {
        if {![dict exists $found $name]} {
            error "no $name figure for $gds"
        }
        lappend result [dict get $found $name]
    }
    return $result
}

test legal-layout {ties at 15 um and lines just inside each rule break nothing} -body {
    counts [file join $folder legal.gds]
} -result {0 0 0 0 0 0 0}

test lu_b-far-tie {an n+ area 25 um from its only contacted tie is one violation} -body {
    counts [file join $folder lu_b.gds]
} -result {1 0 0 0 0 0 0}

test metal1-wide {0.5 um metal1 lines 0.2 um apart over 2 um} -body {
    counts [file join $folder metal1_wide.gds]
} -result {0 1 0 0 0 0 1}

test metal1-10um {12 um metal1 lines 0.5 um apart over 12 um} -body {
    counts [file join $folder metal1_10um.gds]
} -result {0 0 1 0 0 0 1}

test metal2to5-wide {0.5 um metal4 lines 0.22 um apart over 2 um} -body {
    counts [file join $folder metal2to5_wide.gds]
} -result {0 0 0 1 0 0 1}

test metal2to5-10um {12 um metal3 lines 0.5 um apart over 12 um} -body {
    counts [file join $folder metal2to5_10um.gds]
} -result {0 0 0 0 1 0 1}

test topmetal2-wide {6 um topmetal2 lines 4 um apart over 60 um} -body {
    counts [file join $folder topmetal2_wide.gds]
} -result {0 0 0 0 0 1 1}

test missing-gds {a missing layout must fail} -body {
    figures [file join $folder none.gds]
} -returnCodes error -match glob -result {*no layout file*}

test garbled-gds {a file that is no layout must fail} -body {
    set garbled [file join $folder garbled.gds]
    set channel [open $garbled w]
    puts $channel "HEADER 600\nthis is not a stream file"
    close $channel
    figures $garbled
} -returnCodes error -match glob -result {*cannot read*}

test missing-cell {a cell name that the layout lacks must fail} -body {
    figures [file join $folder legal.gds] -rd cell=nokit_cell
} -returnCodes error -match glob -result {*has no cell*}

test missing-metal {a layout without metal3 below its top metal must fail and name the layer} -body {
    figures [file join $folder no_metal3.gds]
} -returnCodes error -match glob -result {*has no metal3 (30/0) below its top metal topmetal2*}

test missing-activ {a layout without activ must fail and name the layer} -body {
    figures [file join $folder no_activ.gds]
} -returnCodes error -match glob -result {*has no activ (1/0)*}

test stack-ends-lower {a block whose stack ends at topmetal1 needs no topmetal2} -body {
    counts [file join $folder top_metal1.gds]
} -result {0 0 0 0 0 0 0}

cleanupTests
