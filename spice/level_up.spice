.subckt level_up vreg vdd_core vss in out outb

* input inverter, vdd_core
* wide pmos because its threshold nearly equals vdd_core at the slow corner
xmin in_b in vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmip in_b in vdd_core vdd_core sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pull-downs
* with the long pmos below they win by about 50x at ss, -40 C, 1.08 V
xmn1 outb in vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 out in_b vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled load on its own branch of vreg
* it carries no current once switched, so its outputs still reach vreg; a code change draws from xcbranch
xrbranch vreg branch vss rppd w=1u l=20u
xcbranch branch vss cap_cmim w=10u l=10u
xmp1 outb out branch branch sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 out outb branch branch sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xwin in_b vss cparasitic c=2f
xwout out vss cparasitic c=3f
xwoutb outb vss cparasitic c=3f
xwbranch branch vss cparasitic c=2f

.ends
