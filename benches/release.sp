* hamfly released by EN after 20 us off at 200 mA
.param iload=0.2 code=0
.param vout0=0.8 vcf0={vin*(57+code)/114} il0=0

* EN has been low for 20 us with 200 mA drawn from the 10 uF output, which has fallen to 0.8 V and
* emptied the inductor. CF and both reservoirs hold their charge over that time, so the run starts
* there with EN just gone low, and EN rises at 0.5 us. The run ends 21 us after EN rises: the settling
* limit and the microsecond for which the output must then have stayed within 1 % of 1.2 V, so that
* a release that settles at the limit can be judged.
.include top.inc
.param enable=0 enable_after=1 enable_change=0.5u il_ripple_on=0
* EN has just fallen, so the turn-off sequence runs, and the integrator's capacitor keeps the state of
* the run at 200 mA from before EN fell.
.ic v(xdut.xstage.xoff1.r)=0 v(xdut.xstage.xstep2.r)=0 v(xdut.xstage.xstep3.r)=0
.param vc_held={(0.15+0.3*((1.2+iload*series_loss)/vin+duty_delay))}
.ic v(xdut.xea.r2top)={vc_held} v(xdut.xea.net1)={vc_held}
iload_src vout 0 dc {iload}

.control
save v(en) v(vctl) v(vout)
tran 1n 21.5u 0 $&tmax
wrdata release.txt v(en) v(vctl) v(vout)
rusage time
.endc
.end
