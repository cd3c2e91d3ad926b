* hamfly with EN low: switch voltages once CF and the output have discharged
.param iload=0 code=0 vout0=0 vcf0=0 il0=0

.include top.inc
* after top.inc, whose default it replaces
.param enable=0
iload_src vout 0 dc 0

.control
op
let q1_vds_v = abs(v(vin) - v(cfp))
let q2_vds_v = abs(v(cfp) - v(sw))
let q3_vds_v = abs(v(sw) - v(cfn))
let q4_vds_v = abs(v(cfn) - v(pgnd))
let cfp_v = v(cfp)
let cfn_v = v(cfn)
print q1_vds_v q2_vds_v q3_vds_v q4_vds_v cfp_v cfn_v
rusage time
.endc
.end
