* hamfly output noise estimate from the error amplifier and feedback divider
* The converter loop holds FB, so VOUT noise below crossover is the noise at VREF times 1.5 (1/beta).
.param code=0 vout0=1.2 vc0={0.15+0.3*vout0/vin}

.include ea_hold.inc
xea_noise fb vref vc sum sum vctl ibias vctl 0 error_amp

.control
alter vref_src ac = 1
noise v(vc) vref_src dec 40 10 100k
setplot noise2
let vout_noise_uvrms = 1.5*inoise_total*1e6
let input_noise_uvrms = inoise_total*1e6
print vout_noise_uvrms input_noise_uvrms
rusage time
.endc
.end
