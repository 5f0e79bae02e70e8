#!/usr/bin/env tclsh
# post script of the regulator start-up: each ramp counted from vdd reaching 3.0 V
source [file join [file dirname [info script]] clocklib.tcl]

# a rail outside this window never came up
# vref is two nmos gate-source drops and a ptat drop, so the rail follows the nmos threshold from
# 2.186 V (ff, wcs passives, 125 C) to 2.650 V (ss, bcs passives, 125 C); the window adds 3 % to both,
# and the blocks on vreg need headroom that follows the same threshold
set rail_low 2.12
set rail_high 2.75

foreach ramp {1us 1ms} {
    set table [clock::read_table [file join $env(SIGNOFF_DIR) reg_start_$ramp.txt]]
    set times [dict get $table time]
    set reference_level [expr {min(3.0, 0.999 * $env(SIGNOFF_VDD))}]
    set reference [lindex [clock::crossings $times [dict get $table v_vdd] $reference_level rise] 0]
    if {$reference eq ""} {
        error "$ramp ramp: vdd never reached $reference_level V"
    }
    set rail [dict get $table v_vreg]
    set final [lindex $rail end]
    if {$final < $rail_low || $final > $rail_high} {
        set settle [expr {[lindex $times end] - $reference}]
    } else {
        set settle [clock::settle_time $times $rail $reference $final 0.01]
    }
    puts [format "vreg_final_v = %.4f" $final]
    puts [format "settle_us = %.4f" [expr {1e6 * $settle}]]
    set por [dict get $table v_por]
    set por_fall [clock::last_fall $times $por [expr {$final / 2.0}]]

    # a por that never rose gave the ring no reset, and one that never fell never let it run;
    # either reads as 0, which row reg_por fails, and leaves out the figures of the release
    set cycled [expr {$por_fall ne "" && [lindex $por end] < $final / 2.0}]
    puts "por_reset = $cycled"
    if {!$cycled} {
        continue
    }
    puts [format "por_us = %.4f" [expr {1e6 * max(0.0, $por_fall - $reference)}]]

    # on the slow ramp, the supply at which por releases against the one from which the
    # regulator holds vreg within 1 % of its final value
    if {$ramp eq "1ms"} {
        set supply [dict get $table v_vdd]
        set held [lindex [clock::crossings $times $rail [expr {0.99 * $final}] rise] 0]
        if {$held eq ""} {
            error "$ramp ramp: vreg never came within 1 % of its final value"
        }
        set release_vdd [clock::value_at $times $supply $por_fall]
        set held_vdd [clock::value_at $times $supply $held]
        puts [format "por_release_vdd_v = %.4f" $release_vdd]
        puts [format "rail_held_vdd_v = %.4f" $held_vdd]
        puts [format "por_headroom_v = %.4f" [expr {$release_vdd - $held_vdd}]]
    }
}
