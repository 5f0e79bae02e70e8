#!/usr/bin/env tclsh
# trim sweep of all 64 codes in two stepped runs of 32, each from its own power-up, one after the other
source [file join [file dirname [info script]] clocklib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)

set timing [clock::sweep_timing]
dict with timing {}

# the ring still drifts by about 0.02 % at fast a few periods after its release, so every
# run but the first starts one code early and drops that code's slot; each run is repeated
# once with gear's 2 ns steps if it stops (clock::stepped_run)
cd $folder
set frequencies {}
for {set part 0} {$part < $parts} {incr part} {
    set skip [expr {$part > 0}]
    set codes {}
    for {set code [expr {$part * $codes_per_part - $skip}]} {$code < ($part + 1) * $codes_per_part} {incr code} {
        lappend codes $code
    }
    set values [clock::stepped_run $root $folder part$part $codes $timing]
    lappend frequencies {*}[lrange $values $skip end]
}

dict for {name value} [clock::sweep_figures $frequencies] {
    puts [format "%s = %.4f" $name $value]
}
puts [format "freq_code0_mhz = %.5f" [lindex $frequencies 0]]
puts [format "freq_code32_mhz = %.5f" [lindex $frequencies 32]]
puts [format "freq_code63_mhz = %.5f" [lindex $frequencies 63]]
