Trim search
===========

trim_search (rtl/trim_search.sv) finds the trim code in production test. It counts rising edges of clk over a window of 2^n periods of the tester's 2 MHz reference clock and sets the six trim bits by successive approximation, from bit 5 down to bit 0. Code 63 gives the highest frequency, so a trial bit is kept while the count is at or below the count of 2.008 MHz over the window, 2.00 MHz plus half a trim step (design review R2-2). The search therefore ends on the highest code whose frequency is at or below 2.008 MHz, the rule that the trim bench applies to the transistors. The logic runs from vdd_core and is built from the kit's standard cells.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_clk
     - input
     - tester reference clock, 2 MHz
   * - clk
     - input
     - the macro's clock output, counted on its rising edges
   * - rst_n
     - input
     - active-low reset, asserted asynchronously and released through two flops in each clock domain
   * - start
     - input
     - a rising edge starts a search, synchronised to ref_clk by two flops
   * - trim[5:0]
     - output
     - trial code during a search, the result once done is asserted, 32 after reset
   * - done
     - output
     - asserted when bit 0 has been decided, low after reset and during a search

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - WINDOW_LOG2
     - 12
     - window of 2^WINDOW_LOG2 reference periods, 4096 (2.048 ms) in production and 6 (64 periods) in the cosimulation
   * - SETTLE_PERIODS
     - 16
     - reference periods between a code change and the window
   * - REF_KHZ
     - 2000
     - reference frequency
   * - LIMIT_KHZ
     - 2008
     - highest frequency at which a bit is kept

The threshold is the count of LIMIT_KHZ over the window, rounded down: 4112 for 4096 periods and 64 for 64 periods. The counter is WINDOW_LOG2 + 2 bits wide and saturates, so a clock up to four times the reference cannot wrap it into a low count.

Operation
---------

A rising edge of start sets trim to 32 and clears done. Each trial waits SETTLE_PERIODS reference periods (8 us, over twice the 3 us that the bias loops take to settle to 0.1 %, because the extracted core still rings for about 2 us after a code change), then holds the gate high for exactly 2^n reference periods. Once the count has been handed back, the trial bit is kept or cleared and the next bit is set. After bit 0 done is asserted, and trim holds the result until the next start or reset. One trial takes SETTLE_PERIODS + 2^n reference periods and four to six more for the handback, so a search with the 4096-period window takes 12.4 ms.

One count is the reference frequency over the window, 0.024 % of 2 MHz at 4096 periods and 1.56 % at 64 periods. With the short window a code within two steps of the limit can go either way, which the cosimulation's row of four steps allows for.

Clock crossings
---------------

ref_clk and clk are unrelated, and every signal that crosses between them goes through one of the paths below.

.. list-table::
   :header-rows: 1

   * - Signal
     - From, to
     - Crossing
   * - gate
     - ref_clk to clk
     - two flops (gate_meta, gate_sync); gate_sync enables the counter, and its rising edge clears it
   * - gate_sync
     - clk to ref_clk
     - two flops (ack_meta, ack_sync), the acknowledge of a four-phase handshake
   * - count
     - clk to ref_clk
     - held bus: it changes last on the clk edge that drops gate_sync, and it is read only after that low level has come through the two acknowledge flops, so every bit has been still for at least one reference period
   * - start
     - tester to ref_clk
     - two flops and an edge detector
   * - rst_n
     - tester to both
     - asserted asynchronously, released through two flops in each domain

A clk that has stopped never raises the acknowledge, so its trial bit is cleared, and a search with a stopped clk ends on code 0 with done asserted. The constraints (flow/trim_search.sdc) put the two clocks in asynchronous groups, with clk at 350 ns, shorter than the 370 ns of the fastest corner's 2.7 MHz.

Verification
------------

The logic bench (benches/logic.tcl, command bench logic) runs the search in Icarus around the real-number model model/bunsen_clock.sv, with the model's parameter files of the tt, slow and fast corners (tests/cases/model_tt.txt, model_slow.txt, model_fast.txt) at -40, 27 and 125 C and the corner's supply (3.3 V, 3.0 V, 3.6 V). Every case runs once with the 4096-period window and twice with the 64-period window, and the tt parameters also run at 27 C with an offset of +2 mV and -2 mV on each of the two amplifiers. The testbench (benches/logic_tb.sv) takes the best code from the model's own frequency_hz at all 64 codes, by the search's rule, and follows every trial. It counts as a failure a trial that is shorter than the wait and the window, a bit kept where the model's settled frequency gives a whole count more than the threshold or more, a bit dropped where it gives no more than the threshold, a next trial that is not the kept bits and the next bit, a wrong final code or done, a result that moves after done, an unknown output, a model frequency that does not rise with the code, and a search that does not finish. A trial whose frequency gives between the threshold and one count more may go either way, and allowances of 0.01 % either side cover the model's lag after a code change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - logic.failures
     - failures over every run
     - logic_bench, at most 0
   * - logic.code_error_steps
     - largest distance of the search's code from the best code, 4096-period window
     - trim_logic, at most 1
   * - logic.code_error_steps_short
     - the same with the 64-period window
     - none
   * - reset.unknown_outputs
     - output bits that are x or z at the samples of the reset test
     - logic_reset, at most 0
   * - flow.setup_slack_ns, flow.hold_slack_ns
     - worst setup and hold slack of the routed block at the slow and fast corners, with a 5 % derate
     - flow_setup and flow_hold, at least 0
   * - flow.route_violations
     - violations left after detailed routing
     - flow_route, at most 0

The reset test (benches/reset_tb.sv, command bench reset) starts with every input unknown, asserts rst_n while start is still unknown, and then resets once in the middle of a search and once with clk stopped, before it runs a whole search with the 64-period window. The outputs are sampled on every falling edge of ref_clk from the first reset on.

The flow (flow/run.tcl, command bench flow) takes trim_search through the stock OpenROAD flow for ihp-sg13g2 with flow/config.mk, in a work folder of its own run. It repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 0.2 ns hold margin, on routing tracks of 0.48 um by 0.42 um pitch and a global-routing layer adjustment of 0.3, which the script writes into its run folder. flow/timing.tcl then reads the routed block with its extracted parasitics at both corners in one OpenROAD session and applies a derate of 0.95 to early and 1.05 to late delays. The count of routing violations comes from the router's metrics and must equal the count in its report.

tests/faults/logic_keep_above.patch turns the compare over, so that a bit is kept while the count is above the threshold. signoff applies it to a copy and runs logic_bench alone, which must fail.

tests/logic.test checks the bench's own code: the result line, read and refused when garbled or missing, the largest error in both orders and on either side of the best code, a search around tests/cases/geometric_clock.sv, an oscillator of 1.8 MHz times 1.008 to the power of the code, whose answer is code 13 (1.9963 MHz, where code 14 is 2.0122 MHz), a missing and a garbled parameter file, which must fail, and the reset test on trim_search and on tests/cases/trim_search_no_reset.sv, whose registers have no reset.
