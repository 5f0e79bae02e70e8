bunsen-clock frequency against supply at codes 0 and 63
.include ../spice/bunsen_clock.spice

* vdd rises from zero in 1 us at each level, so each run starts from the reset that por holds
.param supply_level={vdd} code_level=0
vsupply supply 0 pwl(0 0 1u {supply_level})
rsupply supply vdd 1
vcore core 0 {vdd_core}
rcore core vdd_core 1

* all six bits from one driver, so codes 0 and 63 only
vcode code 0 {code_level}
rtrim5 code trim5 1k
rtrim4 code trim4 1k
rtrim3 code trim3 1k
rtrim2 code trim2 1k
rtrim1 code trim1 1k
rtrim0 code trim0 1k

xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock
xload clk 0 cap_cmim w=11.5u l=11.5u

.control
save clk xdut.por xdut.outp xdut.outn
set wr_singlescale
set wr_vecnames
let core_level = @vcore[dc]
foreach code 0 63
  * code 0 runs down to 1.2 MHz at slow, code 63 stays above 2.1 MHz
  set span = 7.0u
  if $code = 63
    alterparam code_level = $&core_level
    set span = 5.4u
  end
  foreach level 3.0 3.3 3.6
    alterparam supply_level = $level
    reset
    * each run ends eight ring periods after por falls
    stop when v(xdut.por) > 1.5
    tran 2n 12u
    delete all
    stop when v(xdut.por) < 1.2
    resume
    delete all
    let run_end = time[length(time)-1] + $span
    stop when time > $&run_end
    resume
    delete all
    wrdata supply_{$code}_{$level}.txt v(clk) v(xdut.por) v(xdut.outp) v(xdut.outn)
    rusage time
    destroy
  end
end
rusage time
.endc
.end
