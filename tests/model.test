package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set benches [file join $here .. benches]
source [file join $benches clocklib.tcl]
source [file join $benches modellib.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# fits
test polynomial-known {quadratic through six points} -body {
    set xs {-2 -1 0 1 2 3}
    set ys [lmap x $xs {expr {2 - 3 * $x + 0.5 * $x * $x}}]
    lassign [model::fit_polynomial $xs $ys 2] c0 c1 c2
    list [near $c0 2 1e-9] [near $c1 -3 1e-9] [near $c2 0.5 1e-9]
} -result {1 1 1}

test polynomial-few {two points cannot fix a quadratic} -body {
    model::fit_polynomial {0 1} {1 2} 2
} -returnCodes error -match glob -result {2 points cannot fix 3 coefficients}

test polynomial-garbled {a value that is not a number fails} -body {
    model::fit_polynomial {0 1 2} {1 x 3} 1
} -returnCodes error -match glob -result {'x' is not a number}

test ring-known {threshold and gain of a square-law ring} -body {
    set swings {1.0 1.2 1.4}
    set frequencies [lmap v $swings {expr {3e6 * ($v - 0.7) ** 2 / $v}}]
    lassign [model::ring_fit $swings $frequencies] threshold gain
    list [near $threshold 0.7 1e-9] [near $gain 3e6 1e-3]
} -result {1 1}

test ring-falling {a ring that slows with swing fails} -body {
    model::ring_fit {1.0 1.2 1.4} {3e6 2e6 1e6}
} -returnCodes error -match glob -result {*does not rise*}

test ring-negative {a negative frequency fails} -body {
    model::ring_fit {1.0 1.2} {2e6 -1e6}
} -returnCodes error -match glob -result {*must be positive}

test terms-relative {value at the reference and relative coefficients} -body {
    set temperatures {-40 -7 26 59 92 125}
    set values [lmap t $temperatures {expr {5.0 * (1 + 0.002 * ($t - 27) + 1e-6 * ($t - 27) ** 2)}}]
    lassign [model::temperature_terms $temperatures $values 27 1] value first second
    list [near $value 5.0 1e-9] [near $first 0.002 1e-12] [near $second 1e-6 1e-13]
} -result {1 1 1}

test terms-absolute {absolute coefficients keep their sign} -body {
    set temperatures {-40 27 125}
    set values [lmap t $temperatures {expr {1.0 - 1e-3 * ($t - 27)}}]
    lassign [model::temperature_terms $temperatures $values 27 0] value first second
    list [near $value 1.0 1e-9] [near $first -1e-3 1e-12] [near $second 0 1e-12]
} -result {1 1 1}

# comparisons
test worst-first {worst difference when it comes first} -body {
    format %.6f [model::worst_difference_pct {{2.02 2.0} {1.99 2.0} {2.0 2.0}}]
} -result 1.000000

test worst-last {worst difference when it comes last} -body {
    format %.6f [model::worst_difference_pct {{2.0 2.0} {1.99 2.0} {2.02 2.0}}]
} -result 1.000000

test worst-against-transistors {the difference is taken against the transistors} -body {
    format %.6f [model::worst_difference_pct {{2.0 2.5}}]
} -result 20.000000

test worst-empty {no pairs fail} -body {
    model::worst_difference_pct {}
} -returnCodes error -result {no pairs to compare}

test worst-garbled {a pair of three values fails} -body {
    model::worst_difference_pct {{2.0 2.0 2.0}}
} -returnCodes error -match glob -result {*is not a pair*}

test slope-known {end-point slope in ppm/K} -body {
    format %.3f [model::slope_ppm_per_k 1.98 2.0 2.0165 -40 125]
} -result 110.606

test slope-sign {a frequency that falls when hot gives a negative slope} -body {
    format %.3f [model::slope_ppm_per_k 2.0165 2.0 1.98 -40 125]
} -result -110.606

test slope-swapped {temperatures in the wrong order fail} -body {
    model::slope_ppm_per_k 1.98 2.0 2.0165 125 -40
} -returnCodes error -match glob -result {*is not above*}

test drift-first {worst drift from each code's own 27 C frequency, worst code first} -body {
    set curves [dict create 0 {-40 1.94 27 2.0 125 2.02} 1 {-40 2.01 27 2.0 125 1.99}]
    format %.4f [model::drift_pct $curves 27]
} -result 3.0000

test drift-last {worst code last} -body {
    set curves [dict create 0 {-40 2.01 27 2.0 125 1.99} 1 {-40 1.94 27 2.0 125 2.02}]
    format %.4f [model::drift_pct $curves 27]
} -result 3.0000

test drift-own-reference {each code is judged against its own frequency at 27 C} -body {
    set curves [dict create 0 {-40 1.5 27 1.5 125 1.5} 1 {-40 2.5 27 2.5 125 2.5}]
    format %.4f [model::drift_pct $curves 27]
} -result 0.0000

test drift-missing {a code without its trim temperature fails} -body {
    model::drift_pct [dict create 0 {-40 2.0 125 2.0}] 27
} -returnCodes error -match glob -result {code 0 has no frequency at 27 C}

test normal-repeat {fixed seed, same samples, sigma as asked} -body {
    set first [model::normal_samples 11 2000 1e-3]
    set second [model::normal_samples 11 2000 1e-3]
    lassign [model::mean_sigma $first] mean sigma
    list [expr {$first eq $second}] [llength $first] [near $mean 0 1e-4] [near $sigma 1e-3 5e-5]
} -result {1 2000 1 1}

test spread-known {mean and sample sigma} -body {
    lassign [model::mean_sigma {1 2 3 4}] mean sigma
    list $mean [format %.6f $sigma]
} -result {2.5 1.290994}

test spread-single {one value has no spread} -body {
    model::mean_sigma {1}
} -returnCodes error -match glob -result {*two or more*}

# point runs of the model
test points-read {rows of a point run, numbers as printed} -body {
    model::read_points "point 3.3 -40 0 1.5e6\npoint 3.3 27 63 2.5e+06\ndone"
} -result {{3.3 -40 0 1.5e6} {3.3 27 63 2.5e+06}}

test points-unfinished {a run without its done line fails} -body {
    model::read_points "point 3.3 -40 0 1.5e6"
} -returnCodes error -result {the point run did not finish}

test points-fatal {a run that stopped fails with the model's message} -body {
    model::read_points "FATAL: model_partial.txt: no parameter icp_line\ndone"
} -returnCodes error -match glob -result {the point run stopped: *no parameter icp_line}

test points-garbled {a frequency that is not a number fails} -body {
    model::read_points "point 3.3 27 10 nan\ndone"
} -returnCodes error -match glob -result {'nan' is not a number}

test points-short {a point line without its frequency fails} -body {
    model::read_points "point 3.3 27 10\ndone"
} -returnCodes error -match glob -result {unreadable point line*}

test points-code {a code outside 0 to 63 fails} -body {
    model::read_points "point 3.3 27 64 2e6\ndone"
} -returnCodes error -match glob -result {'64' is no code*}

test pair-known {pairs as other against reference, and the worst of them} -body {
    set fitted {{3.3 27 0 2.0e6} {3.3 27 1 2.0e6} {3.3 125 0 1.0e6}}
    set stored {{3.3 27 0 2.0e6} {3.3 27 1 1.99e6} {3.3 125 0 1.01e6}}
    set pairs [model::pair_points $fitted $stored]
    list $pairs [format %.4f [model::worst_difference_pct $pairs]]
} -result {{{2.0e6 2.0e6} {1.99e6 2.0e6} {1.01e6 1.0e6}} 1.0000}

test pair-worst-first {the worst difference when it comes first} -body {
    set fitted {{3.3 -40 0 1.0e6} {3.3 27 0 2.0e6}}
    set stored {{3.3 -40 0 0.98e6} {3.3 27 0 2.01e6}}
    format %.4f [model::worst_difference_pct [model::pair_points $fitted $stored]]
} -result 2.0000

test pair-worst-last {the worst difference when it comes last} -body {
    set fitted {{3.3 -40 0 2.0e6} {3.3 27 0 1.0e6}}
    set stored {{3.3 -40 0 2.01e6} {3.3 27 0 0.98e6}}
    format %.4f [model::worst_difference_pct [model::pair_points $fitted $stored]]
} -result 2.0000

test pair-against-fit {the difference is taken against the fit} -body {
    format %.4f [model::worst_difference_pct [model::pair_points {{3.3 27 0 2.0e6}} {{3.3 27 0 2.5e6}}]]
} -result 25.0000

test pair-count {runs over different numbers of points fail} -body {
    model::pair_points {{3.3 27 0 2e6} {3.3 27 1 2e6}} {{3.3 27 0 2e6}}
} -returnCodes error -result {2 points against 1}

test pair-order {runs over other points fail} -body {
    model::pair_points {{3.3 27 0 2e6}} {{3.3 27 1 2e6}}
} -returnCodes error -match glob -result {point 3.3 27 0 stands against 3.3 27 1}

test point-pick {the one row at a point, matched by value} -body {
    model::point_frequency {{3.3 26.0 0 1.5e6} {3.3 26 32 2e6} {3.0 26 32 1.9e6}} 3.3 26 32
} -result 2e6

test point-absent {a point that the run does not hold fails} -body {
    model::point_frequency {{3.3 26 0 1.5e6}} 3.3 125 0
} -returnCodes error -result {0 points at 3.3 V, 125 C, code 0, not one}

# committed parameter files
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test commit-known {the run's body under a header saying where it came from} -body {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] commit_test_[pid]]
    file mkdir $folder
    write_file [file join $folder run.txt] "# written by benches/model.tcl from 1234abc in /runs/model/tt at corner tt\nicp 5e-06\nvsg 1.06\n"
    model::commit_parameters [file join $folder run.txt] [file join $folder model_tt.txt] tt tools/commit_model.tcl
    set channel [open [file join $folder model_tt.txt]]
    set text [read $channel]
    close $channel
    file delete -force $folder
    set text
} -result {# generated by tools/commit_model.tcl from the fit that benches/model.tcl made from 1234abc at corner tt; refit rather than edit
icp 5e-06
vsg 1.06
}

test commit-corner {a fit at another corner fails} -body {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] commit_test_[pid]]
    file mkdir $folder
    write_file [file join $folder run.txt] "# written by benches/model.tcl from 1234abc in /runs/model/slow at corner slow\nicp 5e-06\n"
    set code [catch {model::commit_parameters [file join $folder run.txt] [file join $folder model_tt.txt] tt tools/commit_model.tcl} message]
    set written [file exists [file join $folder model_tt.txt]]
    file delete -force $folder
    list $code $written $message
} -match glob -result {1 0 {*holds the fit at corner slow, not tt}}

test commit-cut {a file without its last newline fails} -body {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] commit_test_[pid]]
    file mkdir $folder
    write_file [file join $folder run.txt] "# written by benches/model.tcl from 1234abc in /runs/model/tt at corner tt\nicp 5e-0"
    set code [catch {model::commit_parameters [file join $folder run.txt] [file join $folder model_tt.txt] tt tools/commit_model.tcl} message]
    file delete -force $folder
    list $code $message
} -match glob -result {1 {*is cut short}}

test commit-foreign {a file that the model bench did not write fails} -body {
    model::commit_parameters [file join $cases model_known.txt] [file join $cases unused.txt] tt tools/commit_model.tcl
} -returnCodes error -match glob -result {*was not written by benches/model.tcl}

test commit-missing {a missing run file fails} -body {
    model::commit_parameters [file join $cases no_such_run.txt] [file join $cases unused.txt] tt tools/commit_model.tcl
} -returnCodes error -match glob -result {no parameter file*}

# inputs
test sweep-rows {rows picked at the wanted temperatures} -body {
    set rows [model::sweep_rows [file join $cases model_sweep.txt] {26 -40}]
    list [expr {[dict get $rows 26 v_vreg] == 2.402}] [expr {[dict get $rows -40 i_vmeter] == 5.2e-6}]
} -result {1 1}

test sweep-absent {a wanted point that the sweep does not hold fails} -body {
    model::sweep_rows [file join $cases model_sweep.txt] {27}
} -returnCodes error -match glob -result {*holds 0 points at 27, not one}

test sweep-garbled {a garbled number fails} -body {
    model::sweep_rows [file join $cases model_garbled_sweep.txt] {26}
} -returnCodes error -match glob -result {*is not a number}

test sweep-missing {a missing file fails} -body {
    model::sweep_rows [file join $cases no_such_sweep.txt] {26}
} -returnCodes error -match glob -result {no waveform file*}

test chain-pieces {the chain's groups and materials from the netlists} -body {
    set channel [open [file join $here .. spice tpc_bias.spice]]
    set bias [read $channel]
    close $channel
    set channel [open [file join $here .. spice tpc_string.spice]]
    set string [read $channel]
    close $channel
    set pieces [model::chain_pieces $bias $string]
    list [llength [dict get $pieces top]] [lsort -unique [lmap piece [dict get $pieces top] {lindex $piece 0}]] \
        [lsort -unique [lmap piece [dict get $pieces fix] {lindex $piece 0}]] \
        [lmap piece [dict get $pieces string63] {lindex $piece 0}] [dict size $pieces]
} -result {8 rhigh rsil {rhigh rsil} 66}

test chain-no-fix {a chain without r_fix fails} -body {
    model::chain_pieces "xrtop1 top sense vss rhigh w=4u l=15.74u" "xrbaseh top tap0 vss rhigh w=4u l=5u"
} -returnCodes error -match glob -result {the chain has no resistor in fix}

# the model itself in icarus
proc run_model {parameters body} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test_[pid]]
    file mkdir $folder
    set channel [open [file join $folder bench.sv] w]
    puts $channel "`timescale 1ns/1ps
module bench;
    reg \[5:0\] trim = 6'd10;
    wire clk;
    real first, second;
    bunsen_clock_model dut (.trim(trim), .clk(clk));
    initial begin
        dut.load_parameters(\"$parameters\");
        $body
        \$finish;
    end
endmodule"
    close $channel
    exec iverilog -g2012 -o [file join $folder bench.vvp] [file join $folder bench.sv] \
        [file join $::here .. model bunsen_clock.sv]
    set code [catch {exec vvp -n [file join $folder bench.vvp]} text]
    file delete -force $folder
    if {$code} {
        error $text
    }
    lmap line [split $text "\n"] {expr {[string match "value *" $line] ? [lindex $line 1] : [continue]}}
}

test model-known {frequency of round parameters at code 10} -body {
    set text [run_model [file join $cases model_known.txt] {
        $display("value %.6e", dut.frequency_hz(10));
        dut.offset_tpc = 1e-3;
        $display("value %.6e", dut.frequency_hz(10));
        dut.offset_tpc = 0.0;
        dut.offset_replica = 1e-3;
        $display("value %.6e", dut.frequency_hz(10));
        dut.offset_replica = 0.0;
        dut.temperature = 77.0;
        $display("value %.6e", dut.frequency_hz(10));
        dut.temperature = 27.0;
        dut.supply = 3.6;
        $display("value %.6e", dut.frequency_hz(10));
    }]
    lmap value $text {format %.4f [expr {$value / 1e6}]}
} -result {1.3273 1.3352 1.3335 1.3933 1.3671}

test model-clock {clk toggles at the model's frequency} -body {
    set text [run_model [file join $cases model_known.txt] {
        @(posedge clk) first = $realtime;
        @(posedge clk) second = $realtime;
        $display("value %.3f", second - first);
    }]
    near [lindex $text 0] [expr {1e9 / 1.327278e6}] 0.005
} -result 1

test model-unknown {an unknown parameter name stops the model} -body {
    run_model [file join $cases model_unknown.txt] {}
} -returnCodes error -match glob -result {*unknown parameter ring_gainn*}

test model-no-value {a name without a value stops the model} -body {
    run_model [file join $cases model_no_value.txt] {}
} -returnCodes error -match glob -result {*no value*}

test model-missing {a missing parameter file stops the model} -body {
    run_model [file join $cases no_such_parameters.txt] {}
} -returnCodes error -match glob -result {*no parameter file*}

test model-partial {a file that leaves a parameter out stops the model and names it} -body {
    run_model [file join $cases model_partial.txt] {}
} -returnCodes error -match glob -result {*model_partial.txt: no parameter icp_line*}

test model-truncated {a file cut inside its last value stops the model} -body {
    run_model [file join $cases model_truncated.txt] {}
} -returnCodes error -match glob -result {*model_truncated.txt is cut short in line string_sil_63 116*}

test model-short {a file without its last lines stops the model at the first one missing} -body {
    run_model [file join $cases model_short.txt] {}
} -returnCodes error -match glob -result {*model_short.txt: no parameter string_sil_41*}

test model-extra {a value followed by more text stops the model} -body {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_extra_[pid].txt]
    set channel [open [file join $cases model_known.txt]]
    set text [read $channel]
    close $channel
    write_file $path [string map {"icp 5e-6\n" "icp 5e-6x\n"} $text]
    set code [catch {run_model $path {}} message]
    file delete $path
    list $code $message
} -match glob -result {1 *more than a name and a value in line icp 5e-6x*}

test model-twice {a second parameter file in one model stops it} -body {
    run_model [file join $cases model_known.txt] "dut.load_parameters(\"[file join $cases model_tt.txt]\");"
} -returnCodes error -match glob -result {*the model already holds a parameter file*}

test model-committed {each committed file is complete, and its frequency rises with the code} -body {
    lmap corner {tt slow fast} {
        lassign [run_model [file join $cases model_$corner.txt] {
            $display("value %.6e", dut.frequency_hz(0));
            $display("value %.6e", dut.frequency_hz(63));
        }] low high
        expr {$low > 1e6 && $high > $low * 1.3 && $high < 4e6}
    }
} -result {1 1 1}

cleanupTests
