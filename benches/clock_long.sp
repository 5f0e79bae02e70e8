bunsen-clock periods 3 to 5 against periods 15 to 17 at code 32
.include ../spice/bunsen_clock.spice
.include clock_fixture.inc

.control
save clk xdut.por i(vsupply)
tran 2n 17u
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clk) v(xdut.por) i(vsupply)
rusage time
.endc
.end
