bunsen-clock line steps between 3.6 V and 3.0 V while running at code 32
.include ../spice/bunsen_clock.spice

* vdd rises from zero into the reset that por holds, then steps down and up with 1 us
* edges, then with 100 ns edges
vsupply supply 0 pwl(0 0 1u 3.6 10u 3.6 11u 3.0 14u 3.0 15u 3.6 18u 3.6 18.1u 3.0 21u 3.0 21.1u 3.6)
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

.option klu reltol=5e-4

.control
save clk vdd xdut.vreg xdut.por
tran 2n 24u
set wr_singlescale
set wr_vecnames
wrdata line.txt v(clk) v(vdd) v(xdut.vreg) v(xdut.por)
rusage time
.endc
.end
