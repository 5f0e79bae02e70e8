replica loop gain, broken at vcs / vcs_fb, ring held in reset as its load
.include ../spice/bias_core.spice
.include ../spice/tpc_bias.spice
.include ../spice/tpc_string.spice
.include ../spice/replica_bias.spice
.include ../spice/ring.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail rail 0 2.4
rrail rail vreg 10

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

* i_cp and i_bias sinks, pmos v_sg over rppd as in the regulator
xrref vreg ref 0 rppd w=1u l=810u
xmref1 gate ref vreg vreg sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref2a mirror gate ref ref sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmref2b mirror gate ref ref sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdiode mirror mirror 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmloop gate mirror 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcp i_cp mirror 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbias i_bias mirror 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
rstart gate 0 200meg

* tpc loop closed, replica loop broken
xcore vdd vreg 0 i_cp i_bias code5 code4 code3 code2 code1 code0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 sink sink vctrl vcs vcs_fb bias_core

* series injection between the ota output and the replica tail gate, so the loop stays
* closed through the operating point and any transient fallback of it
vinject vcs_fb vcs dc 0 ac 1

* near the tail gate's own level; without it the extracted core at tt, -40 C finds no point
.nodeset v(vcs)=0.9 v(vcs_fb)=0.9

* ring as the real load, held in reset as at power-up
rreset vreg rst 100k
xring vreg 0 vctrl vcs rst outp outn ring
xwp outp 0 cparasitic c=20f
xwn outn 0 cparasitic c=20f
xwvctrl vctrl 0 cparasitic c=25f
xwvcs vcs 0 cparasitic c=25f

.control
op
let vcs_v = v(vcs)
let vcs_headroom_v = v(xcore.ota_replica) - v(vcs)
let vctrl_v = v(vctrl)
let vctrl_error_mv = 1000 * (v(vctrl) - v(xcore.vcomp))
echo "vcs_v = $&vcs_v"
echo "vcs_headroom_v = $&vcs_headroom_v"
echo "vctrl_v = $&vctrl_v"
echo "vctrl_error_mv = $&vctrl_error_mv"

ac dec 20 1 1g
let loop_db = db(-v(vcs) / v(vcs_fb))
let loop_deg = 180 / pi * cph(-v(vcs) / v(vcs_fb))
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg
rusage time
.endc
.end
