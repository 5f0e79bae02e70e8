#!/usr/bin/env tclsh
# post script of the loop benches: phase margin from the broken loop's gain
source [file join [file dirname [info script]] clocklib.tcl]

set table [clock::read_table [file join $env(SIGNOFF_DIR) loop.txt]]
lassign [clock::phase_margin [dict get $table frequency] [dict get $table loop_db] [dict get $table loop_deg]] margin crossing
puts [format "pm_deg = %.3f" $margin]
puts [format "ugf_mhz = %.5f" [expr {$crossing / 1e6}]]
puts [format "dc_gain_db = %.3f" [lindex [dict get $table loop_db] 0]]
