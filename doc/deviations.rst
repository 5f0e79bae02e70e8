Deviations from the architecture
================================

The first-cut circuit follows the architecture's blocks, ports, supply partition and budgets. Where it or its benches depart from the plan, the departure and its reason are listed here.

String units carry an rsil part
   The architecture makes the string rhigh over rhigh, so that a trim step is a ratio of like parts. Each string unit now holds a series rsil part that carries 0.32 of its resistance. Without it the rsil share of the correction factor c falls as the code rises, the temperature correction is weaker at high codes, and the step at a given code moved by about 15 % between -40 C and 125 C (design review R2-1, doc/failures.rst).

Proxy steps differ below and above code 32
   The plan grades the string for near-geometric steps of 0.80 %. The string is graded for 0.844 % steps below code 32 and 0.736 % above, because the ring's own steps at the fast corner are smaller below code 32 and the fast range below code 32 came out at 19.6 % with one step for all codes (doc/failures.rst).

Frequency runs start from power-up
   The architecture starts a frequency run from the operating point with the ring in reset. ngspice found no operating point of the whole circuit at 60 C, so every frequency run starts with vdd rising from 0 V in 1 us, and por holds the ring in its reset until the regulator and the two bias loops have settled (doc/verification.rst). The release comes at up to 7.1 us (slow process at 125 C), so a clock run lasts 11 us and a trim run 12 us instead of 6 us.

CPU of a frequency run
   The longer runs and the 2 ns largest step, which the integration needs (a 5 ns step failed at code 63), take 37 s to 91 s of analysis per clock run (50 s at tt) against the plan's 30 s, and the slow trim sweep takes 1639 s, over the 20 minutes that the plan allows one run. The whole sign-off run kept to 42 minutes and 192 minutes of CPU on 8 cores. The CPU of every bench is in README.md, and the overrun stands in signoff/pending (runtime).

Trim sweep slot of 3.3 us
   The plan steps the code every 2 us. The replica loop was still moving about 2 us after a tap change at the slow corner, so each slot waits 1.5 us, and the count window of 1.8 us must hold two rising edges at the slow corner's lowest codes (1.3 MHz), so each slot is 3.3 us.

Trim rule
   The trim bench keeps the last code at or below 2.008 MHz, 2.00 MHz plus half a step, instead of the code nearest to 2.00 MHz, so that it trims as the trim logic will (design review R2-2).
