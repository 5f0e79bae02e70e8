bunsen-clock start-up from a 10 us supply ramp
.include ../spice/bunsen_clock.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vcore core 0 {vdd_core}
rcore core vdd_core 1

* code 32
vtrim_high trim_high 0 {vdd_core}
rtrim5 trim_high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock
xload clk 0 cap_cmim w=11.5u l=11.5u

.control
save clk vdd xdut.por xdut.vreg

* the run ends 6 us after por falls, which holds ten ring periods at the slowest corner
stop when v(xdut.por) > 1.5
tran 2n 30u
delete all
stop when v(xdut.por) < 1.2
resume
delete all
let run_end = time[length(time)-1] + 6u
stop when time > $&run_end
resume

set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(vdd) v(xdut.por) v(xdut.vreg)
rusage time
.endc
.end
