* hamfly started from empty: VCTL, then VIN, then the clock, then EN, with a resistive load
.param iload=0.2 code=0 vout0=0 vcf0=0 il_start=0

* CF, COUT, both reservoirs and the inductor start empty, and every node starts from the operating
* point with both rails at 0 V, so no latch is given a state (as in the power-up bench). VCTL rises
* first, then VIN from 0 to its level in 10 us, and the clock starts once VCTL is up. EN rises at
* enable_time, after VIN has settled. The load is a resistor that draws iload at 1.2 V, so an empty
* output draws nothing. The run ends at stop_time: the make target's full start-up runs until the
* output has been in regulation for a while; a shorter stop_time gives the first microseconds of
* switching. No CF precharge exists yet, so CF is empty when switching begins.
.include ../cells/hamfly.spice
.include board.inc
.include code.inc
.param supply_start=0 supply_delay=0.5u supply_rise=10u control_start=0 control_delay=0.2u control_rise=2u
* clock start and EN rise off the 0.24 ns grid of maximum steps (see top.inc)
.param clk_period=500n clock_start=3.005u enable_time=12.0013u stop_time=61u
* converter transient settings, as in top.inc
.csparam tmax=0.24n
.csparam enable_time={enable_time} stop_time={stop_time}
.option klu

xdut vin pgnd cfp cfn sw fb vctl agnd vref ibias clk code2 code1 code0 en hamfly
rload vout 0 {1.2/iload}

vref_src vref_s 0 pwl(0 0 {control_delay} 0 {control_delay+control_rise} 0.8)
rref vref_s vref 1k
ibias_src ibias 0 pwl(0 0 {control_delay} 0 {control_delay+control_rise} 10u)
rbias ibias 0 10meg
cbias ibias 0 1p
vclk clk_s 0 pulse(0 {vdd} {clock_start} 2n 2n {clk_period/2-2n} {clk_period})
rclk clk_s clk 50
ven en_s 0 pwl(0 0 {enable_time} 0 {enable_time+2n} {vdd})
ren en_s en 1k

.control
save v(en) v(vctl) v(vout) v(vin) v(pgnd) v(cfp) v(cfn) v(sw)
tran 1n $&stop_time 0 $&tmax
let q1 = abs(v(vin) - v(cfp))
let q2 = abs(v(cfp) - v(sw))
let q3 = abs(v(sw) - v(cfn))
let q4 = abs(v(cfn) - v(pgnd))
let qmax = max(max(q1, q2), max(q3, q4))
let vcf = v(cfp) - v(cfn)
* before EN: the power-up with everything empty; from EN on: the switching start
meas tran powerup_vds_peak_v max qmax from=0 to=$&enable_time
meas tran switching_vds_peak_v max qmax from=$&enable_time to=$&stop_time
meas tran vin_at_enable_v find v(vin) at=$&enable_time
meas tran vcf_at_enable_v find vcf at=$&enable_time
let vcf_error_at_enable_mv = 1000 * (vcf_at_enable_v - vin_at_enable_v / 2)
print vcf_error_at_enable_mv
linearize v(en) v(vctl) v(vout) vcf v(vin)
wrdata startup.txt v(en) v(vctl) v(vout) vcf v(vin)
rusage time
.endc
.end
