bunsen-clock frequency, duty and supply current at code 32
.include ../spice/bunsen_clock.spice

* supplies through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
vcore core 0 {vdd_core}
rcore core vdd_core 1

* code 32 through the tester's drivers
vtrim_high trim_high 0 {vdd_core}
rtrim5 trim_high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock
xload clk 0 cap_cmim w=11.5u l=11.5u

* ring held in reset at the operating point
.ic v(xdut.xregulator.delay)=0

.control
save clk xdut.por i(vsupply)
tran 2n 7.5u
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clk) v(xdut.por) i(vsupply)
.endc
.end
