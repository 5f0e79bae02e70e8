rating test cell with a device the check does not know
.subckt pair vdd vss in out
xmn out in vss vss sg13_lv_nmos w=1u l=1u
.ends
xdut vdd 0 in out pair
.end
