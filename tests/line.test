package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches line.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# clk with 2 ns edges at the given toggle times, starting low, on a 1 ns grid
proc toggles {edges end} {
    set values {}
    set index 0
    set level 0.0
    for {set step 0} {$step <= int($end / 1e-9)} {incr step} {
        set time [expr {$step * 1e-9}]
        while {$index < [llength $edges] && [lindex $edges $index] + 2e-9 <= $time} {
            set level [expr {1.2 - $level}]
            incr index
        }
        set value $level
        if {$index < [llength $edges] && $time > [lindex $edges $index]} {
            set share [expr {($time - [lindex $edges $index]) / 2e-9}]
            set value [expr {$level + (1.2 - 2 * $level) * $share}]
        }
        lappend values $value
    }
    return $values
}

# a 2 MHz, 50 % clock from 1 us on, with changes after the supply step at 6 us
proc scene {args} {
    array set option [dict merge {end 10e-6 high 250e-9 stop {} long {} runt {} dip 0.0 bump 0.0 por_again {} release 1e-6 step 6e-6} $args]
    set edges {}
    for {set time 1.1e-6} {$time < $option(end) - 10e-9} {set time [expr {$time + ([llength $edges] % 2 ? $option(high) : 500e-9 - $option(high))}]} {
        if {$option(stop) ne "" && $time > $option(stop)} {
            break
        }
        if {$option(long) ne "" && abs($time - $option(long)) < 1e-9} {
            set time [expr {$time + 250e-9}]
        }
        lappend edges $time
        if {$option(runt) ne "" && abs($time - $option(runt)) < 1e-9} {
            lappend edges [expr {$time + 50e-9}] [expr {$time + 100e-9}]
        }
    }
    set times {}
    set vdd {}
    set vreg {}
    set por {}
    for {set step 0} {$step <= int($option(end) / 1e-9)} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        lappend vdd [expr {$time < $option(step) ? 3.6 : max(3.0, 3.6 - 0.6 * ($time - $option(step)) / 1e-6)}]
        set rail 2.4
        if {$time > 6.5e-6 && $time < 6.6e-6} {
            set rail [expr {$rail - $option(dip)}]
        }
        if {$time > 8.5e-6 && $time < 8.6e-6} {
            set rail [expr {$rail + $option(bump)}]
        }
        lappend vreg $rail
        set high [expr {$time < $option(release)}]
        if {$option(por_again) ne "" && $time > $option(por_again) && $time < $option(por_again) + 1e-6} {
            set high 1
        }
        lappend por [expr {$high ? 2.4 : 0.0}]
    }
    return [line::figures $times [toggles $edges $option(end)] $vdd $vreg $por 0.6]
}

test steady-clock {an undisturbed 2 MHz, 50 % clock} -body {
    set figures [scene]
    list [near [dict get $figures freq_mhz] 2.0 1e-6] [near [dict get $figures period_excess_pct] 0.0 0.1] \
        [near [dict get $figures high_min_pct] 50.0 0.1] [near [dict get $figures low_min_pct] 50.0 0.1] \
        [dict get $figures por_asserts]
} -result {1 1 1 1 0}

test unequal-duty {a 40 % clock gives 40 % high and 60 % low, not the reverse} -body {
    set figures [scene high 200e-9]
    list [near [dict get $figures high_min_pct] 40.0 0.1] [near [dict get $figures low_min_pct] 60.0 0.1]
} -result {1 1}

test stretched-period {a low time twice as long gives a 50 % longer period, and none shorter} -body {
    set figures [scene long 7.1e-6]
    list [near [dict get $figures period_excess_pct] 50.0 0.2] [near [dict get $figures low_min_pct] 50.0 0.1] \
        [near [dict get $figures period_shortfall_pct] 0.0 0.2]
} -result {1 1 1}

test shortened-period {a 50 ns high pulse splits a period into 100 ns and 400 ns} -body {
    set figures [scene runt 7.1e-6]
    list [near [dict get $figures period_shortfall_pct] 80.0 0.2] [near [dict get $figures period_excess_pct] 0.0 0.2]
} -result {1 1}

test runt-pulse {a 50 ns high pulse inside a high phase is 10 % of the period} -body {
    set figures [scene runt 7.1e-6]
    list [near [dict get $figures high_min_pct] 10.0 0.1] [near [dict get $figures low_min_pct] 10.0 0.1]
} -result {1 1}

test stopped-clock {a clock that stops counts its open gap} -body {
    set figures [scene stop 7.0e-6]
    # last rising edge at 6.6 us, run ends at 10 us
    near [dict get $figures period_excess_pct] [expr {100.0 * (3.4e-6 / 0.5e-6 - 1)}] 0.5
} -result 1

test por-again {por asserted again after the release is counted} -body {
    dict get [scene por_again 7e-6] por_asserts
} -result 1

test vreg-worst-either-way {the larger of a dip and a rise, in both orders} -body {
    set first [dict get [scene dip 0.12 bump 0.06] vreg_excursion_pct]
    set second [dict get [scene dip 0.06 bump 0.12] vreg_excursion_pct]
    list [near $first 5.0 0.05] [near $second 5.0 0.05]
} -result {1 1}

test no-release {por that never falls must fail} -body {
    scene release 20e-6
} -returnCodes error -match glob -result {*never released*}

test no-step {a supply that never steps must fail} -body {
    scene step 20e-6
} -returnCodes error -match glob -result {*never stepped*}

test late-release {too few settled periods before the step must fail} -body {
    scene release 5.5e-6
} -returnCodes error -match glob -result {*settled rising edges*}

test garbled-table {a garbled line file must fail} -body {
    clock::read_table [file join $here cases garbled_line.txt]
} -returnCodes error -match glob -result {*is not a number}

test missing-table {a missing line file must fail} -body {
    clock::read_table [file join $here cases no_such_line.txt]
} -returnCodes error -match glob -result {no waveform file*}

cleanupTests
