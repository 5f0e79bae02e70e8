package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set benches [file join $here .. benches]
source [file join $benches clocklib.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# trapezoid clock sampled every nanosecond
proc trapezoid {period high_time edge count level} {
    set times {}
    set values {}
    for {set step 0} {$step <= int($count * $period / 1e-9)} {incr step} {
        set time [expr {$step * 1e-9}]
        set phase [expr {fmod($time, $period)}]
        if {$phase < $edge} {
            set value [expr {$level * $phase / $edge}]
        } elseif {$phase < $high_time} {
            set value $level
        } elseif {$phase < $high_time + $edge} {
            set value [expr {$level * (1 - ($phase - $high_time) / $edge)}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test crossings-rise-fall {edges of a known 2 MHz, 40 % clock} -body {
    lassign [trapezoid 500e-9 200e-9 10e-9 6 1.2] times values
    set rises [clock::crossings $times $values 0.6 rise]
    set falls [clock::crossings $times $values 0.6 fall]
    list [near [lindex $rises 1] 505e-9 1e-12] [near [lindex $falls 0] 205e-9 1e-12] [llength $rises]
} -result {1 1 6}

test frequency-duty-known {2 MHz at 40 % duty, not 1 or 4 MHz, not 60 %} -body {
    lassign [trapezoid 500e-9 200e-9 10e-9 8 1.2] times values
    set rises [clock::crossings $times $values 0.6 rise]
    set falls [clock::crossings $times $values 0.6 fall]
    lassign [clock::frequency_duty $rises $falls 0.0 3 5] frequency duty
    list [near $frequency 2.0 1e-6] [near $duty 40.0 1e-6]
} -result {1 1}

test frequency-duty-too-short {too few edges after the release must fail} -body {
    lassign [trapezoid 500e-9 200e-9 10e-9 4 1.2] times values
    clock::frequency_duty [clock::crossings $times $values 0.6 rise] [clock::crossings $times $values 0.6 fall] 0.0 3 5
} -returnCodes error -match glob -result {only * rising edges*}

test crossings-bad-edge {an unknown edge name must fail} -body {
    clock::crossings {0 1 2} {0 1 0} 0.5 up
} -returnCodes error -match glob -result {edge is rise or fall*}

test average-known {mean of a ramp over a window} -body {
    near [clock::average {0 1 2 3} {0 1 2 3} 1.0 3.0] 2.0 1e-12
} -result 1

test average-empty {a window that ends before it starts must fail} -body {
    clock::average {0 1 2} {1 1 1} 2.0 1.0
} -returnCodes error -match glob -result {empty window*}

test valid-time-known {end of the first four good periods, counted from the reference} -body {
    set rises {1e-6 1.3e-6 1.5e-6 2.0e-6 2.5e-6 3.0e-6 3.5e-6 4.0e-6 4.5e-6 5.0e-6 5.5e-6}
    near [clock::valid_time $rises 0.5e-6 0.04 4] 3.0e-6 1e-12
} -result 1

test valid-time-clamped {a clock valid before the reference gives zero, not a negative time} -body {
    set rises {1e-6 1.5e-6 2.0e-6 2.5e-6 3.0e-6 3.5e-6 4.0e-6 4.5e-6}
    clock::valid_time $rises 10e-6 0.04 4
} -result 0.0

test valid-time-never {a clock that never settles must fail} -body {
    clock::valid_time {1e-6 1.1e-6 1.5e-6 1.55e-6 2.2e-6 2.3e-6 3.1e-6 3.2e-6} 0 0.04 4
} -returnCodes error -match glob -result {*never gave*}

proc geometric {step} {
    set frequencies {}
    for {set code 0} {$code < 64} {incr code} {
        lappend frequencies [expr {2.0 * pow(1 + $step, $code - 32)}]
    }
    return $frequencies
}

test window-frequency-known {2 MHz at 40 % duty in a window, not 1 or 4 MHz} -body {
    lassign [trapezoid 500e-9 200e-9 10e-9 8 1.2] times values
    set rises [clock::crossings $times $values 0.6 rise]
    set falls [clock::crossings $times $values 0.6 fall]
    near [clock::window_frequency $rises $falls 1.0e-6 3.0e-6] 2.0 1e-6
} -result 1

test window-frequency-pooled {rising and falling periods are pooled over their spans, not averaged as frequencies} -body {
    # two rising periods over 1.0 us and one falling period over 0.4 us: 3 / 1.4 us
    list [near [clock::window_frequency {0 0.5e-6 1.0e-6} {0.2e-6 0.6e-6} 0 2e-6] [expr {3 / 1.4}] 1e-9] \
         [near [clock::window_frequency {0.2e-6 0.6e-6} {0 0.5e-6 1.0e-6} 0 2e-6] [expr {3 / 1.4}] 1e-9]
} -result {1 1}

test window-frequency-one-edge {a window with a single rising edge must fail} -body {
    clock::window_frequency {0.1e-6 0.9e-6} {0.3e-6 0.7e-6 1.1e-6} 0.5e-6 1.2e-6
} -returnCodes error -match glob -result {1 rising edges in the window*}

test window-frequency-empty {a window that ends before it starts must fail} -body {
    clock::window_frequency {0 1e-6} {0.5e-6 1.5e-6} 2e-6 1e-6
} -returnCodes error -match glob -result {empty window*}

test sweep-figures-geometric {0.8 % steps give -22.5 % and +28.0 % around code 32} -body {
    set figures [clock::sweep_figures [geometric 0.008]]
    list [near [dict get $figures down_pct] [expr {100 * (1 - pow(1.008, -32))}] 1e-9] \
         [near [dict get $figures up_pct] [expr {100 * (pow(1.008, 31) - 1)}] 1e-9] \
         [near [dict get $figures step_min_pct] 0.8 1e-9] [near [dict get $figures step_max_pct] 0.8 1e-9]
} -result {1 1 1 1}

test sweep-figures-worst-both-orders {a low and a high step found wherever they stand} -body {
    set first [geometric 0.008]
    lset first 10 [expr {[lindex $first 10] * 1.012}]
    set second [geometric 0.008]
    lset second 50 [expr {[lindex $second 50] * 1.012}]
    set a [clock::sweep_figures $first]
    set b [clock::sweep_figures $second]
    list [expr {[dict get $a step_min_pct] < 0}] [expr {[dict get $a step_max_pct] > 1.9}] \
         [expr {[dict get $b step_min_pct] < 0}] [expr {[dict get $b step_max_pct] > 1.9}]
} -result {1 1 1 1}

test sweep-figures-short {a sweep without all 64 codes must fail} -body {
    clock::sweep_figures [lrange [geometric 0.008] 0 62]
} -returnCodes error -match glob -result {*not 64}

test search-rule-half-step {the code just above 2.00 MHz is kept when it is within half a step} -body {
    set curve [dict create]
    for {set code 0} {$code < 64} {incr code} {
        dict set curve $code [expr {2.001 * pow(1.0085, $code - 40)}]
    }
    list [clock::search_rule $curve 2.008] [clock::search_rule $curve 2.0]
} -result {40 39}

test search-rule-missing {a curve without the codes that the search visits must fail} -body {
    clock::search_rule {0 1.5 1 1.6} 2.0
} -returnCodes error -match glob -result {*no frequency at code 32}

test search-path-known {the trial codes on the way to a code} -body {
    list [clock::search_path 58] [clock::search_path 0] [clock::search_path 63] [clock::search_path 32]
} -result {{32 48 56 60 58 59} {32 16 8 4 2 1} {32 48 56 60 62 63} {32 48 40 36 34 33}}

test search-path-rule {the rule visits exactly the path to the code it lands on} -body {
    set missed {}
    for {set landed 0} {$landed < 64} {incr landed} {
        set curve [dict create]
        foreach code [clock::search_path $landed] {
            dict set curve $code [expr {$code <= $landed ? 1.9 : 2.1}]
        }
        if {[clock::search_rule $curve 2.008] != $landed} {
            lappend missed $landed
        }
    }
    set missed
} -result {}

test search-path-bad {a code outside 0 to 63 or no integer must fail} -body {
    list [catch {clock::search_path 64} first] $first [catch {clock::search_path 3.5} second] $second
} -result {1 {code '64' is not one of 0 to 63} 1 {code '3.5' is not one of 0 to 63}}

# frequencies of a 0.8 % geometric trim at the codes that a search to a code visits
proc visited {landed} {
    set curve [dict create]
    foreach code [clock::search_path $landed] {
        dict set curve $code [expr {2.0 * pow(1.008, $code - 40)}]
    }
    return $curve
}

test best-code-known {the best code and the step, from the codes that a right and a wrong search visit} -body {
    lassign [clock::best_code [visited 40] 2.008] right right_step
    lassign [clock::best_code [visited 36] 2.008] wrong wrong_step
    lassign [clock::best_code [visited 47] 2.008] high high_step
    list $right [near $right_step 0.8 1e-9] $wrong [near $wrong_step 0.8 1e-9] $high [near $high_step 0.8 1e-9]
} -result {40 1 40 1 40 1}

test best-code-order {the bracketing codes are found whatever order the curve is in} -body {
    set forward [dict create 30 1.95 38 2.0 39 2.01 50 2.2]
    set backward [dict create 50 2.2 39 2.01 38 2.0 30 1.95]
    list [lindex [clock::best_code $forward 2.008] 0] [lindex [clock::best_code $backward 2.008] 0]
} -result {38 38}

test best-code-outside {beyond the codes run the step of the two nearest is used, up to code 0 or 63} -body {
    list [lindex [clock::best_code {40 2.1 41 2.2} 2.008] 0] [lindex [clock::best_code {41 2.2 40 2.1} 2.008] 0] \
         [lindex [clock::best_code {60 1.9 61 1.91} 2.008] 0] [lindex [clock::best_code {2 2.3 1 2.25} 2.008] 0]
} -result {39 39 63 0}

test best-code-bad {a curve that falls, has one code or holds no number must fail} -body {
    list [catch {clock::best_code {30 2.0 31 1.99} 2.008} falls] $falls \
         [catch {clock::best_code {30 2.0} 2.008} single] $single \
         [catch {clock::best_code {30 2.0 31 2,01} 2.008} garbled] $garbled
} -result {1 {the frequency does not rise from code 30 to code 31} 1 {the curve has 1 codes, two or more are needed} 1 {frequency '2,01' at code 31 is not a positive number}}

# six trim pins holding codes from given times, with 5 ns edges, sampled every 10 ns
proc pins {steps end level} {
    set times {}
    set bits [lrepeat 6 {}]
    for {set index 0} {$index <= int($end / 10e-9)} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        set code 0
        set previous 0
        set share 1.0
        foreach {start value} $steps {
            if {$time >= $start} {
                set previous $code
                set code $value
                set share [expr {min(1.0, ($time - $start) / 5e-9)}]
            }
        }
        for {set bit 0} {$bit < 6} {incr bit} {
            set old [expr {($previous >> $bit) & 1}]
            set new [expr {($code >> $bit) & 1}]
            lset bits $bit end+1 [expr {$level * ($old + ($new - $old) * $share)}]
        }
    }
    return [list $times $bits]
}

test trim-dwells-known {the codes held between the changes, with bits that move together merged} -body {
    lassign [pins {0 32 2e-6 48 4e-6 40 6e-6 44 8e-6 42 10e-6 43 12e-6 42} 13e-6 1.08] times bits
    set found {}
    foreach dwell [clock::trim_dwells $times $bits 1.08 1e-6 12e-6] {
        lassign $dwell code begin end
        lappend found $code [expr {round($begin * 1e7)}] [expr {round($end * 1e7)}]
    }
    list $found [clock::code_at $times $bits 1.08 13e-6]
} -result {{32 10 20 48 20 40 40 40 60 44 60 80 42 80 100 43 100 120} 42}

test trim-dwells-between {a pin between its levels must fail} -body {
    lassign [pins {0 32} 2e-6 1.08] times bits
    lset bits 3 100 0.5
    clock::code_at $times $bits 1.08 1e-6
} -returnCodes error -match glob -result {trim3 is at 0.5 V at*between its levels}

test trim-dwells-pins {five pins must fail} -body {
    lassign [pins {0 32} 2e-6 1.08] times bits
    clock::trim_dwells $times [lrange $bits 0 4] 1.08 0 2e-6
} -returnCodes error -result {5 trim pins, not 6}

test estimate-code-geometric {the estimate lands within one code of the rule on either side of code 32} -body {
    set found {}
    foreach base {1.5 1.7 1.9} {
        set curve [dict create]
        for {set code 0} {$code < 64} {incr code} {
            dict set curve $code [expr {$base * pow(1.0083, min($code, 32)) * pow(1.0075, max($code - 32, 0))}]
        }
        set rule [clock::search_rule $curve 2.008]
        set estimate [clock::estimate_code [dict get $curve 32] 2.008 0.844 0.736]
        lappend found [expr {abs($estimate - $rule) <= 1}]
    }
    set found
} -result {1 1 1}

test estimate-code-no-step {a step that is not positive must fail} -body {
    clock::estimate_code 2.0 2.008 0.844 -0.736
} -returnCodes error -match glob -result {*must be positive}

test estimate-code-garbled {a frequency that is no number must fail} -body {
    clock::estimate_code 2,0 2.008 0.844 0.736
} -returnCodes error -match glob -result {*is not a positive number}

test worst-error-both-orders {the larger error is found in either order} -body {
    list [near [clock::worst_error_pct {1.9 2.06} 2.0] 5.0 1e-9] [near [clock::worst_error_pct {2.06 1.9} 2.0] 5.0 1e-9] \
         [near [clock::worst_error_pct {2.1 1.96} 2.0] 5.0 1e-9] [near [clock::worst_error_pct {1.96 2.1} 2.0] 5.0 1e-9]
} -result {1 1 1 1}

foreach {name pattern} {garbled_clock {*is not a number} headless_clock {*no header line*} short_row_clock {*has 3 fields*}} {
    test read-table-$name "a $name file must fail" -body {
        clock::read_table [file join $here cases $name.txt]
    } -returnCodes error -match glob -result $pattern
}

test read-table-missing {a missing waveform file must fail} -body {
    clock::read_table [file join $here cases no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file*}

test clock-post-known-signal {the clock bench's post script on ngspice's own output of a known clock} -setup {
    set folder [makeDirectory known_clock]
    file copy -force [file join $here cases known_clock.sp] $folder
} -body {
    set previous [pwd]
    cd $folder
    catch {exec ngspice -b known_clock.sp > run.log 2>@1}
    cd $previous
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_VDD_CORE=1.2 tclsh [file join $benches clock.tcl]]
    regexp {freq_mhz = (\S+)} $output -> frequency
    regexp {duty_pct = (\S+)} $output -> duty
    regexp {idd_ua = (\S+)} $output -> current
    regexp {vreg_ripple_mv = (\S+)} $output -> ripple
    regexp {vreg_ripple_share = (\S+)} $output -> share
    list [near $frequency 2.0 0.002] [near $duty 40.0 0.3] [near $current 100.0 0.5] \
        [near $ripple 76.0 0.1] [near $share [expr {0.076 / (2.4 * (1 - 1.0 / 1.03))}] 0.002]
} -cleanup {
    removeDirectory known_clock
} -result {1 1 1 1 1}

# loop gain of two real poles, with its exact phase margin
proc two_pole {gain_db pole1 pole2} {
    set gain [expr {pow(10, $gain_db / 20.0)}]
    set frequencies {}
    set gains {}
    set phases {}
    for {set step 0} {$step <= 160} {incr step} {
        set frequency [expr {pow(10, 1 + $step / 20.0)}]
        set magnitude [expr {$gain / sqrt((1 + pow($frequency / $pole1, 2)) * (1 + pow($frequency / $pole2, 2)))}]
        lappend frequencies $frequency
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases [expr {-180 / acos(-1) * (atan($frequency / $pole1) + atan($frequency / $pole2))}]
    }
    return [list $frequencies $gains $phases]
}

test phase-margin-two-pole {60 dB with poles at 1 kHz and 2 MHz: about 63.4 degrees at about 1 MHz} -body {
    lassign [two_pole 60 1e3 2e6] frequencies gains phases
    lassign [clock::phase_margin $frequencies $gains $phases] margin crossing
    # exact crossing: w^2 (1 + w^2/p2^2) = (1000 p1)^2 with w in Hz units
    set exact [expr {sqrt((-1 + sqrt(1 + 4 * pow(1e6 / 2e6, 2))) / 2) * 2e6}]
    set expected [expr {180 - 180 / acos(-1) * (atan($exact / 1e3) + atan($exact / 2e6))}]
    list [near $margin $expected 0.5] [near [expr {$crossing / $exact}] 1.0 0.02]
} -result {1 1}

test phase-margin-wrong-sign {a loop broken with the wrong sign must fail, not give a margin} -body {
    lassign [two_pole 60 1e3 2e6] frequencies gains phases
    set shifted {}
    foreach phase $phases {
        lappend shifted [expr {$phase + 180}]
    }
    clock::phase_margin $frequencies $gains $shifted
} -returnCodes error -match glob -result {*not negative feedback*}

test phase-margin-no-crossing {a loop gain that never reaches 0 dB must fail} -body {
    lassign [two_pole 60 1e3 1e12] frequencies gains phases
    clock::phase_margin [lrange $frequencies 0 40] [lrange $gains 0 40] [lrange $phases 0 40]
} -returnCodes error -match glob -result {*never falls through 0 dB}

test phase-margin-low-gain {a loop gain below 0 dB at low frequency must fail} -body {
    clock::phase_margin {10 100 1000} {-3 -6 -20} {0 -10 -80}
} -returnCodes error -match glob -result {*below 0 dB}

test settle-time-known {last excursion outside 1 % of the rail, counted from the reference} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    set values {0 1.5 2.5 2.43 2.401 2.4}
    near [clock::settle_time $times $values 0.5e-6 2.4 0.01] 2.5e-6 1e-12
} -result 1

test settle-time-clamped {a rail settled before the reference gives zero} -body {
    clock::settle_time {0 1e-6 2e-6} {2.4 2.4 2.4} 1.5e-6 2.4 0.01
} -result 0.0

test last-fall-known {por's last moment above its threshold} -body {
    clock::last_fall {0 1e-6 2e-6 3e-6 4e-6} {0 2.3 2.4 0.1 0.0} 1.2
} -result 2e-6

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test reg-start-post-dead-rail {a rail that never comes up reads as the whole run, not as settled} -setup {
    set folder [makeDirectory reg_start_case]
    foreach ramp {1us 1ms} {
        write_file [file join $folder reg_start_$ramp.txt] "time v(vdd) v(vreg) v(por)\n0 0 0 0\n1e-6 3.3 0.01 2.0\n20e-6 3.3 0.01 2.0\n25e-6 3.3 0.01 2.0\n"
    }
} -body {
    # por never falls either, so por_reset reads 0 and the release's figures are left out
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=3.3 tclsh [file join $benches reg_start.tcl]]
    regexp {settle_us = (\S+)} $output -> settle
    list [expr {$settle > 20}] [regexp {por_reset = 0} $output] [regexp {por_release_vdd_v} $output]
} -cleanup {
    removeDirectory reg_start_case
} -result {1 1 0}

test reg-start-post-known {a rail that settles 2 us after vdd reaches 3.0 V} -setup {
    set folder [makeDirectory reg_start_case]
    foreach ramp {1us 1ms} {
        write_file [file join $folder reg_start_$ramp.txt] "time v(vdd) v(vreg) v(por)\n0 0 0 2.4\n1e-6 3.3 1.0 2.4\n2e-6 3.3 2.0 2.4\n3e-6 3.3 2.39 2.4\n4e-6 3.3 2.4 2.4\n6e-6 3.3 2.4 0\n25e-6 3.3 2.4 0\n"
    }
} -body {
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=3.3 tclsh [file join $benches reg_start.tcl]]
    regexp {settle_us = (\S+)} $output -> settle
    regexp {por_us = (\S+)} $output -> por
    # vdd crosses 3.0 V at 10/11 us; the rail is last outside 1 % at 2 us
    list [near $settle [expr {2.0 - 10.0 / 11}] 1e-3] [near $por [expr {4.0 - 10.0 / 11}] 1e-3]
} -cleanup {
    removeDirectory reg_start_case
} -result {1 1}

test reg-start-post-release-level {por's release and the rail's 1 % point on the 1 ms ramp} -setup {
    set folder [makeDirectory reg_start_case]
    write_file [file join $folder reg_start_1us.txt] "time v(vdd) v(vreg) v(por)\n0 0 0 2.4\n1e-6 3.3 2.4 2.4\n6e-6 3.3 2.4 0\n25e-6 3.3 2.4 0\n"
    write_file [file join $folder reg_start_1ms.txt] "time v(vdd) v(vreg) v(por)\n0 0 0 0\n0.5e-3 1.65 1.6 1.6\n0.8e-3 2.64 2.4 2.4\n0.85e-3 2.805 2.4 2.4\n0.9e-3 2.97 2.4 0\n1e-3 3.3 2.4 0\n1.02e-3 3.3 2.4 0\n"
} -body {
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=3.3 tclsh [file join $benches reg_start.tcl]]
    regexp {por_release_vdd_v = (\S+)} $output -> release
    regexp {rail_held_vdd_v = (\S+)} $output -> held
    regexp {por_headroom_v = (\S+)} $output -> headroom
    # vreg passes 2.376 V at 0.791 ms, where vdd is 2.61 V; por is last high at 0.85 ms
    list [near $release 2.805 1e-3] [near $held [expr {3.3 * (0.5 + 0.3 * 0.776 / 0.8)}] 1e-3] [near $headroom 0.195 2e-3]
} -cleanup {
    removeDirectory reg_start_case
} -result {1 1 1}

test reg-start-post-no-por {a por that never rose reads as por_reset 0, with no release figures} -setup {
    set folder [makeDirectory reg_start_case]
    foreach ramp {1us 1ms} {
        write_file [file join $folder reg_start_$ramp.txt] "time v(vdd) v(vreg) v(por)\n0 0 0 0\n1e-6 3.3 2.4 0\n25e-6 3.3 2.4 0\n"
    }
} -body {
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=3.3 tclsh [file join $benches reg_start.tcl]]
    list [regexp -all {por_reset = 0} $output] [regexp {por_us|por_release_vdd_v} $output]
} -cleanup {
    removeDirectory reg_start_case
} -result {2 0}

test value-at-known {linear between samples, exact on them} -body {
    list [near [clock::value_at {0 1 3} {0 2 6} 2.0] 4.0 1e-12] [clock::value_at {0 1 3} {0 2 6} 1]
} -result {1 2}

test value-at-outside {a time outside the span fails} -body {
    clock::value_at {0 1 3} {0 2 6} 3.5
} -returnCodes error -match glob -result {*outside*}


test analysis-seconds-reset {times add up across resets, and the last of each circuit counts} -body {
    set text "Circuit: x\nTotal analysis time (seconds) = 5.0\nTotal analysis time (seconds) = 12.5\nReset re-loads circuit x\nTotal analysis time (seconds) = 3.25\n"
    clock::analysis_seconds $text
} -result 15.75

test analysis-seconds-order {a smaller second time without a reset is refused, a larger one is kept} -body {
    list [catch {clock::analysis_seconds "Total analysis time (seconds) = 9.0\nTotal analysis time (seconds) = 2.0\n"}] \
        [clock::analysis_seconds "Total analysis time (seconds) = 2.0\nTotal analysis time (seconds) = 9.0\n"]
} -result {1 9.0}

test analysis-seconds-missing {a log without a time fails} -body {
    clock::analysis_seconds "Circuit: x\nNo. of Data Rows : 10\n"
} -returnCodes error -match glob -result {no analysis time*}

test analysis-seconds-garbled {a garbled time line fails} -body {
    clock::analysis_seconds "Total analysis time (seconds) = 1.2.3x\n"
} -returnCodes error -match glob -result {unreadable time line*}

test change-pct-both-orders {2.00 and 2.01 MHz about 2.00 MHz give 0.5 %, in any order} -body {
    list [near [clock::change_pct {2.00 2.005 2.01} 2.00] 0.5 1e-9] [near [clock::change_pct {2.01 2.005 2.00} 2.00] 0.5 1e-9]
} -result {1 1}

test change-pct-garbled {a frequency that is no number must fail} -body {
    clock::change_pct {2.00 x2.01} 2.00
} -returnCodes error -match glob -result {*no frequency*}


test peak-to-peak-window {only the samples inside the window count} -body {
    near [clock::peak_to_peak {0 1 2 3 4 5} {5 1 2 3.5 2 -4} 1.0 4.0] 2.5 1e-12
} -result 1

test peak-to-peak-empty {a window with fewer than two samples must fail} -body {
    clock::peak_to_peak {0 1 2 3} {1 2 3 4} 1.2 1.8
} -returnCodes error -match glob -result {0 samples in the window*}

test ripple-share-known {76 mV against a rail 3 % above its threshold} -body {
    near [clock::ripple_share 0.076 2.4 1.0 1.03] [expr {0.076 / (2.4 * (1 - 1.0 / 1.03))}] 1e-9
} -result 1

test ripple-share-swapped {ref_top above fb_good, as with the two swapped, must fail} -body {
    clock::ripple_share 0.076 2.4 1.03 1.0
} -returnCodes error -match glob -result {*does not read as good}

test ripple-share-garbled {a mean that is no number must fail} -body {
    clock::ripple_share 0.076 2,4 1.0 1.03
} -returnCodes error -match glob -result {*is not a number}

test pulses-known {high and low pulses up to a time, in order} -body {
    set pulses [clock::pulses {1.0 2.0 3.0} {1.4 2.9 3.5} 3.0]
    list [llength $pulses] [lindex $pulses 0 0] [near [lindex $pulses 0 1] 0.4 1e-12] \
        [lindex $pulses 3 0] [near [lindex $pulses 3 1] 0.1 1e-12]
} -result {4 high 1 low 1}

test pulses-swapped-edge {two rising edges in a row must fail} -body {
    clock::pulses {1.0 1.2 3.0} {1.4 2.9} 5.0
} -returnCodes error -match glob -result {two rising edges in a row*}

test runt-count-both-levels {short pulses of either level count, long ones do not} -body {
    list [clock::runt_count {{high 0.4} {low 0.05} {high 0.1} {low 0.45}} 0.125] \
        [clock::runt_count {{low 0.4} {high 0.05} {low 0.1} {high 0.45}} 0.125]
} -result {2 2}

test time-high-while-known {high while the gate is above half its reference, from a start} -body {
    # a is above its level from 0.5 to 3.5, b above half of c up to 1.5
    set times {0 1 2 3 4}
    near [clock::time_high_while $times {0 1 1 1 0} 0.5 {2 2 0 0 0} {2 2 2 2 2} 0.5] 1.0 1e-12
} -result 1

test time-high-while-inverted {the same clk with the gate inverted gives the other share} -body {
    set times {0 1 2 3 4}
    near [clock::time_high_while $times {0 1 1 1 0} 0.5 {0 0 2 2 2} {2 2 2 2 2} 0.5] 2.0 1e-12
} -result 1

test startup-post-known {runts, clk in reset and valid time of a known start-up} -setup {
    set folder [makeDirectory known_startup]
    file copy -force [file join $here cases startup_runts.txt] [file join $folder startup.txt]
} -body {
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=3.3 SIGNOFF_VDD_CORE=1.2 tclsh [file join $benches startup.tcl]]
    regexp {valid_us = (\S+)} $output -> valid
    regexp {clk_runts = (\S+)} $output -> runts
    regexp {clk_high_in_reset_ns = (\S+)} $output -> high
    list [near $valid [expr {5.2 - 3.0 / 3.3}] 0.001] $runts [near $high 400.0 0.5]
} -cleanup {
    removeDirectory known_startup
} -result {1 2 1}

foreach {name file pattern} {missing no_such_file.txt {*no waveform file*} garbled garbled_startup.txt {*is not a number*}} {
    test startup-post-$name "a $name start-up file must fail" -setup {
        set folder [makeDirectory startup_$name]
        if {[file exists [file join $here cases $file]]} {
            file copy -force [file join $here cases $file] [file join $folder startup.txt]
        }
    } -body {
        exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=3.3 SIGNOFF_VDD_CORE=1.2 tclsh [file join $benches startup.tcl]
    } -cleanup {
        removeDirectory startup_$name
    } -returnCodes error -match glob -result $pattern
}


# a brown-out record sampled every 5 ns: clk at 2 MHz from 0 V to 1.2 V with 1 ns edges, dips from
# 10 us and 30 us, 1 us down, 4 us held, 1 us back; por is high from 11.5 us to 18 us and from
# 31.5 us to 38 us, vreg falls from 2.4 V to 1.0 V between 11 us and 16 us, and clk is low from
# each assertion to its release, then restarts with a whole high time; extras adds {from to} spans
# of clk high
proc dip_table {extras {asserted 1}} {
    set columns {time {} v_clk {} v_xdut.por {} v_xdut.vreg {}}
    for {set step 0} {$step <= 8800} {incr step} {
        set time [expr {$step * 5e-9}]
        set phase [expr {fmod($time + 1e-12, 500e-9)}]
        set clk [expr {$phase < 250e-9 ? 1.2 : 0.0}]
        set vreg [expr {$time >= 11e-6 && $time < 16e-6 ? 1.0 : 2.4}]
        set por 0.0
        foreach {from to} {11.5e-6 18e-6 31.5e-6 38e-6} {
            if {$time >= $from - 1e-12 && $time < $to - 1e-12} {
                set clk 0.0
                if {$asserted} {
                    set por $vreg
                }
            }
        }
        foreach span $extras {
            if {$time >= [lindex $span 0] - 1e-12 && $time < [lindex $span 1] - 1e-12} {
                set clk 1.2
            }
        }
        dict lappend columns time $time
        dict lappend columns v_clk $clk
        dict lappend columns v_xdut.por $por
        dict lappend columns v_xdut.vreg $vreg
    }
    return $columns
}

test dip-figures-known {assertion, rail drop, valid time and no runt in each of two dips} -body {
    set figures [clock::dip_figures [dip_table {}] 1.2 {10e-6 30e-6} 1e-6 4e-6 8e-6]
    lassign [dict get $figures dips] first second
    # the clock restarts at 18 us, 2 us after the return, and its fourth good period ends at 20 us
    list [dict get $first asserted] [near [dict get $first assert_after] 1.5e-6 6e-9] \
        [near [dict get $first rail_drop_pct] [expr {100.0 * 1.4 / 2.4}] 0.5] \
        [near [dict get $second rail_drop_pct] 0.0 1e-9] [dict get $first runts] [dict get $second runts] \
        [near [dict get $first valid] 4e-6 6e-9] [near [dict get $second valid] 4e-6 6e-9] \
        [near [dict get $figures high] 0.0 1e-12]
} -result {1 1 1 1 0 0 1 1 1}

test dip-figures-runt-and-high {a 50 ns pulse after the return is one runt, and both pulses under por count as high in reset} -body {
    set figures [clock::dip_figures [dip_table {{17e-6 17.05e-6} {32e-6 32.1e-6}}] 1.2 {10e-6 30e-6} 1e-6 4e-6 8e-6]
    lassign [dict get $figures dips] first second
    list [dict get $first runts] [dict get $second runts] [near [dict get $figures high] 150e-9 11e-9]
} -result {1 0 1}

test dip-figures-no-reset {a dip in which por never rises reads as not asserted} -body {
    set figures [clock::dip_figures [dip_table {} 0] 1.2 {10e-6 30e-6} 1e-6 4e-6 8e-6]
    lmap found [dict get $figures dips] {dict get $found asserted}
} -result {0 0}

test dip-figures-short-run {a record that ends before the last window fails} -body {
    clock::dip_figures [dip_table {}] 1.2 {10e-6 30e-6} 1e-6 4e-6 9e-6
} -returnCodes error -match glob -result {*before the last window ends*}

cleanupTests
