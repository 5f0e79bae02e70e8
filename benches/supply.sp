bunsen-clock frequency against supply at codes 0 and 63
.include ../spice/bunsen_clock.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vcore core 0 {vdd_core}
rcore core vdd_core 1

* all six bits from one driver, so codes 0 and 63 only
vcode code 0 0
rtrim5 code trim5 1k
rtrim4 code trim4 1k
rtrim3 code trim3 1k
rtrim2 code trim2 1k
rtrim1 code trim1 1k
rtrim0 code trim0 1k

xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock
xload clk 0 cap_cmim w=11.5u l=11.5u

.ic v(xdut.xregulator.delay)=0

.control
save clk xdut.por
set wr_singlescale
set wr_vecnames
let core_level = @vcore[dc]
foreach code 0 63
  if $code = 63
    alter vcode dc = $&core_level
  end
  foreach level 3.0 3.3 3.6
    alter vsupply dc = $level
    tran 2n 7.5u
    wrdata supply_{$code}_{$level}.txt v(clk) v(xdut.por)
    destroy
  end
end
.endc
.end
