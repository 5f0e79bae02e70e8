Verification
============

Every row of the specification is judged by ``signoff run signoff/bunsen_clock.toml`` with the kit's corner models. The regulator, ring, converter and level_up run as schematics, and bias_core runs as its extracted layout (capacitance only), so every full-circuit and loop figure of that run includes the drawn core. The extracted netlist is Magic's, through ``signoff extract``, with every coupling capacitance under 1 fF moved to vss at both of its nets by layout/lump.tcl (``make layout``). Magic's full netlist, with about 4,400 couplings, made the clock bench nine times slower for the same frequency within 0.01 %. ``signoff run signoff/bias_core.toml`` judges the drawn core alone on Magic's full netlist: DRC in the kit's deck, LVS, the TPC loop's phase margin and the project's own layout rules. The decks include the top level, spice/bunsen_clock.spice, and signoff supplies the models, the corner's temperature and parameters and the cells.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - Stimulus and load
     - Figures
   * - clock
     - Full circuit at code 32, vdd rising from 0 V in 1 us through 1 ohm, trim inputs through 1 kohm, clk into a 200 fF cap_cmim. The run ends 5.4 us after por falls. Periods 5 to 7 after the release.
     - freq_mhz, duty_pct, idd_ua (average supply current over the same periods), vreg_ripple_mv, vreg_ripple_share
   * - clock_long
     - As clock, run 12 us past the release. No row; it prints periods 15 to 17 beside periods 5 to 7, and stands in records/records.toml (``make records``).
     - freq_15_17_mhz, drift_15_17_pct
   * - trim
     - Tcl command bench. Code 32 at 3.3 V and 27 C and the string's steps give a first code, and neighbours are run until the code is the last one at or below 2.008 MHz. Then the trimmed code runs at -40, -7, 27, 60, 93 and 125 C and code 32 at -40, 27 and 125 C at the corner's supply, all in one ngspice session (the trimmed code alone in a mismatch sample, since only temp_error_mismatch reads the samples). Code 32 drifts almost linearly, and in the run of commit 74ff015 its worst error from six temperatures was at -40 C at every corner, the same figure as from the three, each run ending 5.4 us after its release (7.0 us below code 16), periods 5 to 7. Every run takes trapezoidal steps of up to 4 ns; a run that stops with a time step too small is repeated once with gear's 2 ns steps and reltol=2.5e-4, with a note in the bench's output, and the bench fails if the repeat stops too.
     - freq_mhz, code, temp_error_pct, untrimmed_error_pct
   * - trimsweep
     - Tcl command bench. One stepped transient of codes 0 to 63 from power-up, 4.5 us a code, counted from 2.7 us after each code change. Every window must hold two or more rising and two or more falling edges. Trapezoidal steps of up to 4 ns (below, Integration of the frequency runs). The frequency of every code is written to sweep_codes.txt for the datasheet's plot.
     - down_pct, up_pct, step_min_pct, step_max_pct
   * - cosim
     - Tcl command bench, slow corner only. rtl/trim_search.sv, compiled by Icarus with a 64-period window, runs in d_cosim beside the whole circuit in one transient that ends 0.3 us after done rises (about 262 us), with trapezoidal steps of up to 4 ns. The tester's 2 MHz reference (tanh of a sine, so that its edges set no breakpoints), reset and start come through 1 kohm with 5 ns edges, clk reaches the logic through an adc_bridge at half of vdd_core, and the trim outputs drive the pins through dac_bridges with 5 ns edges and 1 kohm.
     - code_error_steps, landed_code, best_code, step_pct, freq_codeN_mhz at each code visited, search_us
   * - supply
     - Tcl command bench. Full circuit in one stepped transient: code 0 at 3.0, 3.3 and 3.6 V, then code 63 at 3.6, 3.3 and 3.0 V, each level reached by a 1 us ramp of vdd through 1 ohm, 5.5 us a slot after 6.5 us of power-up, counted from 3.7 us after each change, trapezoidal steps of up to 4 ns.
     - change_pct (worst of the two codes)
   * - startup
     - Full circuit, vdd from 0 V to the corner's supply in 10 us. The run ends 6 us after por falls, ten periods at the slow corner.
     - valid_us, from vdd reaching 3.0 V to the first of four periods within 4 % of the settled period; clk_runts, the clk pulses under 40 % of the settled period before that; clk_high_in_reset_ns, the time clk is above half of vdd_core while por is above half of vreg, once vreg is within 10 % of its final level
   * - line
     - Full circuit at code 32, vdd up to 3.6 V, then steps to 3.0 V and back with 1 us edges, then with 100 ns edges, 24 us in all, through 1 ohm.
     - period_excess_pct and period_shortfall_pct (longest and shortest clk period against the settled one), high_min_pct and low_min_pct (shortest high and low time as a share of the settled period), vreg's excursion, por_asserts after the release
   * - brownout
     - Tcl command bench. Full circuit at code 32, vdd rising from 0 V in 1 us through 1 ohm to the corner's supply, then a dip to 1.0 V from 11 us and a dip to the lowest level at which the regulator still holds vreg (2.55 V at tt, 2.65 V at slow, 2.51 V at fast) from 35 us, each 1 us down, 10 us held and 1 us back, with 12 us after each return, gear's 2 ns steps (59 us in all). A clock that is not valid 12 us after a return fails the run.
     - dipN_por_asserted (por above half of vreg at some time in the dip), dipN_por_assert_us, dipN_rail_drop_pct (mean vreg over the second half of the hold against the 2 us before the dip), dipN_runts (clk pulses under 40 % of the settled period between the return and the valid clock), dipN_valid_us (from the end of the return to the first of four periods within 4 % of the period settled in that window), clk_high_in_por_ns (clk above half of vdd_core while por is above half of vreg, from the first dip on)
   * - reg_start
     - Regulator with its real loads, vdd through 1 ohm with 1 nF at the pin, 1 us and 1 ms ramps, gear's integration with reltol=1e-4, KLU and a pivot threshold of 1e-2, steps of at most 5 ns on the 1 us ramp and 50 ns on the 1 ms ramp. vreg is loaded by the i_cp sensor and a kit resistor for the 65.7 uA that the ring, bias core and converter draw beside it (70.6 uA in all, clock bench at tt).
     - settle_us (vreg within 1 %), por_us, both from vdd reaching 3.0 V and zero when the event comes first, vreg_final_v; on the 1 ms ramp por_release_vdd_v (vdd at por's last sample above half of vreg), rail_held_vdd_v (vdd where vreg first comes within 1 % of its final value) and por_headroom_v, their difference. por_reset is 1 when por rose and fell again, and 0 otherwise, in which case the release's figures are left out.
   * - reg_loop, tpc_loop, replica_loop
     - Each loop broken at its port pair, with the cells that load it, at -40, 27 and 125 C, vdd through 1 ohm. reg_loop injects in series between vreg and its divider and loads vreg as reg_start does, and its operating point starts from node sets of the regulator's running point.
     - pm_deg, ugf_mhz, dc_gain_db and the amplifier's output against its range
   * - layout_rules
     - tools/layout_rules.py on build/layout/bias_core.gds (signoff/bias_core.toml, no corners).
     - lu_b_violations and the wide-metal spacing counts
   * - model
     - Tcl command bench. The block sweeps below, the fit, the model in Icarus, then the whole circuit at -40, 27 and 125 C at the corner's supply, one transient a temperature in which the code steps from 2 to 32 to 61 through 1 kohm with 20 ns edges, 5 us a code from 6.5 us, each counted over the last 1.8 us of its slot. Every run takes trapezoidal steps of up to 4 ns; a run that stops with a time step too small is repeated with 3 ns, then with gear's 2 ns steps and reltol=2.5e-4, with a note in the bench's output each time, and the bench fails if the last stops too.
     - error_pct, slope_code2_ppm_per_k, slope_code32_ppm_per_k, slope_code61_ppm_per_k, each frequency of both, and the records of model_fit
   * - model_fit
     - The model bench without the whole circuit.
     - model_temp_error_codes_pct, model_temp_error_offsets_max_pct and their companions, the block figures, committed_freq_diff_pct (the committed parameter file of the corner against this run's fit, through the model's equations at every code from -40 C to 125 C) and fit_scatter_pct (the fit against the ring points that it was fitted to)
   * - logic
     - Tcl command bench, no corners. trim_search in Icarus around the real-number model, with the model's tt, slow and fast parameter files at -40, 27 and 125 C, windows of 4096 and 64 reference periods, and amplifier offsets of 2 mV either way at tt (doc/trim_search.rst).
     - failures, code_error_steps (4096 periods), code_error_steps_short (64 periods)
   * - reset
     - Tcl command bench, no corners. trim_search in Icarus from unknown inputs, reset at power-up, during a search and with clk stopped.
     - unknown_outputs
   * - flow
     - Tcl command bench, no corners. trim_search through the stock OpenROAD flow for ihp-sg13g2, then timed at the slow and fast Liberty corners with a 5 % derate.
     - setup_slack_ns, hold_slack_ns (and each corner's), route_violations, flow_wall_s, flow_cpu_s

Periods are read on the ring's differential output (outp minus outn), whose edges are smooth, and duty on clk at the midpoint of vdd_core, so the converter is inside the duty figure.

Start of the frequency runs
---------------------------

The frequency benches start with vdd rising from 0 V in 1 us, and the ring is held by por until the regulator, the TPC loop and the replica loop are settled. They do not start from a DC operating point, because ngspice finds no operating point of the whole circuit at 60 C with code 32, and with por held by .ic it converged at 27 C only with vreg held too (doc/failures.rst). Each run stops 5.4 us after por falls (``stop when`` and ``resume``), which holds eight ring periods down to 1.55 MHz, and the frequency is read on periods 5 to 7. The replica amplifier slews the 13.5 pF on vcs with 4 uA, so vcs is still about 0.12 V low when por releases the ring at slow, and the first periods run long. Every run uses KLU, gear integration, a 2 ns largest step and reltol=5e-4. A run whose release or periods fall outside the transient fails with a message, and gives no figure.

Each period after the release against the last period of a 12 us run, in % (clock_long at code 32, extracted core with 13.5 pF on vcs, ``signoff sim signoff/bunsen_clock.toml clock_long --corner tt,slow,fast --samples 0``):

.. list-table::
   :header-rows: 1

   * - Period
     - tt
     - slow
     - fast
   * - 1
     - +1.891
     - +10.605
     - +0.219
   * - 2
     - +0.593
     - +2.558
     - +0.091
   * - 3
     - +0.163
     - +0.673
     - +0.034
   * - 4
     - +0.046
     - +0.181
     - +0.009
   * - 5
     - +0.012
     - +0.046
     - +0.003
   * - 6
     - 0.000
     - +0.012
     - -0.001
   * - 7
     - -0.001
     - -0.003
     - +0.001

Periods 5 to 7 together are within 0.02 % of the settled period at every corner. A second, smaller dip of up to 0.03 % (tt), 0.02 % (slow) and 0.04 % (fast) follows about 4.5 us to 5 us after the release and is gone 2 us later.

Before vcs carried 13.5 pF, periods 3 to 5 were read, against periods 15 to 17 (clock_long, schematic, ``signoff sim signoff/bunsen_clock.toml clock_long --corner CORNER --samples 0`` on commit dee4159):

.. list-table::
   :header-rows: 1

   * - Corner
     - Periods 3 to 5 (MHz)
     - Periods 15 to 17 (MHz)
     - Drift (%)
   * - tt
     - 2.05386
     - 2.05396
     - 0.0050
   * - slow
     - 1.69461
     - 1.69476
     - 0.0086
   * - fast
     - 2.52429
     - 2.52391
     - -0.0149

A single period read on the ring's output scatters by 0.0035 % at code 32 and 0.018 % at code 0 (tt, 2 ns step, schematic), against 0.0035 % and 0.045 % on clk. With gear's integration a 5 ns step stops with a time step too small in some runs (doc/failures.rst), so the benches that time clk keep gear's 2 ns, and those that read only the ring's frequency take trapezoidal steps of up to 4 ns (below).

Integration of the frequency runs
---------------------------------

The benches that read only the ring's frequency (trimsweep, trim, model, supply and cosim) take trapezoidal steps of up to 4 ns with a pivot threshold of 1e-2 and the deck's reltol=5e-4 (``option method=trap pivrel=1e-2``, ``tran 4n``); those that time clk or the rail (clock, clock_long, line, startup, reg_start) keep gear's 2 ns and the deck's reltol=5e-4. Code 32 from power-up, periods 5 to 7 after the release, 14 us runs of the deck that clock::deck_head writes, with reltol=5e-4 and no vdd capacitor unless the row says otherwise (decks written outside the repository with benches/clocklib.tcl, ngspice 45, extracted core):

.. list-table::
   :header-rows: 1

   * - Integration
     - tt (MHz)
     - slow (MHz)
     - fast (MHz)
     - Newton iterations, tt / slow / fast
   * - gear, 1 ns (reference)
     - 2.05184
     - 1.69266
     - 2.52027
     - 40820 / 37127 / 41595
   * - gear, 2 ns (the earlier method)
     - 2.05117 (-0.033 %)
     - 1.69212 (-0.032 %)
     - 2.51956 (-0.028 %)
     - 27363 / 24490 / 29221
   * - gear, 3 ns
     - not run
     - 1.69192 (-0.044 %)
     - not run
     - - / 20662 / -
   * - trapezoidal, 2 ns
     - 2.05151 (-0.016 %)
     - not run
     - not run
     - 22989 / - / -
   * - trapezoidal, 3 ns
     - not run
     - 1.69240 (-0.015 %)
     - not run
     - - / 16391 / -
   * - trapezoidal, 4 ns
     - 2.05182 (-0.001 %)
     - 1.69233 (-0.019 %)
     - 2.51989 (-0.015 %)
     - 14930 / 13911 / 15360
   * - trapezoidal, 5 ns
     - 2.05149 (-0.017 %)
     - stopped at the release
     - 2.51950 (-0.031 %)
     - 14126 / - / 14405
   * - trapezoidal, 4 ns, pivrel=1e-2, 1 nF at vdd (the benches' first attempt)
     - 2.05172 (-0.006 %)
     - 1.69234 (-0.019 %)
     - 2.52001 (-0.010 %)
     - 14956 / 13824 / 15705
   * - trapezoidal, 4 ns, reltol=1e-3
     - 2.05165 (-0.009 %)
     - 1.69218 (-0.028 %)
     - not run
     - 13412 / 12294 / -
   * - trapezoidal, 4 ns, reltol=1e-3, 1 nF at vdd
     - 2.05166 (-0.009 %)
     - 1.69217 (-0.029 %)
     - 2.51981 (-0.018 %)
     - 13461 / 12051 / 13605
   * - trapezoidal, 4 ns, reltol=1e-3, pivrel=1e-2, 1 nF at vdd
     - 2.05167 (-0.008 %)
     - 1.69217 (-0.029 %)
     - 2.51979 (-0.019 %)
     - 13614 / 12042 / 13504

Trapezoidal steps of 4 ns read the frequency closer to the reference than gear's 2 ns at every corner, in 1.8 to 1.9 times fewer iterations. The default relative tolerance (reltol=1e-3) takes about 10 % fewer again and stays within 0.03 % of the reference, but with it three of the four trim sweep runs at tt stopped with a time step too small, with and without the pivot threshold, so the benches keep the deck's reltol=5e-4 (doc/failures.rst). The duty cycle on clk is another matter: clk's edges last a few nanoseconds and fall between trapezoidal points, and with 4 ns the duty of the same runs came out 49.817 %, 49.592 % and 49.903 % against 49.871 %, 49.771 % and 50.001 % with gear's 2 ns (49.866 % and 49.757 % with 1 ns at tt and slow), so the benches that time clk keep gear.

A trapezoidal run stops now and then with a time step too small at vdd, which the 1 ohm source and the pin's own capacitance make a mode of picoseconds that the trapezoidal rule does not damp (doc/failures.rst, Trapezoidal steps that stop at vdd). The frequency runs therefore carry 1 nF of cap_cmim at vdd, the chip's decoupling behind the 1 ohm source, and take a pivot threshold of 1e-2, which took one run through a stop that the capacitor alone did not prevent. A run that still stops is repeated with trapezoidal steps of 3 ns and reltol=5e-4, then with gear's 2 ns and reltol=2.5e-4 (clock::ring_integration; the trim bench's short runs go straight to the last), each repeat noted in the bench's output; the bench fails if the last stops too.

A stepped run (trimsweep, supply, model) that stops keeps the slots that ended before the stop, since wrdata writes the table up to it, and the remaining codes run again from power-up, one code early with that slot dropped, as a later part of the trim sweep used to start (clock::stepped_run). The same integration takes up to three such runs, so that neighbouring codes are read with the same steps; a run that stops before it finishes a new slot, or a third stop, moves on to the next integration. A stop is deterministic for a given netlist: the trim sweep at slow stopped at 100.96 us in the run of 362164b and again in the run below. The one-run sweep at slow (``signoff sim signoff/bunsen_clock.toml trimsweep --corner slow``, the tree before the commit that brought the resumed runs, with them added) stopped at 100.96 us after 20 codes and at 168.18 us after 34 more, and took 855 s of analysis in three pieces, against 1003 s for the two runs of 32 codes and one repeat in the run of 362164b. Its figures were down_pct 23.9012 %, up_pct 26.6856 %, step_min_pct 0.7318 % and step_max_pct 0.8933 % (codes 30 to 31), against 23.8972 %, 26.6983 %, 0.7429 % and 0.8782 % there, where codes 0 to 31 came from a repeat with 3 ns steps, and 23.9112 %, 26.6809 %, 0.7326 % and 0.9037 % in the run of 7aeb09b (merged divider resistors, two runs with 4 ns steps and no stop). The slow corner's largest step moves by a few hundredths of a point with the path of time points, against a margin of 0.007 points under the 0.9 % of trim_step. With the sensor's units and the start-up stacks in (the clean-clone run of 507f6f6), the sweep at slow ran through without a stop and read 0.8721 %, and those at tt and fast stopped once each, at 258.68 us and 238.41 us, and ran only the codes after the stop again; a repeat of the three gave the same stops and the same printed figures.

Methods compared with the earlier sign-off
------------------------------------------

Every bench whose method changed to fit the sign-off into two cores was run once with the earlier method and once with this one, at tt and at slow, on the same netlist: the benches of commit 5d3ef0c in a work tree of that commit with this tree's build folder (the same extracted core and the same models), and those of commit 4680cb9 (whose vdd capacitor stood before the circuit, which changes no draw at the nominal corners), ``signoff sim signoff/bunsen_clock.toml BENCH --corner tt`` and ``--corner slow`` with ``--samples 0`` and a run folder of its own, one ngspice thread a run, on one machine with up to 17 runs on 8 cores. A method was taken where every figure stays within 0.05 % of the earlier one for a frequency, 0.02 points for a step, a range or an error in per cent, and 0.1 point for a duty cycle, or where the comparison shows the earlier method to be the less accurate one. No bench that reads a duty cycle changed. The tables give every figure that the benches print, in the units of their names; a difference is in per cent of the earlier figure for a frequency and in points otherwise (ppm/K for a slope). Where a bench noted a repeated run, its verdict says so. The sign-off run of commit cf917b7 (README) gave the figures of the new columns again within 0.04 points for ranges, steps and errors and 0.02 % for frequencies; runs that stopped at other points there took other repeats.

trimsweep
   Trapezoidal steps of up to 4 ns with a pivot threshold of 1e-2 and 1 nF at vdd, and two runs of 32 codes one after the other in place of four of 16, two at a time.

.. list-table:: trimsweep
   :header-rows: 1

   * - Figure
     - tt, earlier
     - tt, now
     - tt, difference
     - slow, earlier
     - slow, now
     - slow, difference
   * - down_pct
     - 22.7039
     - 22.7229
     - +0.0190
     - 23.8849
     - 23.8989
     - +0.0140
   * - up_pct
     - 25.1246
     - 25.0952
     - -0.0294
     - 26.6815
     - 26.6787
     - -0.0028
   * - step_min_pct
     - 0.7159
     - 0.7135
     - -0.0024
     - 0.7474
     - 0.7375
     - -0.0099
   * - step_max_pct
     - 0.8239
     - 0.8260
     - +0.0021
     - 0.8759
     - 0.8896
     - +0.0137
   * - freq_code0_mhz
     - 1.58555
     - 1.58559
     - +0.0025 %
     - 1.28829
     - 1.28821
     - -0.0062 %
   * - freq_code32_mhz
     - 2.05127
     - 2.05182
     - +0.0268 %
     - 1.69256
     - 1.69276
     - +0.0118 %
   * - freq_code63_mhz
     - 2.56664
     - 2.56673
     - +0.0035 %
     - 2.14416
     - 2.14437
     - +0.0098 %

Every frequency is within 0.027 %, every step within 0.014 points and down_pct within 0.019 points. up_pct came out 0.0294 points lower at tt, beyond the bound. A stepped run of codes 31, 32, 62 and 63 at tt from its own power-up, read as the sweep reads its slots, gave an upper range of 25.0945 % with gear's 1 ns steps, 25.1227 % with gear's 2 ns (the earlier method, 0.028 points above) and 25.0923 % with this method (0.002 points below), so the earlier method was the less accurate one, and the method is taken. Neither run noted a repeat.

trim
   Trapezoidal steps of up to 4 ns with a pivot threshold of 1e-2 and 1 nF at vdd; the search, the runs and their spans are unchanged.

.. list-table:: trim
   :header-rows: 1

   * - Figure
     - tt, earlier
     - tt, now
     - tt, difference
     - slow, earlier
     - slow, now
     - slow, difference
   * - freq_m40c_mhz
     - 1.99064
     - 1.99083
     - +0.0095 %
     - 1.99939
     - 1.99981
     - +0.0210 %
   * - freq_m7c_mhz
     - 1.99541
     - 1.99593
     - +0.0261 %
     - 1.99904
     - 1.99954
     - +0.0250 %
   * - freq_27c_mhz
     - 2.00156
     - 2.00204
     - +0.0240 %
     - 1.99961
     - 2.00007
     - +0.0230 %
   * - freq_60c_mhz
     - 2.00735
     - 2.00788
     - +0.0264 %
     - 1.99969
     - 2.00025
     - +0.0280 %
   * - freq_93c_mhz
     - 2.01108
     - 2.01135
     - +0.0134 %
     - 1.99769
     - 1.99824
     - +0.0275 %
   * - freq_125c_mhz
     - 2.01052
     - 2.01076
     - +0.0119 %
     - 1.99172
     - 1.99210
     - +0.0191 %
   * - freq_mhz
     - 2.00156
     - 2.00204
     - +0.0240 %
     - 1.99976
     - 1.99995
     - +0.0095 %
   * - code
     - 29
     - 29
     - +0
     - 54
     - 54
     - +0
   * - temp_error_pct
     - 0.5539
     - 0.5673
     - +0.0134
     - 0.4139
     - 0.3948
     - -0.0191
   * - untrimmed_error_pct
     - 0.4592
     - 0.4752
     - +0.0160
     - 0.5952
     - 0.5898
     - -0.0054

The search lands on the same codes (29 at tt, 54 at slow); the frequencies move by +0.009 % to +0.028 %, temp_error_pct by +0.0134 and -0.0191 points and untrimmed_error_pct by +0.0160 and -0.0054 points, all within the bounds. One run at each corner stopped at the release with trapezoidal steps (trimmed_m40 at tt at 3.86 us, code54 at slow at 4.78 us) and was repeated with gear's 2 ns and reltol=2.5e-4, as the bench's notes say. The run that sets temp_error_pct at slow (code 54, 125 C, 3.0 V), run alone with gear's 1 ns steps, gave 1.99223 MHz, an error of 0.389 %, against 1.99172 MHz (0.414 %) with the earlier method and 1.99210 MHz (0.395 %) with this one. The method is taken.

The mismatch samples of the trim bench at tt (``signoff sim signoff/bunsen_clock.toml trim --corner tt``, five samples), with the benches of 5d3ef0c and with the vdd capacitor after the load as in this version (a work tree of commit 4680cb9 with that one change; before it the capacitor drew its mismatch number ahead of the circuit and every seed gave other samples, doc/failures.rst):

.. list-table::
   :header-rows: 1

   * - Sample
     - Earlier: code, temp_error_pct
     - Now: code, temp_error_pct
     - Difference (points)
   * - 1
     - 28, 0.6910
     - 28, 0.6787
     - -0.0123
   * - 2
     - 24, 0.6690
     - 24, 0.6583
     - -0.0107
   * - 3
     - 29, 0.9699
     - 29, 0.9552
     - -0.0147
   * - 4
     - 26, 0.4939
     - 26, 0.4887
     - -0.0052
   * - 5
     - 29, 1.1207
     - 29, 1.1352
     - +0.0145

Every sample lands on the same code, and its error moves by at most 0.015 points (sample 5 with one run repeated with gear's 2 ns after a stop at the release).

supply
   One stepped run in place of six power-ups, trapezoidal steps of up to 4 ns with a pivot threshold of 1e-2 and 1 nF at vdd.

.. list-table:: supply
   :header-rows: 1

   * - Figure
     - tt, earlier
     - tt, now
     - tt, difference
     - slow, earlier
     - slow, now
     - slow, difference
   * - freq_code0_3p0v_mhz
     - 1.58541
     - 1.58542
     - +0.0006 %
     - 1.28825
     - 1.28811
     - -0.0109 %
   * - freq_code0_3p3v_mhz
     - 1.58543
     - 1.58545
     - +0.0013 %
     - 1.28828
     - 1.28833
     - +0.0039 %
   * - freq_code0_3p6v_mhz
     - 1.58545
     - 1.58547
     - +0.0013 %
     - 1.28830
     - 1.28803
     - -0.0210 %
   * - change_code0_pct
     - 0.0029
     - 0.0030
     - +0.0001
     - 0.0039
     - 0.0238
     - +0.0199
   * - freq_code63_3p0v_mhz
     - 2.56570
     - 2.56659
     - +0.0347 %
     - 2.14197
     - 2.14433
     - +0.1102 %
   * - freq_code63_3p3v_mhz
     - 2.56590
     - 2.56660
     - +0.0273 %
     - 2.14246
     - 2.14435
     - +0.0882 %
   * - freq_code63_3p6v_mhz
     - 2.56607
     - 2.56670
     - +0.0246 %
     - 2.14262
     - 2.14444
     - +0.0849 %
   * - change_code63_pct
     - 0.0143
     - 0.0042
     - -0.0101
     - 0.0303
     - 0.0050
     - -0.0253
   * - change_pct
     - 0.0143
     - 0.0042
     - -0.0101
     - 0.0303
     - 0.0238
     - -0.0065

At tt every figure is within the bounds, and at slow so are code 0's frequencies and change_code0_pct (+0.0199 points). At slow the three frequencies of code 63 came out 0.085 % to 0.110 % higher and change_code63_pct 0.0253 points lower, beyond the bounds, because the earlier method read periods 5 to 7 after the release, which at code 63 and slow are still short of the settled frequency. In the earlier run at 3.0 V the periods from the third after the release ran at 2.1067, 2.1310, 2.1397, 2.1426, 2.1437, 2.1441 and 2.1442 MHz, so periods 5 to 7 gave 2.14197 MHz where the ring settles at 2.1442 MHz, within 0.01 % of the stepped run's 2.14433 MHz; the earlier trim sweep read code 63 at slow as 2.14416 MHz too. The earlier method was the less accurate one, and the stepped run is taken. change_pct, the figure of the row supply_change, moved by -0.0101 points at tt and -0.0065 points at slow.

model
   Trapezoidal steps of up to 4 ns with a pivot threshold of 1e-2 and 1 nF at vdd in the three stepped runs a corner; the block sweeps are unchanged, and every figure of the blocks and of the model itself came out identical at both corners.

.. list-table:: model, whole-circuit figures
   :header-rows: 1

   * - Figure
     - tt, earlier
     - tt, now
     - tt, difference
     - slow, earlier
     - slow, now
     - slow, difference
   * - full_m40c_code2_mhz
     - 1.58886
     - 1.58903
     - +0.0107 %
     - 1.31031
     - 1.31032
     - +0.0008 %
   * - full_m40c_code32_mhz
     - 2.04195
     - 2.04228
     - +0.0162 %
     - 1.69245
     - 1.69259
     - +0.0083 %
   * - full_m40c_code61_mhz
     - 2.53615
     - 2.53624
     - +0.0035 %
     - 2.11124
     - 2.11151
     - +0.0128 %
   * - full_27c_code2_mhz
     - 1.61081
     - 1.61102
     - +0.0130 %
     - 1.32817
     - 1.32814
     - -0.0023 %
   * - full_27c_code32_mhz
     - 2.05124
     - 2.05168
     - +0.0215 %
     - 1.70095
     - 1.70105
     - +0.0059 %
   * - full_27c_code61_mhz
     - 2.52934
     - 2.52932
     - -0.0008 %
     - 2.10737
     - 2.10768
     - +0.0147 %
   * - full_125c_code2_mhz
     - 1.64392
     - 1.64391
     - -0.0006 %
     - 1.35734
     - 1.35711
     - -0.0169 %
   * - full_125c_code32_mhz
     - 2.05677
     - 2.05709
     - +0.0156 %
     - 1.71098
     - 1.71088
     - -0.0058 %
   * - full_125c_code61_mhz
     - 2.49965
     - 2.50001
     - +0.0144 %
     - 2.09164
     - 2.09207
     - +0.0206 %
   * - error_pct
     - 0.2277
     - 0.2266
     - -0.0011
     - 0.1956
     - 0.1913
     - -0.0043
   * - slope_code2_ppm_per_k
     - 207.18
     - 206.45
     - -0.73
     - 214.64
     - 213.51
     - -1.13
   * - slope_code32_ppm_per_k
     - 43.81
     - 43.72
     - -0.09
     - 66.04
     - 65.18
     - -0.86
   * - slope_code61_ppm_per_k
     - -87.46
     - -86.81
     - +0.65
     - -56.38
     - -55.90
     - +0.48

Every figure is within the bounds: the whole-circuit frequencies move by -0.017 % to +0.022 %, error_pct (the row model_agreement) by -0.0011 and -0.0043 points, and the slopes by at most 1.13 ppm/K, which is 0.019 % of the frequency over the 165 K range. The method is taken.

cosim
   Trapezoidal steps of up to 4 ns with a pivot threshold of 1e-2 and 1 nF at vdd, and an end 0.3 us after done in place of 270 us.

.. list-table:: cosim
   :header-rows: 1

   * - Figure
     - tt, earlier
     - tt, now
     - tt, difference
     - slow, earlier
     - slow, now
     - slow, difference
   * - freq_code32_mhz
     - 2.05171
     - 2.05237
     - +0.0322 %
     - 1.69284
     - 1.69282
     - -0.0012 %
   * - search_us
     - 260.557
     - 260.557
     - +0
     - 260.557
     - 260.558
     - +0.001
   * - step_pct
     - 0.8215
     - 0.8243
     - +0.0028
     - 0.7774
     - 0.7695
     - -0.0079
   * - landed_code
     - 30
     - 30
     - +0
     - 55
     - 55
     - +0
   * - best_code
     - 29
     - 29
     - +0
     - 54
     - 54
     - +0
   * - code_error_steps
     - 1
     - 1
     - +0
     - 1
     - 1
     - +0

Every figure is within the bounds: the same codes were tried in the same order and the search landed on the same code at both corners (30 at tt, 55 at slow, one step above the best code by the trim rule, 29 and 54), the frequencies at the codes tried move by -0.001 % to +0.032 %, step_pct by +0.0028 and -0.0079 points, and done came at the same time (260.557 us and 260.558 us). The run ends at about 260.9 us instead of 270 us. The method is taken.

reg_start
   Steps of at most 50 ns in place of 25 ns on the 1 ms ramp, at every corner and temperature of its rows (``signoff sim signoff/bunsen_clock.toml reg_start --corner tt,slow,fast --at temp=-40,27,125``, the earlier method in a copy of commit 32bd842). Every figure that the bench prints came out the same to its last digit with both steps, and so did the planted start-up fault's, which reg_startup fails at all nine (settle_us up to 158.9 us, por_reset 0). The table gives the figures of the rows on the 1 ms ramp and the analysis time of that ramp. 100 ns stopped at por's release (doc/failures.rst). The method is taken.

.. list-table:: reg_start, 1 ms ramp, 25 ns and 50 ns steps
   :header-rows: 1

   * - Corner
     - por_release_vdd_v
     - por_headroom_v
     - largest settle_us
     - analysis, 25 ns (s)
     - analysis, 50 ns (s)
   * - tt, -40 C
     - 2.6986
     - 0.2405
     - 1.6828
     - 48.6
     - 22.3
   * - tt, 27 C
     - 2.6913
     - 0.2261
     - 1.5362
     - 44.9
     - 22.5
   * - tt, 125 C
     - 2.7034
     - 0.2030
     - 0.7963
     - 47.0
     - 22.6
   * - slow, -40 C
     - 2.8157
     - 0.2577
     - 1.9252
     - 47.3
     - 23.2
   * - slow, 27 C
     - 2.8031
     - 0.2436
     - 1.7211
     - 46.7
     - 23.5
   * - slow, 125 C
     - 2.8048
     - 0.2228
     - 1.0856
     - 46.8
     - 23.2
   * - fast, -40 C
     - 2.5805
     - 0.2212
     - 1.3868
     - 43.5
     - 25.1
   * - fast, 27 C
     - 2.5789
     - 0.2059
     - 1.2959
     - 44.4
     - 24.3
   * - fast, 125 C
     - 2.6013
     - 0.1753
     - 0.6230
     - 43.2
     - 24.2

Trim rule
---------

The trim bench picks the last code whose frequency is at or below 2.00 MHz plus half a step (2.008 MHz), the rule that the trim logic will use with a count window of at least 4096 periods. tests/clocklib.test holds the case of a code at 1.984 MHz and the next at 2.001 MHz, where the rule must take the upper code.

Trim search in the whole circuit
--------------------------------

The cosim bench runs the trim search as the tester would use it. vdd rises in 1 us, reset is released at 6.5 us and start is raised at 7.0 us, once the ring runs at every corner. The search starts from code 32, waits its 16 reference periods (8 us) after every code change, counts clk edges over 64 reference periods (32 us) and keeps a bit while the count is at or below 64, the count of 2.008 MHz rounded down. With 64 periods one count is 1.56 % of the frequency, about two trim steps, so the count alone can put the landed code two steps from the best one.

The landed code is read on the trim pins after done. The codes that the search tried are read on the pins between its changes, and the bench fails unless they are exactly the path of a successive approximation to the landed code. The frequency at each of those codes is measured on the ring's differential output from 3 us after the change (after start for code 32) to the next change, which spans the count window. The best code by the trim rule is the last code at or below 2.008 MHz. It is found from the two tried codes that bracket 2.008 MHz, with the steps between them taken as equal, so both the frequencies and the step come from the same run. code_error_steps is the distance from the landed code to that code.

d_cosim cannot take the logic back in time when ngspice rejects a time point, and the Icarus shim then reports a time reversal. The bench notes each one up to 5 ns, a hundredth of a reference period, and fails on a larger one; with a largest step of 4 ns no rejected step reaches that. The run ends 0.3 us after done rises, or at 270 us if done never comes, which fails the bench.

The bench runs at slow alone, on the extracted bias_core with the other blocks as schematics, and is part of the sign-off run since commit 9d9cf1f. The runs below were made with ``signoff sim signoff/bunsen_clock.toml cosim --corner slow``, and from records/records.toml while the bench stood there for its run time. The first is that of an earlier version of the RTL which waited 8 reference periods after each code change, run to 245 us, and the others that of the present RTL. Until commit 9d9cf1f the reference was a pulse source, whose four corners in every period are breakpoints at which ngspice restarts the integration of the whole circuit with short steps. The reference is now 0.54 V (1 + tanh(35 sin(2 pi 2 MHz (t - 52.5 ns)))), which has the same 5 ns edges (10 % to 90 %) and sets no breakpoint. Over the first 40 us at slow, the deck with the pulse and without the logic took 278 s of analysis, and the deck with the logic and the reference held low 153 s.

.. list-table::
   :header-rows: 1

   * - Wait (reference periods)
     - Codes tried, with their frequency (MHz)
     - Landed code
     - Best code
     - code_error_steps
     - step_pct
     - Analysis time (s)
   * - 8
     - 32 (1.69284), 48 (1.91150), 56 (2.03236), 52 (1.97090), 54 (2.00149), 55 (2.01688)
     - 54
     - 54
     - 0
     - 0.7686
     - 2040
   * - 16
     - 32 (1.69284), 48 (1.91150), 56 (2.03235), 52 (1.97091), 54 (2.00135), 55 (2.01688)
     - 55
     - 54
     - 1
     - 0.7759
     - 2085
   * - 16, ``make records`` at commit 439123e (``signoff sim records/records.toml cosim --corner slow``, build/records/cosim)
     - 32 (1.6928), 48 (1.9115), 56 (2.0324), 52 (1.9709), 54 (2.0013), 55 (2.0169)
     - 55
     - 54
     - 1
     - 0.7759
     - 2018
   * - 16, reference without breakpoints (``signoff sim`` on the tree of commit 9d9cf1f)
     - 32 (1.69284), 48 (1.91150), 56 (2.03234), 52 (1.97090), 54 (2.00132), 55 (2.01688)
     - 55
     - 54
     - 1
     - 0.7774
     - 1493
   * - 16, reference without breakpoints, sign-off run of commit 00f9d29 on 8 cores
     - 32 (1.69284), 48 (1.91150), 56 (2.03234), 52 (1.97090), 54 (2.00132), 55 (2.01688)
     - 55
     - 54
     - 1
     - 0.7774
     - 1965

At code 55 the ring gives 64.5 edges in a window, so the count is 64 or 65 by the phase of the ring against the reference. The search dropped bit 0 on a count of 65 in the first run and kept it on 64 in the second. Both runs are within the four steps of the row. The shim reported one time reversal of 0.07 ns in the first run and three of at most 0.9 ns in the second, each at the moment the logic changed the code (122.6 us and 134.6 us).

With the pulse reference each run was one ngspice process of about 35 minutes of CPU (2085 s of analysis for 270 us, 7.7 s a simulated microsecond). Without its breakpoints the run takes 1493 s, 5.5 s a microsecond, which is still more than twice the 12 minutes allowed for one ngspice run. The 240 us that the search needs after the release (six windows of 64 periods with a wait of 16 before each) take at least 14 minutes at the 3.6 s a microsecond of the whole circuit at slow, so a search with 64-period windows cannot fit in that time with a 2 ns largest step, and the run stands over it (signoff/pending, runtime).

Temperature slope against the code
----------------------------------

Each string unit is rhigh with a series rsil part that carries 0.32 of its resistance, so that the rsil share of c is the same at low and high codes. The trim bench at the three corners (schematic; the same figures came from ``signoff sim signoff/bunsen_clock.toml trim --corner CORNER --samples 0`` and from the sign-off run of commit eca8f9a) gives the error after trim at the code each corner trims to:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Trimmed at 27 C (MHz)
     - Error after trim (%)
     - Frequency from -40 C to 125 C (MHz)
   * - tt
     - 29
     - 2.0043
     - 0.72
     - 1.993 to 2.014
   * - slow
     - 54
     - 2.0021
     - 0.28
     - 1.9945 to 2.003
   * - fast
     - 2
     - 1.9976
     - 1.76
     - 1.969 to 2.035

The error grows as the trimmed code falls, from 0.28 % at code 54 to 1.76 % at code 2, so the correction is still strongest at low codes. All three meet the 4 % row and the 2 % stretch on the schematic.

Real-number model
-----------------

model/bunsen_clock.sv models the clock for Icarus (``iverilog -g2012``) with the equations of the architecture. Every temperature term is a quadratic about 27 C.

.. code-block:: text

   V_sw  = V_sg,s + (V_sg,s - V_sg,228) (R_fix + R_string(code)) / R_top
           + offset_tpc (1 + (R_fix + R_string(code)) / R_top) + offset_replica
   1 + c = (V_sw - V_t) / (V_sg,s - V_t)
   f     = G I_cp (1 + c)^2 / V_sw

R_top is rhigh, R_fix rsil, and the string's part above each tap is split into its rhigh and rsil pieces, each with its material's coefficients. clk starts low and toggles every 1/(2f), computed at each edge, so a code change acts from the next edge. A bench sets temperature, supply, offset_tpc and offset_replica by hierarchical reference and loads a parameter file with ``load_parameters``. An unknown name, a name without a value or a missing file stops the simulation.

The model bench takes every parameter from block sweeps at the corner's process and supply, all through signoff's netlist, so bias_core is its extracted layout:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Block sweep
   * - R_top, R_fix, the string, the coefficients of rhigh and rsil
     - Every resistor of the chain alone at 1 V, read from spice/tpc_bias.spice and spice/tpc_string.spice, -40 C to 125 C. Each material's coefficients come from the sum of its pieces.
   * - I_cp and its supply coefficient
     - The regulator with a sensor-sized PMOS diode on i_cp and its other outputs loaded, over temperature at the corner's supply, and from 3.0 V to 3.6 V at 27 C.
   * - V_sg,s and V_sg,s - V_sg,228
     - The regulator, bias_core and the level shifters at code 32 with the ring held in reset, over temperature. V_sg,s - V_sg,228 is read across R_top, and V_sg,s is the swing at code 32 less the chain term, so that both amplifiers' own offsets are inside it.
   * - V_t and G
     - The ring at codes 0, 32 and 63 and at -40, 26 and 125 C, loaded by the converter with its clk into the clock bench's 200 fF, its i_cmp from a source through 400 kohm set to the regulator's own i_cmp at each temperature, and por_n released with the ring's reset. vctrl comes from the chain, and vcs is the level at which a half cell of the ring pulls its low side down to vctrl, as the replica does. Periods 2 to 4 after the release, since the ring starts at its settled bias. sqrt(f V_sw) is fitted as a line in V_sw, whose zero is V_t. With 20 fF on outp and outn in place of the converter the fit's frequencies moved by at most 0.021 % (model bench at the three corners on the working tree before the change).

The temperature sweeps start at 26 C and run out to -40 C and 125 C in 11 K steps, each point from the one before. The regulator's operating point starts from node sets of its running point, and the core deck's from the regulator's own point at 26 C, because the por latch leaves gmin and source stepping without a point at some corners (doc/failures.rst). ngspice finds no DC point of the regulator with the core at every code, so the core is solved at code 32 alone, and the other codes follow from the chain's resistors, since the tap tree carries no DC current. Whether ngspice finds even that point from the bench's node sets depends on the solver and the corner (in the runs below KLU found it at slow and Sparse at tt and fast), so the bench repeats the sweep with the Sparse solver when KLU fails, and says so in a note. The bench writes model_parameters.txt in its run folder with a first line that names the commit, the folder and the corner. tests/cases/model_tt.txt, model_slow.txt and model_fast.txt are those files from the runs below.

The bench then runs the model in Icarus over every code from -40 C to 125 C in 5 K steps at the corner's supply, and at 3.3 V and 27 C for the trim. It prints two records that no transistor bench can afford:

- model_temp_error_codes_pct, the largest drift from 27 C over -40 C to 125 C with each of the 64 codes taken as the trimmed one.
- model_temp_error_offsets_max_pct, the largest error after trim over temperature, against 2.00 MHz, among 100 fixed-seed pairs of amplifier offsets (seeds 11 and 12). The code is chosen by the trim rule of the trim bench. The offset sigma of each amplifier is its input pair's alone, 4.5 mV um (sg13g2_hv_pmos_delvto_mm in the kit's ngspice mismatch library) times sqrt(2 / (W L)), so 1.59 mV for the TPC amplifier (8 um by 2 um) and 1.42 mV for the replica amplifier (10 um by 2 um). The NMOS mirror loads are not counted.

Both rows (model_codes_drift and model_offsets_error) are held to the error after trim that the specification allows, 4 %, and sit on model_fit, the same bench without the whole circuit. The agreement row, model_agreement, reads error_pct of the model bench, the worst difference of the nine pairs.

Model against the transistors
-----------------------------

Runs: the whole sign-off run of commit 7bfd77d, ``make check`` on a clean clone with an empty HOME, held to two cores with ``taskset -c 0,1`` (bench model, run folder build/signoff/bunsen_clock/spec/model), on the extracted core. Its parameter files equal tests/cases/model_tt.txt, model_slow.txt and model_fast.txt, from the runs at commit 439123e, below their first line, so the model's records are those of the earlier runs. Frequencies are in MHz, the model first and the transistors second. The bench took 259 s (tt), 226 s (slow) and 298 s (fast) of analysis in that run, of which model_fit's block sweeps alone took 35 s, 23 s and 46 s.

Before commit 7bfd77d the bench ran each point from its own power-up, one ngspice session a temperature, and read periods 5 to 7 after the release (``make records`` at commit 439123e, build/records/model). That gave 0.203 % (tt), 0.195 % (slow) and 0.218 % (fast). The stepped runs read code 2 from 9.7 us and codes 32 and 61 from 3.2 us after their changes, all later than periods 5 to 7 after a release, and find the ring up to 0.05 % faster at code 61 and 0.03 % at code 2, which moved the tt figure to 0.228 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - -40 C, code 2 (MHz)
     - 1.5867, 1.5889 (-0.14 %)
     - 1.3084, 1.3103 (-0.15 %)
     - 1.9635, 1.9664 (-0.15 %)
   * - -40 C, code 32 (MHz)
     - 2.0445, 2.0420 (+0.13 %)
     - 1.6949, 1.6924 (+0.14 %)
     - 2.5145, 2.5121 (+0.10 %)
   * - -40 C, code 61 (MHz)
     - 2.5349, 2.5362 (-0.05 %)
     - 2.1106, 2.1112 (-0.03 %)
     - 3.1018, 3.1043 (-0.08 %)
   * - 27 C, code 2 (MHz)
     - 1.6077, 1.6108 (-0.19 %)
     - 1.3256, 1.3282 (-0.19 %)
     - 1.9904, 1.9944 (-0.20 %)
   * - 27 C, code 32 (MHz)
     - 2.0532, 2.0512 (+0.10 %)
     - 1.7030, 1.7010 (+0.12 %)
     - 2.5243, 2.5232 (+0.05 %)
   * - 27 C, code 61 (MHz)
     - 2.5259, 2.5293 (-0.14 %)
     - 2.1054, 2.1074 (-0.10 %)
     - 3.0880, 3.0933 (-0.17 %)
   * - 125 C, code 2 (MHz)
     - 1.6402, 1.6439 (-0.23 %)
     - 1.3547, 1.3573 (-0.20 %)
     - 2.0260, 2.0304 (-0.22 %)
   * - 125 C, code 32 (MHz)
     - 2.0587, 2.0568 (+0.09 %)
     - 1.7131, 1.7110 (+0.12 %)
     - 2.5207, 2.5196 (+0.05 %)
   * - 125 C, code 61 (MHz)
     - 2.4964, 2.4996 (-0.13 %)
     - 2.0897, 2.0916 (-0.10 %)
     - 3.0355, 3.0406 (-0.17 %)
   * - error_pct, worst of the nine (%)
     - 0.228
     - 0.196
     - 0.220
   * - slope_code2_ppm_per_k, transistors
     - 207.2
     - 214.6
     - 194.7
   * - slope_code32_ppm_per_k, transistors
     - 43.8
     - 66.0
     - 17.9
   * - slope_code61_ppm_per_k, transistors
     - -87.5
     - -56.4
     - -124.9
   * - model_temp_error_codes_pct, model (%)
     - 2.14
     - 2.30
     - 1.92
   * - model_trim_code and model_temp_error_pct, model (%)
     - 29, 0.70
     - 54, 0.42
     - 3, 2.04
   * - model_temp_error_offsets mean, sigma and max, model (%)
     - 0.71, 0.12, 0.97
     - 0.48, 0.13, 0.76
     - 1.78, 0.15, 2.14
   * - Analysis time of the bench, sign-off run (s)
     - 259
     - 226
     - 298

The slope over temperature is read on the transistor runs as (f(125 C) - f(-40 C)) / f(27 C) / 165 K. It still grows toward low codes, from -56 to -125 ppm/K at code 61 to 195 to 215 ppm/K at code 2 over the three corners.

Planted faults
--------------

tests/faults/startup_kick_wrong_gate.patch connects the regulator's start-up kick to the NMOS mirror gate instead of the PMOS one, a slip in one node name. The regulator then starts late, and reg_startup fails (24 us at tt and slow, against 10 us). signoff applies the patch to a copy and runs that row alone.

tests/faults/rfix_wrong_material.patch draws R_fix in rhigh at its nominal resistance instead of rsil, a slip in the material of one resistor group. R_fix then no longer carries the rsil coefficient against R_top, and the model's drift over the 64 codes rises from about 2 % to 7.7 % (tt), 7.4 % (slow) and 7.9 % (fast) with the 10.6 kohm R_fix of the w=4u sensor, so model_codes_drift fails against its 4 % (the core's point needed the Sparse repeat at slow and fast). Its build draws and extracts the core again from the patched schematic (``make layout``), and signoff runs model_fit alone at the three corners. In ``signoff run signoff/bunsen_clock.toml --only faults -j 1`` both faults were caught: startup_kick_wrong_gate in 144 s and rfix_wrong_material in 222 s after its 7 s build. The run then began to run the rows on a clean copy, one at a time, and was stopped there, so that step was not timed.

tests/faults/logic_keep_above.patch turns over the compare of trim_search, so that a trial bit is kept while the count is above the threshold. logic_bench then fails (doc/trim_search.rst).

Measurement code
----------------

benches/clocklib.tcl holds every measurement: the table reader, crossings, frequency and duty, averages, the valid-clock time, the sweep figures, the trim rule and estimate, the search path, the codes held on the trim pins, the best code from the tried codes, the worst error, settling, the phase margin and the analysis time. benches/modellib.tcl holds the model bench's own: the chain's pieces, the polynomial and ring fits, the worst difference, the slope, the drift over codes, the offset samples and the sweep reader. tests/clocklib.test and tests/model.test check each on a signal with a known answer, in both orders wherever a worst is picked, and with a missing or garbled input, which must fail. tests/model.test also runs the model in Icarus on hand-made parameters with a known frequency, its clk period, and an unknown name, a missing value and a missing file, each of which must stop it. ``make test`` runs them. The whole-circuit session of the trim bench, with its one repeat of a stopped run, is in benches/clocklib.tcl and is shared by the trim and model benches. After the move the trim bench at tt gave the same figures as before (2.0016 MHz at code 29, 0.55 % after trim, 0.46 % untrimmed, ``signoff sim signoff/bunsen_clock.toml trim --corner tt --samples 0``, 566 s of CPU). benches/logiclib.tcl and the testbenches of the trim logic have their own tests in tests/logic.test (doc/trim_search.rst). doc/plots.tcl draws the plots of doc/datasheet.rst from a sign-off run folder with the same procedures, reads every frequency again from the waveforms and stops unless it rounds to the figure that the bench printed. Its own figure reader and the run and sweep frequencies (clock::run_frequency and clock::sweep_part, which the trim and trimsweep benches call) are checked in tests/plots.test.

Crossings
---------

``make crossings`` runs reg_start, reg_loop, tpc_loop, replica_loop and clock once at each corner of crossings/crossings.toml, which includes the sign-off configuration and adds the corners below. It is not part of sign-off. The rows of the sign-off configuration are printed against these corners as well. reg_start, reg_loop, tpc_loop and replica_loop run at -40, 27 and 125 C whatever the corner's temperature, so ss_bcs_cold and ss_bcs_hot, and ff_wcs_hot and ff_wcs_cold, give them the same figures. clock runs without mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 8 16

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives, vdd_core (V)
   * - ss_cold
     - ss
     - 3.0
     - -40
     - typical, 1.08
   * - ff_hot_low
     - ff
     - 3.0
     - 125
     - typical, 1.08
   * - ss_bcs_cold, ss_bcs_hot
     - ss
     - 3.0
     - -40, 125
     - bcs, 1.08
   * - ff_wcs_hot, ff_wcs_cold
     - ff
     - 3.6
     - 125, -40
     - wcs, 1.32
   * - sf, fs
     - sf, fs
     - 3.3
     - 27
     - typical, 1.2

Figures of commit 8ddc443 (schematic, ``make crossings``, run folder build/crossings/runs). Settling is the worst of both ramps and three temperatures, the rail is the range over the three temperatures, and each phase margin is the lowest of the three.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 10 14 8 8 8

   * - Corner
     - freq_mhz
     - duty_pct
     - idd_ua
     - settle_us
     - vreg (V)
     - reg_pm
     - tpc_pm
     - replica_pm
   * - ss_cold
     - 2.0349
     - 50.38
     - 130.1
     - 1.55
     - 2.554 to 2.569
     - 74.9
     - 60.4
     - 73.2
   * - ff_hot_low
     - 2.0569
     - 49.99
     - 129.4
     - 1.55
     - 2.245 to 2.254
     - 73.2
     - 60.4
     - 72.6
   * - ss_bcs_cold
     - 2.4960
     - 50.33
     - 149.7
     - 1.27
     - 2.615 to 2.650
     - 74.3
     - 63.4
     - 72.1
   * - ss_bcs_hot
     - 2.5317
     - 49.81
     - 166.3
     - 1.27
     - 2.615 to 2.650
     - 74.3
     - 63.4
     - 72.1
   * - ff_wcs_hot
     - 1.7122
     - 50.05
     - 113.7
     - 1.97
     - 2.186 to 2.212
     - 74.8
     - 58.1
     - 73.4
   * - ff_wcs_cold
     - 1.7095
     - 50.54
     - 105.7
     - 1.97
     - 2.186 to 2.212
     - 74.8
     - 58.1
     - 73.4
   * - sf
     - 2.0640
     - 50.16
     - 129.0
     - 1.57
     - 2.478 to 2.491
     - 74.5
     - 61.0
     - 72.3
   * - fs
     - 2.0406
     - 50.25
     - 128.5
     - 1.65
     - 2.323 to 2.332
     - 73.2
     - 59.5
     - 73.0

Every block works at every crossing, and every row that the sign-off configuration holds there is met, except the 150 uA stretch of the supply current at ss_bcs_hot (166.3 uA), a row that the specification states at 3.3 V, 27 C, typical only. The code-32 frequency stays between 1.52 MHz and 2.66 MHz. At ss_bcs_hot it is 2.532 MHz, so a trim to 2.00 MHz needs 21.0 % below code 32, more than the 20.48 % that trimsweep measured below code 32 at the fast corner. The trim sweep has not been run at the crossings.

The line bench is not part of ``make crossings``, but it was run once at ss_bcs_cold and ff_wcs_hot, the two ends of the rail (``signoff sim crossings/crossings.toml line``, schematic). At ss_bcs_cold with a 2 ns step the longest period was 1.53 % over the settled one and the shortest 1.59 % under it, the shortest high and low times 47.9 % and 49.4 % of the period, and por did not assert. At ff_wcs_hot with a 5 ns step the figures were 2.29 %, 1.97 %, 46.8 % and 48.0 %, again with no assertion.

Before the change, reg_start at ff_wcs_hot (27 and 125 C) read the rail as never up (2.196 V and 2.186 V against a window from 2.2 V), with 24.2 us and 186.7 us of settling. The rail follows the NMOS threshold through vref, so the window is now 2.12 V to 2.75 V, 3 % beyond the rails measured here, and the reg_rail row holds it at every corner of both configurations. The same runs first showed two failures of the benches themselves, an operating point that the reg_loop bench did not find and a time step too small on the 1 ms ramp (doc/failures.rst). Both are mended, and the table holds the runs after the mend.

Device rating
-------------

tools/rating.tcl flattens the whole circuit from the top and reads every node voltage of tools/rating.sp, a run of the top at 3.6 V (codes 0 and 63, por released, clk running) that begins with the 1 us start-up ramp and ends with the line bench's 100 ns steps inside 3.0 V to 3.6 V. Every pair of terminals of every device (gate, drain, source and bulk of each MOS, both ends of each resistor and capacitor) is held under the 3.3 V rating in the steady window after the release, and every transient peak above 3.3 V is listed with its device. ``make rating`` runs it through tools/rating.toml, outside CI, because it writes about 180 MB of tables a code and corner. tests/rating.test checks it on a device over and under the limit, a missing node and a garbled table.

On the schematic of the changed circuit (``make rating``, run folders build/repair/rating_ttF and rating_sfG) none of the 561 devices passes 3.3 V. The largest steady voltage is 2.875 V at tt, 2.755 V at slow and 3.048 V at fast, and the largest transient 3.175 V, 3.219 V and 3.048 V, each across the gate and source of the regulator's start-up device xmsu2, which has since become four series units (xmsu2a to xmsu2d) with their gates at vss as before. The rating check has not been run on the extracted core, nor again since that change.

Not yet run
-----------

The trim sweep has not been run at the crossings, the whole circuit has not been run on a slow (1 ms) supply ramp, on a dip below 1.0 V or with vdd held between the brown-out level and 3.0 V while por is released, and the rating check has not been run on the extracted core. These stand in signoff/pending with the other open items.
