.subckt ring_stage vreg vss vctrl vcs inp inn outp outn
* input pair, wide for near weak inversion and full steering
xm1 outn inp tail vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 outp inn tail vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tail, 5 uA with vcs near 0.9 V, long for output resistance
xm3 tail vcs vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* symmetric loads, 2.5 uA each at 1.2 V, l as the tpc sensor
xm4 outn outn vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 outn vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 outp outp vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 outp vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw1 tail vss cparasitic c=2f
.ends ring_stage

.subckt ring vreg vss vctrl vcs rst outp outn


* delay stages
xs1 vreg vss vctrl vcs in1p in1n o1p o1n ring_stage
xs2 vreg vss vctrl vcs o1p o1n o2p o2n ring_stage
xs3 vreg vss vctrl vcs o2p o2n o3p o3n ring_stage

* timing capacitors, 0.37 pF each, set for 1.98 MHz at vctrl 1.2 V
xc1 o1p vreg cap_cmim w=15.7u l=15.7u
xc2 o1n vreg cap_cmim w=15.7u l=15.7u
xc3 o2p vreg cap_cmim w=15.7u l=15.7u
xc4 o2n vreg cap_cmim w=15.7u l=15.7u
xc5 o3p vreg cap_cmim w=15.7u l=15.7u
xc6 o3n vreg cap_cmim w=15.7u l=15.7u
xw1 o1p vss cparasitic c=5f
xw2 o1n vss cparasitic c=5f
xw3 o2p vss cparasitic c=5f
xw4 o2n vss cparasitic c=5f
xw5 o3p vss cparasitic c=5f
xw6 o3n vss cparasitic c=5f

* dummies, loading stages 1 and 2 as the buffer loads stage 3
xd1 vreg vss vctrl vcs o1p o1n d1p d1n ring_stage
xd2 vreg vss vctrl vcs o2p o2n d2p d2n ring_stage
xw7 d1p vss cparasitic c=5f
xw8 d1n vss cparasitic c=5f
xw9 d2p vss cparasitic c=5f
xw10 d2n vss cparasitic c=5f

* buffer stage at 10 uA, input pair as a delay stage
xb1 outn o3p btail vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb2 outp o3n btail vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb3 btail vcs vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb4 btail vcs vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb5 outn outn vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb6 outn outn vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb7 outn vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb8 outn vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb9 outp outp vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb10 outp outp vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb11 outp vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb12 outp vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw11 btail vss cparasitic c=2f
xw12 outp vss cparasitic c=10f
xw13 outn vss cparasitic c=10f

* reset inverter
xr1 rstb rst vreg vreg sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2 rstb rst vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* loop switches, open while rst is high
xr3 o3n rstb in1p vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr4 o3n rst in1p vreg sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr5 o3p rstb in1n vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr6 o3p rst in1n vreg sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* held state, stage 1 inputs at the swing limits so the first period is full
xr7 in1p rstb vreg vreg sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr8 in1n rst vctrl vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw14 in1p vss cparasitic c=3f
xw15 in1n vss cparasitic c=3f
xw16 rstb vss cparasitic c=2f
.ends ring
