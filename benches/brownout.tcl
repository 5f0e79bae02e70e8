#!/usr/bin/env tclsh
# two dips of vdd at code 32: to 1.0 V, then to the lowest level at which the regulator still
# holds vreg, each 1 us down, 10 us held and 1 us back, with 12 us after each return; a clock that
# is not valid within those 12 us fails the run, which is stricter than the 20 us of the rows, and
# the clock was valid 4.5 us to 6.5 us after the return at every corner
source [file join [file dirname [info script]] clocklib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
cd $folder

# second dip floor
# the regulator alone held vreg within 1 % of its final value on a 1 ms ramp down to 2.51 V at
# tt, 27 C, 2.60 V at slow, -40 C and 2.47 V at fast, 125 C; the floor sits 40 mV above, and the
# run prints how far vreg fell, so that a floor below the regulator's reach shows
set floors {tt 2.55 slow 2.65 fast 2.51}
if {![dict exists $floors $env(SIGNOFF_CORNER)]} {
    error "no second dip floor for corner $env(SIGNOFF_CORNER)"
}
set level $env(SIGNOFF_VDD)
# the first dip starts 11 us in, when the ring has run ten periods at slow since its release
set dips [list [list 1.0 11e-6] [list [dict get $floors $env(SIGNOFF_CORNER)] 35e-6]]
set fall 1e-6
set hold 10e-6
set window 12e-6
set end [expr {[lindex $dips end 1] + 2 * $fall + $hold + $window}]

# supply wave
set points [list 0 0 1e-6 $level]
foreach dip $dips {
    lassign $dip floor start
    lappend points $start $level [expr {$start + $fall}] $floor \
        [expr {$start + $fall + $hold}] $floor [expr {$start + 2 * $fall + $hold}] $level
}
set wave "pwl([join [lmap point $points {format %.6g $point}] { }])"

set lines [clock::deck_head $root "brown-out at code 32"]
lset lines [lsearch -glob $lines "vsupply *"] "vsupply supply 0 $wave"
for {set bit 0} {$bit < 6} {incr bit} {
    set value [expr {$bit == 5 ? $env(SIGNOFF_VDD_CORE) : 0}]
    lappend lines "vbit$bit bit$bit 0 $value" "rtrim$bit bit$bit trim$bit 1k"
}
lappend lines "xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock" \
    "xload clk 0 cap_cmim w=11.5u l=11.5u" ".control" "save clk vdd xdut.por xdut.vreg" \
    "tran 2n [format %.6g $end]" "set wr_singlescale" "set wr_vecnames" \
    "wrdata brownout.txt v(clk) v(vdd) v(xdut.por) v(xdut.vreg)" "rusage time" ".endc" ".end"
set text [clock::run_deck $folder brownout $lines]
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*(error\M|fatal)|timestep too small} $line]} {
        error "ngspice in brownout: [string trim $line]; see [file join $folder brownout.log]"
    }
}
puts "analysis_s = [clock::analysis_seconds $text]"

set table [clock::read_table [file join $folder brownout.txt]]
set times [dict get $table time]
if {[lindex $times end] < 0.9999 * $end} {
    error "the run stopped at [lindex $times end] s"
}
set figures [clock::dip_figures $table $env(SIGNOFF_VDD_CORE) [lmap dip $dips {lindex $dip 1}] $fall $hold $window]
set index 0
foreach dip $dips found [dict get $figures dips] {
    incr index
    puts [format "dip%d_floor_v = %.3f" $index [lindex $dip 0]]
    puts "dip${index}_por_asserted = [dict get $found asserted]"
    if {[dict get $found asserted]} {
        puts [format "dip%d_por_assert_us = %.4f" $index [expr {1e6 * [dict get $found assert_after]}]]
    }
    puts [format "dip%d_rail_drop_pct = %.4f" $index [dict get $found rail_drop_pct]]
    puts "dip${index}_runts = [dict get $found runts]"
    puts [format "dip%d_valid_us = %.4f" $index [expr {1e6 * [dict get $found valid]}]]
}
puts [format "clk_high_in_por_ns = %.3f" [expr {1e9 * [dict get $figures high]}]]
