bunsen-clock trim sweep, all 64 codes in one transient
.include ../spice/bunsen_clock.spice

* each slot settles 1.5 us and counts over the last 1.8 us, which holds two rising
* edges down to 1.1 MHz (code 0 at slow is about 1.3 MHz)
.param sweep_start=6.5u sweep_slot=3.3u sweep_settle=1.5u

* vdd rises from zero in 1 us, so the run starts from the reset that por holds
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vcore core 0 {vdd_core}
rcore core vdd_core 1

* binary count from code 0, one code a slot, with 20 ns edges
vbit0 bit0 0 pulse(0 {vdd_core} {sweep_start + 1 * sweep_slot} 20n 20n {1 * sweep_slot - 20n} {2 * sweep_slot})
vbit1 bit1 0 pulse(0 {vdd_core} {sweep_start + 2 * sweep_slot} 20n 20n {2 * sweep_slot - 20n} {4 * sweep_slot})
vbit2 bit2 0 pulse(0 {vdd_core} {sweep_start + 4 * sweep_slot} 20n 20n {4 * sweep_slot - 20n} {8 * sweep_slot})
vbit3 bit3 0 pulse(0 {vdd_core} {sweep_start + 8 * sweep_slot} 20n 20n {8 * sweep_slot - 20n} {16 * sweep_slot})
vbit4 bit4 0 pulse(0 {vdd_core} {sweep_start + 16 * sweep_slot} 20n 20n {16 * sweep_slot - 20n} {32 * sweep_slot})
vbit5 bit5 0 pulse(0 {vdd_core} {sweep_start + 32 * sweep_slot} 20n 20n {32 * sweep_slot - 20n} {64 * sweep_slot})
rtrim0 bit0 trim0 1k
rtrim1 bit1 trim1 1k
rtrim2 bit2 trim2 1k
rtrim3 bit3 trim3 1k
rtrim4 bit4 trim4 1k
rtrim5 bit5 trim5 1k

xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock
xload clk 0 cap_cmim w=11.5u l=11.5u

.control
save clk xdut.por
tran 2n 217.7u
set wr_singlescale
set wr_vecnames
wrdata trimsweep.txt v(clk) v(xdut.por)
rusage time
.endc
.end
