Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic with the PDK's figures. Each finding below was shown with a failing case, and the plan was changed before the blocks were drawn up. A second reading of the revised plan gave R2-1 and R2-2. The covering run is the bench or row that shows the fix, and a finding whose run is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - PMOS-input OTAs had to drive a PMOS gate near vdd, beyond their output range, so the chain overdrove vcomp and the ring stopped.
     - blocks the main function
     - The TPC OTA drives an NMOS sink at the foot of a chain hung from vreg. The error amplifier has an NMOS input pair at 1.35 V or more.
     - clock_typical, clock_corners, reg_loop, tpc_loop (each loop bench prints the amplifier output)
   * - DR-2
     - Slow corner: two thresholds in a 2.2 V stack left under 0.1 V of chain drive, so the trim step spread 5:1 and the slow range shrank to about 7 %.
     - blocks trim rows
     - The chain hangs from vreg = 2.4 V with a PMOS diode (M228) against the PMOS sensor, and the string and R_top are both rhigh.
     - trimsweep at every corner
   * - DR-3
     - V_sw followed vreg through the chain ratio, so 5 mV of line error cost about 1 % against the 0.5 % row.
     - blocks supply_change
     - V_sw = V_sg,s + I_fb R(code) does not depend on vreg to first order.
     - supply bench at codes 0 and 63
   * - DR-4
     - A uniform string gave steps falling threefold across the codes and under 20 % of range on one side.
     - blocks trim_up or trim_step
     - The tap drives a gate, so V_sw is linear in the string's resistance, and the units are graded for near-geometric steps of 0.8 %.
     - trimsweep
   * - DR-5
     - An OTA offset reaches V_sw multiplied by 1 + the chain ratio, so the mismatch share of the error budget was low.
     - costs margin
     - The factor is carried in the equations and the budget's mismatch line is 1.0 %.
     - temp_error_mismatch and untrimmed_spread (mismatch samples at tt)
   * - DR-6
     - Devices on vdd saw 3.6 V every cycle against their 3.3 V rating.
     - reliability
     - vdd feeds only the regulator and the three amplifiers. The ring, the converter and the level shifters' outputs run from vreg, and clk from vdd_core.
     - ``make rating`` (tools/rating.tcl, outside CI) on the schematic; not run on the extracted core (signoff/pending, rating_extracted)
   * - DR-7
     - Start-up and settling figures taken from the end of a ramp went negative or missed real time, and the ring could start at reduced swing.
     - fails start-up rows
     - Figures count from vdd reaching 3.0 V and are clamped at zero. The ring's reset holds a full-swing state while the bias loops settle.
     - startup, reg_start, the period check of doc/verification.rst
   * - DR-8
     - The rsil/rhigh ratio alone leaves about 1.5 % to 1.9 % of curvature over temperature.
     - costs margin
     - The residual is carried in the error budget. The 2 % stretch needs a second-order term.
     - trim (temp_error at every corner)
   * - DR-9
     - The benches would have cost 200 to 230 minutes of CPU.
     - costs margin
     - The trim bench interpolates from codes 0, 32 and 63 and runs its temperatures in one ngspice session. The CPU of every bench is recorded.
     - the CPU table in README.md
   * - DR-10
     - A beta-multiplier current as I_cp moved code 32 beyond any 6-bit trim at the corners.
     - blocks clock_corners
     - I_cp is a PMOS V_sg over rppd, so its threshold follows the swing's.
     - clock_corners, trim_down and trim_up at slow and fast
   * - R2-1
     - The rsil share of c is a smaller part of c at high codes, so the temperature correction weakens as the code rises and a chain balanced at typical is off by about -1.6 % and +1.8 % at the corners.
     - costs margin, may break temp_error
     - Each string unit carries a series rsil part of 0.32 of its resistance. The slope still grows toward low codes, from -87 ppm/K at code 61 to 207 ppm/K at code 2 at tt on the extracted core (sign-off run of commit 7bfd77d), so the chain is not sized for an equal slope. Trimmed at any of the 64 codes, the model drifts by at most 2.30 % over temperature (slow), inside the 4 % of the specification but over its 2 % stretch.
     - temp_error at every corner; the model bench's slopes at codes 2, 32 and 61 (sign-off run, doc/verification.rst); model_codes_drift at every corner
   * - R2-2
     - A plain successive approximation keeps a bit while the clock is not above 2.00 MHz, so it can land a full step low (0.8 %), while the trim bench picked the better neighbour.
     - blocks freq_trimmed for a part trimmed by the logic
     - The search compares with 2.00 MHz plus half a step (0.4 %), and the trim bench picks its code by the same rule (the last code at or below 2.008 MHz). The logic's window must be at least 4096 periods.
     - tests/clocklib.test (search-rule-half-step), trim, logic (trim_logic with the 4096-period window)

Review of the first circuit
---------------------------

The whole circuit on the schematic was reviewed by reading every netlist and the waveforms of power-ups at tt and slow, and by runs of supply and code changes while running, slow ramps and the crossings of the specification's ranges. The findings and their repairs are below. "Extracted" names runs with the drawn bias_core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L-1
     - A step of vdd from 3.6 V to 3.0 V in 1 us dipped vreg by 7.7 %, por re-asserted and clk stopped for 3.95 us at tt.
     - blocks the main function
     - The regulator's loop crosses at 2.3 MHz to 4.0 MHz, and por asserts only below 0.901 of the regulated rail, releases above 0.951 and needs the rail bad for 1 us to 2.5 us (review of the changed plan below). On the schematic no por assertion and at most 2.7 % of period error remain. On the first extracted core the clk edges moved by up to 11.6 % of the period at the 100 ns steps, because the chain's capacitance below r_fix made vcomp lag vreg and the replica amplifier passed the lag to vcs. vcs now carries 13.5 pF and the replica amplifier runs at 4 uA, which keeps every period within 5 % on the extracted core.
     - line at tt, slow and fast (rows line_period, line_shortfall, line_high, line_low, line_por)
   * - L-2
     - At ff with wcs passives vreg settled 9 % low and reg_start read the rail as never up; at ss with bcs passives it was 9 % high.
     - blocks reg_startup at a crossing
     - The reference is unchanged. The rail's window is 2.12 V to 2.75 V, 3 % beyond the rails measured at the crossings (2.186 V to 2.650 V), and the por thresholds are ratios of the rail.
     - reg_start at every corner and at the crossings (row reg_rail)
   * - L-3
     - vreg rippled 76 mV peak to peak at the clk edges at tt, more than the rail-good comparator's 3 % window.
     - costs margin
     - The converter's switching stages and each level shifter run from a local RC branch of vreg, and the assert threshold is 10 % below vreg. The ripple is 53 mV at tt on the extracted core, 22 % of the distance to the threshold.
     - clock at tt, slow and fast (row rail_ripple)
   * - L-4
     - clk sat high while por held the ring and gave a 50 ns runt at power-up.
     - function at start-up
     - The converter takes por and holds clk low while it is asserted and while vreg is absent.
     - startup at tt, slow and fast (rows startup_runts, startup_reset_low)
   * - L-5
     - CI took 47 minutes and 212 minutes of CPU on 8 cores, with the slow trim sweep a single run of 32 minutes.
     - blocks CI on 2 cores
     - KLU, runs that end a fixed span after the release, periods on the ring's output, a trim sweep of four runs (two at a time on four cores or more, one at a time on two) and the model's codes stepped within one run a temperature. The sign-off run of commit 7bfd77d, model bench included, took 90 min 27 s and 177.3 min of CPU held to two cores. A 5 ns step stops runs at por's release unless the tolerance is tightened, which costs the gain back (cold_stop), so the 8-core targets stay open.
     - the CPU table in the README, from the clean-clone CI run

Review of the changed plan
--------------------------

The first circuit lost its clock on a legal supply step (vdd from 3.6 V to 3.0 V in 1 us), because the rail-good comparator sat 3 % under vreg and por asserted at once. The change asserts por only below 0.901 of the regulated rail (fb_good, 555 of 603 divider units) and releases it above 0.951 (fb_release, 526 units), with a filter on the rail-bad path. The regulator's error amplifier runs at 8 uA with a 1.8 pF Miller capacitor and a 20 kohm zero resistor. The converter has a por input and holds clk low while por is asserted, and the converter and each level shifter feed their switching stages from a local branch of vreg. The changed plan was reviewed in the same way as the first one. The runs named below are schematic runs at the corner given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R3-1
     - Both thresholds compare a tap of vreg with ref_top, and vreg follows vref, so on a slow ramp (1 ms) por releases once the regulator tracks, with vdd near 2.4 V to 2.5 V and the amplifiers on vdd short of headroom.
     - function at start-up on slow ramps
     - None yet. No row covers the clock below 3.0 V, and on the 10 us ramp por releases at 10.0 us, after vdd has reached 3.0 V (tt). A release term that needs vdd above about 2.7 V is open.
     - startup at tt (release time); the slow ramp is not run with the whole circuit
   * - R3-2
     - A filter that discharges the por delay capacitor through a copy of the beta-multiplier current loses that current when vdd falls to about 1 V, so the delay stays charged and the next ramp starts with por released.
     - blocks a reset on a re-ramp
     - The filter moved to the good node (xcgood, an NMOS gate capacitor pulled down by xmgs at about 0.13 uA, so the rail must stay bad for 1 to 2.5 us), and the delay capacitor keeps the hard discharge of the first circuit. A dip to 1 V and back is still not run, and the delay capacitor then falls only as far as vreg lets it.
     - line at tt, slow and fast (por_asserts 0); the interrupted ramp is open
   * - R3-3
     - A feed-forward capacitor from vdd to the pass gate together with a faster error amplifier could drop the regulator loop under 50 degrees.
     - blocks reg_pm
     - The feed-forward capacitor gave 47.5 degrees at fast and was dropped. The faster loop keeps 71.5 to 77.2 degrees at its 2.3 MHz to 4.0 MHz crossover.
     - reg_loop at tt, slow and fast
   * - R3-4
     - On a 1 us step the loop must slew the pass gate through the Miller capacitor, so vreg lags by about the step's slope over the crossover frequency, and more decoupling does not help.
     - costs margin
     - The crossover rose from about 1 MHz to about 3 MHz. vreg stays within -3.5 % and +3.0 % on the 1 us steps (ripple included), against 9.9 % to the assert threshold.
     - line at tt, slow and fast
   * - R3-5
     - A fast dip of vreg shortens periods, which a check of the longest period alone misses. Several dips in a row could add up in a filter that recovers slowly.
     - costs margin
     - The line bench also prints the shortest period (row line_shortfall, at most 5 %) and includes 100 ns steps. The good node recharges at once when the rail is good, so dips do not add up. The replica's hold capacitance is unchanged.
     - line at tt, slow and fast
   * - R3-6
     - At ss with bcs passives the rail is 2.614 V, and the PMOS-input amplifiers on vdd, whose inputs hang from vreg, keep little drop for their tails at 3.0 V.
     - costs margin
     - The loop benches run at that crossing and show their margins. The tails' drain-source voltages are not printed, and no code change is run there.
     - crossings (tpc_loop, replica_loop, clock at ss_bcs_cold and ss_bcs_hot)
   * - R3-7
     - Between about 2.3 V and 3.0 V of vdd the rail stays above the assert threshold, so the clock runs on while the amplifiers on vdd lose headroom.
     - below the operating range
     - None. The clock is specified from 3.0 V to 3.6 V, and the behaviour below is not run.
     - not run
   * - R3-8
     - Comparator loads on vreg mirrored into stages on the local branch would skew one edge, and a local RC far shorter than the regulator's response cannot keep the converter's half-period load step off vreg.
     - costs margin (duty)
     - The comparator loads moved to the local branch with the stages that they drive. vreg ripple fell from 75 mV to 58 mV peak to peak, 24 % of the distance to the assert threshold. What remains is the regulator's answer to the converter's current, which changes with the clock phase.
     - clock at tt (duty 50.24 %); start-up runs at tt and slow with vreg, fb_good and ref_top saved (ripple 24 % and 27 % of the distance)
   * - R3-9
     - A NAND with the clock input on the upper NMOS at vdd_core of 1.08 V pulls down slowly and skews the rising edge of clk.
     - costs margin (duty)
     - enable, at the local rail's level, drives the upper NMOS and the clock path the lower one.
     - clock at tt and at the crossings
   * - R3-10
     - If vdd comes up before vdd_core, the level shifters settle at random and the code changes when vdd_core arrives, with clk already enabled.
     - start-up order
     - None yet. Every bench raises vdd_core first. A start-up run at tt with vdd_core rising 5 us after vdd gave a first clk high time of 98 ns (against a half period of 243 ns) as vdd_core came up, then regular periods at the code-32 frequency.
     - a start-up run at tt with vdd_core late; no bench of the sign-off configuration
   * - R3-11
     - The rail's window in reg_start did not follow the stated rule at its lower end, and no run covered the blocks at either end.
     - costs margin
     - The window is a setting of the reg_start post script, not a row. It is set from the rail measured at the crossings, with its reason beside it.
     - reg_start at the crossings

Second review of the signed-off circuit
---------------------------------------

After the whole specification was signed off, the circuit was reviewed again where the sign-off corners do not look: dips of vdd, mismatch at the process extremes, the ratio of the rsil and rhigh sheets, and the model's inputs. S-2 and S-3 (trim reach at the process extremes and the sheets' ratio) and S-7 (run time) are handled apart from this table; signoff/pending lists S-2 and S-3. Figures below are schematic runs of the regulator, ring, converter and level shifters with the extracted bias_core, ``signoff sim signoff/bunsen_clock.toml BENCH --corner C``, unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S-1
     - From 3.3 V, vdd falls to 1.0 V in 1 us, stays 10 us and returns in 1 us. por never asserted at tt, slow or fast, clk ran on at 0.25 MHz to 1 MHz with vreg near 0.95 V, and the first periods after the return were up to 408 % long. The rail-bad pull-down and the rail comparator's tail took their bias from the beta multiplier.
     - blocks the main function
     - A brown-out reset (review of the changed plan below): a headroom comparator on vdd beside the rail comparator, both reading good only on a high output, good pulled up by a copy of the core's current and pulled down by a 2 Mohm resistor, and clk gated by por_n. por asserted 1.5 us to 2.9 us after each dip began, clk was never high while por was asserted, no runt followed a return, and the clock was valid 4.5 us to 6.5 us after it. On the 1 ms ramp por released at 2.58 V to 2.82 V, 0.18 V to 0.26 V above the vdd from which the regulator holds vreg within 1 %.
     - brownout at tt, slow and fast (rows brownout_*), reg_start at every corner (rows por_release_level, por_release_headroom)
   * - S-4
     - The model kept typed-in typical values for any parameter that a parameter file left out, and a made-up default string.
     - wrong figure, silently
     - Every parameter starts as not-a-number and must come from the file. A missing name, a file cut inside a value, text after a value or a second load stops the model with a message.
     - tests/model.test (a partial, a truncated and a shortened file, each failing)
   * - S-5
     - The logic bench read parameter files fitted at an earlier commit, and nothing compared them with the model bench's own fit.
     - wrong figure, silently
     - model_fit puts the committed file of its corner and its own fit through the model's equations at every code and at -40 C to 125 C in a short Icarus run, and prints the largest frequency difference. ``make model-files`` writes the files from a run. In the run that refitted them the old files differed by at most 0.0084 % (slow) from the new fit.
     - row model_files_current at every corner (at most 0.1 %, half of the fit's scatter)
   * - S-6
     - Start-up devices at l=40u and single fingers up to w=40u; the process sensor at w=4u against ring loads of w=1u; tpc_loop, reg_loop and reg_start without a source impedance; reg_loop's load 120 uA against about 70 uA; the model's ring sweep driven from sources and loaded with 20 fF; tools/layout_rules.py reading a missing layer as empty; reg_start printing por_us = 0 when por never rose.
     - costs margin or hides a fault
     - Wide devices are split into fingers of at most 10 um (the pass device, xmpb, the reference diodes, the converter's clk driver, the loop benches' reference). The loop and regulator benches feed vdd through 1 ohm, and reg_start carries the chip's 1 nF at vdd. reg_loop and reg_start load vreg with a kit resistor for the 65.7 uA that the ring, bias core and converter draw beside i_cp (70.6 uA in all, clock bench at tt). The ring sweep is loaded by the converter. The rule script fails on a missing measured layer. reg_start prints por_reset = 0 when por never rose or never fell, which row reg_por fails. The start-up pull-ups xmsu2 and xmcs1 are four series units of l=10u each on one bulk, which carry the single devices' currents within 3 % at every corner, with node sets of their inner nodes in reg_loop and the model bench and a pivot threshold of 1e-2 in reg_loop. The process sensor and m228 are four and sixteen units of the ring loads' size, with r_fix shortened to 9.7 kohm of rsil and the string's base drawn in rhigh alone, which brings code 32's drift back to 38.6 ppm/K at tt, and bias_core is drawn again by its script, DRC clean and LVS matched.
     - reg_loop (67.2 deg to 71.6 deg), tpc_loop and replica_loop at every corner; row reg_por; tests/layout_rules.test; tests/clocklib.test; signoff/bias_core.toml (DRC, LVS) and model_codes_drift for the sensor's units

Review of the brown-out reset
-----------------------------

The brown-out reset changes the por scheme, so the changed plan was reviewed as the first one was, by a reader who had only the specification and the plan. It worked the dips, the slow ramp, the crossings, the supply steps and mismatch through the plan with the kit's figures and short decks of its own. The plan as reviewed released por at 1.37 vref and asserted it below 1.33 vref, and filtered good with 2 Mohm against 0.75 pF.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P-1
     - At ss with bcs passives and 125 C vref is 2.197 V, so a release at 1.37 vref comes at 3.010 V (1 sigma 8.8 mV of offset and divider mismatch), and most parts would keep por asserted on a 3.0 V supply.
     - blocks the main function
     - The divider (34 rhigh units) releases at 1.348 vref and asserts below 1.308 vref. The release sits at 2.966 V at that crossing (regulator alone, 1 ms ramp), 34 mV under 3.0 V. Mismatch of the reference adds to the comparator offset and divider mismatch there, so the release is not shown to stay below 3.0 V under mismatch at that crossing. The bad level stays above the vdd from which the regulator holds vreg at every sign-off corner.
     - reg_start at every corner (rows por_release_level, por_release_headroom); the crossing was run once on the regulator alone, without mismatch; signoff/pending (por_release_mismatch)
   * - P-2
     - As written, two inverters after the delay capacitor would give por the wrong sense.
     - blocks the main function, as written
     - The circuit has three inversions from the capacitor to por, as before; the plan's text was wrong.
     - every start-up run
   * - P-3
     - The filter is not about 1 us: good is clamped near vreg plus a junction drop as vreg falls, and rhigh's spread moves the RC from 0.89 us to 2.18 us, so por would assert 2.9 us to 4.6 us after a dip to 1.0 V began.
     - costs margin
     - The capacitor is 0.36 pF, one nmos gate of 9 um by 9 um. por asserted 1.5 us (fast), 2.1 us (tt) and 2.9 us (slow) after the dip to 1.0 V began, while clk is gated by por_n before that.
     - brownout (dip1_por_assert_us)
   * - P-4
     - Below about 0.8 V of vdd at slow por stays low, and if vdd_core stays up clk is held only by whatever state the converter keeps.
     - costs margin
     - The converter now takes por_n from the regulator as its enable, which falls with vreg, so clk is held low by the NAND on vdd_core whenever the rail is gone. Dips below 1.0 V are not run.
     - signoff/pending (brown_out_deep)
   * - P-5
     - The release delay after a return is 2 us (fast) to 5.5 us (slow), not 3 us to 4 us, which leaves less of the 20 us for the core to restart.
     - minor
     - The brown-out bench measures the whole return. The clock was valid 4.5 us to 6.5 us after vdd was back.
     - brownout (rows brownout_valid_deep, brownout_valid_headroom)
