* hamfly CMFB loop gain of the balance core, loaded by both PWM comparators
.param code=0 vout0=1.2 vc0={0.15+0.3*vout0/vin}

.include core_bias.inc

* error amplifier as the bias master only, its output left to itself
vfb_idle fb_idle 0 dc {vout0}
xea fb_idle vref vc_idle sum_idle sum_idle vctl ibias vctl 0 error_amp

vvc vc 0 dc {vc0}
xbal cfp cfn vin_n vt13 vc vth1 vth2 probe_y probe_x ibias vctl 0 balance_core
xcmp1 vth1 ramp1 0 d1 ibias vctl 0 pwm_comparator
xcmp2 vth2 ramp2 0 d2 ibias vctl 0 pwm_comparator
vramp1 ramp1 0 dc 0.45
vramp2 ramp2 0 dc 0.45

* break between the CMFB output and the gates that it drives
.include loop_probe.inc
.end
