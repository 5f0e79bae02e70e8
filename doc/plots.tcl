#!/usr/bin/env tclsh
# datasheet plots from the folder of a sign-off run of signoff/bunsen_clock.toml:
#   tclsh doc/plots.tcl RUN_FOLDER ?OUTPUT_FOLDER?
source [file join [file dirname [file normalize [info script]]] .. benches clocklib.tcl]

namespace eval plot {
    variable corners {tt slow fast}
    variable temperatures {-40 -7 27 60 93 125}
}

# name = value lines that a bench prints
proc plot::figures {path} {
    if {![file readable $path]} {
        error "no figures file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set found [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {[string trim $line] eq "" || [string match "note: *" $line]} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path line $row is not a figure: $line"
        }
        dict set found $name $value
    }
    if {![dict size $found]} {
        error "$path holds no figures"
    }
    return $found
}

proc plot::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path has no $name"
    }
    dict get $figures $name
}

# a figure read again from the waveforms must round to the printed one
proc plot::agree {printed measured digits what} {
    if {abs($printed - $measured) > 0.5001 * 10.0 ** -$digits} {
        error "$what is [format %.*f [expr {$digits + 2}] $measured] from the waveforms but $printed in the bench's output"
    }
}

proc plot::run_frequency {path code} {
    if {[catch {clock::run_frequency [clock::read_table $path] [clock::run_span $code]} frequency]} {
        error "[file tail $path]: $frequency"
    }
    return $frequency
}

# trimmed and code-32 frequencies over temperature in one corner's trim folder; at 3.3 V the
# bench takes the 27 C runs from its search, so those stand in where no run at 27 C exists
proc plot::trim_corner {folder} {
    variable temperatures
    set log [file join $folder command.log]
    set printed [plot::figures $log]
    set code [plot::figure $printed code $log]
    set trimmed {}
    set untrimmed {}
    foreach temperature $temperatures {
        set label [string map {- m} $temperature]
        foreach kind {trimmed untrimmed} run_code [list $code 32] {
            set path [file join $folder ${kind}_$label.txt]
            if {$temperature == 27 && ![file exists $path]} {
                set path [file join $folder code$run_code.txt]
            }
            # the bench runs code 32 at -40, 27 and 125 C only; earlier runs hold all six
            if {$kind eq "untrimmed" && $temperature ni {-40 27 125} && ![file exists $path]} {
                lappend untrimmed ?
                continue
            }
            lappend $kind [plot::run_frequency $path $run_code]
        }
        plot::agree [plot::figure $printed freq_${label}c_mhz $log] [lindex $trimmed end] 5 \
            "$folder: the trimmed frequency at $temperature C"
    }
    plot::agree [plot::figure $printed temp_error_pct $log] [clock::worst_error_pct $trimmed 2.0] 4 \
        "$folder: the error after trim"
    plot::agree [plot::figure $printed untrimmed_error_pct $log] \
        [clock::worst_error_pct [lsearch -all -inline -not $untrimmed ?] [lindex $untrimmed [lsearch $temperatures 27]]] 4 \
        "$folder: the error at code 32"
    dict create code $code trimmed $trimmed untrimmed $untrimmed
}

# the trim sweep's table: a header, then codes 0 to 63 in order, each with its frequency in MHz
proc plot::read_sweep {path} {
    set lines [clock::read_lines $path "sweep table"]
    if {[lindex $lines 0] ne "code frequency_mhz"} {
        error "[file tail $path] has no header line"
    }
    set frequencies {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 || [lindex $line 0] ne [llength $frequencies]
                || ![string is double -strict [lindex $line 1]] || [lindex $line 1] <= 0} {
            error "[file tail $path]: line '$line' is not code [llength $frequencies] with a frequency"
        }
        lappend frequencies [lindex $line 1]
    }
    if {[llength $frequencies] != 64} {
        error "[file tail $path] holds [llength $frequencies] codes, not 64"
    }
    return $frequencies
}

# frequency at every code from the table of one corner's trim sweep
proc plot::sweep_corner {folder} {
    set frequencies [plot::read_sweep [file join $folder sweep_codes.txt]]
    set log [file join $folder command.log]
    set printed [plot::figures $log]
    dict for {name value} [clock::sweep_figures $frequencies] {
        plot::agree [plot::figure $printed $name $log] $value 4 "$folder: $name"
    }
    foreach code {0 32 63} {
        plot::agree [plot::figure $printed freq_code${code}_mhz $log] [lindex $frequencies $code] 5 \
            "$folder: the frequency at code $code"
    }
    return $frequencies
}

proc plot::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plot::gnuplot {work name lines} {
    set script [file join $work $name.gp]
    set channel [open $script w]
    puts $channel [join $lines "\n"]
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
}

proc plot::main {run {output ""}} {
    variable corners
    variable temperatures
    set here [file dirname [file normalize [info script]]]
    if {$output eq ""} {
        set output $here
    }
    set spec [file join $run spec]
    if {![file isdirectory $run]} {
        error "no run folder $run"
    }
    foreach bench {trim trimsweep} {
        foreach corner $corners {
            if {![file isdirectory [file join $spec $bench $corner]]} {
                error "$run is not a whole sign-off run of signoff/bunsen_clock.toml: no folder spec/$bench/$corner"
            }
        }
    }
    if {![file isdirectory [file join $spec startup tt]]} {
        error "$run is not a whole sign-off run of signoff/bunsen_clock.toml: no folder spec/startup/tt"
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (tools/setup.sh installs gnuplot-nox)"
    }
    set work [file join $here .. build datasheet]
    file mkdir $work $output
    set terminal "set terminal pngcairo size 640,400 font 'Sans,10'"
    set colours {'#1f77b4' '#d62728' '#2ca02c'}

    # frequency over temperature
    set rows {}
    set trims {}
    foreach corner $corners {
        set result [plot::trim_corner [file join $spec trim $corner]]
        lappend trims $corner [dict get $result code]
        dict set found $corner $result
    }
    foreach temperature $temperatures index [lsearch -all $temperatures *] {
        set row [list $temperature]
        foreach corner $corners {
            lappend row [lindex [dict get $found $corner untrimmed] $index] [lindex [dict get $found $corner trimmed] $index]
        }
        lappend rows $row
    }
    plot::write_data [file join $work temperature.dat] $rows
    set data [file join $work temperature.dat]
    set lines [list "set terminal pngcairo size 640,520 font 'Sans,10'" "set output '[file join $output temperature.png]'" \
        "set datafile missing '?'" \
        "set multiplot layout 2,1" "set grid" "set key outside right" "set xrange \[-45:130\]" \
        "set lmargin 9" "set rmargin 16" "set ylabel 'Code 32 (MHz)'" "set format x ''" \
        "plot [join [lmap corner $corners column {2 4 6} colour $colours {
            format {'%s' using 1:%d with linespoints pt 6 lc rgb %s title '%s'} $data $column $colour $corner
        }] {, }]" \
        "set format x" "set xlabel 'Temperature (C)'" "set ylabel 'Trimmed (MHz)'" "set yrange \[1.9:2.1\]" \
        "set arrow from -45,1.92 to 130,1.92 nohead dashtype 2 lc 'grey40'" \
        "set arrow from -45,2.08 to 130,2.08 nohead dashtype 2 lc 'grey40'" \
        "plot [join [lmap corner $corners column {3 5 7} colour $colours {
            format {'%s' using 1:%d with linespoints pt 7 lc rgb %s title '%s, code %d'} $data $column $colour $corner [dict get $trims $corner]
        }] {, }]" \
        "unset multiplot"]
    plot::gnuplot $work temperature $lines

    # trim curve
    set rows {}
    foreach corner $corners {
        dict set sweeps $corner [plot::sweep_corner [file join $spec trimsweep $corner]]
    }
    for {set code 0} {$code < 64} {incr code} {
        set row [list $code]
        foreach corner $corners {
            lappend row [lindex [dict get $sweeps $corner] $code]
        }
        lappend rows $row
    }
    plot::write_data [file join $work trim_curve.dat] $rows
    set lines [list $terminal "set output '[file join $output trim_curve.png]'" \
        "set xlabel 'Trim code'" "set ylabel 'Frequency (MHz)'" "set grid" "set key top left" \
        "set xrange \[0:63\]" "set xtics 8" \
        "set arrow from 0,2.0 to 63,2.0 nohead dashtype 3 lc 'grey40'"]
    lappend lines "plot [join [lmap corner $corners column {2 3 4} colour $colours {
        format {'%s' using 1:%d with linespoints pt 7 ps 0.5 lc rgb %s title '%s'} [file join $work trim_curve.dat] $column $colour $corner
    }] {, }]"
    plot::gnuplot $work trim_curve $lines

    # start-up at tt
    set folder [file join $spec startup tt]
    set table [clock::read_table [file join $folder startup.txt]]
    foreach name {v_vdd v_xdut.vreg v_xdut.por v_clk} {
        if {![dict exists $table $name]} {
            error "[file join $folder startup.txt] has no column $name"
        }
    }
    set times [dict get $table time]
    set vdd [dict get $table v_vdd]
    set level [expr {min(3.0, 0.999 * [lindex $vdd end])}]
    set reference [lindex [clock::crossings $times $vdd $level rise] 0]
    if {$reference eq ""} {
        error "[file join $folder startup.txt]: vdd never reached $level V"
    }
    set log [file join $folder post.log]
    set valid [expr {1e6 * $reference + [plot::figure [plot::figures $log] valid_us $log]}]
    set rows {}
    foreach time $times supply $vdd vreg [dict get $table v_xdut.vreg] por [dict get $table v_xdut.por] clk [dict get $table v_clk] {
        lappend rows [list [expr {1e6 * $time}] $supply $vreg $por $clk]
    }
    plot::write_data [file join $work startup.dat] $rows
    set data [file join $work startup.dat]
    set lines [list "set terminal pngcairo size 640,480 font 'Sans,10'" "set output '[file join $output startup.png]'" \
        "set multiplot layout 2,1" "set grid" "set key outside right" "set autoscale xfix" \
        "set ylabel 'Voltage (V)'" "set format x ''" "set lmargin 8" "set rmargin 14" \
        [format "set arrow from %.4f,graph 0 to %.4f,graph 1 nohead dashtype 2 lc 'grey40'" [expr {1e6 * $reference}] [expr {1e6 * $reference}]] \
        [format "set arrow from %.4f,graph 0 to %.4f,graph 1 nohead dashtype 2 lc 'grey40'" $valid $valid] \
        [format "set label 'vdd at %.1f V' at %.4f,graph 0.1 right offset -0.5,0" $level [expr {1e6 * $reference}]] \
        [format "set label 'valid clock' at %.4f,graph 0.1 left offset 0.5,0" $valid] \
        "plot '$data' using 1:2 with lines lw 1.5 title 'vdd', '' using 1:3 with lines lw 1.5 title 'vreg', '' using 1:4 with lines lw 1.5 title 'por'" \
        "unset label" "set format x" "set xlabel 'Time (us)'" "set yrange \[-0.1:1.4\]" \
        "plot '$data' using 1:5 with lines lc rgb '#9467bd' title 'clk'" "unset multiplot"]
    plot::gnuplot $work startup $lines

    foreach name {temperature trim_curve startup} {
        puts "wrote [file join $output $name.png]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER ?OUTPUT_FOLDER?"
        exit 2
    }
    if {[catch {plot::main {*}$argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
