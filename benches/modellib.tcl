namespace eval model {}

proc model::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "'$value' is not a number"
    }
    return $value
}

# resistor pieces of the tpc chain by group, each as {material width length} in um
proc model::chain_pieces {bias_text string_text} {
    set pieces [dict create top {} fix {}]
    for {set unit 0} {$unit < 64} {incr unit} {
        dict set pieces string$unit {}
    }
    set pattern {^x(\S+)\s+\S+\s+\S+\s+\S+\s+(rhigh|rsil|rppd)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$}
    foreach line [split $bias_text "\n"] {
        if {[regexp $pattern $line -> name material width length]} {
            if {[string match rtop* $name]} {
                dict lappend pieces top [list $material $width $length]
            } elseif {[string match rfix* $name]} {
                dict lappend pieces fix [list $material $width $length]
            }
        }
    }
    foreach line [split $string_text "\n"] {
        if {[regexp $pattern $line -> name material width length]} {
            if {[regexp {^rbase[hs]$} $name]} {
                dict lappend pieces string0 [list $material $width $length]
            } elseif {[regexp {^r([0-9]+)[hs]$} $name -> unit] && $unit >= 1 && $unit <= 63} {
                dict lappend pieces string$unit [list $material $width $length]
            } else {
                error "string piece x$name is not a unit of the string"
            }
        }
    }
    dict for {group list} $pieces {
        if {![llength $list]} {
            error "the chain has no resistor in $group"
        }
    }
    return $pieces
}

# least squares polynomial, coefficients from the constant term up
proc model::fit_polynomial {xs ys order} {
    set size [expr {$order + 1}]
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] < $size} {
        error "[llength $xs] points cannot fix $size coefficients"
    }
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        model::number $x
        model::number $y
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $x ** ($row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $y * $x ** $row}]
        }
    }

    # gauss elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-300} {
            error "the points do not fix a polynomial of order $order"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $coefficients
}

proc model::evaluate {coefficients x} {
    set sum 0.0
    set power 0
    foreach coefficient $coefficients {
        set sum [expr {$sum + $coefficient * $x ** $power}]
        incr power
    }
    return $sum
}

# square-law ring: sqrt(f V_sw) is linear in V_sw and crosses zero at the loads' threshold;
# returns {threshold gain} with f = gain (V_sw - threshold)^2 / V_sw
proc model::ring_fit {swings frequencies} {
    set roots {}
    foreach swing $swings frequency $frequencies {
        if {[model::number $swing] <= 0 || [model::number $frequency] <= 0} {
            error "swing $swing V and frequency $frequency Hz must be positive"
        }
        lappend roots [expr {sqrt($frequency * $swing)}]
    }
    lassign [model::fit_polynomial $swings $roots 1] intercept slope
    if {$slope <= 0} {
        error "the ring's frequency does not rise with its swing"
    }
    return [list [expr {-$intercept / $slope}] [expr {$slope ** 2}]]
}

# value at the reference and its first and second coefficients, absolute or relative to it
proc model::temperature_terms {temperatures values reference relative} {
    set deltas [lmap temperature $temperatures {expr {$temperature - $reference}}]
    lassign [model::fit_polynomial $deltas $values 2] value first second
    if {$relative} {
        if {$value == 0} {
            error "a relative fit needs a value away from zero at the reference"
        }
        return [list $value [expr {$first / $value}] [expr {$second / $value}]]
    }
    return [list $value $first $second]
}

# largest difference of model from transistors, in percent, over pairs {model transistors}
proc model::worst_difference_pct {pairs} {
    if {![llength $pairs]} {
        error "no pairs to compare"
    }
    set worst -1.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "'$pair' is not a pair of frequencies"
        }
        lassign $pair modelled simulated
        if {[model::number $simulated] <= 0 || [model::number $modelled] <= 0} {
            error "frequencies $modelled and $simulated must be positive"
        }
        set difference [expr {100.0 * abs($modelled / $simulated - 1)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# end-point slope over temperature against the frequency at the reference
proc model::slope_ppm_per_k {cold reference hot cold_temperature hot_temperature} {
    foreach value [list $cold $reference $hot] {
        if {[model::number $value] <= 0} {
            error "frequency $value is not positive"
        }
    }
    if {$hot_temperature <= $cold_temperature} {
        error "the hot temperature $hot_temperature is not above the cold one $cold_temperature"
    }
    expr {1e6 * ($hot - $cold) / $reference / ($hot_temperature - $cold_temperature)}
}

# worst drift over temperature from each code's own frequency at the trim temperature;
# curves is a dict of code -> dict of temperature -> frequency
proc model::drift_pct {curves trim_temperature} {
    if {![dict size $curves]} {
        error "no curves"
    }
    set worst -1.0
    dict for {code curve} $curves {
        if {![dict exists $curve $trim_temperature]} {
            error "code $code has no frequency at $trim_temperature C"
        }
        set reference [dict get $curve $trim_temperature]
        dict for {temperature frequency} $curve {
            set drift [expr {100.0 * abs([model::number $frequency] / $reference - 1)}]
            if {$drift > $worst} {
                set worst $drift
            }
        }
    }
    return $worst
}

# fixed-seed normal samples, polar method on tcl's own generator
proc model::normal_samples {seed count sigma} {
    expr {srand($seed)}
    set samples {}
    while {[llength $samples] < $count} {
        set u [expr {2 * rand() - 1}]
        set v [expr {2 * rand() - 1}]
        set radius [expr {$u * $u + $v * $v}]
        if {$radius >= 1 || $radius == 0} {
            continue
        }
        set scale [expr {sqrt(-2 * log($radius) / $radius)}]
        lappend samples [expr {$sigma * $u * $scale}]
        if {[llength $samples] < $count} {
            lappend samples [expr {$sigma * $v * $scale}]
        }
    }
    return $samples
}

proc model::mean_sigma {values} {
    if {[llength $values] < 2} {
        error "a spread needs two or more values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [model::number $value]}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ([llength $values] - 1))}]]
}

# parameter file of the model, names in the order given
proc model::write_parameters {path comment parameters} {
    set channel [open $path w]
    puts $channel "# $comment"
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name [model::number $value]]
    }
    close $channel
}

# rows of a dc sweep at the wanted scale values, every one present once
proc model::sweep_rows {path wanted} {
    set table [clock::read_table $path]
    set names [dict keys $table]
    set scale [dict get $table [lindex $names 0]]
    set found [dict create]
    foreach value $wanted {
        set matches {}
        set index 0
        foreach point $scale {
            if {abs($point - $value) < 1e-6 * max(1.0, abs($value))} {
                lappend matches $index
            }
            incr index
        }
        if {[llength $matches] != 1} {
            error "$path holds [llength $matches] points at $value, not one"
        }
        set index [lindex $matches 0]
        foreach name [lrange $names 1 end] {
            dict set found $value $name [model::number [lindex [dict get $table $name] $index]]
        }
    }
    return $found
}

# rows {supply temperature code frequency} of a point run of the model, in the order printed
proc model::read_points {text} {
    set rows {}
    set done 0
    foreach line [split $text "\n"] {
        if {[string match "point *" $line]} {
            if {[llength $line] != 5} {
                error "unreadable point line '$line'"
            }
            lassign $line -> supply temperature code frequency
            if {![string is integer -strict $code] || $code < 0 || $code > 63} {
                error "'$code' is no code in '$line'"
            }
            if {[model::number $frequency] <= 0} {
                error "frequency $frequency is not positive in '$line'"
            }
            lappend rows [list [model::number $supply] [model::number $temperature] $code $frequency]
        } elseif {$line eq "done"} {
            set done 1
        } elseif {[string match -nocase "*fatal*" $line]} {
            error "the point run stopped: $line"
        }
    }
    if {!$done} {
        error "the point run did not finish"
    }
    if {![llength $rows]} {
        error "the point run printed no points"
    }
    return $rows
}

# pairs {other reference} of two point runs over the same points
proc model::pair_points {reference other} {
    if {[llength $reference] != [llength $other]} {
        error "[llength $reference] points against [llength $other]"
    }
    set pairs {}
    foreach first $reference second $other {
        if {[lrange $first 0 2] != [lrange $second 0 2]} {
            error "point [lrange $first 0 2] stands against [lrange $second 0 2]"
        }
        lappend pairs [list [lindex $second 3] [lindex $first 3]]
    }
    return $pairs
}

# frequency of the one row at a supply, temperature and code
proc model::point_frequency {rows supply temperature code} {
    set found {}
    foreach row $rows {
        lassign $row row_supply row_temperature row_code frequency
        if {abs($row_supply - $supply) < 1e-9 && abs($row_temperature - $temperature) < 1e-9 && $row_code == $code} {
            lappend found $frequency
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] points at $supply V, $temperature C, code $code, not one"
    }
    lindex $found 0
}

# copy of a run's parameter file for the logic bench, headed by where it came from
proc model::commit_parameters {source target corner generator} {
    if {![file readable $source]} {
        error "no parameter file $source"
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {[string index $text end] ne "\n"} {
        error "$source is cut short"
    }
    set lines [split [string trimright $text "\n"] "\n"]
    set pattern {^# written by benches/model\.tcl from (.+) in (.+) at corner (\S+)$}
    if {![regexp $pattern [lindex $lines 0] -> commit folder written]} {
        error "$source was not written by benches/model.tcl"
    }
    if {$written ne $corner} {
        error "$source holds the fit at corner $written, not $corner"
    }
    set channel [open $target w]
    puts $channel "# generated by $generator from the fit that benches/model.tcl made from $commit at corner $corner; refit rather than edit"
    puts $channel [join [lrange $lines 1 end] "\n"]
    close $channel
}

# node sets of the regulator at its running point (tt, -40 C), por released, for decks whose op
# must find it: with the rail and por alone, gmin and source stepping fail on its latches and
# the op falls back to a transient or lands with the pass device fully on
proc model::regulator_points {} {
    return {bm_nbot1 0.33 bm_nbot2 0.34 bm_ncas 1.13 bm_ngate 0.75 bm_pcas 1.88 bm_src 0.066
        su_gate 0.014 cm_diode 1.49 cp_diode 0.85 cp_drain 0.66 cp_gate 1.46 cp_start 0.012
        su_stack1 2.35 su_stack2 2.14 su_stack3 1.88 cp_stack1 2.25 cp_stack2 2.06 cp_stack3 1.81
        ea_tail 1.01 fb 2.0 ref_top 2.0 ref_mid 1.07 ref_low 0.31 vref 2.0 rg_out 2.4
        rg_diode 1.39 rg_tail 1.18 rail_bad 0 hr_out 2.4 hr_diode 1.39 hr_tail 1.36 head_bad 0 good 2.35
        good_mid 2.35 good_top 2.36 not_good 0 delay 2.4 por_n1 0}
}

proc model::regulator_nodesets {instance} {
    set sets {}
    dict for {node value} [model::regulator_points] {
        lappend sets "v($instance.$node)=$value"
    }
    return $sets
}
