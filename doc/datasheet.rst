bunsen-clock datasheet
======================

bunsen-clock is a 2.00 MHz clock macro for the switching regulators of a power-management chip, on IHP SG13G2 sg13_hv devices. It runs from 3.0 V to 3.6 V and from -40 C to 125 C and needs no crystal, external part or bipolar device. A three-stage differential ring oscillator runs from an internal 2.4 V rail (vreg), and a feedback temperature-and-process-compensation (TPC) bias sets its swing. The TPC chain mixes rsil and rhigh resistors, whose opposite temperature coefficients cancel the drift of the ring. One trim at 3.3 V and 27 C selects one of 64 taps of a graded string in that chain and brings the clock to 2.00 MHz, and the frequency then stays within 4 % of 2.00 MHz over temperature at every corner.

Block diagram
-------------

.. code-block:: text

                          +-----------+  vreg 2.4 V
    vdd 3.0-3.6 V ------->| regulator |----------+------------------------+------------------+
                          +-----------+          |                        |                  |
                            i_cp, i_bias | i_cmp, por, por_n              |                  |
                                         v                                v                  v
    trim[5:0] --> level_up x6 --> +-------------------------------+ vctrl  +------+  outp  +-----------+
    (vdd_core)    code, code_b    | bias_core: tpc_bias + replica |------->| ring |------->| converter |--> clk
                                  +-------------------------------+  vcs   +------+  outn  +-----------+    (vdd_core)
                                                              rst <- por         por_n ----^ (clk held low)

The regulator contains a beta-multiplier reference with its start-up circuit, an error amplifier and a PMOS pass device, and its brown-out reset asserts por while vreg is out of its window or vdd lacks the headroom that the amplifiers on vdd need. por releases once vreg is above 0.951 of its regulated level and vdd above 1.348 times the reference (2.69 V at tt), and asserts again below 0.901 and 1.308 times the reference. While por is asserted the ring is held in a full-swing reset state and clk is held low. The six level shifters take the trim code from vdd_core up to vreg. bias_core contains the TPC bias, the replica bias of the delay stage and the trim string with its tap tree. The converter turns the differential ring output into clk at vdd_core.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 56

   * - Port
     - Direction
     - Domain
     - Description
   * - vdd
     - supply
     - 3.0 V to 3.6 V
     - main supply, feeds the regulator and the three amplifiers
   * - vss
     - supply
     - 0 V
     - ground
   * - vdd_core
     - supply
     - 1.08 V to 1.32 V
     - supply of the trim inputs and of clk
   * - trim[5:0]
     - input
     - vdd_core
     - trim code, code 63 gives the highest frequency, held static except during a trim
   * - clk
     - output
     - vdd_core
     - clock, held low while por is asserted

The macro does not store the trim code. The chip must hold trim[5:0] at the code found in production test whenever vdd is up.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - vdd
     - 3.0
     - 3.6
     - V
   * - vdd_core
     - 1.08
     - 1.32
     - V
   * - Temperature
     - -40
     - 125
     - C

vdd_core must be up before vdd rises, and clk drives 200 fF in every bench. Every figure below is taken at one of three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - vdd (V)
     - vdd_core (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 3.3
     - 1.2
     - 27
   * - slow
     - ss
     - wcs
     - 3.0
     - 1.08
     - -40
   * - fast
     - ff
     - bcs
     - 3.6
     - 1.32
     - 125

Benches that sweep temperature run from -40 C to 125 C at the supply of the corner. The typical column of the table below is the tt corner, and the minimum and maximum are taken over tt, slow and fast.

Electrical characteristics
--------------------------

The figures come from the runs listed under "Runs behind the figures". In run S every full-circuit bench simulates bias_core as its extracted layout and the regulator, ring, converter and level shifters as schematics, which the source column calls "extracted core". A block bench that does not contain bias_core is marked "schematic".

.. list-table::
   :header-rows: 1
   :widths: 26 26 8 8 8 6 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency before trim
     - code 32
     - 1.6974
     - 2.0461
     - 2.4854
     - MHz
     - S, clock, extracted core
   * - Spread before trim under mismatch (sigma over mean)
     - code 32, tt, 20 samples
     -
     - 2.72
     -
     - %
     - S, clock, extracted core
   * - Drift before trim
     - code 32, -40 C to 125 C, from its 27 C value
     - 0.70
     - 0.72
     - 0.73
     - %
     - S, trim, extracted core
   * - Frequency after trim
     - 3.3 V, 27 C
     - 1.9946
     - 1.9971
     - 2.0001
     - MHz
     - S, trim, extracted core
   * - Trimmed code
     - 3.3 V, 27 C
     - 4
     - 29
     - 53
     -
     - S, trim, extracted core
   * - Error from 2.00 MHz after trim
     - -40 C to 125 C
     - 0.94
     - 0.94
     - 1.53
     - %
     - S, trim, extracted core
   * - Error after trim under mismatch
     - tt, 5 samples
     - 0.47
     -
     - 1.22
     - %
     - S, trim, extracted core
   * - Frequency at code 0
     -
     - 1.2957
     - 1.5819
     - 1.9681
     - MHz
     - S, trimsweep, extracted core
   * - Frequency at code 63
     -
     - 2.1465
     - 2.5604
     - 3.0471
     - MHz
     - S, trimsweep, extracted core
   * - Trim range below code 32
     -
     - 20.82
     - 22.71
     - 23.68
     - %
     - S, trimsweep, extracted core
   * - Trim range above code 32
     -
     - 22.58
     - 25.10
     - 26.43
     - %
     - S, trimsweep, extracted core
   * - Trim step
     - any two adjacent codes
     - 0.648
     - 0.711 to 0.825
     - 0.872
     - %
     - S, trimsweep, extracted core
   * - Frequency change with vdd
     - 3.0 V to 3.6 V, codes 0 and 63
     - 0.0064
     - 0.0113
     - 0.0430
     - %
     - S, supply, extracted core
   * - Duty cycle
     - code 32
     - 49.77
     - 49.89
     - 50.02
     - %
     - S, clock, extracted core
   * - Duty cycle under mismatch
     - code 32, tt, 10 samples
     - 49.49
     -
     - 50.30
     - %
     - S, clock, extracted core
   * - Supply current
     - code 32, 200 fF on clk
     - 115.4
     - 128.7
     - 151.5
     - uA
     - S, clock, extracted core
   * - Start-up time to a valid clock
     - 10 us ramp, from vdd at 3.0 V
     - 4.35
     - 5.08
     - 6.28
     - us
     - S, startup, extracted core
   * - Regulated rail, vreg
     - after 1 us and 1 ms ramps, -40 C, 27 C, 125 C
     - 2.304
     - 2.403 to 2.413
     - 2.514
     - V
     - S, reg_start, schematic
   * - Longest period through a supply step
     - 3.6 V to 3.0 V and back, 1 us and 100 ns edges, over the settled period
     - 2.56
     - 3.11
     - 4.59
     - %
     - S, line, extracted core
   * - Shortest period through a supply step
     - as above, under the settled period
     - 2.36
     - 3.14
     - 4.03
     - %
     - S, line, extracted core
   * - Shortest high or low time through a supply step
     - as above, share of the settled period
     - 47.1
     - 47.8
     -
     - %
     - S, line, extracted core

The supply current at tt is taken at 3.3 V and 27 C, the point at which the specification sets its limits of 300 uA and 150 uA. At slow and fast it is taken at the corner's supply and temperature. The start-up time runs from the moment vdd passes 3.0 V on its ramp to the first of four periods within 4 % of the settled period, and no clk pulse shorter than 40 % of that period comes before it at any corner. Through the supply steps por was never asserted.

No jitter or phase-noise figure is given. ngspice devices make no noise in a transient analysis, so such a figure can only be an estimate from a .noise analysis, and none has been run.

Frequency over temperature
--------------------------

.. image:: temperature.png
   :alt: frequency against temperature at code 32 and at the trimmed code, tt, slow and fast

The upper plot shows code 32 and the lower plot the trimmed code of each corner, from -40 C to 125 C at the supply of the corner (run S, trim bench, extracted core). The dashed lines mark 2.00 MHz plus and minus 4 %. The error after trim is 0.94 % at code 29 (tt) and at code 53 (slow), and 1.53 % at code 4 (fast), where the correction of the string is weaker.

Trimmed frequency at each temperature (MHz, run S, trim, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - -40 C
     - -7 C
     - 27 C
     - 60 C
     - 93 C
     - 125 C
   * - tt
     - 29
     - 1.98116
     - 1.98977
     - 1.99706
     - 2.00161
     - 2.00254
     - 1.99853
   * - slow
     - 53
     - 1.98847
     - 1.99223
     - 1.99449
     - 1.99419
     - 1.99012
     - 1.98119
   * - fast
     - 4
     - 1.96935
     - 1.98523
     - 2.00010
     - 2.01250
     - 2.02127
     - 2.02525

Trim
----

The trim is made once, in production test at 3.3 V and 27 C. The rule is to take the highest code whose frequency is at or below 2.008 MHz (2.00 MHz plus half a step of 0.8 %). The trimmed frequency is then at most 0.4 % above 2.00 MHz and less than one step below 2.008 MHz. The trim bench of the sign-off run applies the same rule to the transistors.

.. image:: trim_curve.png
   :alt: frequency against trim code at tt, slow and fast

The trim curve above comes from the trimsweep bench of run P, whose figures are those of run S (extracted core). Every code is held for 4.5 us and its frequency is read over the last 1.8 us of that slot. The frequency rises with every code (the smallest step is 0.648 %), which the successive approximation below relies on.

Trim search
~~~~~~~~~~~

trim_search (rtl/trim_search.sv) finds the code on the tester. It counts rising edges of clk over 4096 periods of the tester's 2 MHz reference and sets the six bits by successive approximation from bit 5 down, keeping a bit while the count is at or below 4112, the count of 2.008 MHz. Each trial waits 16 reference periods after the code change before it counts, and a whole search takes 12.4 ms. The logic runs from vdd_core on the kit's standard cells and is routed as a block of 321 cells on a 172 um square die. Its ports, parameters and clock crossings are described in doc/trim_search.rst.

The tester drives the following sequence:

#. Raise vdd_core, then vdd, and provide the 2 MHz reference on ref_clk.
#. Release rst_n and raise start.
#. Wait for done. trim[5:0] then holds the code.
#. Keep the code on trim[5:0]. trim_search holds it until the next start or reset, so a chip that resets the logic or removes its supply must keep the code elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - Distance from the best code, 4096-period window
     - 0 steps
     - logic bench, run S, model at tt, slow and fast
   * - Distance from the best code, 64-period window
     - 2 steps
     - logic bench, run S, model
   * - Landed code against the best code, 64-period window, slow
     - 54 against 54
     - cosim bench, run S, extracted core
   * - Setup slack, slow and fast Liberty corners
     - 347.62 ns, 349.00 ns
     - flow, run S, routed block
   * - Hold slack, slow and fast Liberty corners
     - 0.456 ns, 0.185 ns
     - flow, run S, routed block

With the 4096-period window the search landed on the best code in every case of run S. Run L, on the model of an earlier core, found one case a step off, a tt case with -2 mV on the replica amplifier where code 30 ran at 2.0081 MHz, within one count of the threshold. With a 64-period window one count is 1.56 % of the frequency, and the search landed up to two codes off (fast, 27 C: code 6 against 4), so that window serves only the cosimulation.

Tester logs
~~~~~~~~~~~

Where the tester records counts instead of running trim_search, tools/trim_log.py reduces its log to the frequency of each part at each code and to the code that the same rule selects:

.. code-block:: text

   python3 tools/trim_log.py counts.csv > trims.csv

The log is CSV with the fields part, code, window, f_ref_hz and count, and it must hold every code that the search visits for each part. The frequency is count times f_ref_hz over window. A part with missing or inconsistent rows is left out and named on standard error, with exit status 1, and a log that cannot be read at all gives status 2. The formats and every refused case are listed in the "Tester logs" section of README.md.

Start-up
--------

.. image:: startup.png
   :alt: vdd, vreg, por and clk during a 10 us supply ramp at tt

The plot shows the startup bench at tt in run S (extracted core). vdd rises from 0 V to 3.3 V in 10 us. The regulator brings vreg up to 2.4 V, por is released once vreg is good and the bias loops have settled, and the ring starts from its reset state with no short pulse on clk. The dashed lines mark vdd at 3.0 V and the valid clock 5.08 us later.

vdd_core must come up first. If vdd rises first, the level shifters settle at random until vdd_core arrives, and the code changes while clk is running. In a start-up run at tt with vdd_core 5 us late (schematic, design review R3-10) the first high time of clk was 98 ns against a half period of 243 ns, and the periods were regular after that.

Brown-out and power-on reset
----------------------------

por is asserted while vreg is outside its window (below 0.901 of its regulated level) or while vdd is below 1.308 times the reference, the level from which the regulator can no longer be trusted to hold vreg. It is released once vreg is above 0.951 of its level and vdd above 1.348 times the reference, after a delay of 3 us to 5 us. A fault must last about 0.5 us before por asserts. The pull-down of the rail-good node is a resistor, so por asserts however far the core's bias falls. clk is gated by por_n, which falls before por rises, so clk is low whenever por is asserted.

.. list-table:: Brown-out and release (run S, extracted core; reg_start runs the regulator alone, schematic)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - por asserted in the dip to 1.0 V and in the second dip
     - 1, 1
     - 1, 1
     - 1, 1
   * - por asserted after each dip began (us)
     - 2.10, 1.88
     - 2.91, 2.15
     - 1.51, 2.78
   * - clk high while por is asserted (ns)
     - 0.0
     - 0.0
     - 0.0
   * - clk runts after each return
     - 0, 0
     - 0, 0
     - 0, 0
   * - valid clock after each return (us)
     - 5.53, 5.20
     - 6.52, 6.34
     - 4.82, 4.54
   * - fall of the mean of vreg in the second dip (%)
     - 0.055
     - 0.091
     - 0.236
   * - vdd at por's release on a 1 ms ramp (V)
     - 2.691 to 2.703
     - 2.803 to 2.816
     - 2.579 to 2.601
   * - release above the vdd that holds vreg within 1 % (V)
     - 0.203
     - 0.223
     - 0.175

The first dip takes vdd from the corner's level to 1.0 V in 1 us, holds it 10 us and returns in 1 us. The second dip goes to the lowest level at which the regulator still holds vreg (2.55 V, 2.65 V and 2.51 V), where only the headroom comparator can assert por. The valid time runs from the end of the return to the first of four periods within 4 % of the settled period. The release level on the 1 ms ramp is given at -40 C, 27 C and 125 C. At ss with bcs passives and 125 C the release came at 2.966 V on the regulator alone (1 ms ramp), 34 mV below 3.0 V. Mismatch of the reference adds to the comparator offset and divider mismatch there, so the release is not shown to stay below 3.0 V under mismatch at that crossing (doc/design_review.rst, P-1).

Layout
------

.. image:: layout.png
   :alt: layout of bias_core

bias_core is drawn and measures 263.8 um by 226.0 um (run S). The rhigh and rsil parts of the chain share one resistor array with dummy columns at both ends, and the MIM capacitors of the TPC compensation and of vcs (13.5 pF) sit beside it. The regulator, ring, converter and level shifters exist as schematics only, so no area is stated for the whole macro. The picture is rendered from build/layout/bias_core.gds by layout/picture.py.

Model
-----

model/bunsen_clock.sv is a real-number model of the clock for Icarus, with parameters taken from block sweeps at the same corner. The figures below come from the model bench of run S, which compares the model with the whole circuit at -40 C, 27 C and 125 C and codes 2, 32 and 61, one transient a temperature with the codes in turn. Run R, which ran each point from its own power-up on an earlier core, gave a worst difference of 0.203 %, 0.195 % and 0.218 % (doc/verification.rst).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Worst difference from the transistors (%)
     - 0.218
     - 0.198
     - 0.247
     - run S, model against the extracted core
   * - Worst drift from 27 C with any of the 64 codes trimmed (%)
     - 1.55
     - 1.62
     - 1.86
     - run S, model_fit, model
   * - Worst error after trim over 100 pairs of amplifier offsets (%)
     - 1.36
     - 1.06
     - 1.94
     - run S, model_fit, model


Runs behind the figures
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Description
   * - S
     - The whole sign-off run of commit 507f6f6, ``make check`` on a clean clone with an empty HOME, held to two cores (94 min 54 s). signoff/bunsen_clock.toml and signoff/bias_core.toml both gave SIGNOFF PASS. bias_core is its extracted layout in every full-circuit bench, with couplings under 1 fF taken to vss, and the other blocks are schematics.
   * - P
     - ``signoff sim signoff/bunsen_clock.toml trimsweep --corner tt,slow,fast`` of commit 507f6f6 with the trim sweep's table of every code written at full precision, for the trim curve. Its printed figures are the same as those of run S to the last digit, since the runs and their stops repeat exactly.
   * - R
     - ``signoff sim records/records.toml model --corner tt,slow,fast -j 3`` of commit 439123e (``make records``, folder build/records/model), on the extracted core of that commit. The worst difference was 0.2032 % (tt), 0.1947 % (slow) and 0.2181 % (fast).
   * - L
     - ``signoff sim signoff/bunsen_clock.toml BENCH --corner tt`` of commit 7ffc8b0 for the logic bench, on the model of that commit.

The plots are generated by doc/plots.tcl from run S (``make datasheet RUN=FOLDER``, where FOLDER is the bunsen_clock folder of a sign-off run), with the trim sweep's folders of run P in place of its own. The script measures every frequency of the trim and start-up benches again from the waveforms with the procedures of the benches, reads the trim sweep's frequencies from its table, and stops unless each rounds to the figure that the bench printed.

Limitations
-----------

The following cases have not been run, and they stand with the other open items in signoff/pending:

- a supply ramp of 1 ms on the whole circuit (the regulator bench runs it, and por releases there 0.18 V to 0.26 V above the vdd from which the regulator holds vreg)
- dips of vdd below 1.0 V, where por_n holds clk low with the rail but por itself is not shown to hold the ring
- vdd between the brown-out level (1.308 times the reference, 2.61 V at tt) and 3.0 V, where the clock runs while the bias core's amplifiers are not checked
- the trim sweep at the crossings of process against passives, where ss transistors with bcs passives at 125 C need 21.0 % of range below code 32 (``make crossings`` of commit 8ddc443, schematic)
- por's release under mismatch at ss transistors with bcs passives and 125 C, where the release on the regulator alone came 34 mV below 3.0 V without mismatch, and mismatch of the reference adds to the comparator offset and divider mismatch
- the device rating check on the extracted core (``make rating`` on the schematic found no device above 3.3 V, doc/verification.rst)
