namespace eval clock {}

# the top level without its includes, for decks that take the cells from signoff's netlist
proc clock::top_level {root} {
    set channel [open [file join $root spice bunsen_clock.spice]]
    set kept {}
    foreach line [split [read $channel] "\n"] {
        if {![string match -nocase ".include*" $line]} {
            lappend kept $line
        }
    }
    close $channel
    return [join $kept "\n"]
}

# the chip's decoupling at the vdd pin of the frequency runs, 1 nF behind the 1 ohm source:
# without it the pin's own capacitance gives the source a time constant of picoseconds, which
# trapezoidal steps of nanoseconds cannot damp, and some runs stopped with a time step too small
# at vdd (doc/failures.rst); it follows the load in every deck, because a cap_cmim draws its own
# mismatch number, and before the circuit it gave each seed other draws than the decks without it
proc clock::supply_decap {} {
    return "xdecap vdd 0 cap_cmim w=816u l=816u"
}

# deck head for a command bench: signoff's models and cells, the top level, and the supplies
# through their source impedance with vdd rising from zero in 1 us
proc clock::deck_head {root title} {
    global env
    list "* $title" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        [clock::top_level $root] \
        "vsupply supply 0 pwl(0 0 1u $env(SIGNOFF_VDD))" \
        "rsupply supply vdd 1" \
        "vcore core 0 $env(SIGNOFF_VDD_CORE)" \
        "rcore core vdd_core 1"
}

# table written by ngspice's wrdata with wr_singlescale and wr_vecnames, scale first
# the lines of a text file, or an error that names what was missing
proc clock::read_lines {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return $lines
}

proc clock::read_table {path} {
    set lines [clock::read_lines $path "waveform file"]
    set names [string map {( _ ) {}} [string tolower [lindex $lines 0]]]
    if {[llength $names] < 2 || [lindex $names 0] ni {time frequency temp-sweep v-sweep}} {
        error "$path has no header line of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path line $row has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 3} {
        error "$path holds too few points"
    }
    return $columns
}

proc clock::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "[llength $a] samples against [llength $b]"
    }
    lmap x $a y $b {expr {$x - $y}}
}

# linear interpolation between samples
proc clock::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge is rise or fall, not $edge"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set now [expr {$value - $level}]
        if {($edge eq "rise" && $previous < 0 && $now >= 0) || ($edge eq "fall" && $previous > 0 && $now <= 0)} {
            lappend found [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $now)}]
        }
        set previous $now
        set previous_time $time
    }
    return $found
}

proc clock::after {edges start} {
    set later {}
    foreach edge $edges {
        if {$edge > $start} {
            lappend later $edge
        }
    }
    return $later
}

# periods first to last (1-based) counted from start, with their high time
proc clock::frequency_duty {rises falls start first last} {
    set rises [clock::after $rises $start]
    if {[llength $rises] < $last + 1} {
        error "only [llength $rises] rising edges after [format %.4g $start] s, not [expr {$last + 1}]"
    }
    set begin [lindex $rises [expr {$first - 1}]]
    set end [lindex $rises $last]
    set high 0.0
    for {set index [expr {$first - 1}]} {$index < $last} {incr index} {
        set rise [lindex $rises $index]
        set next [lindex $rises [expr {$index + 1}]]
        set fall [lindex [clock::after $falls $rise] 0]
        if {$fall eq "" || $fall > $next} {
            error "no falling edge between the rising edges at $rise and $next"
        }
        set high [expr {$high + $fall - $rise}]
    }
    set count [expr {$last - $first + 1}]
    return [list [expr {$count / ($end - $begin) / 1e6}] [expr {100.0 * $high / ($end - $begin)}]]
}

proc clock::average {times values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set left [expr {max($t0, $from)}]
        set right [expr {min($t1, $to)}]
        if {$right <= $left} {
            continue
        }
        set a [expr {$v0 + ($v1 - $v0) * ($left - $t0) / ($t1 - $t0)}]
        set b [expr {$v0 + ($v1 - $v0) * ($right - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($a + $b) * ($right - $left)}]
    }
    return [expr {$area / ($to - $from)}]
}

# mean of the last three periods
proc clock::settled_period {rises} {
    if {[llength $rises] < 4} {
        error "only [llength $rises] rising edges, too few to find a settled period"
    }
    expr {([lindex $rises end] - [lindex $rises end-3]) / 3.0}
}

# end of the first run of good periods, each within tolerance of the settled one
proc clock::valid_time {rises reference tolerance count} {
    if {[llength $rises] < $count + 4} {
        error "only [llength $rises] rising edges, too few to find a settled period"
    }
    set settled [clock::settled_period $rises]
    set good 0
    for {set index 1} {$index < [llength $rises]} {incr index} {
        set period [expr {[lindex $rises $index] - [lindex $rises [expr {$index - 1}]]}]
        if {abs($period / $settled - 1) <= $tolerance} {
            incr good
        } else {
            set good 0
        }
        if {$good == $count} {
            return [expr {max(0.0, [lindex $rises $index] - $reference)}]
        }
    }
    error "the clock never gave $count good periods in a row"
}

# frequency in a window from the like edges inside it: the periods between rising edges and
# those between falling edges are pooled, so each edge kind must give one period or more
proc clock::window_frequency {rises falls from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set periods 0
    set span 0.0
    foreach kind {rising falling} edges [list $rises $falls] {
        set inside {}
        foreach edge $edges {
            if {$edge >= $from && $edge <= $to} {
                lappend inside $edge
            }
        }
        if {[llength $inside] < 2} {
            error "[llength $inside] $kind edges in the window from [format %.4g $from] to [format %.4g $to] s"
        }
        incr periods [expr {[llength $inside] - 1}]
        set span [expr {$span + [lindex $inside end] - [lindex $inside 0]}]
    }
    return [expr {$periods / $span / 1e6}]
}

# frequencies by code, 0 to 63
proc clock::sweep_figures {frequencies} {
    if {[llength $frequencies] != 64} {
        error "the sweep holds [llength $frequencies] codes, not 64"
    }
    set centre [lindex $frequencies 32]
    set steps {}
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        lappend steps [expr {100.0 * ($high / $low - 1)}]
    }
    set sorted [lsort -real $steps]
    return [dict create \
        down_pct [expr {100.0 * (1 - [lindex $frequencies 0] / $centre)}] \
        up_pct [expr {100.0 * ([lindex $frequencies 63] / $centre - 1)}] \
        step_min_pct [lindex $sorted 0] \
        step_max_pct [lindex $sorted end]]
}

# the code that a successive approximation keeping each bit while the count is not above the threshold lands on
proc clock::search_rule {curve threshold} {
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $curve $trial]} {
            error "the curve has no frequency at code $trial"
        }
        if {[dict get $curve $trial] <= $threshold} {
            set code $trial
        }
    }
    return $code
}

# trial codes that a successive approximation from bit 5 visits on its way to a code
proc clock::search_path {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "code '$code' is not one of 0 to 63"
    }
    set path {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set above [expr {$code >> ($bit + 1) << ($bit + 1)}]
        lappend path [expr {$above | (1 << $bit)}]
    }
    return $path
}

# last code at or below the threshold, from frequencies at some codes, with equal steps taken
# between the two codes that bracket the threshold; returns the code and that step (%)
proc clock::best_code {curve threshold} {
    if {!([string is double -strict $threshold] && $threshold > 0)} {
        error "threshold '$threshold' is not a positive number"
    }
    set codes [lsort -integer [dict keys $curve]]
    if {[llength $codes] < 2} {
        error "the curve has [llength $codes] codes, two or more are needed"
    }
    foreach code $codes {
        set value [dict get $curve $code]
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "code '$code' is not one of 0 to 63"
        }
        if {!([string is double -strict $value] && $value > 0 && $value < Inf)} {
            error "frequency '$value' at code $code is not a positive number"
        }
    }
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        if {[dict get $curve $high] <= [dict get $curve $low]} {
            error "the frequency does not rise from code $low to code $high"
        }
    }

    set below {}
    set above {}
    foreach code $codes {
        if {[dict get $curve $code] <= $threshold} {
            lappend below $code
        } else {
            lappend above $code
        }
    }
    if {![llength $below]} {
        lassign [lrange $codes 0 1] low high
    } elseif {![llength $above]} {
        lassign [lrange $codes end-1 end] low high
    } else {
        set low [lindex $below end]
        set high [lindex $above 0]
    }
    set ratio [expr {[dict get $curve $high] / [dict get $curve $low]}]
    set reach [expr {($high - $low) * log($threshold / [dict get $curve $low]) / log($ratio)}]
    set code [expr {$low + int(floor($reach))}]
    if {[llength $below] && [llength $above]} {
        set code [expr {min($code, $high - 1)}]
    }
    set step [expr {100.0 * (pow($ratio, 1.0 / ($high - $low)) - 1)}]
    return [list [expr {max(0, min(63, $code))}] $step]
}

# code on six pins (bit 0 first) at a time, each pin near one of its levels
proc clock::code_at {times bits level time} {
    if {[llength $bits] != 6} {
        error "[llength $bits] trim pins, not 6"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        error "no sample at or before [format %.4g $time] s"
    }
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        set value [lindex $bits $bit $index]
        if {$value > 0.9 * $level} {
            set code [expr {$code | (1 << $bit)}]
        } elseif {$value > 0.1 * $level} {
            error "trim$bit is at $value V at [format %.4g $time] s, between its levels"
        }
    }
    return $code
}

# codes held on the pins between two times, each as {code begin end}; bits that move within
# 100 ns of each other make one change
proc clock::trim_dwells {times bits level from until} {
    set changes {}
    foreach values $bits {
        foreach edge {rise fall} {
            lappend changes {*}[clock::crossings $times $values [expr {$level / 2.0}] $edge]
        }
    }
    set bounds [list $from]
    foreach time [lsort -real $changes] {
        if {$time > $from && $time < $until - 100e-9 && $time - [lindex $bounds end] > 100e-9} {
            lappend bounds $time
        }
    }
    lappend bounds $until
    set dwells {}
    foreach begin [lrange $bounds 0 end-1] end [lrange $bounds 1 end] {
        lappend dwells [list [clock::code_at $times $bits $level [expr {($begin + $end) / 2}]] $begin $end]
    }
    return $dwells
}

# geometric guess from code 32 and the string's proxy steps (%) below and above it
proc clock::estimate_code {f32 threshold below above} {
    foreach value [list $f32 $threshold] {
        if {!([string is double -strict $value] && $value > 0 && $value < Inf)} {
            error "frequency '$value' is not a positive number"
        }
    }
    if {!([string is double -strict $below] && $below > 0 && [string is double -strict $above] && $above > 0)} {
        error "steps '$below' and '$above' must be positive"
    }
    set step [expr {$threshold < $f32 ? $below : $above}]
    set code [expr {32 + log($threshold / $f32) / log(1 + $step / 100.0)}]
    return [expr {max(0, min(63, int(floor($code))))}]
}

# largest error from the target over a set of frequencies
proc clock::worst_error_pct {frequencies target} {
    if {![llength $frequencies]} {
        error "no frequencies to judge"
    }
    set worst 0.0
    foreach value $frequencies {
        set error [expr {100.0 * abs($value / $target - 1)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# last time outside the band around the rail, counted from the reference
proc clock::settle_time {times values reference final band} {
    set last [lindex $times 0]
    foreach time $times value $values {
        if {abs($value - $final) > $band * abs($final)} {
            set last $time
        }
    }
    return [expr {max(0.0, $last - $reference)}]
}

# first time after which the signal stays below the level
proc clock::last_fall {times values level} {
    set last ""
    foreach time $times value $values {
        if {$value >= $level} {
            set last $time
        }
    }
    return $last
}

# figures of a run with dips of vdd, each starting at one of starts, falling for fall, held for
# hold and back after another fall, with window after each return: whether por rose above half of
# vreg in the dip and when, the fall of vreg's mean over the second half of the hold against the
# 2 us before, the runts between the return and the valid clock (under 40 % of the period settled
# before the first dip) and that valid time, and the time clk is high while por is asserted
proc clock::dip_figures {table core_level starts fall hold window} {
    set times [dict get $table time]
    set clk [dict get $table v_clk]
    set por [dict get $table v_xdut.por]
    set vreg [dict get $table v_xdut.vreg]
    set last [expr {[lindex $starts end] + 2 * $fall + $hold + $window}]
    if {[lindex $times end] < 0.9999 * $last} {
        error "the run ends at [lindex $times end] s, before the last window ends at $last s"
    }
    set half [expr {$core_level / 2.0}]
    set rises [clock::crossings $times $clk $half rise]
    set falls [clock::crossings $times $clk $half fall]
    set first [lindex $starts 0]
    set before [lmap rise $rises {expr {$rise < $first ? $rise : [continue]}}]
    set period [clock::settled_period $before]

    set found {}
    foreach start $starts {
        set back [expr {$start + 2 * $fall + $hold}]
        set assert_after ""
        foreach time $times p $por v $vreg {
            if {$time >= $start && $time <= $back && $p > 0.5 * $v && $v > 0.3} {
                set assert_after [expr {$time - $start}]
                break
            }
        }
        # means, because the ring's ripple and the ramp's own step would swamp a peak reading
        set rail_before [clock::average $times $vreg [expr {$start - 2e-6}] $start]
        set rail_held [clock::average $times $vreg [expr {$start + $fall + 0.5 * $hold}] [expr {$start + $fall + $hold}]]
        set after [lmap rise $rises {expr {$rise > $back && $rise <= $back + $window ? $rise : [continue]}}]
        if {[catch {clock::valid_time $after $back 0.04 4} valid]} {
            error "dip at [format %.4g $start] s: no valid clock within [format %.4g $window] s of the return ($valid)"
        }
        set pulses [clock::pulses [clock::after $rises $back] [clock::after $falls $back] [expr {$back + $valid}]]
        lappend found [dict create asserted [expr {$assert_after ne ""}] assert_after $assert_after \
            rail_drop_pct [expr {100.0 * ($rail_before - $rail_held) / $rail_before}] \
            runts [clock::runt_count $pulses [expr {0.4 * $period}]] valid $valid]
    }
    dict create dips $found high [clock::time_high_while $times $clk $half $por $vreg $first]
}

# value of a piecewise linear waveform at a time inside its span
proc clock::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time s is outside the waveform's span"
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# phase margin at the first 0 dB crossing of a loop gain that is positive at low frequency
proc clock::phase_margin {frequencies gains phases} {
    if {[lindex $gains 0] <= 0} {
        error "the loop gain starts at [lindex $gains 0] dB, below 0 dB"
    }
    if {abs([lindex $phases 0]) > 90} {
        error "the loop phase starts at [lindex $phases 0] degrees, so the loop is not negative feedback as broken"
    }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            g0 [lrange $gains 0 end-1] g1 [lrange $gains 1 end] \
            p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] {
        if {$g0 > 0 && $g1 <= 0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set crossing [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [list [expr {180.0 + $phase}] $crossing]
        }
    }
    error "the loop gain never falls through 0 dB"
}

# ngspice's analysis time in one log, printed by "rusage time"; it counts on until a reset
proc clock::analysis_seconds {text} {
    set total 0.0
    set segment ""
    set found 0
    foreach line [split $text "\n"] {
        if {[string match "Reset re-loads circuit*" $line]} {
            if {$segment ne ""} {
                set total [expr {$total + $segment}]
            }
            set segment ""
        } elseif {[string match "Total analysis time*" $line]} {
            if {![regexp {^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$} $line -> value]
                    || ![string is double -strict $value]} {
                error "unreadable time line: $line"
            }
            if {$segment ne "" && $value < $segment} {
                error "analysis time fell from $segment to $value without a reset"
            }
            set segment $value
            incr found
        }
    }
    if {!$found} {
        error "no analysis time in the log"
    }
    if {$segment ne ""} {
        set total [expr {$total + $segment}]
    }
    return $total
}

# spread of the frequencies over the supply levels, against the nominal level's frequency
proc clock::change_pct {frequencies nominal} {
    if {[llength $frequencies] < 2} {
        error "a supply change needs two or more frequencies"
    }
    foreach value [concat $frequencies [list $nominal]] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is no frequency"
        }
    }
    expr {100.0 * ([tcl::mathfunc::max {*}$frequencies] - [tcl::mathfunc::min {*}$frequencies]) / $nominal}
}

# peak to peak over a window, from the samples inside it
proc clock::peak_to_peak {times values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set inside {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside $value
        }
    }
    if {[llength $inside] < 2} {
        error "[llength $inside] samples in the window from [format %.4g $from] to [format %.4g $to] s"
    }
    expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}
}

# ripple against the distance from the mean rail to where fb_good meets ref_top
proc clock::ripple_share {ripple vreg ref_top fb_good} {
    foreach value [list $ripple $vreg $ref_top $fb_good] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$fb_good <= 0 || $vreg <= 0} {
        error "vreg $vreg V and fb_good $fb_good V must be positive"
    }
    set distance [expr {$vreg * (1 - $ref_top / $fb_good)}]
    if {$distance <= 0} {
        error "fb_good $fb_good V is not above ref_top $ref_top V, so the rail does not read as good"
    }
    expr {$ripple / $distance}
}

# high and low pulses between alternate edges that end before a time, each as {level width}
proc clock::pulses {rises falls until} {
    set edges {}
    foreach edge $rises {
        lappend edges [list $edge high]
    }
    foreach edge $falls {
        lappend edges [list $edge low]
    }
    set edges [lsort -real -index 0 $edges]
    set found {}
    foreach this [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lassign $this start level
        set end [lindex $next 0]
        if {$level eq [lindex $next 1]} {
            error "two [expr {$level eq "high" ? "rising" : "falling"}] edges in a row at $start and $end s"
        }
        if {$end > $until} {
            break
        }
        lappend found [list $level [expr {$end - $start}]]
    }
    return $found
}

# pulses of either level shorter than the limit
proc clock::runt_count {pulses limit} {
    if {$limit <= 0} {
        error "runt limit $limit s is not positive"
    }
    set count 0
    foreach pulse $pulses {
        if {[lindex $pulse 1] < $limit} {
            incr count
        }
    }
    return $count
}

# time after a start during which a is above its level while b is above half of c, on
# piecewise linear waveforms sampled at the same times
proc clock::time_high_while {times a level b c from} {
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            a0 [lrange $a 0 end-1] a1 [lrange $a 1 end] \
            b0 [lrange $b 0 end-1] b1 [lrange $b 1 end] \
            c0 [lrange $c 0 end-1] c1 [lrange $c 1 end] {
        set left [expr {max($t0, $from)}]
        if {$t1 <= $left} {
            continue
        }
        set right $t1
        # each condition is linear in the interval, so it holds on one sub-interval
        foreach u0 [list [expr {$a0 - $level}] [expr {$b0 - 0.5 * $c0}]] \
                u1 [list [expr {$a1 - $level}] [expr {$b1 - 0.5 * $c1}]] {
            if {$u0 <= 0 && $u1 <= 0} {
                set right $left
                break
            }
            if {$u0 < 0 || $u1 < 0} {
                set cross [expr {$t0 + ($t1 - $t0) * $u0 / ($u0 - $u1)}]
                if {$u0 < 0} {
                    set left [expr {max($left, $cross)}]
                } else {
                    set right [expr {min($right, $cross)}]
                }
            }
        }
        if {$right > $left} {
            set total [expr {$total + $right - $left}]
        }
    }
    return $total
}

proc clock::full_body {} {
    # vdd rises from zero in 1 us in every run, so each starts from the reset that por holds
    return [string map [list @decap@ [clock::supply_decap]] {
.param supply_level=3.3
vsupply supply 0 pwl(0 0 1u {supply_level})
rsupply supply vdd 1
vcore core 0 {vdd_core}
rcore core vdd_core 1
vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
rtrim5 bit5 trim5 1k
rtrim4 bit4 trim4 1k
rtrim3 bit3 trim3 1k
rtrim2 bit2 trim2 1k
rtrim1 bit1 trim1 1k
rtrim0 bit0 trim0 1k
xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock
xload clk 0 cap_cmim w=11.5u l=11.5u
@decap@
}]
}

# integration of the runs that read only the ring's frequency, one attempt after another while
# a run stops with a time step too small: trapezoidal steps of up to 4 ns read code 32 within
# 0.02 % of gear's 1 ns steps at tt, slow and fast, where gear's 2 ns steps read it 0.03 % low,
# in 1.8 to 1.9 times fewer iterations; with the default relative tolerance a tenth fewer again,
# but the trim sweep's runs at tt stopped three times in four; a pivot threshold of 1e-2 took
# one such run through a stop and moved the frequency of code 32 by at most 0.001 %; the next
# attempt takes 3 ns, which gives another path of time points, and the last gear's 2 ns with
# reltol=2.5e-4; clk's edges fall between trapezoidal points (duty up to 0.18 point off), so
# the benches that time clk keep gear's 2 ns (doc/verification.rst)
proc clock::ring_integration {} {
    return [list {step 4n options "method=trap pivrel=1e-2"} {step 3n options "method=trap pivrel=1e-2"} \
        {step 2n options "method=gear reltol=2.5e-4"}]
}

# a run that ends a span after por falls; the span holds eight ring periods
proc clock::stopped_run {span {step 2n}} {
    return [list "stop when v(xdut.por) > 1.5" "tran $step 14u" "delete all" \
        "stop when v(xdut.por) < 1.2" "resume" "delete all" \
        "let run_target = time\[length(time)-1\] + $span" "stop when time > \$&run_target" "resume" "delete all"]
}

# codes below 16 run down to 1.2 MHz at slow, the others stay above 1.55 MHz
proc clock::run_span {code} {
    expr {$code < 16 ? 7.0e-6 : 5.4e-6}
}

# deck NAME.sp and its log NAME.log in the folder, which must be the working folder since
# the decks write their tables there; returns the log
proc clock::run_deck {folder name lines} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines "\n"]
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr ngspice -b [file join $folder $name.sp] > $log 2>@1} message]
            && [lindex $::errorCode 0] ne "NONE"} {
        error "ngspice failed in $name: $message; see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# one ngspice session of the whole circuit, from power-up with por, frequency on periods 5 to 7
# after the release; each run is {name supply temperature code}
proc clock::full_session {root folder session runs} {
    global env
    set lines [list "* whole circuit, session $session" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        [clock::top_level $root] [clock::full_body] \
        ".control" "save xdut.por xdut.outp xdut.outn" "set wr_singlescale" "set wr_vecnames" \
        "let core_level = @vcore\[dc\]"]
    foreach run $runs {
        lassign $run name supply temperature code
        set span [clock::run_span $code]
        # the session's runs are short, so a stopped run goes straight to the last attempt
        set integration [clock::ring_integration]
        set first [lindex $integration 0]
        set repeat [lindex $integration end]
        lappend lines "alterparam supply_level=$supply" "reset" "option temp=$temperature [dict get $first options]"
        set alters {}
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend alters [expr {($code >> $bit) & 1 ? "alter vbit$bit dc=\$&core_level" : "alter vbit$bit dc=0"}]
        }
        lappend lines {*}$alters {*}[clock::stopped_run $span [dict get $first step]]
        # a run that stops with a time step too small is repeated once with the last attempt
        # of clock::ring_integration; reset restores the deck's options and sources, so the
        # temperature and the code are set again
        lappend lines "let run_end = time\[length(time)-1\]" "if run_end lt run_target - 1e-9" \
            "echo \"retry $name: stopped at \$&run_end s, repeated with [dict get $repeat options]\"" \
            "destroy" "reset" "option temp=$temperature [dict get $repeat options]" {*}$alters \
            {*}[clock::stopped_run $span [dict get $repeat step]] "end"
        lappend lines "wrdata $name.txt v(xdut.por) v(xdut.outp) v(xdut.outn)" "rusage time" "destroy"
    }
    lappend lines ".endc" ".end"
    set text [clock::run_deck $folder $session $lines]
    set log [file join $folder $session.log]
    # each stopped run must be followed by its one retry; a retry that stops too fails
    set stops 0
    set retries 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal)} $line]} {
            error "ngspice in $session: [string trim $line]"
        }
        # counted, not echoed: signoff voids a run whose output holds ngspice's message
        if {[regexp -nocase {timestep too small} $line]} {
            incr stops
        }
        if {[regexp {^retry } $line]} {
            incr retries
            puts "note: [string trim $line]"
        }
    }
    if {$stops != $retries} {
        error "ngspice in $session: $stops runs stopped with a time step too small, $retries were repeated; see $log"
    }

    set found {}
    foreach run $runs {
        set name [lindex $run 0]
        set table [clock::read_table [file join $folder $name.txt]]
        if {[catch {clock::run_frequency $table [clock::run_span [lindex $run 3]]} frequency]} {
            error "$name: $frequency; see $log"
        }
        dict set found $name $frequency
    }
    return $found
}

# frequency of one run of a session, on periods 5 to 7 of the ring after por falls
proc clock::run_frequency {table span} {
    set times [dict get $table time]
    set release [lindex [clock::crossings $times [dict get $table v_xdut.por] 1.2 fall] 0]
    if {$release eq ""} {
        error "the ring was never released"
    }
    if {[lindex $times end] < $release + 0.999 * $span} {
        error "the run stopped at [lindex $times end] s"
    }
    set ring [clock::difference [dict get $table v_xdut.outp] [dict get $table v_xdut.outn]]
    set rises [clock::crossings $times $ring 0.0 rise]
    set falls [clock::crossings $times $ring 0.0 fall]
    lindex [clock::frequency_duty $rises $falls $release 5 7] 0
}

# trim sweep timing: each slot settles 2.7 us and counts over the last 1.8 us, which holds
# two rising edges down to 1.1 MHz (code 0 at slow is about 1.3 MHz); on the extracted core a
# code change kicks the frequency by up to 4.4 % in its first period at slow (codes 30 to 33),
# and the kick falls about threefold a period, to 0.06 % at 2.0 us and 0.012 % at 2.6 us
proc clock::sweep_timing {} {
    dict create start 6.5e-6 slot 4.5e-6 settle 2.7e-6
}

# pwl of one trim bit, held at the first code through power-up, then one code a slot
proc clock::bit_wave {bit codes start slot edge level} {
    set value [expr {(([lindex $codes 0] >> $bit) & 1) * $level}]
    set points [list 0 $value]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set next [expr {(([lindex $codes $index] >> $bit) & 1) * $level}]
        if {$next != $value} {
            set time [expr {$start + $index * $slot}]
            lappend points [format %.6g $time] $value [format %.6g [expr {$time + $edge}]] $next
            set value $next
        }
    }
    return "pwl([join $points { }])"
}

# pwl of vdd, rising from zero to the first level in 1 us, then one level a slot, each
# change a ramp that starts at the slot's beginning
proc clock::supply_wave {levels start slot ramp} {
    set value [lindex $levels 0]
    set points [list 0 0 1e-6 $value]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set next [lindex $levels $index]
        if {$next != $value} {
            set time [expr {$start + $index * $slot}]
            lappend points [format %.6g $time] $value [format %.6g [expr {$time + $ramp}]] $next
            set value $next
        }
    }
    return "pwl([join $points { }])"
}

# deck of a stepped run: the trim code steps through codes, one a slot after the timing's
# start, each bit through 1 kohm with 20 ns edges; the table is written to table, and options
# such as temp=-40 replace the header's, and step is the largest time step; vdd stays at the
# corner's level, or takes one of supplies a slot with 1 us ramps between them
proc clock::stepped_deck {root title codes timing table {options {}} {step 2n} {supplies {}}} {
    global env
    dict with timing {}
    set lines [clock::deck_head $root $title]
    if {[llength $supplies]} {
        if {[llength $supplies] != [llength $codes]} {
            error "[llength $supplies] supply levels for [llength $codes] codes"
        }
        set index [lsearch -glob $lines "vsupply *"]
        lset lines $index "vsupply supply 0 [clock::supply_wave $supplies $start $slot 1e-6]"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vbit$bit bit$bit 0 [clock::bit_wave $bit $codes $start $slot 20e-9 $env(SIGNOFF_VDD_CORE)]" \
            "rtrim$bit bit$bit trim$bit 1k"
    }
    lappend lines "xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock" \
        "xload clk 0 cap_cmim w=11.5u l=11.5u" [clock::supply_decap] ".control"
    if {$options ne ""} {
        lappend lines "option $options"
    }
    lappend lines "save xdut.por xdut.outp xdut.outn" "tran $step [expr {$start + [llength $codes] * $slot}]" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $table v(xdut.por) v(xdut.outp) v(xdut.outn)" "rusage time" ".endc" ".end"
    return $lines
}

# time at which a run stopped with a time step too small, from its log
proc clock::stop_time {text} {
    if {![regexp -nocase {timestep too small; time = ([-+0-9.eE]+)} $text -> time]
            || ![string is double -strict $time]} {
        error "no stop time in the log"
    }
    return $time
}

# slots of a stepped run of count slots that ended before the stop time
proc clock::complete_slots {stop start slot count} {
    if {$slot <= 0} {
        error "slot of $slot s"
    }
    set done [expr {int(floor(($stop - $start) / $slot))}]
    expr {max(0, min($count, $done))}
}

# one stepped run in the folder, which must be the working folder, with vdd at the corner's
# level or at one of supplies a slot; returns the frequency of each slot in MHz. A run that
# stops with a time step too small keeps the slots that ended before the stop, and the rest
# runs again from power-up one code early with that slot dropped, as the trim sweep's later
# parts start. The same integration takes up to three such runs, so that neighbouring codes
# keep it; a run that stops before a new slot, or a third stop, moves on to the next attempt of
# clock::ring_integration, and a stop in the last one fails.
proc clock::stepped_run {root folder name codes timing {options {}} {supplies {}}} {
    dict with timing {}
    set attempts [clock::ring_integration]
    set frequencies {}
    set first 0
    set skip 0
    set attempt 0
    set tries 0
    set stops 0
    while 1 {
        set settings [lindex $attempts $attempt]
        set run_codes [lrange $codes [expr {$first - $skip}] end]
        set run_supplies {}
        if {[llength $supplies]} {
            set run_supplies [lrange $supplies [expr {$first - $skip}] end]
        }
        set count [llength $run_codes]
        set end [expr {$start + $count * $slot}]
        set lines [clock::stepped_deck $root "stepped run $name" $run_codes $timing $name.txt \
            [string trim "$options [dict get $settings options]"] [dict get $settings step] $run_supplies]

        # ngspice exits with an error once a stopped run reaches wrdata, so its log decides
        if {[catch {clock::run_deck $folder $name $lines} text]} {
            set failure $text
            set channel [open [file join $folder $name.log]]
            set text [read $channel]
            close $channel
            if {![regexp -nocase {timestep too small} $text]} {
                error $failure
            }
        }

        # a stopped run's later errors follow from the stop
        if {![regexp -nocase {timestep too small} $text]} {
            foreach line [split $text "\n"] {
                if {[regexp -nocase {^\s*(error\M|fatal)} $line]} {
                    error "ngspice in $name: [string trim $line]; see [file join $folder $name.log]"
                }
            }
            set table [clock::read_table [file join $folder $name.txt]]
            set stop [lindex [dict get $table time] end]
            if {$stop >= $end * 0.9999} {
                if {[catch {clock::sweep_part $table $skip [expr {$count - $skip}] $timing} values]} {
                    error "$name: $values"
                }
                return [concat $frequencies $values]
            }
        } else {
            set stop [clock::stop_time $text]
        }

        # keep the slots that ended before the stop; wrdata wrote the table up to it, and a
        # table that the stop left unreadable runs again from the same code
        set done [expr {[clock::complete_slots $stop $start $slot $count] - $skip}]
        if {$done > 0 && [catch {
            clock::sweep_part [clock::read_table [file join $folder $name.txt]] $skip $done $timing
        } values]} {
            puts "note: $name: the slots before the stop gave no frequency ($values)"
            set done 0
        }
        if {$done > 0} {
            lappend frequencies {*}$values
            incr first $done
            set skip 1
        }

        incr stops
        incr tries
        set step [dict get $settings step]
        file rename -force [file join $folder $name.log] [file join $folder $name.stopped${stops}_$step.log]
        if {$done <= 0 || $tries >= 3} {
            incr attempt
            set tries 0
        }
        if {$attempt >= [llength $attempts]} {
            error "$name: the run stopped with every integration; see [file join $folder $name.stopped${stops}_$step.log]"
        }
        set next [lindex $attempts $attempt]
        puts "note: retry $name: stopped at [format %.2f [expr {$stop * 1e6}]] us with [dict get $settings options]\
            and $step steps after [expr {max(0, $done)}] new codes; codes from [lindex $codes $first] run again with\
            [dict get $next options] and [dict get $next step] steps"
    }
}

# frequency in each slot of a stepped run from the slot after skip, count slots; timing as
# clock::sweep_timing gives it unless another is given
proc clock::sweep_part {table skip count {timing {}}} {
    if {![dict size $timing]} {
        set timing [clock::sweep_timing]
    }
    dict with timing {}
    set times [dict get $table time]
    set release [lindex [clock::crossings $times [dict get $table v_xdut.por] 1.2 fall] 0]
    if {$release eq "" || $release > $start + $settle} {
        error "the ring was not released before the first code's window"
    }
    set ring [clock::difference [dict get $table v_xdut.outp] [dict get $table v_xdut.outn]]
    set rises [clock::crossings $times $ring 0.0 rise]
    set falls [clock::crossings $times $ring 0.0 fall]
    set frequencies {}
    for {set index $skip} {$index < $count + $skip} {incr index} {
        set from [expr {$start + $index * $slot + $settle}]
        set to [expr {$start + ($index + 1) * $slot}]
        if {[catch {clock::window_frequency $rises $falls $from $to} frequency]} {
            error "slot $index: $frequency"
        }
        lappend frequencies $frequency
    }
    return $frequencies
}
