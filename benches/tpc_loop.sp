tpc loop stability, broken at sink / sink_fb
.include ../spice/bias_core.spice
.include ../spice/tpc_bias.spice
.include ../spice/tpc_string.spice
.include ../spice/replica_bias.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail rail 0 2.4
rrail rail vreg 1

* trim code 32, vreg-level drivers
rcode5 code5 vreg 10k
rcode4 code4 0 10k
rcode3 code3 0 10k
rcode2 code2 0 10k
rcode1 code1 0 10k
rcode0 code0 0 10k
rcodeb5 code_b5 0 10k
rcodeb4 code_b4 vreg 10k
rcodeb3 code_b3 vreg 10k
rcodeb2 code_b2 vreg 10k
rcodeb1 code_b1 vreg 10k
rcodeb0 code_b0 vreg 10k

* regulator-like current source, pmos v_sg over rppd, nmos mirror outputs
xrref vreg ref vss rppd w=1u l=810u
xmref1 gate ref vreg vreg sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref2a mirror gate ref ref sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmref2b mirror gate ref ref sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdiode mirror mirror 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmloop gate mirror 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcp i_cp mirror 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbias i_bias mirror 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
rstart gate 0 200meg
vss vss 0 0

xcore vdd vreg vss i_cp i_bias code5 code4 code3 code2 code1 code0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 sink sink_fb vctrl vcs vcs_fb bias_core

* replica loop closed, five ring tails on vcs and ten ring load gates on vctrl
vvcs vcs vcs_fb 0
xmtail1 vreg vcs 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail2 vreg vcs 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail3 vreg vcs 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail4 vreg vcs 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail5 vreg vcs 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmload1 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload2 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload3 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload4 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload5 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload6 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload7 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload8 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload9 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload10 vreg vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwvctrl vctrl 0 cparasitic c=25f
xwvcs vcs 0 cparasitic c=25f

* series injection between the ota output and the sink gates, so the loop stays closed
* through the operating point, and no huge break elements spoil the ac solution
vinject sink_fb sink dc 0 ac 1

.control
op
let sink_v = v(sink)
let vcomp_v = v(xcore.vcomp)
let core_ua = -i(vsupply) * 1e6
echo "sink_gate_v = $&sink_v"
echo "vcomp_v = $&vcomp_v"
echo "core_ua = $&core_ua"

ac dec 40 1 1g
let loop_db = db(-v(sink) / v(sink_fb))
let loop_deg = 180 / pi * cph(-v(sink) / v(sink_fb))
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg
rusage time
.endc
.end
