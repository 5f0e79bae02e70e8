#!/usr/bin/env tclsh
# frequency change from 3.0 to 3.6 V at codes 0 and 63, in one stepped run: code 0 at 3.0, 3.3
# and 3.6 V, then code 63 at 3.6, 3.3 and 3.0 V, each level reached by a 1 us ramp
source [file join [file dirname [info script]] clocklib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set codes {0 0 0 63 63 63}
set levels {3.0 3.3 3.6 3.6 3.3 3.0}
# each slot settles 3.7 us from the start of its change, 2.7 us after a supply ramp ends as in
# the trim sweep, and 3.7 us after the jump from code 0 to 63; the window of 1.8 us holds two
# rising edges of code 0 at slow (1.29 MHz)
set timing [dict create start 6.5e-6 slot 5.5e-6 settle 3.7e-6]

cd $folder
set frequencies [clock::stepped_run $root $folder supply $codes $timing {} $levels]

set changes {}
foreach code {0 63} {
    set found [dict create]
    foreach slot_code $codes level $levels frequency $frequencies {
        if {$slot_code == $code} {
            dict set found $level $frequency
        }
    }
    foreach level {3.0 3.3 3.6} {
        puts [format "freq_code%d_%sv_mhz = %.5f" $code [string map {. p} $level] [dict get $found $level]]
    }
    set change [clock::change_pct [dict values $found] [dict get $found 3.3]]
    lappend changes $change
    puts [format "change_code%d_pct = %.4f" $code $change]
}
puts [format "change_pct = %.4f" [tcl::mathfunc::max {*}$changes]]
