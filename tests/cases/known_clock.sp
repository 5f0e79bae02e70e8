known clock for the measurement tests: 2 MHz, 40 % duty, released at 1 us
.subckt source clk vss
vpor por vss pwl(0 2.4 1u 2.4 1.01u 0)
rpor por vss 100k
vclk clk_drive vss pulse(0 1.2 1.2u 5n 5n 195n 500n)
rclk clk_drive clk 100
cclk clk vss 10f
.ends
xdut clk 0 source
vsupply supply 0 3.3
rsupply supply 0 33k
.control
tran 1n 6u
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clk) v(xdut.por) i(vsupply)
.endc
.end
