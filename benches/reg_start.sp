regulator start-up from a vdd ramp, 1 us and 1 ms
.include ../spice/regulator.spice

.param ramp=1u
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
* the chip's decoupling behind the source, without which the 1 ms ramp stopped at vdd
xdecap vdd 0 cap_cmim w=816u l=816u
xreg vdd 0 vreg vreg i_cp i_bias i_cmp por por_n regulator

* real load
* the ring, bias core and converter draw 70.6 uA from vreg at tt in the clock bench; the sensor
* carries 4.9 uA of it as i_cp, so xrload takes the other 65.7 uA
xrload vreg 0 0 rppd w=1u l=142u
xcload vreg 0 cap_cmim w=45u l=45u
xlcp i_cp i_cp vreg vreg sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlbias i_bias i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp i_cmp i_cmp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpor por 0 cap_cmim w=5u l=5u
xcpor_n por_n 0 cap_cmim w=5u l=5u

* with vdd behind its source the 1 ms ramp stopped with a time step too small at vdd as the
* headroom comparator flipped (tt and fast); a pivot threshold of 1e-2 and steps of at most 25 ns
* take every corner through
.option method=gear reltol=1e-4 klu pivrel=1e-2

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
tran 100n 1.02m 0 25n
wrdata reg_start_1ms.txt v(vdd) v(vreg) v(por)
rusage time
.endc
.end
