known clock for the measurement tests: 2 MHz, 40 % duty, released at 1 us, 76 mV of rail ripple
.subckt source clk vss
vpor por vss pwl(0 2.4 1u 2.4 1.01u 0)
rpor por vss 100k
vclk clk_drive vss pulse(0 1.2 1.2u 5n 5n 195n 500n)
rclk clk_drive clk 100
cclk clk vss 10f
* ring outputs with slow edges, crossing 50 ns into each edge
voutp outp vss pulse(1.2 2.4 1.25u 100n 100n 150n 500n)
voutn outn vss pulse(2.4 1.2 1.25u 100n 100n 150n 500n)
vvreg vreg vss sin(2.4 0.038 2meg)
xregulator vss regulator_stub
.ends
.subckt regulator_stub vss
vref ref_top vss 1.0
vgood fb_good vss 1.03
.ends
xdut clk 0 source
vsupply supply 0 3.3
rsupply supply 0 33k
.control
tran 1n 6u
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clk) v(xdut.por) i(vsupply) v(xdut.outp) v(xdut.outn) v(xdut.vreg) v(xdut.xregulator.ref_top) v(xdut.xregulator.fb_good)
.endc
.end
