.subckt bias_core vdd vreg vss i_cp i_bias code5 code4 code3 code2 code1 code0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 sink sink_fb vctrl vcs vcs_fb

* ota tail mirror, 2 uA units, two in the diode, four in the tpc ota's tail and two in the replica ota's
* the replica ota runs at half current for half the gm, so a supply step kicks vcs less
xmref1 i_bias i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref2 i_bias i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtpc1 ota_tpc i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtpc2 ota_tpc i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtpc3 ota_tpc i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtpc4 ota_tpc i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrep1 ota_replica i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrep2 ota_replica i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror row end dummies
xmdummy1 vdd vdd vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdummy2 vdd vdd vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the two middle units that the replica ota gave up, on the mirror gate with their drains on vdd
xmdummy3 vdd i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdummy4 vdd i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xtpc vdd vreg vss i_cp ota_tpc code5 code4 code3 code2 code1 code0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 vcomp sink sink_fb tpc_bias

xreplica vdd vreg vss ota_replica vcomp vctrl vcs vcs_fb replica_bias

.ends
