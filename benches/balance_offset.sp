* hamfly balance error from the core's offset and divider ratios, at the real tap voltages
.param code=0 vout0=1.2 vc0={0.15+0.3*vout0/vin}
.csparam vin={vin}
.csparam vcf_target={vin*(57+code)/114}

.include core_bias.inc

* error amplifier as the bias master only, its output left to itself
vfb_idle fb_idle 0 dc {vout0}
xea fb_idle vref vc_idle sum_idle sum_idle vctl ibias vctl 0 error_amp

vvc vc 0 dc {vc0}
xbal cfp cfn vin_n vt13 vc vth1 vth2 cmc cmc ibias vctl 0 balance_core

.control
let sweep_low = vcf_target - 0.25
let sweep_high = vcf_target + 0.25
dc vcfp $&sweep_low $&sweep_high 0.5m
let vd = v(vth1) - v(vth2)
let slope = deriv(vd)
meas dc vcf_null when vd=0
meas dc vd_slope find slope at=$&vcf_null
let vcf_error_mv = (vcf_null - vin/2)*1000
let vcf_setpoint_error_mv = (vcf_null - vcf_target)*1000
let dda_gain = -13*vd_slope
print vcf_error_mv vcf_setpoint_error_mv dda_gain
rusage time
.endc
.end
