bunsen-clock periods 5 to 7 against periods 15 to 17 at code 32
.include ../spice/bunsen_clock.spice
.include clock_fixture.inc

.control
save clk xdut.por i(vsupply) xdut.outp xdut.outn xdut.vreg xdut.xregulator.ref_top xdut.xregulator.fb_good

* the run ends 12 us after por falls, which holds eighteen ring periods down to 1.55 MHz
stop when v(xdut.por) > 1.5
tran 2n 20u
delete all
stop when v(xdut.por) < 1.2
resume
delete all
let run_end = time[length(time)-1] + 12u
stop when time > $&run_end
resume

set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clk) v(xdut.por) i(vsupply) v(xdut.outp) v(xdut.outn) v(xdut.vreg) v(xdut.xregulator.ref_top) v(xdut.xregulator.fb_good)
rusage time
.endc
.end
