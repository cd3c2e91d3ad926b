* hamfly flying capacitor started 200 mV high at 100 mA
.param iload=0.1 code=0
.param vout0=1.2 vcf0={vin/2+0.2} il0={iload}

.include top.inc
.include start.inc
iload_src vout 0 dc {iload}

.control
save v(vout) v(cfp_b) v(cfn_b)
tran 1n 12u 0 $&tmax
let vcf = v(cfp_b) - v(cfn_b)
wrdata balance_step.txt vcf v(vout)
rusage time
.endc
.end
