bunsen-clock device voltages at 3.6 V, codes 0 and 63
.include ../spice/bunsen_clock.spice

* vdd rises from zero in 1 us into the reset that por holds, runs at 3.6 V, then steps
* to 3.0 V and back with 100 ns edges
.param code_level=0
vsupply supply 0 pwl(0 0 1u 3.6 10u 3.6 10.1u 3.0 11.5u 3.0 11.6u 3.6)
rsupply supply vdd 1
vcore core 0 {vdd_core}
rcore core vdd_core 1

vcode code 0 {code_level}
rtrim5 code trim5 1k
rtrim4 code trim4 1k
rtrim3 code trim3 1k
rtrim2 code trim2 1k
rtrim1 code trim1 1k
rtrim0 code trim0 1k

xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock
xload clk 0 cap_cmim w=11.5u l=11.5u

.option klu reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
let core_level = @vcore[dc]
foreach code 0 63
  if $code = 63
    alterparam code_level = $&core_level
    reset
  end
  tran 5n 13u
  * a 5 ns grid keeps the table to a few hundred megabytes
  linearize
  wrdata rating_{$code}.txt all
  rusage time
  destroy all
end
.endc
.end
