#!/usr/bin/env tclsh
# post script of the clock benches: periods 3 to 5 after the ring's release, and any later window given
source [file join [file dirname [info script]] clocklib.tcl]

set table [clock::read_table [file join $env(SIGNOFF_DIR) clock.txt]]
set times [dict get $table time]
set core_half [expr {$env(SIGNOFF_VDD_CORE) / 2.0}]

set release [lindex [clock::crossings $times [dict get $table v_xdut.por] 1.2 fall] 0]
if {$release eq ""} {
    error "por never fell, so the ring was never released"
}
set rises [clock::crossings $times [dict get $table v_clk] $core_half rise]
set falls [clock::crossings $times [dict get $table v_clk] $core_half fall]
lassign [clock::frequency_duty $rises $falls $release 3 5] frequency duty

set window [clock::after $rises $release]
set current [clock::average $times [dict get $table i_vsupply] [lindex $window 2] [lindex $window 5]]

puts [format "freq_mhz = %.6f" $frequency]
puts [format "duty_pct = %.4f" $duty]
puts [format "idd_ua = %.4f" [expr {-1e6 * $current}]]

foreach {first last} $argv {
    lassign [clock::frequency_duty $rises $falls $release $first $last] later
    puts [format "freq_%d_%d_mhz = %.6f" $first $last $later]
    puts [format "drift_%d_%d_pct = %.4f" $first $last [expr {100.0 * ($later / $frequency - 1)}]]
}
