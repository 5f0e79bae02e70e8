Deviations from the architecture
================================

The first-cut circuit follows the architecture's blocks, ports, supply partition and budgets. Where it or its benches depart from the plan, the departure and its reason are listed here.

String units carry an rsil part
   The architecture makes the string rhigh over rhigh, so that a trim step is a ratio of like parts. Each string unit now holds a series rsil part that carries 0.32 of its resistance. Without it the rsil share of the correction factor c falls as the code rises, the temperature correction is weaker at high codes, and the step at a given code moved by about 15 % between -40 C and 125 C (design review R2-1, doc/failures.rst).

Proxy steps differ below and above code 32
   The plan grades the string for near-geometric steps of 0.80 %. The string is graded for 0.844 % steps below code 32 and 0.736 % above, because the ring's own steps at the fast corner are smaller below code 32 and the fast range below code 32 came out at 19.6 % with one step for all codes (doc/failures.rst).

Frequency runs start from power-up
   The architecture starts a frequency run from the operating point with the ring in reset. ngspice found no operating point of the whole circuit at 60 C, so every frequency run starts with vdd rising from 0 V in 1 us, and por holds the ring in its reset until the regulator and the two bias loops have settled (doc/verification.rst). The release comes at up to 7.1 us (slow process at 125 C). A run ends a fixed span after por falls, which ngspice's stop conditions find during the transient: 5.4 us (eight ring periods down to 1.55 MHz) at code 16 and above, and 7.0 us (down to 1.2 MHz) below code 16, and the frequency is read on periods 5 to 7. A run whose span holds too few periods fails.

Periods from the ring's differential output
   The frequency is read on v(xdut.outp) - v(xdut.outn), the buffer output of the ring, whose zero crossings are slow and smooth, and the duty cycle on clk at half of vdd_core. With the 2 ns largest step, single periods of clk scatter by 0.045 % (standard deviation) at code 0 and tt against 0.018 % on the ring output, and by 0.0035 % for both at code 32. The supply change at tt fell from 0.016 % to 0.0032 % with this reading, from the same runs, because the clk reading's own scatter was larger than the change.

CPU of a frequency run
   Every simulation uses KLU, which gave the same figures on the clock bench at tt and on the three loop benches (phase margins within 0.001 degree). The benches that time clk or the rail keep gear's integration with a largest step of 2 ns: with gear's 5 ns, three of the six supply runs at tt stopped with a time step too small at vdd (at 4.8 us, 5.3 us and 11.7 us), and with 10 ns the clock deck at tt stopped at its release (doc/failures.rst). The benches that read only the ring's frequency (trimsweep, trim, model, supply, cosim) take trapezoidal steps of up to 4 ns, which read code 32 closer to gear's 1 ns run than gear's 2 ns does, in 1.8 to 1.9 times fewer Newton iterations, with 1 nF at the vdd pin and a repeat at 3 ns and then at gear's 2 ns for a run that stops (doc/verification.rst, Integration of the frequency runs). The CPU of every bench is in README.md.

Trim sweep slot of 4.5 us
   The plan steps the code every 2 us. On the extracted core a code change kicks the frequency by up to 4.4 % in its first period at slow, and the kick falls to 0.06 % at 2.0 us and 0.012 % at 2.6 us (codes 30 to 33), so each slot waits 2.7 us, and the count window of 1.8 us must hold two rising edges at the slow corner's lowest codes (1.3 MHz), so each slot is 4.5 us.

Trim sweep in two runs
   One transient of all 64 codes took 1639 s to 1966 s at slow with gear's 2 ns steps, over the 10 minutes allowed for one run. The sweep is a command bench that runs codes 0 to 31 and 31 to 63 as two transients, each with its own power-up and its first code held through it, one after the other. Until this version it ran four transients of 16 codes, two at a time on four cores or more; with trapezoidal steps a run of 32 codes takes about as long as one of 16 did, and the two power-ups and the repeated code add 4 % to the simulated time instead of 11 %. The ring's frequency still moves by about 0.02 % in the first slot after the release at fast, which showed as steps 0.02 % too large into the first code of a run and too small out of it. The second run therefore starts one code early and drops that slot, so that each code from 32 on is counted after a code change, as in the single transient.

Model runs with the codes in turn
   The model bench compares the model with the whole circuit at codes 2, 32 and 61 and at -40 C, 27 C and 125 C. It ran each of the nine points from its own power-up, about 500 s of CPU a corner, and stood outside the sign-off run for that. It now runs one transient a temperature in which the code steps from 2 to 32 to 61 in slots of 5 us, as the trim sweep steps its codes, and reads each code over the last 1.8 us of its slot. A jump of 30 codes settles within 0.02 % in 3 us at slow, so the slot is 0.5 us longer than the sweep's. The three runs took 77 s to 106 s of analysis each (``signoff sim`` at each corner, one core each), and the bench is part of the sign-off run.

Tester reference without breakpoints
   The cosimulation drives the trim search with a 2 MHz tester reference through 1 kohm. A pulse source puts a breakpoint at each of its four corners in every period, and at each breakpoint ngspice restarts the integration of the whole circuit with short steps, so the 270 us run took 2018 s of analysis. The reference is now tanh of a sine with the same 5 ns edges, which sets no breakpoint, and the run takes 1493 s with the same codes tried and the same landed code. That brought the cosimulation into the sign-off run on two cores. The run now ends 0.3 us after done rises instead of at a fixed 270 us, and takes trapezoidal steps of up to 4 ns like the other frequency runs.

Trim search from code 32
   The trim bench used to run codes 0, 32 and 63 and interpolate. It now runs code 32 alone and takes the first code from the string's proxy steps (0.844 % below code 32 and 0.736 % above), and the search through the neighbours then finds the code as before.

Runts counted against 40 % of a period
   A start-up pulse of clk counts as a runt when it is shorter than 40 % of the settled period, the shortest high or low time that the line rows allow. Half of a period would count every healthy high pulse, since the duty cycle is close to 50 % and either phase can be the shorter.

Trim rule
   The trim bench keeps the last code at or below 2.008 MHz, 2.00 MHz plus half a step, instead of the code nearest to 2.00 MHz, so that it trims as the trim logic will (design review R2-2).

Figures of the faster benches
-----------------------------

The figures below come from the schematic. Before is the sign-off run of commit eca8f9a, except the clock bench at tt, which is the old deck run again (build/speed/clock_base). After is ``signoff sim`` at one corner in build/speed/. The trim sweep's clk column reads the same new runs in the old way, on clk edges, and trim_step at slow (0.898 % against 0.892 %) and trim_down at fast (20.484 % against 20.48 %) did not move beyond the scatter of their reading.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - After, read on clk
   * - clock.freq_mhz
     - tt
     - 2.053856
     - 2.053869
     -
   * - clock.duty_pct
     - tt
     - 49.299
     - 49.292
     -
   * - clock.idd_ua
     - tt
     - 125.15
     - 125.16
     -
   * - supply.change_pct
     - tt
     - 0.016
     - 0.0032
     - 0.0164
   * - trim.freq_mhz (code)
     - tt
     - 2.0043 (29)
     - 2.0042 (29)
     -
   * - trim.temp_error_pct
     - tt
     - 0.72
     - 0.7065
     -
   * - trim.temp_error_pct
     - fast
     - 1.76 (code 2)
     - 1.7644 (code 2)
     -
   * - trim.untrimmed_error_pct
     - fast
     - 0.41
     - 0.448
     -
   * - trimsweep.step_max_pct
     - tt
     - 0.835
     - 0.8207
     -
   * - trimsweep.step_max_pct
     - slow
     - 0.892
     - 0.8723
     - 0.898
   * - trimsweep.down_pct
     - slow
     - 23.86
     - 23.878
     - 23.905
   * - trimsweep.step_max_pct
     - fast
     - 0.737
     - 0.7323
     - 0.756
   * - trimsweep.down_pct
     - fast
     - 20.48
     - 20.484
     - 20.504
   * - startup.valid_us
     - tt
     - 4.09
     - 4.0886
     -

The clk readings of the sweeps come from the first split runs (build/speed/trimsweep_slow and trimsweep_fast), before each later run started one code early. At fast that first split put steps of 0.756 % and 0.742 % at the part boundaries into codes 32 and 16, which the clk reading shares, so the clk column there includes that error too. On the ring's output the steps below code 32 at slow rise smoothly from 0.841 % to 0.873 %, where clk edges scatter them between 0.81 % and 0.90 %, so trim_step at slow is now 0.872 % with its scatter well below the 0.028 % left to the limit. The two split runs at slow, with and without the repeated codes, gave 0.8734 % and 0.8723 % and the same 23.878 % below code 32.

The clock bench also prints the ripple of vreg over the measured periods and its share of the distance from the mean of vreg to the rail-good threshold, where fb_good equals ref_top. The start-up bench prints the count of clk pulses shorter than 40 % of the settled period before the clock is valid, and the time clk spends above half of vdd_core while por is above half of vreg, once vreg is within 10 % of its final level. The rows rail_ripple, startup_runts and startup_reset_low read them. The figures below are from the circuit before the converter held clk low and before the local rails. The start-up bench's 10 us ramp shows no runt at any corner, but on the clock bench's 1 us ramp at tt clk falls at 0.975 us and rises again at 1.025 us, a 50 ns low pulse that the clock bench does not count. From ``signoff sim`` in build/speed/ (clock_stop, clock_slow, clock_fast, startup_new, startup_slow, startup_fast):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - clock.vreg_ripple_mv
     - 76.04
     - 89.44
     - 60.97
   * - clock.vreg_ripple_share
     - 1.085
     - 1.227
     - 0.891
   * - startup.clk_runts
     - 0
     - 0
     - 0
   * - startup.clk_high_in_reset_ns
     - 3649
     - 3896
     - 3544
