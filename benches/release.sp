* hamfly released by EN after 20 us off at 200 mA, then a load release from 200 to 30 mA
.param iload=0.2 code=0
.param vout0=0.8 vcf0={vin*(57+code)/114} il0=0

* EN has been low for 20 us with 200 mA drawn from the 10 uF output, which has fallen to 0.8 V and
* emptied the inductor. CF and both reservoirs hold their charge over that time, so the run starts
* there with EN just gone low, and EN rises at 0.5 us. The load falls to 30 mA at 10.51 us in 1 us.
.include top.inc
.param enable=0 enable_after=1 enable_change=0.5u il_ripple_on=0
.param load_release=10.51u
* EN has just fallen, so the turn-off sequence runs, and the integrator's capacitor keeps the state of
* the run at 200 mA from before EN fell.
.ic v(xdut.xstage.xoff1.r)=0 v(xdut.xstage.xstep2.r)=0 v(xdut.xstage.xstep3.r)=0
.param vc_held={(0.15+0.3*((1.2+iload*series_loss)/vin+duty_delay))}
.ic v(xdut.xea.r2top)={vc_held} v(xdut.xea.net1)={vc_held}
vload_meter vout vload 0
iload_src vload 0 pwl(0 {iload} {load_release} {iload} {load_release+1u} 0.03)

.control
save v(en) v(vctl) v(vout) i(vload_meter)
tran 1n 18u 0 $&tmax
wrdata release.txt v(en) v(vctl) v(vout) i(vload_meter)
rusage time
.endc
.end
