#!/usr/bin/env tclsh
# the trim search in d_cosim against the whole circuit, with a 64-period window of a 2 MHz tester reference
source [file join [file dirname [info script]] clocklib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set level $env(SIGNOFF_VDD_CORE)
set threshold 2.008
set window_log2 6
set reference_period 0.5e-6
set edge 5e-9
# reset is released and the search started once the ring runs at every corner (6.5 us, as in
# the trim sweep); the wait before each window is the logic's own, 16 reference periods
set release 6.5e-6
set start 7.0e-6
set settle 3.0e-6
set tail 0.3e-6
# the search takes six windows with their waits and handshakes, about 42.5 us each, and the
# run ends the tail after done rises, or at the limit if it never does
set run_limit 270e-6

cd $folder

# logic
set source [file join $root rtl trim_search.sv]
if {![file readable $source]} {
    error "no trim search RTL at $source"
}
if {[catch {exec iverilog -g2012 -P trim_search.WINDOW_LOG2=$window_log2 -o search.vvp $source 2>@1} message]} {
    error "iverilog failed on $source: $message"
}

# logic inputs from the tester and trim outputs into the pins, each through 1 kohm with 5 ns edges
# the reference is a smooth square wave, tanh of a sine, whose 10 % to 90 % edges take 5 ns and
# whose first rising edge comes at 52.5 ns; a pulse source would put four breakpoints in every
# period, each restarting the integration of the whole circuit, which nearly doubles the run
set sharpness [expr {log(9.0) / ($edge * 2 * acos(-1) / $reference_period)}]
set lines [clock::deck_head $root "trim search in d_cosim"]
lappend lines \
    "xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock" \
    "xload clk 0 cap_cmim w=11.5u l=11.5u" \
    [clock::supply_decap] \
    [format "breference reference_source 0 v = %g * (1 + tanh(%.4f * sin(6.2831853 * (time - 52.5e-9) / %g)))" \
        [expr {$level / 2.0}] $sharpness $reference_period] \
    "vreset reset_source 0 pwl(0 0 $release 0 [format %.6g [expr {$release + $edge}]] $level)" \
    "vstart start_source 0 pwl(0 0 $start 0 [format %.6g [expr {$start + $edge}]] $level [format %.6g [expr {$start + 2e-6}]] $level [format %.6g [expr {$start + 2e-6 + $edge}]] 0)"
foreach name {reference reset start} {
    lappend lines "r$name ${name}_source ${name}_pin 1k" "xwire_$name ${name}_pin 0 cparasitic c=10f"
}
set half [expr {$level / 2.0}]
lappend lines \
    ".model to_logic adc_bridge in_low=$half in_high=$half" \
    ".model to_pins dac_bridge out_low=0 out_high=$level out_undef=$half t_rise=$edge t_fall=$edge" \
    ".model search d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $folder search.vvp]\"\]" \
    "ainputs \[reference_pin clk reset_pin start_pin\] \[ref_clk_d clk_d rst_n_d start_d\] to_logic" \
    "asearch \[ref_clk_d clk_d rst_n_d start_d\] \[trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d\] search" \
    "aoutputs \[trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d\] \[bit5 bit4 bit3 bit2 bit1 bit0 done_source\] to_pins"
for {set bit 0} {$bit < 6} {incr bit} {
    lappend lines "rtrim$bit bit$bit trim$bit 1k"
}
lappend lines "rdone done_source done 1k" "xwire_done done 0 cparasitic c=10f"
set vectors {v(xdut.outp) v(xdut.outn) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done)}
set head $lines

# a run that stops with a time step too small is repeated with the next attempt of
# clock::ring_integration, and the bench fails if the last one stops too
set attempts [clock::ring_integration]
foreach settings $attempts {
    set lines [concat $head [list ".control" "option [dict get $settings options]" \
        "save xdut.outp xdut.outn trim5 trim4 trim3 trim2 trim1 trim0 done" \
        "stop when v(done) > $half" "tran [dict get $settings step] $run_limit" "delete all" \
        "let run_target = time\[length(time)-1\] + $tail" "stop when time > \$&run_target" "resume" "delete all" \
        "set wr_singlescale" "set wr_vecnames" "wrdata cosim.txt $vectors" "rusage time" ".endc" ".end"]]
    set channel [open cosim.sp w]
    puts $channel [join $lines "\n"]
    close $channel
    set failed [expr {[catch {exec -ignorestderr ngspice -b cosim.sp > cosim.log 2>@1} message]
        && [lindex $::errorCode 0] ne "NONE"}]
    set channel [open cosim.log]
    set text [read $channel]
    close $channel
    # ngspice exits with an error once a stopped run reaches wrdata, so the log decides
    if {![regexp -nocase {timestep too small} $text]} {
        if {$failed} {
            error "ngspice failed: $message; see cosim.log"
        }
        break
    }
    if {$settings eq [lindex $attempts end]} {
        error "the run stopped with a time step too small with every integration; see cosim.log"
    }
    set next [lindex $attempts [expr {[lsearch -exact $attempts $settings] + 1}]]
    puts "note: the run stopped with [dict get $settings options] and [dict get $settings step] steps,\
        repeated with [dict get $next options] and [dict get $next step] steps"
    file rename -force cosim.log cosim.stopped_[dict get $settings step].log
}
# the logic cannot step back when ngspice rejects a time point, so it may run ahead of the
# circuit for a moment; up to 5 ns, a hundredth of a reference period, is noted
set reversals 0
set largest 0.0
foreach line [split $text "\n"] {
    if {[regexp {^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$} $line -> ahead behind]
            && [string is double -strict $ahead] && [string is double -strict $behind]} {
        incr reversals
        set largest [expr {max($largest, $ahead - $behind)}]
    } elseif {[regexp -nocase {^\s*(error\M|fatal)} $line] || [regexp -nocase {timestep too small} $line]} {
        error "ngspice: [string trim $line]; see cosim.log"
    }
}
if {$largest > 5e-9} {
    error "the logic ran [format %.3g [expr {$largest * 1e9}]] ns ahead of the circuit; see cosim.log"
}
if {$reversals} {
    puts "note: the logic ran ahead of the circuit $reversals times, by [format %.3g [expr {$largest * 1e9}]] ns at most"
}

# the run
set table [clock::read_table cosim.txt]
set times [dict get $table time]
set finish [lindex [clock::crossings $times [dict get $table v_done] $half rise] 0]
if {$finish eq ""} {
    error "the search gave no done before [lindex $times end] s"
}
if {[lindex $times end] < $finish + 0.999 * $tail} {
    error "the run stopped at [lindex $times end] s, before the tail after done; see cosim.log"
}

# each trial code from the start or its change to the next change or done
set bits {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend bits [dict get $table v_trim$bit]
}
set landed [clock::code_at $times $bits $level [lindex $times end]]
set path [clock::search_path $landed]
set dwells [clock::trim_dwells $times $bits $level $start $finish]
if {[llength $dwells] != 6} {
    error "the trim held [llength $dwells] codes before done, not 6"
}
set ring [clock::difference [dict get $table v_xdut.outp] [dict get $table v_xdut.outn]]
set rises [clock::crossings $times $ring 0.0 rise]
set falls [clock::crossings $times $ring 0.0 fall]
set curve [dict create]
foreach dwell $dwells expected $path {
    lassign $dwell code begin end
    if {$code != $expected} {
        error "the search tried code $code where its path to code $landed runs through $expected"
    }
    set frequency [clock::window_frequency $rises $falls [expr {$begin + $settle}] $end]
    dict set curve $code $frequency
    puts [format "freq_code%d_mhz = %.5f" $code $frequency]
}

lassign [clock::best_code $curve $threshold] best step
puts [format "search_us = %.3f" [expr {$finish * 1e6}]]
puts [format "step_pct = %.4f" $step]
puts "landed_code = $landed"
puts "best_code = $best"
puts "code_error_steps = [expr {abs($landed - $best)}]"
