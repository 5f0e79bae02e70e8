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
    set por_fall [clock::last_fall $times [dict get $table v_por] [expr {$final / 2.0}]]
    # a por that was never high gave the ring no reset
    set por_reset [expr {$por_fall ne ""}]
    if {!$por_reset} {
        set por_fall $reference
    }
    puts [format "vreg_final_v = %.4f" $final]
    puts [format "settle_us = %.4f" [expr {1e6 * $settle}]]
    puts [format "por_us = %.4f" [expr {1e6 * max(0.0, $por_fall - $reference)}]]
    puts "por_reset = $por_reset"
}
