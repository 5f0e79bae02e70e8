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

# a sweep part whose slot n runs at 1.5 MHz times 1.01 to the power n
proc sweep_table {release} {
    set timing [clock::sweep_timing]
    dict with timing {}
    set steps {}
    for {set slot_index 0} {$slot_index <= $codes_per_part} {incr slot_index} {
        lappend steps [list [expr {$start + $slot_index * $slot}] [expr {1.5e6 * 1.01 ** $slot_index}]]
    }
    set steps [linsert $steps 0 [list 0 1.5e6]]
    ring_table 5e-9 [expr {$start + ($codes_per_part + 1) * $slot}] $release $steps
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

cleanupTests
