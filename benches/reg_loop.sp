regulator loop gain, broken at vreg / vreg_fb
.include ../spice/regulator.spice

vdd vdd 0 {vdd}
xreg vdd 0 vreg vreg_fb i_cp i_bias i_cmp por regulator

* loop break
* the injection drives the divider, so vreg loses its 3 uA share of the load
lbreak vreg vreg_fb 1e6
cbreak vreg_fb inject 1
vinject inject 0 dc 0 ac 1

* the op starts with the rail-good latch released, as it runs; without it the op fell into a
* state with a dead error-amplifier tail at some corners (slow, -40 C among them)
.nodeset v(por)=0

* real load
rload vreg 0 20k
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
