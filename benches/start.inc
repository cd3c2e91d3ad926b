* First run of a converter transient, ahead of the deck's own control section
* Needs .param vout0, il0 and vin, and top.inc before it.
*
* A 0.62 us run measures the range of RAMP1 at this corner, and VC then starts at the duty that the
* load needs on that range: VC recovers with a time constant near 7.5 us, so a start a few mV off
* costs more run time than this.

.csparam vout0_start={vout0}
.csparam il0_start={il0}
.csparam vin_start={vin}
.csparam loss_start={series_loss}
.csparam delay_start={duty_delay}

.control
save v(xdut.ramp1)
tran 1n 0.62u 0 $&tmax

* VC for the load's duty on the measured ramp, with the series loss and delay of settled.inc
* RAMP1 starts at its top, so the first edge (5 ns) charges it past the trip while its latch is set.
* The top is taken at the second edge (505 ns), and the fall over the first period is the same in
* every period.
meas tran first_top max v(xdut.ramp1) from=5n to=100n
meas tran first_bottom min v(xdut.ramp1) from=300n to=510n
meas tran ramp_high max v(xdut.ramp1) from=505n to=600n
let ramp_low = ramp_high - (first_top - first_bottom)
let vc_measured = ramp_low + (ramp_high - ramp_low)*((vout0_start + il0_start*loss_start)/vin_start + delay_start)
alterparam vc_start=$&vc_measured
rusage time
reset
.endc
