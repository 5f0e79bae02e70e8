rating test cell
.subckt pair vdd vss in out
xmn out in vss vss sg13_hv_nmos w=1u l=1u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp out in vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr vdd mid vss rppd w=1u l=10u
xc mid vss cap_cmim w=5u l=5u
xw out vss cparasitic c=1f
.ends
vdd vdd 0 3.4
xdut vdd 0 in out pair
.end
