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
     - As clock, run 12 us past the release. No row; it prints periods 15 to 17 beside periods 5 to 7.
     - freq_15_17_mhz, drift_15_17_pct
   * - trim
     - Tcl command bench. Code 32 at 3.3 V and 27 C and the string's steps give a first code, and neighbours are run until the code is the last one at or below 2.008 MHz. Then the trimmed code and code 32 run at -40, -7, 27, 60, 93 and 125 C at the corner's supply, all in one ngspice session (the trimmed code alone in a mismatch sample, since only temp_error_mismatch reads the samples), each run ending 5.4 us after its release (7.0 us below code 16), periods 5 to 7. A run that stops with a time step too small is repeated once with reltol=2.5e-4, with a note in the bench's output, and the bench fails if the repeat stops too.
     - freq_mhz, code, temp_error_pct, untrimmed_error_pct
   * - trimsweep
     - Tcl command bench. Four transients, two at a time, of codes 0 to 15, 16 to 31, 32 to 47 and 48 to 63, each from its own power-up, 4.5 us a code, counted from 2.7 us after each code change. Every run after the first starts one code early and drops that slot. Every window must hold two or more rising and two or more falling edges.
     - down_pct, up_pct, step_min_pct, step_max_pct
   * - cosim
     - Tcl command bench, slow corner only. rtl/trim_search.sv, compiled by Icarus with a 64-period window, runs in d_cosim beside the whole circuit in one 270 us transient. The tester's 2 MHz reference, reset and start come through 1 kohm with 5 ns edges, clk reaches the logic through an adc_bridge at half of vdd_core, and the trim outputs drive the pins through dac_bridges with 5 ns edges and 1 kohm.
     - code_error_steps, landed_code, best_code, step_pct, freq_codeN_mhz at each code visited, search_us
   * - supply
     - Full circuit at codes 0 and 63, vdd at 3.0, 3.3 and 3.6 V, six runs in one session, each ending 7.0 us after por falls at code 0 and 5.4 us at code 63, periods 5 to 7.
     - change_pct (worst of the two codes)
   * - startup
     - Full circuit, vdd from 0 V to the corner's supply in 10 us. The run ends 6 us after por falls, ten periods at the slow corner.
     - valid_us, from vdd reaching 3.0 V to the first of four periods within 4 % of the settled period; clk_runts, the clk pulses under 40 % of the settled period before that; clk_high_in_reset_ns, the time clk is above half of vdd_core while por is above half of vreg, once vreg is within 10 % of its final level
   * - line
     - Full circuit at code 32, vdd up to 3.6 V, then steps to 3.0 V and back with 1 us edges, then with 100 ns edges, 24 us in all, through 1 ohm.
     - period_excess_pct and period_shortfall_pct (longest and shortest clk period against the settled one), high_min_pct and low_min_pct (shortest high and low time as a share of the settled period), vreg's excursion, por_asserts after the release
   * - reg_start
     - Regulator with its real loads, 1 us and 1 ms ramps.
     - settle_us (vreg within 1 %), por_us, both from vdd reaching 3.0 V and zero when the event comes first, vreg_final_v
   * - reg_loop, tpc_loop, replica_loop
     - Each loop broken at its port pair, with the cells that load it, at -40, 27 and 125 C.
     - pm_deg, ugf_mhz, dc_gain_db and the amplifier's output against its range
   * - layout_rules
     - tools/layout_rules.py on build/layout/bias_core.gds (signoff/bias_core.toml, no corners).
     - lu_b_violations and the wide-metal spacing counts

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

A single period read on the ring's output scatters by 0.0035 % at code 32 and 0.018 % at code 0 (tt, 2 ns step, schematic), against 0.0035 % and 0.045 % on clk. A 5 ns step stops with a time step too small in some runs (doc/failures.rst), so every bench keeps 2 ns.

Trim rule
---------

The trim bench picks the last code whose frequency is at or below 2.00 MHz plus half a step (2.008 MHz), the rule that the trim logic will use with a count window of at least 4096 periods. tests/clocklib.test holds the case of a code at 1.984 MHz and the next at 2.001 MHz, where the rule must take the upper code.

Trim search in the whole circuit
--------------------------------

The cosim bench runs the trim search as the tester would use it. vdd rises in 1 us, reset is released at 6.5 us and start is raised at 7.0 us, once the ring runs at every corner. The search starts from code 32, waits its 16 reference periods (8 us) after every code change, counts clk edges over 64 reference periods (32 us) and keeps a bit while the count is at or below 64, the count of 2.008 MHz rounded down. With 64 periods one count is 1.56 % of the frequency, about two trim steps, so the count alone can put the landed code two steps from the best one.

The landed code is read on the trim pins after done. The codes that the search tried are read on the pins between its changes, and the bench fails unless they are exactly the path of a successive approximation to the landed code. The frequency at each of those codes is measured on the ring's differential output from 3 us after the change (after start for code 32) to the next change, which spans the count window. The best code by the trim rule is the last code at or below 2.008 MHz. It is found from the two tried codes that bracket 2.008 MHz, with the steps between them taken as equal, so both the frequencies and the step come from the same run. code_error_steps is the distance from the landed code to that code.

d_cosim cannot take the logic back in time when ngspice rejects a time point, and the Icarus shim then reports a time reversal. The bench notes each one up to 5 ns, a hundredth of a reference period, and fails on a larger one. The run has a fixed end, 270 us, about 9 us after done.

The bench has been run at slow alone, with ``signoff sim signoff/bunsen_clock.toml cosim --corner slow``, on the extracted bias_core with the other blocks as schematics. The second run below is that of the present RTL, and the first that of an earlier version which waited 8 reference periods after each code change, run to 245 us.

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

At code 55 the ring gives 64.5 edges in a window, so the count is 64 or 65 by the phase of the ring against the reference. The search dropped bit 0 on a count of 65 in the first run and kept it on 64 in the second. Both runs are within the four steps of the row. The shim reported one time reversal of 0.07 ns in the first run and three of at most 0.9 ns in the second, each at the moment the logic changed the code (122.6 us and 134.6 us).

Each run is one ngspice process of about 35 minutes of CPU (2085 s of analysis for 270 us, 7.7 s a simulated microsecond), more than three times the 10 minutes allowed for one ngspice run. The 192 us of count windows alone need about 25 minutes at that rate, so a search with 64-period windows cannot fit in that time with a 2 ns largest step.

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

Planted fault
-------------

tests/faults/startup_kick_wrong_gate.patch connects the regulator's start-up kick to the NMOS mirror gate instead of the PMOS one, a slip in one node name. The regulator then starts late, and reg_startup fails (24 us at tt and slow, against 10 us). signoff applies the patch to a copy and runs that row alone.

Measurement code
----------------

benches/clocklib.tcl holds every measurement: the table reader, crossings, frequency and duty, averages, the valid-clock time, the sweep figures, the trim rule and estimate, the search path, the codes held on the trim pins, the best code from the tried codes, the worst error, settling, the phase margin and the analysis time. tests/clocklib.test checks each on a signal with a known answer, in both orders wherever a worst is picked, and with a missing or garbled input, which must fail. ``make test`` runs them.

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

On the schematic of the changed circuit (``make rating``, run folders build/repair/rating_ttF and rating_sfG) none of the 561 devices passes 3.3 V. The largest steady voltage is 2.875 V at tt, 2.755 V at slow and 3.048 V at fast, and the largest transient 3.175 V, 3.219 V and 3.048 V, each across the gate and source of the regulator's start-up device xmsu2. The rating check has not been run on the extracted core.

Not yet run
-----------

The trim sweep has not been run at the crossings, and the whole circuit has not been run on a slow (1 ms) supply ramp, on a dip to 1 V and back, or below 3.0 V. These stand in signoff/pending with the other open items.
