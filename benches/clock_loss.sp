* hamfly with its clock stopped high, restored, then stopped low and restored
.param iload=0.2 code=0
.param vout0=1.2 vcf0={vin*(57+code)/114} il0={iload}

* Each stop holds the clock for 1 us, well past the watchdog's 600 to 850 ns, and every stop and
* resume falls where the running clock sits at the held level (high from 1.005 to 1.255 us and from
* 2.005 to 2.255 us, low from 3.257 to 3.505 us and from 4.257 to 4.505 us).
.include top.inc
.include start.inc
.param clock_stop1=1.1u clock_resume1=2.11u clock_level1=1
.param clock_stop2=3.4u clock_resume2=4.4u clock_level2=0
iload_src vout 0 dc {iload}

.control
save v(clk_run) v(clk_gate) v(vctl) v(vout) v(vin) v(pgnd) v(cfp) v(cfn) v(sw)
save v(xdut.xstage.g1) v(xdut.xstage.g2) v(xdut.xstage.g3) v(xdut.xstage.g4)
tran 1n 6.9u 0 $&tmax
let q1_vgs = v(xdut.xstage.g1) - v(vin)
let q2_vgs = v(xdut.xstage.g2) - v(cfp)
let q3_vgs = v(xdut.xstage.g3) - v(cfn)
let q4_vgs = v(xdut.xstage.g4) - v(pgnd)
let q1_vds = v(vin) - v(cfp)
let q2_vds = v(cfp) - v(sw)
let q3_vds = v(sw) - v(cfn)
let q4_vds = v(cfn) - v(pgnd)
wrdata clock_loss.txt v(clk_run) v(clk_gate) v(vctl) v(vout) q1_vgs q2_vgs q3_vgs q4_vgs q1_vds q2_vds q3_vds q4_vds
rusage time
.endc
.end
