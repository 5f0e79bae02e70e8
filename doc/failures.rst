Design failures
===============

Each entry is a failure seen in a schematic run while the first-cut circuit was brought up, with its cause and the fix that is in the circuit or bench now.

Regulator
---------

Start-up held by its own output
   The first start-up path drew its kick current from vreg, so a dead regulator could never start. The kick now pulls up from vdd and is switched off once the error amplifier's bias is flowing. The reg_start bench shows it at both ramps.

Overshoot on a 1 us ramp
   vreg reached 2.97 V on the 1 us ramp, because the start-up kick was still strong when the reference settled. The kick was made weaker and vref gained an RC filter, so the output rises with the reference.

por released during dropout
   With vdd below the point where the regulator leaves dropout, the comparator saw vreg close to its target and released the ring early. The comparator's second stage is a PMOS stage from vdd, which holds por high until vdd has headroom.

Reference moved 1 % at fast
   The reference pull-up was too weak at ff, 125 C, so vreg moved with the leakage of the sink. The pull-up is 40 um wide and the sink current was doubled.

Bias loops
----------

TPC loop margin of 33 degrees
   The tap tree's switches put several picofarads on the chain, which made a second pole near the OTA's unity-gain frequency. The switches were halved in width and the dominant capacitor on the sink node grew to 6.5 pF (66 um square cap_cmim), which gives 58 degrees or more at every corner.

Replica loop margin of 50.7 degrees at slow
   At ss, -40 C with vcomp at 1.6 V the replica OTA's output pole was too close to the ring's bias pole. The compensation capacitor on vcs went from 1.35 pF to 3.75 pF.

Trim steps spread over temperature
   With a plain rhigh string the step at a given code moved by about 15 % between -40 C and 125 C, and the fast corner's range came out short. Every string unit is now rhigh with a series rsil part carrying 0.32 of its resistance, so the ratio of the units follows the ratio of R_fix to R_top at every code.

Trim range short below code 32 at fast
   With one proxy step of 0.80 % for every code, the trim sweep at fast gave 19.6 % below code 32 against the 20 % row, while the range above was 24.3 %. The ring's steps at ff, 125 C are about 0.68 % below code 32 and 0.71 % above. The string now has proxy steps of 0.844 % below code 32 and 0.736 % above, which moves range from the upper half to the lower one.

Ring and converter
------------------

Duty cycle of 51 %
   The converter's output inverter was unbalanced, so clk came out at 51 % duty at tt. The pull-down was made shorter and the pull-up wider, which gives 49.2 % to 49.5 % over the corners.

Benches
-------

No DC operating point at 60 C
   The whole circuit's operating point did not converge at 60 C with code 32, neither with gmin nor with source stepping, and neither tighter tolerances, a shunt resistance nor node sets helped. Each block converges alone. The frequency runs now start with vdd rising from zero in 1 us, so each run starts from the reset that por holds instead of from an operating point. At tt, 27 C both starts give 2.053 MHz to within 0.1 %.

Time step too small with a 5 ns step
   To save time the frequency runs were tried with a largest step of 5 ns. The run at code 63, tt ended at 4.9 us with a time step too small at vdd, and single periods scattered by 0.2 %. Every full-circuit run uses 2 ns.

Code lost on reset
   The supply bench set code 63 with alter and then reset the circuit for each supply level, and the reset restored code 0, so both codes gave the same figures. The code is now a parameter of the deck, changed with alterparam ahead of the reset.

Trim sweep windows with one edge
   A code's window could hold a single rising edge, which gives no period. The post script now needs two or more edges in every window and fails otherwise.

Trim sweep steps scattered at slow
   With 1 us of settling after each code change, the steps of the slow sweep scattered by about 0.04 % from one code to the next, because the replica loop was still moving about 2 us after the tap changed. The sweep now waits 1.5 us after each change before it counts.

Trim sweep window with one edge at slow
   With the graded string of 0.844 % and 0.736 % steps, code 1 at slow runs near 1.3 MHz, a period of about 0.77 us, and the 1.5 us window of a 3 us slot held a single rising edge, so the post script stopped. The slot is now 3.3 us, and its 1.8 us window holds two rising edges down to 1.1 MHz.

A trim step of 0.911 % at slow from one window's scatter
   At slow the lowest codes have one or two periods in a window, and a frequency from the rising edges alone scattered by about 0.03 % from code to code. The steps below code 32 alternated between 0.77 % and 0.91 % around a mean near 0.85 %, and the largest, 0.911 % at code 4, missed the 0.9 % row. The post script now pools the periods between rising edges with those between falling edges, which gave 0.892 % as the largest step from the same run. The margin is small, and the string's lower half carries the larger proxy step so that the fast corner keeps 20 % of range below code 32.

Time step too small at -40 C in the trim bench
   At tt, code 32 and -40 C the trim bench's run stopped at 4.56 us, as por began to fall, with a time step too small at vdd. The same run completes with a relative tolerance of 5e-4 (2.0443 MHz) or an absolute current tolerance of 1e-11 A (2.0446 MHz), so the circuit is sound and the Newton iteration fails at one time point; the device where it fails has not been found. In each of the two whole sign-off runs it came back in three of the six tt trim sessions (the nominal one and two mismatch samples), always at code 32 and -40 C and between 4.50 us and 4.63 us, so it belongs to that operating point rather than to chance. The trim bench now repeats a stopped run once with reltol=5e-4 and prints a note, and fails if the repeat stops too. A deck bench cannot do the same, since signoff voids a deck run that prints the message.

A planted fault that was not caught
   The first planted start-up fault moved the kick onto the cascode gate, where the regulator still started within the limit. The fault now connects the kick to the wrong mirror gate, which is a slip of the same kind that the reg_start bench catches at tt and slow.

Layout
------

PCell library missing in batch mode
   ``klayout -b`` skips the autorun macros, so the kit's library SG13_dev was never registered and every PCell call returned nothing. ``make layout`` now runs KLayout with ``-zz`` and KLAYOUT_PATH set to the kit's klayout folder, which runs the autorun macros without a window.

Drawing grid
   The first drawn core had thousands of off-grid shapes, because the row offsets, the resistor column height and the tree positions were computed in floating point, and the string's resistor lengths were given to 1 nm (0.803 um) while the PCells draw l exactly as given. Every placement is now snapped to 5 nm, and tpc_string.tcl rounds each length to 5 nm, which changes no unit's resistance by more than 0.2 %.

TPC loop margin on the extracted core
   With the 6.5 pF compensation cap of the schematic the extracted core gave a TPC loop phase margin of 37.5 deg (tpc_loop, slow, -40 C), against 58.4 deg on the schematic with its estimated wire loads. The string and tap tree carry about 0.7 pF of wiring to vss and to the code lines, and every tap swings with the chain's bottom node, so the sink current reaches the sense node through a pole near 3 MHz. Deleting only the string's and the tree's extracted capacitors from the netlist raised the margin from 46 deg to 61 deg (tt, 27 C). The compensation cap is now 15 pF, in two 71 um halves because the kit allows at most 5625 um2 of MIM per device.

Full-circuit runs slowed by the extracted core
   With Magic's netlist of bias_core, about 4,400 coupling capacitors, the clock bench at tt took 450 s of ngspice analysis against 51 s on the schematic, which would stretch the whole sign-off run far past its time. Most of those capacitors are under 1 fF. layout/lump.tcl moves each coupling under 1 fF to vss at both of its nets, and signoff/bunsen_clock.toml simulates that netlist. The clock bench at tt then took 49 s and gave 2.0543 MHz and 47.75 % duty, against 2.0540 MHz and 47.99 % with Magic's netlist. The TPC loop's margin reads lower on it (53.4 deg against 57.1 deg at slow, -40 C), because the grounded couplings load the string harder.

Time step too small with KLU and a 5 ns step
   With KLU and a 5 ns largest step, three of the six supply runs at tt stopped with a time step too small at vdd (4.8 us, 5.3 us and 11.7 us), and the clock deck at tt with a 10 ns step stopped at 4.96 us, at the ring's first edges after por fell. At -40 C and code 32 the same deck with a 5 ns step stopped at 5.57 us, as the trim bench's runs did with 2 ns. In the last accepted points before the stop, outp and outn of the ring's buffer switch by 0.8 V in 10 ns while both comparators of the converter switch, and the failed Newton iterations drive every rsil unit of the tap string past its jmax. The 10 ns stop at tt stayed with linear resistors in place of the kit's rsil, rhigh and rppd, with the shorted PMOS dummies of bias_core removed, with vdd fed through 1 mohm or decoupled by 15 pF, with plain capacitors in place of cap_cmim and its 55 mohm series resistor, with the sparse solver instead of KLU, with trapezoidal integration or gear of order 2, and with abstol=1e-11, chgtol=1e-12, trtol=50, itl4=100 or gmin=1e-10. Without the converter it stopped at 13.2 us instead, and reltol=5e-4 moved it from 4.96 us to 5.70 us. The step falls to 1e-20 s before the run stops, so the Newton iteration, not the truncation error, fails. The node that ngspice names is not the cause: with vdd fed straight from its source the 10 ns run stopped naming vdd_core, and with vdd_core fed straight too it named trim5, the next node of the netlist. The iteration therefore fails at every node at once, as when a device returns a value that is not a number or far out of range, which fits the jmax warnings of the string. The device where the iteration fails is not found, so every full-circuit run keeps the 2 ns step.

No operating point of the whole circuit
   The operating point of the whole circuit at code 32 fails in gmin stepping with a singular matrix at nodes of the tap string (an rsil unit's internal node, tap38, r34_mid) and at an internal node of a ring tail transistor, then in source stepping. With por held at 2.4 V by .ic the point converged at 60 C but not at 27 C, and with por and vreg both held it converged at 27 C, and with a 5 ns step the ring then ran at 2.05290 MHz against 2.05291 MHz from power-up. A start that converges at some temperatures only would void runs at random, so the frequency runs still start from power-up.

Impact ionization behind the stopped runs
   The stopped runs come from the impact-ionization current of the kit's sg13_hv PSP models (swimpact=1 in sg13g2_moshv_parm.lib). With a copy of the kit's model cards that sets swimpact=0 for both device types, and nothing else changed, every case that had stopped ran through: the clock deck with a 10 ns step at 27 C and at 60 C, the -40 C case with a 5 ns step, and all six supply runs at tt with a 5 ns step. With swimpact=0 for NMOS only or for PMOS only, the 10 ns run still stopped, at 5.2 us and 10.8 us. Switching the term off is no fix, because it moves the frequency by about 0.1 % (code 0 at tt, 1.58651 MHz against 1.58793 MHz, and code 32 at -40 C, 2.04282 MHz against 2.04441 MHz), so the substrate current of some devices biased near 3 V carries a share of a bias current. The devices whose impact-ionization current fails the iteration are not found. Every bench keeps the kit's models and the 2 ns step, and the trim bench keeps its repeat with reltol=5e-4.

por on a line step inside the supply range
   Running at code 32, a fall of vdd from 3.6 V to 3.0 V in 1 us pulled vreg 7 % low, because the error amplifier had to slew the pass gate through its Miller capacitor with a crossover near 1 MHz. The rail-good comparator sat 3 % under vreg, so por asserted and held the ring for about 3.4 us at tt. The amplifier now runs at 8 uA with a 1.8 pF Miller capacitor and a 20 kohm zero resistor (crossover 2.3 MHz to 4.0 MHz), and por asserts only below 0.901 of the rail, after about 1 us, and releases above 0.951. The line bench shows no assertion at tt, slow and fast.

A feed-forward capacitor that did not help
   A capacitor from vdd to the pass gate was tried against the line dip. Once the loop makes the pass gate follow vdd, that capacitor carries no current, so the dip on the 1 us step stayed at 2.276 V (tt), and the extra gate capacitance took the phase margin to 47.5 degrees at fast. It was removed.

Time step too small in the line bench at slow
   With a 5 ns largest step and the default relative tolerance the line bench stopped at 12.76 us at slow, with vdd flat at 3.0 V. The same deck ran with reltol=1e-4 (125 s of analysis) and with a 2 ns step (101 s). After the gate capacitor went into the rail-bad filter, reltol=1e-4 stopped too, at 4.43 us near por's release at slow, where the trim bench meets the same trouble at -40 C. With reltol=5e-4 the run took 87 s and with a 2 ns step 144 s, with the same figures within 0.04 % of the period. At ss with bcs passives and -40 C (a crossing) reltol=5e-4 with a 5 ns step stopped at 3.26 us as well, and a 2 ns step with either tolerance ran through. The line bench uses a 2 ns step with reltol=5e-4, and the rating deck a 5 ns step with reltol=1e-4.

clk high before the regulator starts
   clk's buffer runs from vdd_core, which comes up before vreg, and with the vreg stages unpowered its input sat low, so clk was high from the first nanosecond and gave a runt as vreg rose. The converter's output stage is now a NAND of the clock path and an enable made from por on the local rail. The enable is low whenever vreg is absent, so clk is low from the start (start-up run at tt, no high sample before the release at 10.02 us).

Ripple on vreg from the converter
   The converter's push-pull mirror draws about 25 uA in one half of the period and little in the other, and the regulator answers that step with about 60 mV on vreg. A local RC branch (2 kohm and 3 pF) for the switching stages removes the edges but not the half-period step, so vreg still ripples 58 mV peak to peak at tt, 24 % of the distance to the assert threshold.

Operating point of the regulator with the rail-good latch
   With the hysteresis, por feeds back into the rail-good comparator, and the regulator's operating point in the reg_loop bench failed at several corners (tt at 125 C, slow and ss with typical passives at -40 C, fs at -40 C). Newton's iteration stopped in a state with the error amplifier's tail node at 0 V and the pass gate at 0 V, and gmin and source stepping failed. A node set of por at 0 V, the state in which the loop runs, gives the operating point at every corner of the sign-off and crossings configurations. Node sets of more nodes (vreg, the pass gate, the tail) did not help.

Time step too small on the 1 ms ramp
   The rail-good comparator flips while vdd ramps at 3 mV/us, and with the new por scheme the 1 ms ramp of reg_start stopped with a time step too small at the beta multiplier (fast at 27 C, sf and fs at 125 C, ss with bcs passives at 27 C). A MIM capacitor on the good node made it more frequent and was replaced by a gate capacitor. An absolute tolerance of 1e-11 A did not help, and KLU did, at each of those corners, so reg_start uses KLU.

Wrong operating point of the replica loop bench at 27 C
   At 27 C the Newton iteration of replica_loop found no operating point, after gmin and source stepping, at tt on the schematic and on Magic's netlist and at slow on the lumped netlist. Its first step reported a singular matrix at mid nodes of the TPC string, where the short rhigh half of a unit meets its rsil half. On the schematic ngspice then stopped, and on the extracted netlists its transient fallback ended with vcs at 3.243 V but vcs_fb at 2.6 mV (tt, 27 C, Magic's netlist), because the 1 MH break and the 1 F injection cap held vcs_fb through that transient. The replica tail was off and vctrl sat at 2.461 V, 1297.9 mV away from vcomp, while the AC analysis converged on its own and still showed 73.6 deg of margin. A node set on vcs and vcs_fb, a pivot threshold (pivrel) of 1e-2 and the KLU solver each mended some of these runs and broke others (slow, 27 C on the schematic, tt, 125 C on Magic's netlist, tt, -40 C on the lumped netlist). The bench now injects in series between vcs and vcs_fb with a 0 V source, so the loop stays closed in the operating point and in any fallback, and the dummy tail gate is gone. The rows replica_op_error and replica_op_headroom judge the point itself (vctrl within 10 mV of vcomp, at least 0.2 V across the OTA output device). With the series injection the bench is right at tt, slow and fast on the schematic and the lumped netlist and at tt on Magic's netlist, except at tt, -40 C on the lumped netlist, where the operating point and its transient fallback both fail, so that run gives no figure. The same deck converges there with a node set of 0.9 V on vcs and vcs_fb, which has not yet been run at the other corners. The slow and fast corners on Magic's netlist have not been run with the series injection.

No TPC loop margin on the schematic at slow, 27 C
   The operating point of tpc_loop was right there (sink gate 0.916 V, vcomp 1.118 V), but the AC solution broke down above 5 kHz, with a loop gain that climbed to 236 dB. A smaller break inductor (1e6 H to 1e8 H), a smaller injection cap and 27.01 C changed nothing, while pivrel=1e-2 or the KLU solver gave 79.4 deg at 0.588 MHz. The pivot threshold also moved the first operating point of the lumped netlist at slow, -40 C to a wrong state (sink gate 2.505 V, vcomp 2.101 V). The bench now uses the same series injection as the replica loop, without the 1 GH break and the 1 F cap, and gives 79.6 deg at slow, 27 C on the schematic. The row tpc_op_sink holds the sink gate between 0.6 V and 1.2 V.

Trim sweep steps on the extracted core
   With the extracted core the slow trim sweep gave a largest step of 0.9525 % against 0.9 % and a smallest of 0.66 %, while the schematic gave 0.8686 %. After each code change the frequency rang for about 2 us, by 0.8 % in the first counted period, where the schematic settled within one period, so the count window caught part of the swing. The slot is now 4.5 us with the count from 2.7 us after the change, which gave 0.8717 % at slow and a range below code 32 of 20.51 % at fast on the extracted core.

Time step too small on the extracted core at slow
   With the extracted core and the default relative tolerance the start-up bench stopped at 12.7 us at slow and two of the four slow sweep runs stopped near 31 us and 37 us, each with a time step too small at vdd. With reltol=5e-4 for every run both ran through (start-up 4.48 us at slow), so the [spice] options carry it and the trim bench's repeat of a stopped run now uses reltol=2.5e-4.

Line steps on the extracted core
   The line bench meets its rows on the schematic (2.73 % longest and 2.87 % shortest period against the settled one at slow) but not on the extracted core (11.57 % and 9.54 % at slow, 7.5 % and 9.1 % at tt). At slow the rising edges of clk stayed within 2 % of the settled period and the falling edges moved at the 100 ns steps, and at tt the rising edges moved at the fall step and the falling edges at the rise step, so which edge moves depends on the ring's phase at the step. Moving the extracted couplings of vcs and vctrl to vss left the figures unchanged, so the path is elsewhere in the drawn core. The rows stood in signoff/pending until the repairs below.

Path of the line step through the extracted core
   The line bench at tt was repeated on the extracted core and on the schematic with more nodes saved, in copies of the deck under build/line. In both runs the converter follows the ring with a fixed delay (7.4 ns to a rising and 8.5 ns to a falling clk edge), and vreg dips alike on the 100 ns fall, from 2.40 V to 2.15 V. What differs is the ring's half period, 281 ns against 256 ns on the first one after the fall, and it follows vcs. On the extracted core vcs falls from 0.905 V to 0.852 V and then rises to 0.948 V, against 0.904 V, 0.889 V and 0.931 V on the schematic. The replica OTA moves vcs because vcomp lags vreg while vctrl follows it within about 10 mV. vctrl minus vcomp reaches -80 mV on the fall and +133 mV on the recovery, against -30 mV and +71 mV on the schematic. Which clk edge moves depends on the ring's phase at the step. In this run the rising edges moved at the fall and the falling edges at the rise.

   The lag comes from the capacitance that hangs on the TPC chain below r_fix. The string taps carry 265 fF to vss and their mid nodes 64 fF, the inner nodes of the tap tree 185 fF to vss and 298 fF to the code lines, vcomp 43 fF and the chain bottom 53 fF. The sink fixes the chain current, so the charge of all of it must pass r_top and r_fix during the step. Copies of the extracted netlist gave these figures (line bench, tt, scratch runs):

   ====================================================  ========  ========
   Change to the extracted netlist                       Longest   Shortest
   ====================================================  ========  ========
   none                                                  7.52 %    9.08 %
   tree nodes and vcomp without their capacitors         4.85 %    6.70 %
   chain nodes' capacitors to vss moved to vreg          3.17 %    4.09 %
   the same at slow (11.57 % and 9.54 % as extracted)    6.05 %    4.77 %
   tree switches 2 um wide instead of 0.5 um             7.89 %    8.84 %
   tree switches 4 um wide                               8.63 %    8.83 %
   ====================================================  ========  ========

   The tree's resistance is therefore not the carrier, while its capacitance and that of the taps is. Even a perfect shield to vreg would leave the slow corner over 5 %, because vcomp there still lags vreg by up to 71 mV through the chain's own resistor and device capacitance, which the schematic has as well.

A capacitor from vcomp to vreg
   A capacitor from vcomp to vreg holds vcomp to the rail through the step, and the tree brings it back to the tap afterwards. With 1 pF the line bench gave 3.43 % and 5.12 % at tt, and with 3.75 pF more on vcs 2.98 % and 3.97 % at tt and 2.24 % and 2.00 % at fast. The tree's nmos switches pass about 1.2 V with their gates at vreg, so they charge vcomp upward only weakly. At slow the same pair left vreg minus vcomp 39 mV above its final value 0.56 us after the release, and the settled window read 1.7365 MHz against 1.6944 MHz, which gave 18.97 % for the shortest period. 3 pF with 3.75 pF more on vcs left the settled window 4.8 % low even at tt (1.9549 MHz), and 2 um switches with 2 pF did not help (2.0391 MHz at tt, 20.08 % at slow). 0.5 pF with 11.25 pF more on vcs gave 2.79 % and 3.86 % at tt and 4.62 % and 5.06 % at slow, with the settled frequency about 0.2 % off at both. No size was found that settles after the release and still holds vcomp through the step, so the capacitor is not drawn.

More capacitance on vcs
   The kick that the vcomp lag gives vcs shrinks as the capacitance on vcs grows. In copies of the extracted netlist 3.75 pF more gave 7.18 % and 5.20 % at tt, and 11.25 pF more gave 5.08 % and 3.71 % at tt, 6.43 % and 5.76 % at slow and 3.21 % and 3.02 % at fast, with the settled frequency unchanged. The drawn core now carries 13.5 pF on vcs: xc1 and xc2 at 71 um by 50 um side by side under the vcs strap, and xc3 at 125 um by 15 um in the free corner right of the tap tree, so no row grows and no tap stub gets longer. signoff run signoff/bias_core.toml passed (DRC, LVS, tpc_pm at least 56.9 deg on Magic's netlist). On the lumped netlist the replica loop has 84.0 deg at 0.49 MHz to 0.62 MHz (tt), and the TPC loop 55.1 deg (tt) and 53.2 deg (slow). The line bench gave 5.55 % and 4.05 % at tt, 6.69 % and 6.00 % at slow and 3.86 % and 3.51 % at fast (build/line/fix1_line), so line_period still fails at tt and slow and line_shortfall at slow.

Half the replica OTA current
   With 13.5 pF on vcs the replica OTA now runs on two of its four tail units (4 uA), which halves its gm, and the other two units stay in the middle of the mirror row as dummies on the mirror gate. With their gates on vdd instead, the line bench at slow stopped with a time step too small at 9.51 us, before the first step (build/line/fix2_line). The line bench on the extracted core gave (build/line/fix3_line):

   ======  =======  ========  =========  ========  ===========
   Corner  Longest  Shortest  High time  Low time  por asserts
   ======  =======  ========  =========  ========  ===========
   tt      3.41 %   2.63 %    48.71 %    48.19 %   0
   slow    3.93 %   4.77 %    47.14 %    46.83 %   0
   fast    2.74 %   2.72 %    49.02 %    47.91 %   0
   ======  =======  ========  =========  ========  ===========

   signoff run signoff/bias_core.toml passed, with tpc_pm at least 56.9 deg on Magic's netlist. On the lumped netlist the replica loop has 86.2 deg at 0.32 MHz to 0.42 MHz (tt) and 86.6 deg (slow), with vctrl within 0.14 mV of vcomp and at least 0.95 V of headroom, and the TPC loop keeps 55.1 deg (tt) and 53.2 deg (slow). The clock bench at tt gave 2.0497 MHz, 49.93 % duty, 123.7 uA and 56.3 mV of ripple, the start-up bench at slow a valid clock after 5.35 us with no runt, and the supply bench at tt a change of 0.083 %.

   The cost is a slower start of vcs, because the OTA now slews 13.5 pF with 4 uA. At slow vcs is still 0.12 V low when por releases the ring, and the first periods are long (885 ns, 634 ns and 602 ns against 591 ns). Periods 3 to 5 after the release, which the clock, trim and supply benches read, come out longer than the later ones by 0.25 % at tt, 0.73 % at slow and 0.08 % at fast, against at most 0.15 % either way with the full current. The trim bench reads the same window, so a code trimmed at tt runs about 0.25 % faster once settled. The trim and trimsweep benches were not rerun.

Trim and supply with the half-current replica OTA
   After the entry above, the trim bench was run at tt on the extracted core (build/line/fix3_trim_tt). It picked code 29 at 2.00027 MHz with a temperature error of 0.61 %, and the five mismatch samples gave 1.9919 MHz to 2.0055 MHz and at most 1.11 %. The supply bench gave a change of 0.083 % at tt and 0.215 % at slow. The trimsweep bench and the trim bench at slow and fast were not rerun.

A 5 ns step with a tighter tolerance
   With reltol=5e-4 and a 5 ns largest step the runs at slow stopped with a time step too small as por fell (line at 4.43 us, supply at 4.51 us), and in the trim sweep one of the four parts stopped the same way at tt and at fast, while the clock, supply, trim and start-up runs at tt ran through. With reltol=2.5e-4 the starts of six sweep parts at tt, fast and slow ran through at 3, 4 and 5 ns, and so did the supply, line and start-up benches at slow. The tighter tolerance takes back the gain of the longer step, because more Newton iterations are needed at every point: a 25 us part of the sweep took 131 s of analysis at slow and 138 s at tt, against 138 s and 144 s with 2 ns and reltol=5e-4, and the clock frequency at tt moved by 0.13 %. Every bench keeps 2 ns and reltol=5e-4.

Where the stopped runs stop
   A run of the clock deck at tt with a 20 ns largest step and trtol=1 stops at 4.08 us, as por begins to fall, after warnings of a singular matrix at the internal source node of a load transistor of the ring's buffer (xb11). The same run goes through with impact ionization switched off in any quarter of the converter's transistors, with a pivot threshold of 1e-2 or with a 1 gohm shunt at every node, and it stops at the same time point with impact ionization switched off in the ring or in the regulator. Any small change of the trajectory near the release therefore avoids the failure, which does not belong to one device. Neither the pivot threshold nor a 1 tohm shunt kept the supply runs at slow from stopping at 5 ns.

Trim sweep settling after a code change
   At slow the frequency swings by 4 % to 7 % in the first period after a code change and rings with a period of about 0.65 us, so it takes 2.7 us to come within 0.01 % of its final value. A change of bit 0 switches every first-level transistor of the tap tree, whose gates and the code lines coupled to vcomp (11 fF each from code0 and code1 on the extracted core) kick the replica loop's input. Moving every extracted coupling of vcomp to vss changed the shape of the swing but not its decay, so the decay belongs to the loops and the slot stays at 4.5 us.

Sign-off runs slowed by an overloaded machine
   The trim sweep ran its four parts at once at every corner, so the sign-off run had up to 17 ngspice runs on 8 cores. Sixteen copies of the clock deck at once took 50 s to 52 s of cpu each, against 42 s to 44 s for two copies, so the sweep now runs two parts at a time. The start-up bench now ends 6 us after por falls instead of at 30 us, and the supply runs at code 63 end 4.2 us after por falls instead of 5.4 us, with the same figures (start-up at tt, slow and fast, 3.451, 4.484 and 2.483 us against 3.45, 4.48 and 2.48 us).

Frequencies read while vcs still slews
   With the half-current replica amplifier, periods 3 to 5 after the release ran 0.07 %, 0.30 % and 0.02 % long together at tt, slow and fast against the settled period, and period 3 alone 0.16 %, 0.67 % and 0.03 % (clock_long table of doc/verification.rst), so the clock, trim and supply benches read a frequency that the part does not keep. They now read periods 5 to 7, within 0.02 % at every corner, and every run ends two periods later (5.4 us after the release, 7.0 us below code 16 and at code 0). On the drawn core with this change the clock bench at tt gave 2.0512 MHz and 49.88 % duty, the trim bench at tt code 29 at 2.0016 MHz with a temperature error of 0.55 %, and the supply bench at slow a change of 0.030 %, against 0.215 % from periods 3 to 5.

A repeated run that had not stopped
   In the sign-off run of commit 051f4f6 the trim bench failed at tt, mismatch sample 2, with one repeated run and no stopped one. The run at -7 C had ended exactly at its target time, 9.20122 us, and the check compared that end with the target as shorter by rounding, so the run was repeated although it was complete. The check now allows 1 ns. The same run also showed that every mismatch sample ran code 32 over temperature, which no row reads there, so a sample now runs the trimmed code alone.

A 5 ns step with a pivot threshold of 1e-2
   At slow, with reltol=5e-4, a 5 ns largest step and pivrel=1e-2, the clock deck, the line deck and all six supply runs ran through, where the line and supply runs had stopped at 5 ns before. The analysis took 31.2 s against 41.8 s for the clock deck with 2 ns (33.2 s at 5 ns without the pivot threshold), 85.5 s against 107.3 s for the line deck, and 25 s to 33 s against 38 s to 42 s a supply run. The clock frequency moved from 1.692152 MHz to 1.692660 MHz (0.03 %), the line figures by at most 0.06 points (excess 3.99 % against 3.93 %). The gain is smaller than the 2.6x of the review because a 5 ns point needs about 4.2 Newton iterations against 2.9 at 2 ns (11145 against 16207 in all). The same options then failed wider: 2 of the 20 mismatch samples of the clock bench at tt stopped at about 4.0 us, as por fell, and 3 of the 4 trim sweep parts at slow stopped, two at the release (4.63 us) and one after a code change (24.6 us). A deck bench cannot be repeated without ngspice's message reaching signoff, which voids the run, so every bench keeps 2 ns. Changing reltol with `option` while a run is paused was tried as well, to run the release at 2.5e-4 and the rest at 5e-4 or 1e-3: the resumed runs took the same time points whatever the new value (3008 accepted points with 5e-4, 1e-3 and 1e-2), so the option does not reach a paused run.

A run-time table that could not be read
   In the sign-off run of commit 439123e every row passed or stood in signoff/pending, but `make check` failed in `make runtime`, because the DC sweeps of the model bench ended without `rusage time`, so their logs held no analysis time and benches/runtime.tcl refused them as it should. Every ngspice deck of the model bench now ends with `rusage time`. A run of model_fit at fast then gave six logs, each with its time, including the KLU attempt that fails at the core's operating point before the sparse solver is tried.

A larger step from a saved state
   To keep the release at 2 ns and run the rest with a larger step, the state of every node of the clock deck at tt was written 0.9 us after the release and read back as .ic lines by a second run with vdd held at 3.3 V. KLU refuses .ic lines on the nodes that only rppd resistors touch, whose diagonal it does not hold, so these runs used the sparse solver. Over the same 5 us the second run took 25.6 s with 2 ns, 21.5 s with 5 ns, where the frequency came out 0.07 % high, and 26.2 s with 20 ns, where each point needed 7.3 Newton iterations and the frequency came out 0.3 % high. With 20 ns and trtol=20 it stopped after 2 us with a time step too small at vdd, so the stops do not belong to the release alone. trtol=20 at 2 ns saved 9 % to 13 % of the clock deck at slow and fast and moved the duty cycle by up to 0.1 point. The clock deck at tt ran 1.37 times faster with the tap tree's 126 switches taken out (vcomp tied to tap 32) and 1.23 times faster again with every kit resistor as a plain one, so the cost lies in the devices that the design holds, and no bench option was changed.

A core count read under signoff
   The trim sweep chose two runs at a time from `nproc`, which honours OMP_NUM_THREADS, and signoff sets that to 1 in every job's environment. In the first 8-core run of commit 9d9cf1f every part therefore ran alone, and that run was stopped after about 11 minutes. The bench now asks nproc with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed, which gives the cores of the process's affinity (2 under `taskset -c 0,1`, 8 on the whole machine).

Trapezoidal steps that stop at vdd
   The frequency runs now take trapezoidal steps of up to 4 ns (doc/verification.rst, Integration of the frequency runs). Without further change, the first run of the trim sweep at tt (codes 0 to 31) stopped with a time step too small at 105.6 us, 95 ns after the code changed from 21 to 22, with the trouble at node vdd; codes 20 to 24 from their own power-up at tt ran through, so the stop belongs to the path of time points and not to one code change. With 5 ns steps the run of code 32 at slow stopped at the release (4.63 us, also at vdd), and with 4 ns steps and reltol=1e-3 a run of codes 0 to 5 at fast stopped at 23.96 us, again at vdd, every time it was run. vdd is fed through 1 ohm and holds only the pin's own capacitance, so the source has a time constant of picoseconds, far below the step; the trapezoidal rule does not damp such a mode but flips its sign from one point to the next. With 1 nF or 4 nF of cap_cmim at vdd the same run at fast ran through to its end (33.5 us). The frequency runs now carry 1 nF at the vdd pin, the chip's decoupling behind the 1 ohm source (clock::supply_decap), which left the frequency of code 32 over periods 5 to 7 unchanged in its sixth digit (2.05182 MHz at tt, 1.69233 MHz at slow) and the Newton iterations within 3 %. With the capacitor and reltol=1e-3 the second trim sweep run at tt still stopped at 78.8 us, 0.3 us after the code changed from 46 to 47, again at vdd and after warnings of a singular matrix at an internal node of the branch resistor of bit 5's level shifter, and it stopped there every time it was run. The same run went through with pivrel=1e-2, stopped at 76.6 us with rshunt=1e12, and stopped at 78.8 us with itl4=40; without the capacitor, pivrel=1e-2 did not keep the run at fast above from stopping (22.99 us). The trapezoidal attempts therefore take pivrel=1e-2 as well, and a run that still stops is repeated with trapezoidal steps of 3 ns, then with gear's 2 ns and reltol=2.5e-4.

Runs that end once their periods are read
   The trim bench's runs over temperature were given a span of 8.5 periods at 0.95 of the frequency expected from the runs at 27 C, in place of 5.4 us, to save about a tenth of each run. At slow, -40 C, the trimmed code's first rising edge came 0.90 us after the release and its first periods ran 13 %, 4 % and 1.3 % long, so the run held only 7 rising edges after the release instead of 8, and the bench failed. The saving left with a safe span (about 0.4 us of 10 us a run) did not pay for the change, and every run keeps 5.4 us.

Trapezoidal steps with damping
   ngspice's xmu option blends the trapezoidal rule with backward Euler, which damps stiff modes such as the one at vdd. With xmu=0.45 and 0.49 the frequency of code 32 at tt came out 0.16 % and 0.03 % above gear's 1 ns run, against 0.002 % for the plain trapezoidal rule, so xmu stays at 0.5.

A looser tolerance with trapezoidal steps
   reltol=1e-3 in place of 5e-4 took 10 % to 12 % fewer Newton iterations with trapezoidal steps of 4 ns (code 32, tt and slow), with the frequency within 0.03 % of gear's 1 ns run, but it was the run at fast above that stopped at 23.96 us before vdd carried its capacitor. With the capacitor the first attempt took reltol=1e-3 for a while, and the trim sweep's two runs at tt then stopped three times in four runs: the second run at 78.8 us without the pivot threshold, and with pivrel=1e-2 the first at 99.99 us and the second at 107.5 us, each at vdd and in the middle of a slot; the two repeats with 3 ns that ran to their end went through (the third was ended unfinished when the method changed), at the cost of the stopped part and a longer run. Both runs went through with 4 ns steps, pivrel=1e-2 and reltol=5e-4 (172402 and 196582 Newton iterations, against 179910 and 202829 with 3 ns and reltol=1e-3), so every attempt keeps the deck's reltol=5e-4.

Mismatch draws moved by the vdd capacitor
   In the sign-off run of commit 4680cb9 the five mismatch samples of the trim bench landed on codes 30, 29, 24, 27 and 30 with errors after trim of 0.80 %, 0.66 %, 0.32 %, 0.59 % and 0.57 %, where the benches of 5d3ef0c on the same netlist gave codes 28, 24, 29, 26 and 29 and 0.69 %, 0.67 %, 0.97 %, 0.49 % and 1.12 % (``signoff sim signoff/bunsen_clock.toml trim --corner tt``). The 1 nF cap_cmim at vdd draws its own number from the kit's mismatch model, and it stood before the circuit in the decks, so every seed gave the circuit other draws. With the capacitor after the load, the same seeds landed on the earlier codes again, with errors of 0.68 %, 0.66 %, 0.96 %, 0.49 % and 1.14 %, each within 0.015 points of the earlier method's. The capacitor now follows the load in every deck.

Brown-out reset
---------------

No reset in a dip to 1.0 V
   With vdd falling from 3.3 V to 1.0 V in 1 us, held 10 us and back in 1 us, por never asserted at tt, slow or fast, and clk ran on at 0.25 MHz to 1 MHz with vreg near 0.95 V. The rail-bad pull-down of the good node and the rail comparator's tail took their bias from the beta multiplier, so below its floor nothing discharged good, which floated near vreg. The pull-down is now a 2 Mohm rhigh resistor, good's pull-up is a copy of the core's current, and a second comparator asserts por while vdd is short of headroom (doc/design_review.rst, S-1).

Comparators that read good on a collapsed rail
   In the first cut the two comparators drove pmos pull-ups of good directly, with a low output meaning good. At vdd = 1.0 V the beta multiplier still ran (bm_ngate at 0.62 V at tt) while the comparators' pmos mirrors on vreg (0.86 V) had lost their headroom, so the tails pulled both outputs to 0.12 V, the pull-ups conducted and good settled at 0.52 V against the resistor. por asserted only during the return (regulator alone, tt, slow and fast). The comparators now read good on a high output, which a collapsed mirror cannot give, each drives a pmos second stage against a long nmos on vreg, and good's pull-up is a 2 uA copy of the i_cmp mirror, which is off whenever the core is.

clk high as por asserts
   With the converter's enable made from por inside the converter, clk stayed high for 5.0 ns (tt), 13.9 ns (slow) and 2.0 ns (fast) after por passed half of vreg in a dip. On a rail of 0.95 V the enable inverter switches only once por is above the nmos threshold, about 0.75 V. A skewed enable inverter with a weaker por pull-up made it 11.0 ns at tt. The converter now takes por_n from the regulator as its enable, and por's own pull-up is weak (w=0.5u l=4u), so that por rises after clk has gone low. A pull-up of w=1u l=1u still left 3.7 ns at slow and 0.2 ns at fast, in the second dip, where vreg is at its full level.

Stacked start-up pull-ups and the operating point
   The start-up pull-ups xmsu2 and xmcs1 (w=0.5u l=40u) were first drawn as four series units of l=10u before reg_loop injected in series, and the operating point then landed with the error amplifier off and vreg at 2.96 V to 3.56 V at tt, 27 C, slow, -40 C and fast, 27 C and -40 C. With the series injection the same stacks gave the right point in all nine runs, but at slow, -40 C only through the transient fallback, after gmin and source stepping failed on singular matrices at rhigh nodes (fb_good, cp_r1, gd9). Without node sets on the stacks' inner nodes three runs of nine found no point, and other node-set values moved the fallback to other corners. Node sets of the six inner nodes at their tt, -40 C values and a pivot threshold of 1e-2 in reg_loop give every point by Newton or gmin stepping. A single l=10u device with 1.5 Mohm of rhigh in series matched the current at tt, 27 C, but rhigh's temperature coefficient turned its slope around (0.57 uA at -40 C and 0.74 uA at 125 C against 0.75 uA and 0.57 uA), and its operating point failed at slow, -40 C. The stacks carry the single devices' currents within 3 % at every corner, and reg_start, startup and the brown-out bench at tt give the same figures as before.

Loop break of the regulator bench
   At slow, -40 C the operating point of reg_loop failed after gmin and source stepping, and the transient fallback, which the 1 MH break holds open, left the divider at 0 V and the pass device fully on. The bench now injects in series between vreg and the divider with a 0 V source, as replica_loop does, so the loop stays closed in the operating point and in any fallback.

Operating point of the model bench's regulator decks
   The model bench's regulator sweep and core deck failed their operating points at tt and slow after the change (gmin and source stepping failed and the transient fallback stopped). Node sets of the regulator's running point, taken from its operating point at tt, -40 C (model::regulator_nodesets), give the point at every corner.

A source impedance on the 1 ms ramp
   With vdd fed through 1 ohm in place of the ideal source, the 1 ms ramp of reg_start stopped with a time step too small at vdd at tt, -40 C, fast, -40 C and fast, 27 C, each time as vdd crossed the headroom comparator's threshold. The chip's 1 nF of decoupling at vdd behind the source left fast, -40 C stopping, a pivot threshold of 1e-2 moved the stop to fast, 27 C, 10 ohm in place of 1 ohm stopped too, and 0.6 pF on the comparator's divider tap stopped three runs of six. A pivot threshold of 1e-2 with steps of at most 25 ns, with the 1 nF kept, took all nine runs through, at about 47 s of analysis a run against 20 s to 60 s before.

Converter tail reference in the ring sweep
   At slow the model bench's regulator sweep stopped with source stepping failed (a singular matrix at an internal node of xreg.xml2, then a failed transient operating point) when i_cmp was loaded with the converter's own 4u/2u tail reference and the meter was placed in front of it. Either change alone converged, so the deck keeps its 2u/2u load with the meter.

Process sensor in ring-load units
   The process sensor (w=4u l=2u) and its mirror m228 were split into units of the ring loads' size (four and sixteen units of w=1u l=2u). The narrow units sit at another threshold. The sensor's v_sg fell from 1.0784 V to 1.0641 V at tt and the chain's difference voltage by 1.5 % (0.21899 V to 0.21576 V, model_fit at tt), code 32 ran 4.65 % slower (1.9558 MHz against 2.0512 MHz, clock bench at tt), and code 32's drift rose from 44 ppm/K to 278 ppm/K, which put model_codes_drift at 4.36 % (tt) and 4.48 % (slow) against the 4 % limit. Re-centring the string's base for the new v_sg alone doubled the rsil part of the base, which the layout script could not place, so the split was first taken back. With the string generated for the new operating point, the swing at every tap is fixed, and only the rsil in the chain's fixed part (r_fix and the string's base) sets the slope. The model's equations with the fit of the split core put the best amount near 9.8 kohm at tt, against 11.56 kohm before. r_fix is now 9.7 kohm of rsil and the base 6.8 kohm of rhigh alone (vsg 1.064 V and ifb 5.14 uA in spice/tpc_string.tcl). model_codes_drift is then 1.55 % (tt), 1.62 % (slow) and 1.86 % (fast), code 32's slope 38.6 ppm/K at tt, code 32 runs at 2.0461 MHz at tt, and trim_step at slow reads 0.8777 % (signoff sim runs of each bench on the sensor's branch, before the start-up pull-ups were merged).

Contact spacing at the substrate ring
   With the sensor split, the vreg row grew and `make layout` gave 12 Cnt.b errors at the corners of the substrate ring, because the side strips centre their contact rows on a 0.34 um pitch and their end row came within 0.17 um of the end strip's contacts. A side-strip height of 0.16 um plus whole pitches removed them. That change was taken back with the first split, and the sensor's units as drawn now gave no Cnt.b error without it.

A planted fault that gave no value
   With reg_start failing its run when por never rose or never fell, the planted start-up fault (tests/faults/startup_kick_wrong_gate.patch) left por high at every corner, every run of reg_start ended with an error and gave no figure, and the fault check of the clean-clone run of commit 362164b failed, because no item of reg_startup went from pass to fail. The post script now prints por_reset = 0 in that case, which row reg_por fails, and keeps the rail's figures, so reg_startup reads the slow corner's rail of 1.90 V to 1.99 V with settle_us = 24.0 as before.

Run time of the first brown-out version
   The clean-clone run of commit 362164b held to two cores took 107 min 23 s and 207.2 min of user CPU, with 183 min of ngspice analysis against 119 min for commit cf917b7. The trim sweep took 67.5 min against 38.5 min, four of its six runs having stopped with trapezoidal 4 ns steps and been repeated, one of them again with 3 ns and then with gear's 2 ns, the trim bench 31.1 min against 25.1 min, the brown-out bench 14.6 min, reg_start 7.6 min against 1.9 min (steps of at most 25 ns on the 1 ms ramp), and its planted fault about as much again. The regulator had gained 48 rhigh units of r3_cmc in its new dividers, about a quarter more resistors in every whole-circuit run. The brown-out bench now runs 59 us in place of 82 us.

Merged divider resistors
   The regulator's new dividers were merged into five rhigh resistors of the same lengths, to take the whole-circuit runs back to the resistor count of commit cf917b7. In the clean-clone run of that version (commit 7aeb09b, eight cores) the trim sweep at slow read its largest step as 0.9037 % against the 0.9 % of trim_step (0.8782 % in the run of 362164b, whose first run at slow was a repeat with 3 ns steps, and 0.885 % for cf917b7), and reg_loop found no operating point at slow, -40 C. The cause was not found in the time, and the merge was taken back; reg_loop then gave its operating point at all nine corners and temperatures again.

Larger steps on the 1 ms ramp
   Steps of at most 100 ns in place of 25 ns on reg_start's 1 ms ramp stopped with a time step too small at vdd in two runs of nine (tt, 27 C at 812 us and fast, -40 C at 714 us, both as por released), with warnings that the internal nodes of several rhigh resistors had passed the model's vmax and a singular matrix at one of them. rshunt=1e12 stopped three runs, and 0.2 ohm in series with the 1 nF at vdd stopped two. Steps of at most 50 ns took all nine runs through, and the nine of the planted start-up fault, with every printed figure the same as with 25 ns, in 22 s to 25 s of analysis against 43 s to 49 s.

Stopped runs repeated from power-up
   In the run of 362164b a stopped trim sweep run was repeated from power-up with the next integration, so a stop 117 us into a run of 150 us cost the whole run again, and at fast one run cost three. A stepped run now keeps the slots that ended before its stop and runs only the codes after it again, one code early with that slot dropped, and the trim sweep is one run of 64 codes. At slow it stopped at 100.96 us and 168.18 us and took 855 s in three pieces.

Sensor load of the regulator benches in four units
   With the i_cp load of reg_loop and reg_start drawn as four w=1u l=2u units like the sensor, reg_loop found no operating point at fast, -40 C (the transient operating point stopped with a time step too small), where the bench with its single w=4u load gave 69.5 deg. The regulator benches keep the w=4u load, because the load's shape moves i_cp by 0.02 % (4.9271 uA against 4.9283 uA, model_fit at tt). The model bench's i_cp sweep uses the four units.

Run time after the resumed runs
   The clean-clone run of commit 507f6f6 held to two cores took 94 min 54 s and 186.0 min of user CPU, against 107 min 23 s for 362164b, and so still missed the 90 minutes. Its ngspice analysis came to 141 min against 183 min: the trim sweep took 46.3 min against 67.5 min (tt and fast stopped once each and ran only the codes after the stop again), reg_start 4.6 min against 7.6 min and the brown-out bench 10.8 min against 14.6 min, while the sensor's units and the start-up stacks added 21 transistors to every whole-circuit run (cosim 24.1 min against 20.6 min). The bias core's configuration and the tests took about 5.5 minutes before the rows, and the planted faults 4.6 minutes after them (signoff/pending, runtime).

A sweep table rounded below the printed figures
   The trim sweep's table of every code held its frequencies to 1 Hz (six decimals in MHz), and doc/plots.tcl, which checks the figures that it computes from the table against those that the bench printed, read up_pct at tt as 25.104149 % against the printed 25.1042 % and stopped. The table now holds ten significant digits, and the datasheet's trim curve comes from a repeat of the trim sweep with it, whose printed figures are those of the sign-off run.
