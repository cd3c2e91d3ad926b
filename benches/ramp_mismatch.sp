* hamfly CF error from the balance core, both ramps and both PWM comparators under one mismatch draw
.param code=0 vout0=1.2 vc0={0.15+0.3*vout0/vin}
.csparam vin={vin}
.csparam vdd_half={vdd/2}

.include core_bias.inc
.option klu

* error amplifier as the bias master only, its output left to itself
vfb_idle fb_idle 0 dc {vout0}
xea fb_idle vref vc_idle sum_idle sum_idle vctl ibias vctl 0 error_amp

vvc vc 0 dc {vc0}
xbal cfp cfn vin_n vt13 vc vth1 vth2 cmc cmc ibias vctl 0 balance_core

* clock of the converter benches, first rising edge at 5 ns
.param clk_period=500n
vclk clk_s 0 pulse(0 {vdd} 5n 2n 2n {clk_period/2-2n} {clk_period})
rclk clk_s clk 50

xramp1 clk 0 ramp1 blank1 lost1 ibias vctl 0 ramp
xramp2 clk vctl ramp2 blank2 lost2 ibias vctl 0 ramp

* both thresholds at the converter's VC, each through about the core's output resistance
vthreshold threshold_s 0 dc {vc0}
rthreshold1 threshold_s threshold1 20k
rthreshold2 threshold_s threshold2 20k

xcmp1 threshold1 ramp1 blank1 d1 ibias vctl 0 pwm_comparator
xcmp2 threshold2 ramp2 blank2 d2 ibias vctl 0 pwm_comparator

* power stage D inputs, 30 fF of wire and the gates behind it
xload1 d1 0 cap_cmim w=5.1e-6 l=5.1e-6
xload2 d2 0 cap_cmim w=5.1e-6 l=5.1e-6

.control
save v(d1) v(d2) v(ramp1) v(ramp2) v(vth1) v(vth2)

* one pulse of each phase
* RAMP1 resets at 5 and 505 ns and RAMP2 at 255 and 755 ns. Both ramps start from 0 V, so these first
* pulses run about 7 ns short, but their difference reads within 2 ns of the settled one (ten-period
* runs of three samples at tt), under 1 mV of CF. A settled second pulse would cost about 60 % more.
* The step is held to 1 ns because with 2.4 to 5 ns one tt sample stopped at the first clock edge
* with "timestep too small".
tran 1n 0.76u 0 1n
meas tran width1 trig v(d1) val=$&vdd_half rise=1 td=60n targ v(d1) val=$&vdd_half fall=1 td=60n
meas tran width2 trig v(d2) val=$&vdd_half rise=1 td=310n targ v(d2) val=$&vdd_half fall=1 td=310n

* slopes across the threshold crossings
meas tran ramp1_early find v(ramp1) at=105n
meas tran ramp1_late find v(ramp1) at=455n
meas tran ramp2_early find v(ramp2) at=355n
meas tran ramp2_late find v(ramp2) at=705n
let slope1 = (ramp1_early - ramp1_late)/350n
let slope2 = (ramp2_early - ramp2_late)/350n
let slope = (slope1 + slope2)/2

* A higher threshold starts its pulse earlier on the falling ramp, so the loop must set
* VTH1 - VTH2 to the width difference times the slope, with the opposite sign.
let vd_needed = -(width1 - width2)*slope
let pulse_difference_ns = (width1 - width2)*1e9
let vd_needed_mv = vd_needed*1000
let slope_mismatch_pct = 100*(slope1 - slope2)/slope
print pulse_difference_ns vd_needed_mv slope_mismatch_pct
set vd_target = "$&vd_needed"

* balance core and Vt string at the real tap voltages, swept as on the DC balance bench
let sweep_low = vin/2 - 0.25
let sweep_high = vin/2 + 0.25
dc vcfp $&sweep_low $&sweep_high 2m
let vd = v(vth1) - v(vth2)
meas dc vcf_null when vd=0
meas dc vcf_loop when vd=$vd_target
let vcf_core_error_mv = (vcf_null - vin/2)*1000
let vcf_error_mv = (vcf_loop - vin/2)*1000
print vcf_error_mv vcf_core_error_mv
rusage time
.endc
.end
