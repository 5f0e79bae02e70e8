#!/usr/bin/env tclsh
# post script of the line bench: clk and vreg through the supply steps, against the settled clock before them
source [file join [file dirname [file normalize [info script]]] clocklib.tcl]

namespace eval line {}

proc line::interval_extremes {starts ends} {
    set shortest Inf
    set longest -Inf
    foreach start $starts {
        set end [lindex [clock::after $ends $start] 0]
        if {$end eq ""} {
            continue
        }
        set length [expr {$end - $start}]
        set shortest [expr {min($shortest, $length)}]
        set longest [expr {max($longest, $length)}]
    }
    return [list $shortest $longest]
}

# first time after start that the signal leaves its value at start by more than the tolerance
proc line::departure {times values start tolerance} {
    set level ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$level eq ""} {
            set level $value
        } elseif {abs($value - $level) > $tolerance} {
            return $time
        }
    }
    return ""
}

proc line::figures {times clk vdd vreg por level} {
    set por_level [expr {[lindex $vreg end] / 2.0}]
    set release [lindex [clock::crossings $times $por $por_level fall] 0]
    if {$release eq ""} {
        error "por never fell, so the ring was never released"
    }

    # settled window from the third rising edge after the release to the first step
    set step [line::departure $times $vdd $release 0.05]
    if {$step eq ""} {
        error "vdd never stepped after the release"
    }
    set rises [clock::after [clock::crossings $times $clk $level rise] $release]
    set falls [clock::after [clock::crossings $times $clk $level fall] $release]
    set settled_rises {}
    foreach edge [lrange $rises 2 end] {
        if {$edge < $step} {
            lappend settled_rises $edge
        }
    }
    if {[llength $settled_rises] < 3} {
        error "[llength $settled_rises] settled rising edges before the step at [format %.4g $step] s, fewer than 3"
    }
    set first [lindex $settled_rises 0]
    set settled [expr {([lindex $settled_rises end] - $first) / ([llength $settled_rises] - 1)}]

    # every period from the settled window on, and the open gap at the end of the run
    set rises [clock::after $rises [expr {$first - 1e-12}]]
    set falls [clock::after $falls $first]
    set end [lindex $times end]
    set longest [expr {max($end - [lindex $rises end], $end - [lindex $falls end])}]
    set shortest Inf
    foreach edges [list $rises $falls] {
        foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
            set longest [expr {max($longest, $later - $earlier)}]
            set shortest [expr {min($shortest, $later - $earlier)}]
        }
    }
    lassign [line::interval_extremes $rises $falls] high_min
    lassign [line::interval_extremes $falls $rises] low_min
    if {$high_min == Inf || $low_min == Inf} {
        error "no complete high and low time after the settled window"
    }

    # vreg against its settled mean
    set mean [clock::average $times $vreg $first [lindex $settled_rises end]]
    set excursion 0.0
    foreach time $times value $vreg {
        if {$time >= $step} {
            set excursion [expr {max($excursion, abs($value - $mean))}]
        }
    }

    return [dict create \
        freq_mhz [expr {1e-6 / $settled}] \
        period_excess_pct [expr {100.0 * ($longest / $settled - 1)}] \
        period_shortfall_pct [expr {100.0 * (1 - $shortest / $settled)}] \
        high_min_pct [expr {100.0 * $high_min / $settled}] \
        low_min_pct [expr {100.0 * $low_min / $settled}] \
        vreg_excursion_pct [expr {100.0 * $excursion / $mean}] \
        por_asserts [llength [clock::after [clock::crossings $times $por $por_level rise] $release]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set table [clock::read_table [file join $env(SIGNOFF_DIR) line.txt]]
    set figures [line::figures [dict get $table time] [dict get $table v_clk] [dict get $table v_vdd] \
        [dict get $table v_xdut.vreg] [dict get $table v_xdut.por] [expr {$env(SIGNOFF_VDD_CORE) / 2.0}]]
    foreach name {freq_mhz period_excess_pct period_shortfall_pct high_min_pct low_min_pct vreg_excursion_pct} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
    puts "por_asserts = [dict get $figures por_asserts]"
}
