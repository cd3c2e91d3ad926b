* hamfly output error from the error amplifier's offset and divider mismatch (DC)
.param code=0 vout0=1.2 vc0={0.15+0.3*vout0/vin}
.csparam vout_target={vout0}
.csparam vc_target={vc0}

.include core_bias.inc

* FB swept in place of VOUT
vfb fb 0 dc {vout0}
xea fb vref vc sum sum vctl ibias vctl 0 error_amp

* The converter's integrator holds VC where the duty gives 1.2 V, so VOUT settles at the FB voltage
* that puts VC there. A gain near 300 from FB to VC keeps VC linear across each 0.1 mV step.
.control
let sweep_low = vout_target - 0.06
let sweep_high = vout_target + 0.06
dc vfb $&sweep_low $&sweep_high 0.1m
let slope = deriv(v(vc))
meas dc fb_null when v(vc)=$&vc_target
meas dc vc_slope find slope at=$&fb_null
let vout_offset_mv = (fb_null - vout_target)*1000
let fb_gain = -vc_slope
print vout_offset_mv fb_gain
rusage time
.endc
.end
