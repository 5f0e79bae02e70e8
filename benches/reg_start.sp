regulator start-up from a vdd ramp, 1 us and 1 ms
.include ../spice/regulator.spice

.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xreg vdd 0 vreg vreg i_cp i_bias i_cmp por regulator

* real load
rload vreg 0 20k
xlcp i_cp i_cp vreg vreg sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlbias i_bias i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp i_cmp i_cmp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpor por 0 cap_cmim w=5u l=5u

.option method=gear reltol=1e-4 klu

.control
save vdd vreg por
set wr_singlescale
set wr_vecnames
tran 5n 25u
wrdata reg_start_1us.txt v(vdd) v(vreg) v(por)
rusage time
destroy
alterparam ramp=1m
reset
tran 100n 1.02m
wrdata reg_start_1ms.txt v(vdd) v(vreg) v(por)
rusage time
.endc
.end
