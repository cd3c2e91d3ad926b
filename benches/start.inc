* First run of a converter transient, ahead of the deck's own control section
* Needs .param presettle (0 for none), vout0, il0, vcf0 and vin, and top.inc before it.
*
* A 0.52 us run measures the range of RAMP1 at this corner, and VC then starts at the duty that the
* load needs on that range: VC recovers with a time constant near 7.5 us, so a start a few mV off
* costs more run time than this. With a presettle time the first run goes on for that long with CF at
* an eighth of its value. The balance loop then settles eight times faster, and the measured run starts
* CF from where it settled, with the real CF.

.csparam presettle_param={presettle}
.csparam vout0_start={vout0}
.csparam il0_start={il0}
.csparam vin_start={vin}

.control
let first_run = 0.52e-6
if presettle_param > first_run
  let first_run = presettle_param
  alterparam cf_bench=0.275u
  rusage time
  reset
end
save v(xdut.ramp1) v(cfp_b) v(cfn_b)
tran 1n $&first_run 0 $&tmax

* VC for the load's duty on the measured ramp, with the series loss and delay of settled.inc
meas tran ramp_low min v(xdut.ramp1) from=5n to=100n
meas tran ramp_high max v(xdut.ramp1) from=300n to=510n
let vc_measured = ramp_low + (ramp_high - ramp_low)*((vout0_start + il0_start*1.43)/vin_start + 0.022)
alterparam vc_start=$&vc_measured

if presettle_param > 0.52e-6
  let vcf_first = v(cfp_b) - v(cfn_b)
  let last_period = first_run - 0.5e-6
  meas tran vcf_presettled avg vcf_first from=$&last_period to=$&first_run
  alterparam vcf0=$&vcf_presettled
  alterparam cf_bench=2.2u
end
rusage time
reset
.endc
