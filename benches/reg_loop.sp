regulator loop gain, broken at vreg / vreg_fb
.include ../spice/regulator.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
xreg vdd 0 vreg vreg_fb i_cp i_bias i_cmp por por_n regulator

* loop break
* series injection between vreg and the divider, so the loop stays closed in the op and in any
* transient fallback of it; the divider's 800 kohm stands far above vreg's own impedance
vinject vreg_fb vreg dc 0 ac 1

* the op starts from the running state, each node near its op at tt, -40 C, because gmin and
* source stepping fail on the por latch at some corners
.nodeset v(por)=0 v(por_n)=2.4 v(vreg)=2.4 v(i_cp)=1.32
+ v(xreg.bm_nbot1)=0.33 v(xreg.bm_nbot2)=0.34 v(xreg.bm_ncas)=1.13 v(xreg.bm_ngate)=0.75 v(xreg.bm_pcas)=1.88
+ v(xreg.bm_src)=0.066 v(xreg.su_gate)=0.014 v(xreg.cm_diode)=1.49 v(xreg.cp_diode)=0.85 v(xreg.cp_drain)=0.66
+ v(xreg.cp_gate)=1.46 v(xreg.cp_start)=0.012
+ v(xreg.ea_tail)=1.01 v(xreg.fb)=2.0 v(xreg.ref_top)=2.0 v(xreg.ref_mid)=1.07 v(xreg.ref_low)=0.31 v(xreg.vref)=2.0
+ v(xreg.rg_out)=2.4 v(xreg.rg_diode)=1.39 v(xreg.rg_tail)=1.18 v(xreg.rail_bad)=0 v(xreg.hr_out)=2.4
+ v(xreg.hr_diode)=1.39 v(xreg.hr_tail)=1.36 v(xreg.head_bad)=0 v(xreg.good)=2.35 v(xreg.good_mid)=2.35
+ v(xreg.good_top)=2.36 v(xreg.not_good)=0 v(xreg.delay)=2.4 v(xreg.por_n1)=0

* real load
* the ring, bias core and converter draw 70.6 uA from vreg at tt in the clock bench; the sensor
* carries 4.9 uA of it as i_cp, so xrload takes the other 65.7 uA
xrload vreg 0 0 rppd w=1u l=142u
xcload vreg 0 cap_cmim w=45u l=45u
xlcp i_cp i_cp vreg vreg sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlbias i_bias i_bias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp i_cmp i_cmp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save vreg vreg_fb vdd xreg.pass_gate xreg.ea_tail
op
let gate = v(xreg.pass_gate)
let top = v(vdd) - gate
let bottom = gate - v(xreg.ea_tail)
let headroom = top
if bottom < top
  let headroom = bottom
end
echo "vreg_v = $&v(vreg)"
echo "pass_gate_v = $&gate"
echo "pass_gate_headroom_v = $&headroom"
ac dec 40 10 1g
let loop_db = db(-v(vreg) / v(vreg_fb))
let loop_deg = 180 / pi * cph(-v(vreg) / v(vreg_fb))
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg
rusage time
.endc
.end
