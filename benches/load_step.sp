* hamfly load step from 30 to 200 mA with a 1 us edge
.param iload=0.03 code=0
.param vout0=1.2 vcf0={vin/2} il0=0.03
.param tstep=3u

.include top.inc
.include start.inc
vload_meter vout vload 0
iload_src vload 0 pwl(0 0.03 {tstep} 0.03 {tstep+1u} 0.2)

.control
save v(vout) i(vload_meter)
tran 1n 25u 0 $&tmax
wrdata load_step.txt v(vout) i(vload_meter)
rusage time
.endc
.end
