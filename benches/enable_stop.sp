* hamfly turned off by EN while both phases are on with the clock stopped
.param iload=0.2 code=0
.param vout0=1.2 vcf0={vin*(57+code)/114} il0={iload}

* The clock stops high at 1.1 us, so the falling edge at 1.255 us never comes and D2 stays on. D1
* turns on near 1.27 us, and EN falls at 1.28 us, before the watchdog of the second ramp can act on
* the missed edge (at least 600 ns after the edge at 0.755 us).
* The rows also run it at iload = -0.2, a load that feeds 200 mA into the output, so that the inductor
* current is negative when EN falls and turns into the body diodes of Q1 and Q2 as the stage goes off.
* The duty is then about 0.26, so D1 has not risen yet when EN falls.
.include top.inc
.include start.inc
.param clock_stop1=1.1u clock_resume1=3u clock_level1=1
.param enable_change=1.28u enable_after=0
iload_src vout 0 dc {iload}

.control
save v(en) v(vctl) v(vout) v(vin) v(pgnd) v(cfp) v(cfn) v(sw)
save v(xdut.xstage.g1) v(xdut.xstage.g2) v(xdut.xstage.g3) v(xdut.xstage.g4)
tran 1n 1.8u 0 $&tmax
let q1_vgs = v(xdut.xstage.g1) - v(vin)
let q2_vgs = v(xdut.xstage.g2) - v(cfp)
let q3_vgs = v(xdut.xstage.g3) - v(cfn)
let q4_vgs = v(xdut.xstage.g4) - v(pgnd)
let q1_vds = v(vin) - v(cfp)
let q2_vds = v(cfp) - v(sw)
let q3_vds = v(sw) - v(cfn)
let q4_vds = v(cfn) - v(pgnd)
wrdata enable_stop.txt v(en) v(vctl) v(vout) q1_vgs q2_vgs q3_vgs q4_vgs q1_vds q2_vds q3_vds q4_vds
rusage time
.endc
.end
