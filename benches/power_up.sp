* hamfly powered up with EN low from empty, VCTL first and then VIN first
.param iload=0 code=0 vout0=0 vcf0=0 il_start=0

* CF, COUT, both reservoirs and the inductor start empty, and every node starts from the operating
* point with both rails at 0 V, so no latch is given a state. VIN rises to its level in 10 us. EN and
* CLK stay low, and VREF and IBIAS follow VCTL.
.include ../cells/hamfly.spice
.include board.inc
.include code.inc
.param supply_start=0 supply_rise=10u control_start=0 control_rise=2u
.param supply_delay=3u control_delay=0.2u
* Nothing switches here, so the step may be longer than the converter benches' 0.24 ns; at that step
* each order took 5.5 CPU-minutes at tt.
.csparam tmax=2n
.option klu

xdut vin pgnd cfp cfn sw fb vctl agnd vref ibias clk code2 code1 code0 en hamfly
iload_src vout 0 dc {iload}

vref_src vref_s 0 pwl(0 0 {control_delay} 0 {control_delay+control_rise} 0.8)
rref vref_s vref 1k
ibias_src ibias 0 pwl(0 0 {control_delay} 0 {control_delay+control_rise} 10u)
rbias ibias 0 10meg
cbias ibias 0 1p
rclk clk 0 1k
ren en 0 1k

.control
save v(vout) v(vin) v(pgnd) v(cfp) v(cfn) v(sw)
tran 1n 14u 0 $&tmax
let q1 = abs(v(vin) - v(cfp))
let q2 = abs(v(cfp) - v(sw))
let q3 = abs(v(sw) - v(cfn))
let q4 = abs(v(cfn) - v(pgnd))
let vctl_first_vout_v = vecmax(v(vout))
let vctl_first_vds_v = max(max(vecmax(q1), vecmax(q2)), max(vecmax(q3), vecmax(q4)))
print vecmax(q1) vecmax(q2) vecmax(q3) vecmax(q4)
set vctl_first_vout_v = $&vctl_first_vout_v
set vctl_first_vds_v = $&vctl_first_vds_v
rusage time
alterparam supply_delay=0.2u
alterparam control_delay=11u
reset

tran 1n 14u 0 $&tmax
let q1 = abs(v(vin) - v(cfp))
let q2 = abs(v(cfp) - v(sw))
let q3 = abs(v(sw) - v(cfn))
let q4 = abs(v(cfn) - v(pgnd))
let vin_first_vout_v = vecmax(v(vout))
let vin_first_vds_v = max(max(vecmax(q1), vecmax(q2)), max(vecmax(q3), vecmax(q4)))
print vecmax(q1) vecmax(q2) vecmax(q3) vecmax(q4)
let vout_peak_v = max(vin_first_vout_v, $vctl_first_vout_v)
let switch_vds_peak_v = max(vin_first_vds_v, $vctl_first_vds_v)
echo "vctl_first_vout_v = $vctl_first_vout_v"
echo "vctl_first_vds_v = $vctl_first_vds_v"
print vin_first_vout_v vin_first_vds_v vout_peak_v switch_vds_peak_v
rusage time
.endc
.end
