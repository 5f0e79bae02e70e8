#!/usr/bin/env tclsh
# the sources may be given, to run the test on another description of trim_search
source [file join [file dirname [info script]] logiclib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build reset]}]
file mkdir $folder

set design [expr {$argc > 0 ? $argv : [list [file join $root rtl trim_search.sv]]}]
set binary [file join $folder tb_reset]
logic::compile $binary trim_search_reset_tb [linsert $design 0 [file join $root benches reset_tb.sv]] {}
set output [logic::simulate $binary {}]
puts $output

if {![regexp -line {^result samples=(\d+) unknown=(\d+)$} $output -> samples unknown] || $samples == 0} {
    error "the reset test gave no count"
}
puts "unknown_outputs = $unknown"
