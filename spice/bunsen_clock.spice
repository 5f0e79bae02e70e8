* bunsen_clock top level
.include regulator.spice
.include bias_core.spice
.include tpc_bias.spice
.include tpc_string.spice
.include replica_bias.spice
.include ring.spice
.include converter.spice
.include level_up.spice

.subckt bunsen_clock vdd vss vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk

* loops closed here: vreg/vreg_fb, sink/sink_fb, vcs/vcs_fb
xregulator vdd vss vreg vreg i_cp i_bias i_cmp por por_n regulator

xcore vdd vreg vss i_cp i_bias code5 code4 code3 code2 code1 code0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 sink sink vctrl vcs vcs bias_core

xring vreg vss vctrl vcs por outp outn ring

xconverter vreg vdd_core vss i_cmp outp outn por_n clk converter

* trim inputs up to vreg
xshift5 vreg vdd_core vss trim5 code5 code_b5 level_up
xshift4 vreg vdd_core vss trim4 code4 code_b4 level_up
xshift3 vreg vdd_core vss trim3 code3 code_b3 level_up
xshift2 vreg vdd_core vss trim2 code2 code_b2 level_up
xshift1 vreg vdd_core vss trim1 code1 code_b1 level_up
xshift0 vreg vdd_core vss trim0 code0 code_b0 level_up

* wire loads between blocks
xwire_vreg vreg vss cparasitic c=60f
xwire_vctrl vctrl vss cparasitic c=25f
xwire_vcs vcs vss cparasitic c=25f
xwire_por por vss cparasitic c=15f
xwire_por_n por_n vss cparasitic c=10f
xwire_outp outp vss cparasitic c=15f
xwire_outn outn vss cparasitic c=15f
xwire_icp i_cp vss cparasitic c=10f
xwire_ibias i_bias vss cparasitic c=10f
xwire_icmp i_cmp vss cparasitic c=10f
xwire_clk clk vss cparasitic c=10f
xwire_code5 code5 vss cparasitic c=8f
xwire_code4 code4 vss cparasitic c=8f
xwire_code3 code3 vss cparasitic c=8f
xwire_code2 code2 vss cparasitic c=8f
xwire_code1 code1 vss cparasitic c=8f
xwire_code0 code0 vss cparasitic c=8f
xwire_codeb5 code_b5 vss cparasitic c=8f
xwire_codeb4 code_b4 vss cparasitic c=8f
xwire_codeb3 code_b3 vss cparasitic c=8f
xwire_codeb2 code_b2 vss cparasitic c=8f
xwire_codeb1 code_b1 vss cparasitic c=8f
xwire_codeb0 code_b0 vss cparasitic c=8f
.ends bunsen_clock
