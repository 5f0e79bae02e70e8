#!/usr/bin/env tclsh
# trim sweep of all 64 codes in four runs of 16, each from its own power-up, two at a time
source [file join [file dirname [info script]] clocklib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)

set timing [clock::sweep_timing]
dict with timing {}
# two runs at once on four cores or more, one at a time below that, because signoff runs two
# benches at once on two cores and a machine with more runs than cores spends about a fifth
# more cpu on each; signoff sets OMP_NUM_THREADS=1, which nproc would report in place of the cores
set jobs [expr {[exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc] >= 4 ? 2 : 1}]
if {[info exists env(SWEEP_JOBS)]} {
    set jobs $env(SWEEP_JOBS)
}

proc write_deck {part first count} {
    global root folder timing
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        lappend codes [expr {$first + $index}]
    }
    set channel [open [file join $folder part$part.sp] w]
    puts $channel [join [clock::stepped_deck $root "trim sweep part $part" $codes $timing part$part.txt] "\n"]
    close $channel
    dict with timing {}
    expr {$start + $count * $slot}
}

# at most jobs at once
proc run_parts {names jobs} {
    global folder running failures
    set running 0
    set failures {}
    set waiting $names
    while {[llength $waiting] || $running} {
        while {$running < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting name]
            set log [open [file join $folder $name.log] w]
            set pipe [open "|ngspice -b $name.sp 2>@1" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list part_output $pipe $log $name]
            incr running
        }
        vwait running
    }
    if {[llength $failures]} {
        error "ngspice failed in [join $failures {, }]"
    }
}

proc part_output {pipe log name} {
    global running failures
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message] && [lindex $::errorCode 0] ne "NONE"} {
            lappend failures "$name ($message)"
        }
        close $log
        incr running -1
    }
}

# the ring still drifts by about 0.02 % at fast a few periods after its release, so every
# run but the first starts one code early and drops that code's slot
cd $folder
set names {}
set ends {}
set skips {}
for {set part 0} {$part < $parts} {incr part} {
    set skip [expr {$part > 0}]
    lappend ends [write_deck $part [expr {$part * $codes_per_part - $skip}] [expr {$codes_per_part + $skip}]]
    lappend names part$part
    lappend skips $skip
}
run_parts $names $jobs

set frequencies {}
foreach name $names end $ends skip $skips {
    set channel [open $name.log]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal)|timestep too small} $line]} {
            error "ngspice in $name: [string trim $line]; see $name.log"
        }
    }
    set table [clock::read_table $name.txt]
    set times [dict get $table time]
    if {[lindex $times end] < $end * 0.9999} {
        error "$name: the run stopped at [lindex $times end] s; see $name.log"
    }
    if {[catch {clock::sweep_part $table $skip $codes_per_part} part_frequencies]} {
        error "$name: $part_frequencies"
    }
    lappend frequencies {*}$part_frequencies
}

dict for {name value} [clock::sweep_figures $frequencies] {
    puts [format "%s = %.4f" $name $value]
}
puts [format "freq_code0_mhz = %.5f" [lindex $frequencies 0]]
puts [format "freq_code32_mhz = %.5f" [lindex $frequencies 32]]
puts [format "freq_code63_mhz = %.5f" [lindex $frequencies 63]]
