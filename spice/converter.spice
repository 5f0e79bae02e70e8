.subckt converter vreg vdd_core vss i_cmp inp inn por_n clk

* local rail
* the comparator loads share it with the stages that they drive, so each mirror keeps one rail;
* the edges draw from xcedge through xredge rather than from the vreg that biases the ring
xredge vreg vedge vss rppd w=1u l=8u
xcedge vedge vss cap_cmim w=45u l=45u

* tail reference, 5 uA in from the regulator
xm1 i_cmp i_cmp vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cmp1, inp on its negative input
xm2 tail1 i_cmp vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 diode1 inn tail1 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 cmp1 inp tail1 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5 diode1 diode1 vedge vedge sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 cmp1 diode1 vedge vedge sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cmp2, inp on its positive input
xm7 tail2 i_cmp vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm8 diode2 inp tail2 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm9 cmp2 inn tail2 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm10 diode2 diode2 vedge vedge sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11 cmp2 diode2 vedge vedge sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* push-pull mirror, pull-down sized against the extra mirror delay
xm12 single cmp1 vedge vedge sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13 pull cmp2 vedge vedge sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm14 pull pull vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm15 single pull vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw1 cmp1 vss cparasitic c=3f
xw2 cmp2 vss cparasitic c=3f
xw3 pull vss cparasitic c=3f
xw4 single vss cparasitic c=3f

* vreg inverter to square the edges
xm16 sharp single vedge vedge sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm17 sharp single vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw5 sharp vss cparasitic c=3f
xw11 vedge vss cparasitic c=5f

* down-shift, vdd_core inverter taking the vreg-level gate
xm18 core sharp vdd_core vdd_core sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm19 core sharp vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw6 core vss cparasitic c=3f

* clk buffer into 200 fF
* drive is a nand of core and por_n, so clk stays low while por is asserted and until the ring runs;
* por_n comes from the regulator on vreg, so it is low whenever vreg is absent too
xm20 drive core vdd_core vdd_core sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm26 drive por_n vdd_core vdd_core sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm21 drive por_n stack vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm27 stack core vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw10 stack vss cparasitic c=1f
xm22a clk drive vdd_core vdd_core sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm22b clk drive vdd_core vdd_core sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm23 clk drive vss vss sg13_hv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xw7 drive vss cparasitic c=3f
xw8 clk vss cparasitic c=5f
.ends converter
