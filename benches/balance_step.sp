* hamfly flying capacitor started 200 mV high at 100 mA
.param iload=0.1 code=0
.param vout0=1.2 vcf0={vin/2+0.2} il0={iload}

* CF comes back with a time constant of about 4.4 us at fast, so a 12 us run left the mean over its last
* 3 us, the final value of the settling time, about 20 mV above VIN/2 there (signoff sim at fast). The run
* is 15 us long.
.include top.inc
.include start.inc
iload_src vout 0 dc {iload}

.control
save v(vout) v(cfp_b) v(cfn_b)
tran 1n 15u 0 $&tmax
let vcf = v(cfp_b) - v(cfn_b)
wrdata balance_step.txt vcf v(vout)
rusage time
.endc
.end
