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
     - the rating script over the supply and start-up runs (not built yet, listed in signoff/pending)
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
     - Each string unit carries a series rsil part of 0.32 of its resistance. The schematic meets 4 % at every corner, but the slope still grows toward low codes (doc/verification.rst), so the sizing for an equal slope at codes 2, 32 and 61 is still open.
     - temp_error at every corner; the slope at codes 2, 32 and 61 has no bench yet (temp_slope_codes in signoff/pending)
   * - R2-2
     - A plain successive approximation keeps a bit while the clock is not above 2.00 MHz, so it can land a full step low (0.8 %), while the trim bench picked the better neighbour.
     - blocks freq_trimmed for a part trimmed by the logic
     - The search compares with 2.00 MHz plus half a step (0.4 %), and the trim bench picks its code by the same rule (the last code at or below 2.008 MHz). The logic's window must be at least 4096 periods.
     - tests/clocklib.test (search-rule-half-step), trim; the logic bench is not built yet
