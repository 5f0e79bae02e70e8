.subckt replica_bias vdd vreg vss i_ota vcomp vctrl vcs vcs_fb

* half-cell replica, exactly the ring stage sizes
xm1 vctrl vreg tail vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 tail vcs_fb vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 vctrl vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load-bias device with its gate on the output, so the output is vctrl
xm4 vctrl vctrl vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ota input pair, wide and long for offset, own well to keep headroom at 3.0 V
xm5 mirror vctrl i_ota i_ota sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm6 vcs vcomp i_ota i_ota sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* mirror load
xm7 mirror mirror vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 vcs mirror vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dominant pole on vcs, 13.5 pF in three parts against the 3.75 pF that stability needs
* a fast supply step kicks vcs, because vcomp lags vreg behind the string's wiring while vctrl
* follows it, and the larger capacitor with the ota at half current moves the ring far less
xc1 vcs vss cap_cmim w=71u l=50u
xc2 vcs vss cap_cmim w=71u l=50u
xc3 vcs vss cap_cmim w=125u l=15u
.ends replica_bias
