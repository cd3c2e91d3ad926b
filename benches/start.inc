* First run of a converter transient, ahead of the deck's own control section
* Needs .param vout0, il0 and vin, and top.inc before it.
*
* A run of two clock periods from the state of settled.inc measures this corner's ramps and the
* converter's duty, and the bench's own run then starts from what it found:
* - RAMP1 and RAMP2 as they are 5 ns before the edge at 1005 ns, the same phase as t = 0;
* - D2 running at t = 0 or not, from VTH2 against that RAMP2;
* - VC one step closer to where the mean of the switch node equals what the output needs. That mean is
*   VIN D less the series loss, in both regions of D, and D moves by 1/span with VC. The second period
*   still carries the inductor current's error from the start, so the step counts the switches' share of
*   the series loss (settled.inc) on it.
* A VC start 28 mV off (the estimate of settled.inc at slow and 200 mA) pushed the output 21 mV high,
* and the Type III network took about 20 us to bring it back.

.csparam vout0_start={vout0}
.csparam il0_start={il0}
.csparam vin_start={vin}
.csparam rdcr_start={rdcr_bench}
.csparam loss_start={series_loss}

.control
save v(xdut.ramp1) v(xdut.ramp2) v(xdut.vc) v(xdut.vth2) v(sw_b) i(lout)
tran 1n 1.005u 0 $&tmax

* RAMP1's fall over the second period, from the top that the edge at 505 ns set
meas tran ramp_top max v(xdut.ramp1) from=505n to=600n
meas tran ramp_bottom min v(xdut.ramp1) from=800n to=1005n
let ramp_span = ramp_top - ramp_bottom
meas tran ramp1_phase find v(xdut.ramp1) at=1000n
meas tran ramp2_phase find v(xdut.ramp2) at=1000n
meas tran vth2_phase find v(xdut.vth2) at=1000n

* Second period, one whole D1 pulse and one whole D2 pulse: VC, SW and IL as the converter runs
meas tran vc_run avg v(xdut.vc) from=505n to=1005n
meas tran sw_run avg v(sw_b) from=505n to=1005n
meas tran il_run avg i(lout) from=505n to=1005n
let sw_needed = vout0_start + il0_start*rdcr_start + (loss_start - rdcr_start)*(il0_start - il_run)
let vc_measured = vc_run + (sw_needed - sw_run)*ramp_span/vin_start
let d2_measured = (vth2_phase + vc_measured - vc_run) gt ramp2_phase
alterparam vc_start=$&vc_measured
alterparam ramp1_start=$&ramp1_phase
alterparam ramp2_start=$&ramp2_phase
alterparam d2_on=$&d2_measured
print ramp_span ramp1_phase ramp2_phase vc_run sw_run il_run vc_measured d2_measured
rusage time
reset
.endc
