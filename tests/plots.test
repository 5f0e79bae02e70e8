package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. doc plots.tcl]
source $script
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ring of a session run: por falls at the release, and the frequency of each sample comes from
# a list of {from frequency} pairs in time order
proc ring_table {step end release steps} {
    set table [dict create time {} v_xdut.por {} v_xdut.outp {} v_xdut.outn {}]
    set phase 0.0
    set frequency 0.0
    for {set index 0} {$index * $step <= $end} {incr index} {
        set time [expr {$index * $step}]
        foreach pair $steps {
            if {$time >= [lindex $pair 0]} {
                set frequency [lindex $pair 1]
            }
        }
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $step}]
        set swing [expr {0.4 * sin($phase)}]
        dict lappend table time $time
        dict lappend table v_xdut.por [expr {$time < $release ? 2.4 : 0.0}]
        dict lappend table v_xdut.outp [expr {0.6 + $swing}]
        dict lappend table v_xdut.outn [expr {0.6 - $swing}]
    }
    return $table
}

test run-frequency-known {2 MHz after the release, not 1 or 4 MHz} -body {
    set table [ring_table 2e-9 6.5e-6 1e-6 {{0 2.0e6}}]
    near [clock::run_frequency $table 5.4e-6] 2.0 1e-4
} -result 1

test run-frequency-after-release {the periods are counted from the release, not from the start} -body {
    set table [ring_table 2e-9 7.5e-6 2e-6 {{0 1.0e6} {2e-6 2.0e6}}]
    near [clock::run_frequency $table 5.4e-6] 2.0 1e-4
} -result 1

test run-frequency-never-released {a run in which por never falls must fail} -body {
    clock::run_frequency [ring_table 2e-9 6.5e-6 1 {{0 2.0e6}}] 5.4e-6
} -returnCodes error -result {the ring was never released}

test run-frequency-stopped {a run that ends before its span must fail} -body {
    clock::run_frequency [ring_table 2e-9 4.0e-6 1e-6 {{0 2.0e6}}] 5.4e-6
} -returnCodes error -match glob -result {the run stopped at *}

# a stepped run of 32 slots whose slot n runs at 1.5 MHz times 1.01 to the power n
proc sweep_table {release} {
    set timing [clock::sweep_timing]
    dict with timing {}
    set slots 32
    set steps {}
    for {set slot_index 0} {$slot_index <= $slots} {incr slot_index} {
        lappend steps [list [expr {$start + $slot_index * $slot}] [expr {1.5e6 * 1.01 ** $slot_index}]]
    }
    set steps [linsert $steps 0 [list 0 1.5e6]]
    ring_table 5e-9 [expr {$start + ($slots + 1) * $slot}] $release $steps
}

test sweep-part-known {each slot gives its own frequency, and the skipped slot is dropped} -body {
    set frequencies [clock::sweep_part [sweep_table 3e-6] 1 16]
    set misses 0
    foreach value $frequencies slot_index [lsearch -all $frequencies *] {
        if {![near $value [expr {1.5 * 1.01 ** ($slot_index + 1)}] 1e-4]} {
            incr misses
        }
    }
    list [llength $frequencies] $misses
} -result {16 0}

test sweep-part-late-release {a ring released after the first window opens must fail} -body {
    clock::sweep_part [sweep_table 9.5e-6] 0 16
} -returnCodes error -result {the ring was not released before the first code's window}

test sweep-part-own-timing {slots of another timing give their own frequencies} -body {
    set timing [dict create start 6.5e-6 slot 5.0e-6 settle 3.2e-6]
    set table [ring_table 5e-9 21.5e-6 3e-6 {{0 1.4e6} {11.5e-6 2.2e6} {16.5e-6 1.8e6}}]
    lmap value [clock::sweep_part $table 0 3 $timing] {format %.4f $value}
} -result {1.4000 2.2000 1.8000}

test bit-wave-known {each bit of a code list, with its edges at the slot boundaries} -body {
    list [clock::bit_wave 0 {1 2 3} 1e-6 1e-6 2e-8 1.2] [clock::bit_wave 1 {1 2 3} 1e-6 1e-6 2e-8 1.2]
} -result {{pwl(0 1.2 2e-06 1.2 2.02e-06 0.0 3e-06 0.0 3.02e-06 1.2)} {pwl(0 0.0 2e-06 0.0 2.02e-06 1.2)}}

test stepped-deck-known {a stepped deck ends after its last slot and sets its own temperature} -setup {
    array set saved [array get env]
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set env(SIGNOFF_VDD) 3.0
    set env(SIGNOFF_VDD_CORE) 1.08
} -body {
    set lines [clock::stepped_deck [file join $here ..] "three codes" {2 32 61} \
        [dict create start 6.5e-6 slot 5.0e-6 settle 3.2e-6] full.txt temp=-40]
    list [llength [lsearch -all -regexp $lines {^vbit[0-5] }]] [lsearch -inline $lines "tran *"] \
        [lsearch -inline $lines "option *"] [lsearch -inline $lines "vbit5 *"]
} -cleanup {
    array unset env
    array set env [array get saved]
} -result {6 {tran 2n 2.15e-5} {option temp=-40} {vbit5 bit5 0 pwl(0 0.0 1.15e-05 0.0 1.152e-05 1.08)}}

test stepped-deck-supplies {a stepped deck with supply levels ramps vdd between them at the slot boundaries} -setup {
    array set saved [array get env]
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_VDD_CORE) 1.2
} -body {
    set lines [clock::stepped_deck [file join $here ..] "supply levels" {0 0 63} \
        [dict create start 6.5e-6 slot 5.5e-6 settle 3.7e-6] supply.txt method=trap 4n {3.0 3.6 3.6}]
    list [lsearch -all -inline $lines "vsupply *"] [lsearch -inline $lines "tran *"]
} -cleanup {
    array unset env
    array set env [array get saved]
} -result {{{vsupply supply 0 pwl(0 0 1e-6 3.0 1.2e-05 3.0 1.3e-05 3.6)}} {tran 4n 2.3e-5}}

test stepped-deck-supply-count {supply levels that do not match the codes one to one must fail} -setup {
    array set saved [array get env]
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_VDD_CORE) 1.2
} -body {
    clock::stepped_deck [file join $here ..] "supply levels" {0 63} \
        [dict create start 6.5e-6 slot 5.5e-6 settle 3.7e-6] supply.txt {} 4n {3.0 3.3 3.6}
} -cleanup {
    array unset env
    array set env [array get saved]
} -returnCodes error -result {3 supply levels for 2 codes}

test supply-wave-down {a falling supply level ramps down, and a level held twice adds no corner} -body {
    clock::supply_wave {3.6 3.6 3.0} 6.5e-6 5.5e-6 1e-6
} -result {pwl(0 0 1e-6 3.6 1.75e-05 3.6 1.85e-05 3.0)}

test figures-known {figures and notes of a bench's output} -body {
    set figures [plot::figures [file join $cases trim_figures.log]]
    list [dict get $figures code] [dict get $figures freq_27c_mhz] [dict size $figures]
} -result {29 2.00156 4}

test figures-garbled {a line that is no figure must fail} -body {
    plot::figures [file join $cases trim_figures_garbled.log]
} -returnCodes error -match glob -result {*line 2 is not a figure: freq_27c_mhz = 2,00156}

test figures-missing {a missing output must fail} -body {
    plot::figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {no figures file *}

test figure-absent {a figure that the output lacks must fail} -body {
    plot::figure [plot::figures [file join $cases trim_figures.log]] untrimmed_error_pct trim_figures.log
} -returnCodes error -result {trim_figures.log has no untrimmed_error_pct}

test agree-last-digit {a figure agrees within half of its last digit, above or below} -body {
    list [plot::agree 2.00156 2.001564 5 f] [plot::agree 2.00156 2.001556 5 f]
} -result {{} {}}

test agree-differs {a figure one digit off must fail, above or below} -body {
    list [catch {plot::agree 2.00156 2.00157 5 f}] [catch {plot::agree 2.00157 2.00156 5 f}]
} -result {1 1}

test script-no-folder {a missing run folder must fail with its name} -body {
    list [catch {exec tclsh $script [file join $cases no_such_run] 2>@1} message] $message
} -match glob -result {1 {plots: no run folder */no_such_run*}}

test script-no-bench {a run folder without the trim sweep must fail with the folder it lacks} -body {
    set run [makeDirectory partial_run]
    foreach corner {tt slow fast} {
        file mkdir [file join $run spec trim $corner]
    }
    list [catch {exec tclsh $script $run 2>@1} message] $message
} -cleanup {
    removeDirectory partial_run
} -match glob -result {1 {plots: * no folder spec/trimsweep/tt*}}

test script-garbled-run {a garbled waveform in the run folder must fail} -body {
    set run [makeDirectory garbled_run]
    foreach bench {trim trimsweep startup} {
        foreach corner {tt slow fast} {
            file mkdir [file join $run spec $bench $corner]
        }
    }
    set folder [file join $run spec trim tt]
    file copy [file join $cases trim_figures.log] [file join $folder command.log]
    file copy [file join $cases garbled_clock.txt] [file join $folder trimmed_m40.txt]
    list [catch {exec tclsh $script $run [file join $run out] 2>@1} message] $message
} -cleanup {
    removeDirectory garbled_run
} -match glob -result {1 {plots: trimmed_m40.txt: *line 4: '2,4' is not a number*}}

proc write_sweep {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

proc sweep_lines {} {
    set lines [list "code frequency_mhz"]
    for {set code 0} {$code < 64} {incr code} {
        lappend lines [format "%d %.6f" $code [expr {1.5 * 1.01 ** $code}]]
    }
    return $lines
}

test read-sweep-known {every code's frequency in order, not the header or the codes} -body {
    set frequencies [plot::read_sweep [write_sweep [makeFile {} sweep_known.txt] [sweep_lines]]]
    list [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies 63]
} -cleanup {
    removeFile sweep_known.txt
} -result {64 1.500000 2.807617}

test read-sweep-garbled {a frequency that is not a number must fail} -body {
    set lines [sweep_lines]
    lset lines 5 "4 1,5"
    plot::read_sweep [write_sweep [makeFile {} sweep_garbled.txt] $lines]
} -cleanup {
    removeFile sweep_garbled.txt
} -returnCodes error -result {sweep_garbled.txt: line '4 1,5' is not code 4 with a frequency}

test read-sweep-order {codes out of order must fail} -body {
    set lines [sweep_lines]
    set swapped [lindex $lines 3]
    lset lines 3 [lindex $lines 4]
    lset lines 4 $swapped
    plot::read_sweep [write_sweep [makeFile {} sweep_order.txt] $lines]
} -cleanup {
    removeFile sweep_order.txt
} -returnCodes error -match glob -result {sweep_order.txt: line '3 *' is not code 2 with a frequency}

test read-sweep-short {a table cut short must fail, and so must a missing one} -body {
    set path [write_sweep [makeFile {} sweep_short.txt] [lrange [sweep_lines] 0 40]]
    list [catch {plot::read_sweep $path} message] $message [catch {plot::read_sweep [file join $cases no_sweep.txt]}]
} -cleanup {
    removeFile sweep_short.txt
} -result {1 {sweep_short.txt holds 40 codes, not 64} 1}

test stop-time-known {the stop time of ngspice's message, and none in a log without it} -body {
    set text "doAnalyses: TRAN:  Timestep too small; time = 0.000116555, timestep = 5e-21: trouble with node \"vdd\""
    list [clock::stop_time $text] [catch {clock::stop_time "tran simulation(s) aborted"} message] $message \
        [catch {clock::stop_time "Timestep too small; time = nan"}]
} -result {0.000116555 1 {no stop time in the log} 1}

test complete-slots-known {slots that ended before a stop, none before the first, all after the last} -body {
    list [clock::complete_slots [expr {6.5e-6 + 2.5 * 4.5e-6}] 6.5e-6 4.5e-6 32] \
        [clock::complete_slots 3e-6 6.5e-6 4.5e-6 32] [clock::complete_slots 2e-3 6.5e-6 4.5e-6 32] \
        [catch {clock::complete_slots 1e-5 6.5e-6 0 32}]
} -result {2 0 32 1}

# stepped runs without ngspice: the deck records its codes and step, and the run writes a ring
# whose slot n runs at 1.5 MHz times 1.01 to the power of its code, stopping where told
proc fake_stepped_deck {root title codes timing table {options {}} {step 2n} {supplies {}}} {
    lappend ::fake_runs [list $codes $step $supplies]
    return {}
}

proc fake_run_deck {folder name lines} {
    lassign [lindex $::fake_runs end] codes
    set timing [clock::sweep_timing]
    dict with timing {}
    set steps [list [list 0 [expr {1.5e6 * 1.01 ** [lindex $codes 0]}]]]
    foreach code $codes index [lsearch -all $codes *] {
        lappend steps [list [expr {$start + $index * $slot}] [expr {1.5e6 * 1.01 ** $code}]]
    }
    set end [expr {$start + [llength $codes] * $slot}]
    set stop [lindex $::fake_stops [expr {[llength $::fake_runs] - 1}]]
    if {$stop ne "" && $stop < $end} {
        set end $stop
    }
    # a run that ends is written up to its end, as tran writes its last point there
    set table [ring_table 5e-9 [expr {$end == $stop ? $end : $end + 2e-9}] 3e-6 $steps]
    set channel [open [file join $folder $name.txt] w]
    puts $channel "time v(xdut.por) v(xdut.outp) v(xdut.outn)"
    foreach time [dict get $table time] por [dict get $table v_xdut.por] outp [dict get $table v_xdut.outp] \
            outn [dict get $table v_xdut.outn] {
        puts $channel "$time $por $outp $outn"
    }
    close $channel
    set text "Circuit: fake"
    if {$end == $stop} {
        append text "\ndoAnalyses: TRAN:  Timestep too small; time = $stop, timestep = 5e-21: trouble with node \"vdd\""
    }
    set channel [open [file join $folder $name.log] w]
    puts $channel $text
    close $channel
    if {$end == $stop} {
        error "ngspice failed in $name"
    }
    return $text
}

proc with_fake_runs {stops body} {
    set ::fake_runs {}
    set ::fake_stops $stops
    rename clock::stepped_deck real_stepped_deck
    rename clock::run_deck real_run_deck
    rename fake_stepped_deck clock::stepped_deck
    rename fake_run_deck clock::run_deck
    set folder [makeDirectory stepped]
    set code [catch {uplevel 1 [list set folder $folder]; uplevel 1 $body} result]
    rename clock::stepped_deck fake_stepped_deck
    rename clock::run_deck fake_run_deck
    rename real_stepped_deck clock::stepped_deck
    rename real_run_deck clock::run_deck
    removeDirectory stepped
    return -code $code $result
}

proc code_misses {frequencies codes} {
    set misses 0
    foreach value $frequencies code $codes {
        if {$value eq "" || $code eq "" || ![near $value [expr {1.5 * 1.01 ** $code}] 1e-4]} {
            incr misses
        }
    }
    return $misses
}

test stepped-run-whole {a run that does not stop gives each code its own frequency} -body {
    with_fake_runs {} {
        set codes {40 41 42 43 44 45}
        set frequencies [clock::stepped_run . $folder part $codes [clock::sweep_timing]]
        list [llength $frequencies] [code_misses $frequencies $codes] [llength $::fake_runs]
    }
} -result {6 0 1}

test stepped-run-resumed {a run that stops in slot 3 keeps slots 0 to 2 and runs codes from 43 again, one code early, with the same steps} -body {
    with_fake_runs [list [expr {6.5e-6 + 3.4 * 4.5e-6}]] {
        set codes {40 41 42 43 44 45}
        set frequencies [clock::stepped_run . $folder part $codes [clock::sweep_timing]]
        list [llength $frequencies] [code_misses $frequencies $codes] \
            [lmap run $::fake_runs {lrange $run 0 1}] [file exists [file join $folder part.stopped1_4n.log]]
    }
} -output {*retry part: stopped at 21.80 us*3 new codes; codes from 43 run again*} -match glob \
    -result {6 0 {{{40 41 42 43 44 45} 4n} {{42 43 44 45} 4n}} 1}

test stepped-run-early-stop {a run that stops before its first slot ends runs every code again with the next steps} -body {
    with_fake_runs [list 8e-6] {
        set codes {10 11 12}
        set frequencies [clock::stepped_run . $folder part $codes [clock::sweep_timing]]
        list [code_misses $frequencies $codes] [lmap run $::fake_runs {lrange $run 0 1}]
    }
} -output {*0 new codes; codes from 10 run again*3n steps*} -match glob -result {0 {{{10 11 12} 4n} {{10 11 12} 3n}}}

test stepped-run-supplies {a resumed run takes the supply levels of its own codes} -body {
    with_fake_runs [list [expr {6.5e-6 + 2.2 * 4.5e-6}]] {
        set frequencies [clock::stepped_run . $folder supply {32 32 32 32} [clock::sweep_timing] {} {3.0 3.3 3.6 3.0}]
        list [llength $frequencies] [lmap run $::fake_runs {lindex $run 2}]
    }
} -output {*retry*} -match glob -result {4 {{3.0 3.3 3.6 3.0} {3.3 3.6 3.0}}}

test stepped-run-every-stop {a run that stops with every integration fails} -body {
    with_fake_runs [list 8e-6 8e-6 8e-6] {
        clock::stepped_run . $folder part {10 11 12} [clock::sweep_timing]
    }
} -output {*} -match glob -returnCodes error -result {part: the run stopped with every integration*}

cleanupTests
