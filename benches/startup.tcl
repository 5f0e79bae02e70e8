#!/usr/bin/env tclsh
# post script of the start-up bench: counted from vdd reaching 3.0 V
source [file join [file dirname [info script]] clocklib.tcl]

set table [clock::read_table [file join $env(SIGNOFF_DIR) startup.txt]]
set times [dict get $table time]
set reference_level [expr {min(3.0, 0.999 * $env(SIGNOFF_VDD))}]
set reference [lindex [clock::crossings $times [dict get $table v_vdd] $reference_level rise] 0]
if {$reference eq ""} {
    error "vdd never reached $reference_level V"
}
set core_half [expr {$env(SIGNOFF_VDD_CORE) / 2.0}]
set clk [dict get $table v_clk]
set rises [clock::crossings $times $clk $core_half rise]
set falls [clock::crossings $times $clk $core_half fall]
set valid [clock::valid_time $rises $reference 0.04 4]

# a runt is shorter than 40 % of the settled period, the shortest high or low time that
# the line rows allow, since a healthy high or low time is itself close to half a period
set pulses [clock::pulses $rises $falls [expr {$reference + $valid}]]
set runts [clock::runt_count $pulses [expr {0.4 * [clock::settled_period $rises]}]]

# clk high while por is asserted, once vreg is within 10 % of its final level
set vreg [dict get $table v_xdut.vreg]
set risen [lindex [clock::crossings $times $vreg [expr {0.9 * [lindex $vreg end]}] rise] 0]
if {$risen eq ""} {
    error "vreg never rose to 90 % of its final level"
}
set high [clock::time_high_while $times $clk $core_half [dict get $table v_xdut.por] $vreg $risen]

puts [format "valid_us = %.4f" [expr {1e6 * $valid}]]
puts "clk_runts = $runts"
puts [format "clk_high_in_reset_ns = %.3f" [expr {1e9 * $high}]]
