* hamfly load release from 200 to 30 mA with a 1 us edge
.param iload=0.2 code=0
.param vout0=1.2 vcf0={vin/2} il0=0.2
.param tstep=2u
* The release comes 2 us in, after a pre-step mean over 2 us. The load step's settling (6.5 to 8 us in
* the whole run of commit 90731e2) sets the run: 12 us after the release, the last 2 us its final mean.

.include top.inc
.include start.inc
vload_meter vout vload 0
iload_src vload 0 pwl(0 0.2 {tstep} 0.2 {tstep+1u} 0.03)

.control
save v(vout) i(vload_meter)
tran 1n 14u 0 $&tmax
wrdata load_release.txt v(vout) i(vload_meter)
rusage time
.endc
.end
