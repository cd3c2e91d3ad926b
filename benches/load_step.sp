* hamfly load step from 30 to 200 mA with a 1 us edge
.param iload=0.03 code=0
.param vout0=1.2 vcf0={vin/2} il0=0.03
.param tstep=2u
* The step comes 2 us in, after a pre-step mean over 2 us, and the run ends 18 us after it. Cutting 25 us
* runs of this deck (signoff sim at tt, slow and fast, step at 3 us) 18 us after the step moved the settling
* time by at most 0.5 us and the final value, the mean over the last 3 us, by at most 1.8 mV, against
* cutting them 22 us after.

.include top.inc
.include start.inc
vload_meter vout vload 0
iload_src vload 0 pwl(0 0.03 {tstep} 0.03 {tstep+1u} 0.2)

.control
save v(vout) i(vload_meter) v(clk) v(vctl) v(xdut.xstage.d1e) v(xdut.xstage.d2e)
tran 1n 20u 0 $&tmax
wrdata load_step.txt v(vout) i(vload_meter)
* each phase's switch command against the clock: one pulse a period, none missed or doubled through the step
wrdata phases.txt v(xdut.xstage.d1e) v(xdut.xstage.d2e) v(clk) v(vctl)
rusage time
.endc
.end
