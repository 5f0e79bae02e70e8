#!/usr/bin/env tclsh
# post script of the clock benches: periods 5 to 7 after the ring's release, and any later window given
source [file join [file dirname [info script]] clocklib.tcl]

set table [clock::read_table [file join $env(SIGNOFF_DIR) clock.txt]]
set times [dict get $table time]
set core_half [expr {$env(SIGNOFF_VDD_CORE) / 2.0}]

set release [lindex [clock::crossings $times [dict get $table v_xdut.por] 1.2 fall] 0]
if {$release eq ""} {
    error "por never fell, so the ring was never released"
}

# periods from the ring's own smooth edges, duty from clk; vcs is still slewing through the
# first periods, which run up to 0.7 % long at slow, while periods 5 to 7 are within 0.02 %
set ring [clock::difference [dict get $table v_xdut.outp] [dict get $table v_xdut.outn]]
set ring_rises [clock::crossings $times $ring 0.0 rise]
set ring_falls [clock::crossings $times $ring 0.0 fall]
set frequency [lindex [clock::frequency_duty $ring_rises $ring_falls $release 5 7] 0]
set rises [clock::crossings $times [dict get $table v_clk] $core_half rise]
set falls [clock::crossings $times [dict get $table v_clk] $core_half fall]
set duty [lindex [clock::frequency_duty $rises $falls $release 5 7] 1]

# current and rail over the same periods
set window [clock::after $ring_rises $release]
set from [lindex $window 4]
set to [lindex $window 7]
set current [clock::average $times [dict get $table i_vsupply] $from $to]
set vreg [dict get $table v_xdut.vreg]
set ripple [clock::peak_to_peak $times $vreg $from $to]
set share [clock::ripple_share $ripple [clock::average $times $vreg $from $to] \
    [clock::average $times [dict get $table v_xdut.xregulator.ref_top] $from $to] \
    [clock::average $times [dict get $table v_xdut.xregulator.fb_good] $from $to]]

puts [format "freq_mhz = %.6f" $frequency]
puts [format "duty_pct = %.4f" $duty]
puts [format "idd_ua = %.4f" [expr {-1e6 * $current}]]
puts [format "vreg_ripple_mv = %.3f" [expr {1e3 * $ripple}]]
puts [format "vreg_ripple_share = %.4f" $share]

foreach {first last} $argv {
    set later [lindex [clock::frequency_duty $ring_rises $ring_falls $release $first $last] 0]
    puts [format "freq_%d_%d_mhz = %.6f" $first $last $later]
    puts [format "drift_%d_%d_pct = %.4f" $first $last [expr {100.0 * ($later / $frequency - 1)}]]
}
