.subckt tpc_bias vdd vreg vss i_cp i_ota code5 code4 code3 code2 code1 code0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 vcomp sink sink_fb

* process sensor, four units of the ring loads' own size so that it sits at their threshold
xmsense1 i_cp i_cp vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsense2 i_cp i_cp vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsense3 i_cp i_cp vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsense4 i_cp i_cp vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* m228, sixteen units, so its v_sg sits about 0.22 V below the sensor
xm228_1 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_2 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_3 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_4 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_5 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_6 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_7 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_8 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_9 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_10 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_11 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_12 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_13 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_14 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_15 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm228_16 top top vreg vreg sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* r_top, 44 kohm rhigh at the string width so trim steps are ratios of like parts
xrtop1 top rt1 vss rhigh w=4u l=15.74u
xrtop2 rt1 rt2 vss rhigh w=4u l=15.74u
xrtop3 rt2 rt3 vss rhigh w=4u l=15.74u
xrtop4 rt3 rt4 vss rhigh w=4u l=15.74u
xrtop5 rt4 rt5 vss rhigh w=4u l=15.74u
xrtop6 rt5 rt6 vss rhigh w=4u l=15.74u
xrtop7 rt6 rt7 vss rhigh w=4u l=15.74u
xrtop8 rt7 sense vss rhigh w=4u l=15.74u

* r_fix, 9.7 kohm rsil, c of 0.13 at tt, its rsil alone against r_top holds code 32 flat
xrfix1 sense rf1 vss rsil w=0.5u l=88.73u
xrfix2 rf1 rf2 vss rsil w=0.5u l=88.73u
xrfix3 rf2 rf3 vss rsil w=0.5u l=88.73u
xrfix4 rf3 rf4 vss rsil w=0.5u l=88.73u
xrfix5 rf4 rf5 vss rsil w=0.5u l=88.73u
xrfix6 rf5 rf6 vss rsil w=0.5u l=88.73u
xrfix7 rf6 rf7 vss rsil w=0.5u l=88.73u
xrfix8 rf7 string vss rsil w=0.5u l=88.73u

* array end dummies
xrdummy1 vss vss vss rhigh w=4u l=15.74u
xrdummy2 vss vss vss rhigh w=4u l=15.74u
xrdummy3 vss vss vss rsil w=0.5u l=88.73u
xrdummy4 vss vss vss rsil w=0.5u l=88.73u

* graded string and tap tree
xstring string bottom vss code5 code4 code3 code2 code1 code0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 vcomp tpc_string

* chain sink, five load units so its gate sits at the mirror's own v_gs
xmsink1 bottom sink_fb vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsink2 bottom sink_fb vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsink3 bottom sink_fb vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsink4 bottom sink_fb vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsink5 bottom sink_fb vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ota input pair, large area for a low offset, wells on the tail
xmin1 mirror sense i_ota i_ota sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmin2 sink i_cp i_ota i_ota sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ota mirror load, four units a side at 1 uA each
xmload1 mirror mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload2 mirror mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload3 mirror mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload4 mirror mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload5 sink mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload6 sink mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload7 sink mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload8 sink mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dominant pole at the ota output, 15 pF in two parts under the largest mim area, because the
* string and tap tree load the chain with about 0.7 pF of wiring that swings with the bottom node
xccomp1 sink vss cap_cmim w=71u l=71u
xccomp2 sink vss cap_cmim w=71u l=71u

.ends
