bunsen-clock frequency, duty and supply current at code 32
.include ../spice/bunsen_clock.spice
.include clock_fixture.inc

.control
save clk xdut.por i(vsupply)
tran 2n 11u
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clk) v(xdut.por) i(vsupply)
rusage time
.endc
.end
