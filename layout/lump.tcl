#!/usr/bin/env tclsh
# bias_core's extracted netlist for the full-circuit benches, written to build/layout/bias_core_extracted.spice

# Magic gives about 4,400 coupling capacitors, most under 1 fF, and they made the clock bench 9 times slower.
# Each one under the floor is moved to vss at both of its nets, so every net keeps its own total.
set floor 1e-15

set root [file dirname [file dirname [file normalize [info script]]]]
set source [file join $root build extracted bias_core.spice]
set target [file join $root build layout bias_core_extracted.spice]
if {[llength $argv] == 2} {
    lassign $argv source target
}

set handle [open $source]
set lines [split [read $handle] "\n"]
close $handle
if {[lsearch -regexp $lines {^\.subckt bias_core }] < 0} {
    error "$source holds no bias_core subcircuit"
}

set kept {}
set grounded [dict create]
set couplings 0
foreach line $lines {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second farads]} {
        if {[string match ".ends*" $line]} {
            set count 0
            dict for {net total} $grounded {
                lappend kept [format "Cg%d %s vss %.6g" $count $net $total]
                incr count
            }
        }
        lappend kept $line
        continue
    }
    if {![string is double -strict $farads]} {
        error "unreadable capacitor: $line"
    }
    incr couplings
    if {$first eq "vss" || $second eq "vss" || $farads >= $floor} {
        lappend kept $line
        continue
    }
    foreach net [list $first $second] {
        set total [expr {[dict exists $grounded $net] ? [dict get $grounded $net] : 0.0}]
        dict set grounded $net [expr {$total + $farads}]
    }
}
if {$couplings == 0} {
    error "$source holds no capacitors"
}

file mkdir [file dirname $target]
set handle [open $target w]
puts -nonewline $handle [join $kept "\n"]
close $handle
puts "bias_core: $couplings capacitors, [dict size $grounded] nets take the small ones to vss, $target"
