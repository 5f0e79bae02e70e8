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
set rises [clock::crossings $times [dict get $table v_clk] [expr {$env(SIGNOFF_VDD_CORE) / 2.0}] rise]
puts [format "valid_us = %.4f" [expr {1e6 * [clock::valid_time $rises $reference 0.04 4]}]]
