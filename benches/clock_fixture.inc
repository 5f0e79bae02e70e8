* supplies through their source impedance; vdd rises from zero in 1 us, so every run
* starts from the reset that por holds (the full circuit has no DC operating point that
* ngspice finds at every temperature, see doc/failures.rst)
.param supply_level={vdd}
vsupply supply 0 pwl(0 0 1u {supply_level})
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
