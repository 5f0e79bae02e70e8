#!/usr/bin/env tclsh
# the model fitted to block sweeps, and unless "blocks" is given the whole circuit against it
source [file join [file dirname [info script]] clocklib.tcl]
source [file join [file dirname [info script]] modellib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set supply $env(SIGNOFF_VDD)
set core_level $env(SIGNOFF_VDD_CORE)
set transistors [expr {[lindex $argv 0] ne "blocks"}]

set reference 27
# points read from the block sweeps
set temperatures {-40 -7 26 59 92 125}
set ring_codes {0 32 63}
set ring_temperatures {-40 26 125}
set compare_temperatures {-40 27 125}
set compare_codes {2 32 61}
set target 2.0e6
set threshold [expr {$target * 1.004}]

# sigma of each ota's input offset, from the pair alone, with the kit's pmos threshold
# coefficient of 4.5 mV um (sg13g2_hv_pmos_delvto_mm in the kit's ngspice mismatch library)
# over sqrt(2) devices of W L; the nmos mirror loads are not counted
set pelgrom 4.5e-3
set sigma_tpc [expr {$pelgrom * sqrt(2.0 / (8.0 * 2.0))}]
set sigma_replica [expr {$pelgrom * sqrt(2.0 / (10.0 * 2.0))}]
set offset_samples 100
set offset_seed 11

cd $folder

proc label {temperature} {
    string map {- m} $temperature
}

# a block deck must run through: a stopped run or a failed operating point fails
proc run_ngspice {name lines} {
    global folder
    set text [clock::run_deck $folder $name $lines]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal)|timestep too small|source stepping failed} $line]} {
            error "ngspice in $name: [string trim $line]; see [file join $folder $name.log]"
        }
    }
    return $text
}

# module head and tail of the benches that drive the model in Icarus
proc model_bench_head {name} {
    return "`timescale 1ns/1ps\nmodule $name;\n    reg \[5:0\] trim = 6'd32;\n    wire clk;\n    bunsen_clock_model dut (.trim(trim), .clk(clk));\n"
}

proc model_bench_tail {} {
    return "        \$display(\"done\");\n        \$finish;\n    end\nendmodule\n"
}

proc header {title} {
    global env
    list "* $title" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""
}

# temperature sweeps start at 26 C, near where the node sets are drawn, and run out to each
# end in 11 K steps, each point from the one before
proc temperature_sweeps {name vectors} {
    list "dc temp 26 125 11" "wrdata ${name}_up.txt $vectors" "destroy" \
        "dc temp 26 -40 -11" "wrdata ${name}_down.txt $vectors" "destroy"
}

proc read_temperature_sweeps {name} {
    global folder temperatures
    set up [lmap temperature $temperatures {expr {$temperature >= 26 ? $temperature : [continue]}}]
    set down [lmap temperature $temperatures {expr {$temperature < 26 ? $temperature : [continue]}}]
    dict merge [model::sweep_rows [file join $folder ${name}_up.txt] $up] \
        [model::sweep_rows [file join $folder ${name}_down.txt] $down]
}

# chain resistors
set read [open [file join $root spice tpc_bias.spice]]
set bias_text [read $read]
close $read
set read [open [file join $root spice tpc_string.spice]]
set string_text [read $read]
close $read
set pieces [model::chain_pieces $bias_text $string_text]

set lines [header "tpc chain resistors, one volt across each piece"]
set names {}
dict for {group list} $pieces {
    set index 0
    foreach piece $list {
        lassign $piece material width length
        set name ${group}_$index
        lappend lines "vp_$name n_$name 0 1" "xp_$name n_$name 0 0 $material w=${width}u l=${length}u"
        lappend names "i(vp_$name)"
        incr index
    }
}
lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "dc temp -40 125 33" \
    "wrdata resistors.txt [join $names]" "rusage time" ".endc" ".end"
run_ngspice resistors $lines
set currents [model::sweep_rows [file join $folder resistors.txt] $temperatures]

# ohms of each group by material at each temperature
foreach temperature $temperatures {
    set values [dict get $currents $temperature]
    dict for {group list} $pieces {
        set ohms($group,rhigh,$temperature) 0.0
        set ohms($group,rsil,$temperature) 0.0
        set index 0
        foreach piece $list {
            set current [dict get $values i_vp_${group}_$index]
            if {$current == 0} {
                error "no current through piece $index of $group"
            }
            set material [lindex $piece 0]
            if {$material ni {rhigh rsil}} {
                error "$group holds $material, which the model does not know"
            }
            set ohms($group,$material,$temperature) [expr {$ohms($group,$material,$temperature) + 1.0 / abs($current)}]
            incr index
        }
    }
}

# (r_fix + r_string) / r_top at a sweep point
proc chain_ratio {code temperature} {
    upvar #0 ohms ohms
    set sum [expr {$ohms(fix,rhigh,$temperature) + $ohms(fix,rsil,$temperature)}]
    for {set unit 0} {$unit <= $code} {incr unit} {
        set sum [expr {$sum + $ohms(string$unit,rhigh,$temperature) + $ohms(string$unit,rsil,$temperature)}]
    }
    expr {$sum / ($ohms(top,rhigh,$temperature) + $ohms(top,rsil,$temperature))}
}

# regulator: rail and i_cp into a sensor-sized diode, at the corner's supply and over the range at 27 C;
# its own operating point at 26 C sets the core deck's node sets below
set regulator_nodes [lmap node [dict keys [model::regulator_points]] {format v(xreg.%s) $node}]
set lines [header "regulator rail and i_cp"]
lappend lines "vsupply supply 0 $supply" "rsupply supply vdd 1" \
    "xreg vdd 0 vreg vreg i_cp i_bias i_cmp por por_n regulator" \
    ".nodeset v(por)=0 v(por_n)=2.4 [join [model::regulator_nodesets xreg]]" \
    "vmeter sensor i_cp 0" \
    "xlcp1 sensor sensor vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
    "xlcp2 sensor sensor vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
    "xlcp3 sensor sensor vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
    "xlcp4 sensor sensor vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
    "xlbias1 i_bias i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u" \
    "xlbias2 i_bias i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u" \
    "vcmp i_cmp cmp 0" \
    "xlcmp cmp cmp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u" \
    "xrload vreg 0 0 rppd w=1u l=142u" ".nodeset v(vreg)=2.4 v(i_cp)=1.32" \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    {*}[temperature_sweeps regulator "v(vreg) i(vmeter) v(sensor) i(vcmp)"] \
    "option temp=$reference" "dc vsupply 3.0 3.6 0.3" "wrdata line.txt v(vreg) i(vmeter)" "destroy" \
    "dc temp 25.9 26.1 0.1" "wrdata regulator_op.txt [join $regulator_nodes]" "rusage time" ".endc" ".end"
run_ngspice regulator $lines
set regulator [read_temperature_sweeps regulator]
foreach temperature $temperatures {
    set values [dict get $regulator $temperature]
    set icp($temperature) [dict get $values i_vmeter]
    if {$icp($temperature) <= 0} {
        error "i_cp is $icp($temperature) A at $temperature C"
    }
    set icmp($temperature) [dict get $values i_vcmp]
    if {$icmp($temperature) <= 0} {
        error "i_cmp is $icmp($temperature) A at $temperature C"
    }
    puts [format "vreg_%sc_v = %.5f" [label $temperature] [dict get $values v_vreg]]
    puts [format "icp_%sc_ua = %.5f" [label $temperature] [expr {1e6 * $icp($temperature)}]]
}
set line [model::sweep_rows [file join $folder line.txt] [lsort -unique -real [list 3.0 3.6 $supply]]]
set low [dict get $line 3.0 i_vmeter]
set high [dict get $line 3.6 i_vmeter]
set icp_line [expr {($high - $low) / 0.6 / [dict get $line $supply i_vmeter]}]

# bias core operating point at code 32 over temperature, the ring held in reset as its load
set read [open $env(SIGNOFF_NETLIST)]
set netlist [read $read]
close $read
set inner [expr {[string first "xtpc_sense" $netlist] >= 0 ? "xcore.xtpc_" : "xcore.xtpc."}]
set lines [header "bias core operating point"]
lappend lines "vsupply supply 0 $supply" "rsupply supply vdd 1" \
    "vcore core 0 $core_level" "rcore core vdd_core 1" \
    "xreg vdd 0 vreg vreg i_cp i_bias i_cmp por por_n regulator" \
    "xcore vdd vreg 0 i_cp i_bias code5 code4 code3 code2 code1 code0" \
    "+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 sink sink vctrl vcs vcs bias_core" \
    "rreset vreg rst 100k" \
    "xring vreg 0 vctrl vcs rst outp outn ring" \
    "xlcmp i_cmp i_cmp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
# node sets at the regulator's own operating point at 26 C, the rest from tt
set rail [dict get $regulator 26 v_vreg]
set point [dict get [model::sweep_rows [file join $folder regulator_op.txt] 26] 26]
set sets [list v(por)=0 v(por_n)=$rail v(vreg)=$rail v(i_cp)=[dict get $regulator 26 v_sensor] \
    v(vctrl)=[expr {$rail - 1.2}] v(vcs)=0.9 v(sink)=0.9 v(i_bias)=[expr {$supply - 0.9}]]
foreach node $regulator_nodes {
    lappend sets "$node=[dict get $point [string map {( _ ) {}} $node]]"
}
for {set bit 0} {$bit < 6} {incr bit} {
    set high [expr {$bit == 5}]
    lappend lines "vbit$bit bit$bit 0 [expr {$high ? $core_level : 0}]" "rtrim$bit bit$bit trim$bit 1k" \
        "xshift$bit vreg vdd_core 0 trim$bit code$bit code_b$bit level_up"
    lappend sets "v(code$bit)=[expr {$high ? $rail : 0}]" "v(code_b$bit)=[expr {$high ? 0 : $rail}]"
}
lappend lines ".nodeset [join $sets]" ".control" "set wr_singlescale" "set wr_vecnames" \
    {*}[temperature_sweeps core "v(vreg) v(i_cp) v(vctrl) v(vcs) v(${inner}sense) v(${inner}top)"] "rusage time" ".endc" ".end"
# whether ngspice finds this point from the node sets depends on the solver and the corner,
# and neither finds it everywhere, so sparse is tried when klu fails; the note leaves out
# ngspice's own message, which would void the run
if {[catch {run_ngspice core $lines}]} {
    puts "note: no operating point of the core with klu, repeated with the sparse solver"
    file delete [file join $folder core_up.txt] [file join $folder core_down.txt]
    run_ngspice core_sparse [linsert $lines [lsearch -exact $lines .control] ".option sparse"]
}
set core [read_temperature_sweeps core]
dict for {temperature values} $core {
    set rail [dict get $values v_vreg]
    set swing [expr {$rail - [dict get $values v_vctrl]}]
    set tail [dict get $values v_vcs]
    if {$rail < 2.0 || $rail > 2.8 || $tail < 0.3 || $tail > 1.8 || $swing < 0.8 || $swing > 2.0} {
        error "bias core point at $temperature C is off: $values"
    }
}

# v_sw = v_sg,s + (v_sg,s - v_sg,228) (r_fix + r_string) / r_top, where v_sg,s is taken from the
# swing at code 32, so that it holds both otas' own offsets
set sense_name "v_${inner}sense"
set top_name "v_${inner}top"
foreach temperature $temperatures {
    set values [dict get $core $temperature]
    set rail [dict get $values v_vreg]
    set swing32($temperature) [expr {$rail - [dict get $values v_vctrl]}]
    set vdiff($temperature) [expr {[dict get $values $top_name] - [dict get $values $sense_name]}]
    set vsg($temperature) [expr {$swing32($temperature) - $vdiff($temperature) * [chain_ratio 32 $temperature]}]
    puts [format "sensor_%sc_v = %.5f" [label $temperature] [expr {$rail - [dict get $values v_i_cp]}]]
    puts [format "tpc_offset_%sc_mv = %.4f" [label $temperature] \
        [expr {1e3 * ([dict get $values v_i_cp] - [dict get $values $sense_name])}]]
    puts [format "vdiff_%sc_v = %.5f" [label $temperature] $vdiff($temperature)]
}

# ring against its bias: vctrl from the chain at each code, and vcs where a half cell of the
# ring, as the replica's, pulls its low side down to vctrl
proc swing_at {code temperature} {
    global vsg vdiff
    expr {$vsg($temperature) + $vdiff($temperature) * [chain_ratio $code $temperature]}
}
set lines [header "half cell of the ring, low side against the tail gate"]
lappend lines "vrail rail 0 2.4" "rrail rail vreg 10" "vbias_ctrl vctrl 0 1.2" "vbias_cs vcs 0 0.9" \
    "xhalf vreg 0 vctrl vcs vreg 0 high low ring_stage" \
    ".control" "set wr_singlescale" "set wr_vecnames"
foreach temperature $temperatures {
    set rail [dict get $core $temperature v_vreg]
    foreach code $ring_codes {
        lappend lines "option temp=$temperature" "alter vrail dc=$rail" \
            "alter vbias_ctrl dc=[format %.6f [expr {$rail - [swing_at $code $temperature]}]]" \
            "dc vbias_cs 0.4 1.6 0.002" "wrdata half_[label $temperature]_$code.txt v(low)" "destroy"
    }
}
lappend lines "rusage time" ".endc" ".end"
run_ngspice half $lines
foreach temperature $temperatures {
    set rail [dict get $core $temperature v_vreg]
    foreach code $ring_codes {
        set table [clock::read_table [file join $folder half_[label $temperature]_$code.txt]]
        set control [expr {$rail - [swing_at $code $temperature]}]
        set found [clock::crossings [dict get $table v-sweep] [dict get $table v_low] $control fall]
        if {[llength $found] != 1} {
            error "the half cell's low side crosses vctrl [llength $found] times at $temperature C, code $code"
        }
        set gate($temperature,$code) [lindex $found 0]
    }
    puts [format "replica_vcs_error_%sc_mv = %.4f" [label $temperature] \
        [expr {1e3 * ($gate($temperature,32) - [dict get $core $temperature v_vcs])}]]
}

# ring alone, released from reset at 50 ns; it starts at full swing at its settled bias, so
# periods 2 to 4 are read, which 4.5 us holds down to 1.2 MHz
# the converter loads outp and outn as in the whole circuit, with i_cmp at the regulator's own
# current at each temperature, its clk into the clock bench's load, and por_n as the ring's
# reset inverted; i_cmp comes from 2.85 V through 400 kohm against the converter's own diode
# (about 0.85 V), set at each temperature for the regulator's current
if {![regexp -line -nocase {^\.subckt\s+converter\M} $netlist]} {
    error "the netlist has no converter to load the ring with; list converter in this bench's cells"
}
set lines [header "ring against its bias, loaded by the converter"]
lappend lines "vrail rail 0 2.4" "rrail rail vreg 10" \
    "vcore core 0 $core_level" "rcore core vdd_core 1" \
    "vbias_ctrl ctrl 0 1.2" "rctrl ctrl vctrl 1k" \
    "vbias_cs cs 0 0.9" "rcs cs vcs 10k" \
    "vbias_cmp cmp_source 0 2.85" "rcmp cmp_source i_cmp 400k" \
    "vreset reset 0 pwl(0 2.4 50n 2.4 60n 0)" "rreset reset rst 1k" \
    "vrelease release 0 pwl(0 0 50n 0 60n 2.4)" "rrelease release por_n 1k" \
    "xring vreg 0 vctrl vcs rst outp outn ring" \
    "xconverter vreg vdd_core 0 i_cmp outp outn por_n clk converter" \
    "xwp outp 0 cparasitic c=15f" "xwn outn 0 cparasitic c=15f" \
    "xwvctrl vctrl 0 cparasitic c=25f" "xwvcs vcs 0 cparasitic c=25f" \
    "xwcmp i_cmp 0 cparasitic c=10f" "xwclk clk 0 cparasitic c=10f" \
    "xload clk 0 cap_cmim w=11.5u l=11.5u" \
    ".control" "save outp outn" "set wr_singlescale" "set wr_vecnames"
foreach temperature $ring_temperatures {
    set rail [dict get $core $temperature v_vreg]
    foreach code $ring_codes {
        set name ring_[label $temperature]_$code
        lappend lines "option temp=$temperature" "alter vrail dc=$rail" \
            "alter vbias_ctrl dc=[format %.6f [expr {$rail - [swing_at $code $temperature]}]]" \
            "alter vbias_cs dc=[format %.6f $gate($temperature,$code)]" \
            "alter vbias_cmp dc=[format %.6f [expr {0.85 + 400e3 * $icmp($temperature)}]]" \
            "tran 2n 4.5u" \
            "wrdata $name.txt v(outp) v(outn)" "rusage time" "destroy"
    }
}
lappend lines ".endc" ".end"
run_ngspice ring $lines
foreach temperature $ring_temperatures {
    set swings {}
    set frequencies {}
    foreach code $ring_codes {
        set table [clock::read_table [file join $folder ring_[label $temperature]_$code.txt]]
        set times [dict get $table time]
        set ring [clock::difference [dict get $table v_outp] [dict get $table v_outn]]
        set rises [clock::crossings $times $ring 0.0 rise]
        set falls [clock::crossings $times $ring 0.0 fall]
        lappend frequencies [expr {1e6 * [lindex [clock::frequency_duty $rises $falls 60e-9 2 4] 0]}]
        lappend swings [swing_at $code $temperature]
        set ring_frequency($temperature,$code) [lindex $frequencies end]
    }
    lassign [model::ring_fit $swings $frequencies] ring_vt($temperature) gain
    set ring_gain($temperature) [expr {$gain * ($vsg($temperature) - $ring_vt($temperature)) ** 2 / $icp($temperature)}]
    puts [format "ring_%sc_code32_mhz = %.5f" [label $temperature] [expr {1e-6 * [lindex $frequencies 1]}]]
}

# parameters over temperature, each at 27 C with its first and second coefficients
proc terms {array relative} {
    upvar #0 $array values
    global reference
    set points [lsort -real [array names values]]
    model::temperature_terms $points [lmap temperature $points {set values($temperature)}] $reference $relative
}
# each material's coefficients from all of its pieces in the chain
foreach temperature $temperatures {
    if {$ohms(top,rsil,$temperature) != 0} {
        error "r_top must be rhigh alone"
    }
    foreach material {rhigh rsil} {
        set total${material}($temperature) 0.0
        dict for {group list} $pieces {
            set total${material}($temperature) [expr {[set total${material}($temperature)] + $ohms($group,$material,$temperature)}]
        }
    }
}
set parameters [dict create temperature_ref $reference supply_ref $supply]
foreach {name array relative} {icp icp 1 vsg vsg 0 vdiff vdiff 0} {
    lassign [terms $array $relative] value first second
    dict set parameters $name $value
    dict set parameters ${name}_tc1 $first
    dict set parameters ${name}_tc2 $second
    if {$name eq "icp"} {
        dict set parameters icp_line $icp_line
    }
}
# the string's pieces are taken from the sweep point nearest 27 C to 27 C by their material's fit
set nearest [lindex $temperatures 0]
foreach temperature $temperatures {
    if {abs($temperature - $reference) < abs($nearest - $reference)} {
        set nearest $temperature
    }
}
foreach material {rhigh rsil} {
    lassign [terms total$material 1] value first second
    dict set parameters ${material}_tc1 $first
    dict set parameters ${material}_tc2 $second
    set delta [expr {$nearest - $reference}]
    set shift($material) [expr {1.0 / (1.0 + $first * $delta + $second * $delta ** 2)}]
}
dict set parameters r_top [expr {$ohms(top,rhigh,$nearest) * $shift(rhigh)}]
dict set parameters r_fix [expr {$ohms(fix,rsil,$nearest) * $shift(rsil)}]
dict set parameters r_fix_high [expr {$ohms(fix,rhigh,$nearest) * $shift(rhigh)}]
foreach {name array relative} {ring_vt ring_vt 0 ring_gain ring_gain 1} {
    lassign [terms $array $relative] value first second
    dict set parameters $name $value
    dict set parameters ${name}_tc1 $first
    dict set parameters ${name}_tc2 $second
}
foreach material {high sil} {
    set sum 0.0
    for {set code 0} {$code < 64} {incr code} {
        set sum [expr {$sum + $ohms(string$code,r$material,$nearest) * $shift(r$material)}]
        dict set parameters string_${material}_$code $sum
    }
}
if {[catch {exec git -C $root describe --always --dirty} commit]} {
    set commit "an unversioned tree"
}
model::write_parameters [file join $folder model_parameters.txt] \
    "written by benches/model.tcl from $commit in $folder at corner $corner" $parameters

# the model in icarus: every code over temperature at the corner's supply, the trim point at
# 3.3 V and 27 C, nominal first and then each pair of offsets
set grid {}
for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
    lappend grid $temperature
}
set grid [lsort -integer -unique [concat $grid $compare_temperatures $reference]]
set tpc_offsets [model::normal_samples $offset_seed $offset_samples $sigma_tpc]
set replica_offsets [model::normal_samples [expr {$offset_seed + 1}] $offset_samples $sigma_replica]
set channel [open [file join $folder grid.txt] w]
puts $channel "[llength $grid] [expr {$offset_samples + 1}] $supply $reference"
puts $channel $grid
puts $channel "0 0"
foreach tpc $tpc_offsets replica $replica_offsets {
    puts $channel "$tpc $replica"
}
close $channel
file copy -force [file join $root model bunsen_clock.sv] [file join $folder bunsen_clock.sv]
set channel [open [file join $folder records.sv] w]
puts -nonewline $channel [model_bench_head records]
puts $channel {
    integer file, count, samples, sample, index, code, fields;
    real temperatures [0:63];
    real supply, reference, tpc, replica;

    initial begin
        dut.load_parameters("model_parameters.txt");
        file = $fopen("grid.txt", "r");
        if (file == 0)
            $fatal(1, "no grid.txt");
        fields = $fscanf(file, "%d %d %f %f", count, samples, supply, reference);
        for (index = 0; index < count; index = index + 1)
            fields = $fscanf(file, "%f", temperatures[index]);
        for (sample = 0; sample < samples; sample = sample + 1) begin
            fields = $fscanf(file, "%f %f", tpc, replica);
            if (fields != 2)
                $fatal(1, "grid.txt ends at sample %0d", sample);
            dut.offset_tpc = tpc;
            dut.offset_replica = replica;
            dut.supply = 3.3;
            dut.temperature = reference;
            for (code = 0; code < 64; code = code + 1)
                $display("trim %0d %0d %.9e", sample, code, dut.frequency_hz(code));
            dut.supply = supply;
            for (index = 0; index < count; index = index + 1) begin
                dut.temperature = temperatures[index];
                for (code = 0; code < 64; code = code + 1)
                    $display("f %0d %0g %0d %.9e", sample, temperatures[index], code, dut.frequency_hz(code));
            end
        end
}
puts -nonewline $channel [model_bench_tail]
close $channel
exec iverilog -g2012 -o records.vvp records.sv bunsen_clock.sv
set text [exec vvp -n records.vvp]
if {[string first "\ndone" $text] < 0} {
    error "the model run did not finish: [string range $text end-300 end]"
}
set trim_curves [dict create]
set curves [dict create]
foreach line [split $text "\n"] {
    if {[regexp {^trim (\d+) (\d+) (\S+)$} $line -> sample code frequency]} {
        dict set trim_curves $sample $code [model::number $frequency]
    } elseif {[regexp {^f (\d+) (\S+) (\d+) (\S+)$} $line -> sample temperature code frequency]} {
        dict set curves $sample $code [expr {int($temperature)}] [model::number $frequency]
    }
}
if {[dict size $curves] != $offset_samples + 1} {
    error "the model gave [dict size $curves] samples, not [expr {$offset_samples + 1}]"
}

# records of the model
puts [format "model_temp_error_codes_pct = %.4f" [model::drift_pct [dict get $curves 0] $reference]]
set errors {}
foreach sample [dict keys $curves] {
    set code [clock::search_rule [dict get $trim_curves $sample] $threshold]
    set over [dict values [dict get $curves $sample $code]]
    set error [clock::worst_error_pct $over $target]
    if {$sample == 0} {
        puts "model_trim_code = $code"
        puts [format "model_temp_error_pct = %.4f" $error]
    } else {
        lappend errors $error
    }
}
lassign [model::mean_sigma $errors] mean sigma
puts [format "model_offset_sigma_tpc_mv = %.4f" [expr {1e3 * $sigma_tpc}]]
puts [format "model_offset_sigma_replica_mv = %.4f" [expr {1e3 * $sigma_replica}]]
puts [format "model_temp_error_offsets_mean_pct = %.4f" $mean]
puts [format "model_temp_error_offsets_sigma_pct = %.4f" $sigma]
puts [format "model_temp_error_offsets_max_pct = %.4f" [tcl::mathfunc::max {*}$errors]]

# the fit and the committed file that the logic bench reads, each through the model at every
# code over the grid at the corner's supply, at the trim point and at the ring sweep's points
set committed [file join $root tests cases model_$corner.txt]
if {![file readable $committed]} {
    error "no committed parameters $committed for corner $corner"
}
file copy -force $committed [file join $folder committed_parameters.txt]
set channel [open [file join $folder points.txt] w]
foreach temperature [lsort -real -unique [concat $grid $ring_temperatures]] {
    for {set code 0} {$code < 64} {incr code} {
        puts $channel "$supply $temperature $code"
    }
}
if {$supply != 3.3} {
    for {set code 0} {$code < 64} {incr code} {
        puts $channel "3.3 $reference $code"
    }
}
close $channel
set channel [open [file join $folder points.sv] w]
puts -nonewline $channel [model_bench_head points]
puts $channel {
    reg [8*256-1:0] parameters, list;
    integer file, fields, code;
    real supply, temperature;

    initial begin
        if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("points=%s", list))
            $fatal(1, "no +parameters or +points given");
        dut.load_parameters(parameters);
        file = $fopen(list, "r");
        if (file == 0)
            $fatal(1, "no point list %0s", list);
        fields = $fscanf(file, "%f %f %d", supply, temperature, code);
        while (fields == 3) begin
            dut.supply = supply;
            dut.temperature = temperature;
            $display("point %0g %0g %0d %.9e", supply, temperature, code, dut.frequency_hz(code));
            fields = $fscanf(file, "%f %f %d", supply, temperature, code);
        end
}
puts -nonewline $channel [model_bench_tail]
close $channel
exec iverilog -g2012 -o points.vvp points.sv bunsen_clock.sv
set fitted [model::read_points [exec vvp -n points.vvp +parameters=model_parameters.txt +points=points.txt]]
set stored [model::read_points [exec vvp -n points.vvp +parameters=committed_parameters.txt +points=points.txt]]
puts [format "committed_freq_diff_pct = %.4f" [model::worst_difference_pct [model::pair_points $fitted $stored]]]
set pairs {}
foreach temperature $ring_temperatures {
    foreach code $ring_codes {
        lappend pairs [list [model::point_frequency $fitted $supply $temperature $code] $ring_frequency($temperature,$code)]
    }
}
puts [format "fit_scatter_pct = %.4f" [model::worst_difference_pct $pairs]]
if {!$transistors} {
    exit 0
}

# whole circuit on transistors, one run for each temperature with the codes in turn; a jump
# of 30 codes settles within 0.02 % in 3 us at slow, so the slots are longer than the sweep's
set timing [dict create start 6.5e-6 slot 5.0e-6 settle 3.2e-6]
set pairs {}
foreach temperature $compare_temperatures {
    set name full_[label $temperature]
    set frequencies [clock::stepped_run $root $folder $name $compare_codes $timing "temp=$temperature"]
    foreach code $compare_codes simulated $frequencies {
        set simulated [expr {1e6 * $simulated}]
        set modelled [dict get $curves 0 $code $temperature]
        set full($code,$temperature) $simulated
        lappend pairs [list $modelled $simulated]
        puts [format "full_%sc_code%d_mhz = %.5f" [label $temperature] $code [expr {1e-6 * $simulated}]]
        puts [format "model_%sc_code%d_mhz = %.5f" [label $temperature] $code [expr {1e-6 * $modelled}]]
    }
}
puts [format "error_pct = %.4f" [model::worst_difference_pct $pairs]]
foreach code $compare_codes {
    lassign $compare_temperatures cold middle hot
    puts [format "slope_code%d_ppm_per_k = %.2f" $code \
        [model::slope_ppm_per_k $full($code,$cold) $full($code,$middle) $full($code,$hot) $cold $hot]]
}
