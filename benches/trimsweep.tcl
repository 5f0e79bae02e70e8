#!/usr/bin/env tclsh
# trim sweep of all 64 codes in one stepped run from power-up
source [file join [file dirname [info script]] clocklib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)

set timing [clock::sweep_timing]
dict with timing {}

# a run that stops keeps its finished slots and runs the rest again (clock::stepped_run)
cd $folder
set codes {}
for {set code 0} {$code < 64} {incr code} {
    lappend codes $code
}
set frequencies [clock::stepped_run $root $folder sweep $codes $timing]

# every code's frequency for the datasheet's plot
set channel [open [file join $folder sweep_codes.txt] w]
puts $channel "code frequency_mhz"
foreach code $codes frequency $frequencies {
    puts $channel [format "%d %.10g" $code $frequency]
}
close $channel

dict for {name value} [clock::sweep_figures $frequencies] {
    puts [format "%s = %.4f" $name $value]
}
puts [format "freq_code0_mhz = %.5f" [lindex $frequencies 0]]
puts [format "freq_code32_mhz = %.5f" [lindex $frequencies 32]]
puts [format "freq_code63_mhz = %.5f" [lindex $frequencies 63]]
