* hamfly with EN low: switch voltages as EN falls and with the output discharged
.param iload=0 code=0 vout0=1.2 vcf0={vin/2} il0=0
.param tfall=0.8u tidle=0.6u
.csparam tfall={tfall}
.csparam tidle={tidle}

.include top.inc
* after top.inc, whose defaults they replace; the inductor starts empty
.param enable=0 enable_after=0 il_ripple_on=0
iload_src vout 0 dc 0
* EN has just fallen, so the turn-off sequence runs
.ic v(xdut.xstage.xoff1.r)=0 v(xdut.xstage.xstep2.r)=0 v(xdut.xstage.xstep3.r)=0

* With EN low nothing in the stage switches, and only slow decays are left. VOUT falls through the
* 450 kOhm feedback divider from 10 uF (about 4.5 s), and CF moves through the 200 to 530 kOhm idle
* resistors over seconds too. No run at the 0.24 ns maximum step gets that far, so we run twice: from a
* clock edge of the running converter with EN low, for the turn-off peaks, and from the output at 0 V
* with CF at VIN/2, for the figures. Each run is longer than one clock period, because the latches of Q3
* and Q4 that settled.inc starts on are only reset by the next edges of D1 and D2.
* Note that with Q1 and Q4 both off the refresh pair of the Q1 reservoir conducts and empties it into
* CFN, which lifts both plates of CF within tens of ns.

.control
save v(vin) v(pgnd) v(cfp) v(cfn) v(sw)

* EN low at a clock edge of a running converter
tran 1n $&tfall 0 $&tmax
let q1 = abs(v(vin) - v(cfp))
let q2 = abs(v(cfp) - v(sw))
let q3 = abs(v(sw) - v(cfn))
let q4 = abs(v(cfn) - v(pgnd))
meas tran q1_fall max q1
meas tran q2_fall max q2
meas tran q3_fall max q3
meas tran q4_fall max q4
set q1_fall = $&q1_fall
set q2_fall = $&q2_fall
set q3_fall = $&q3_fall
set q4_fall = $&q4_fall
rusage time
alterparam vout0=0
reset

* output discharged
tran 1n $&tidle 0 $&tmax
let q1 = abs(v(vin) - v(cfp))
let q2 = abs(v(cfp) - v(sw))
let q3 = abs(v(sw) - v(cfn))
let q4 = abs(v(cfn) - v(pgnd))
let t_late = tidle - 0.1u
meas tran q1_vds_v avg q1 from=$&t_late to=$&tidle
meas tran q2_vds_v avg q2 from=$&t_late to=$&tidle
meas tran q3_vds_v avg q3 from=$&t_late to=$&tidle
meas tran q4_vds_v avg q4 from=$&t_late to=$&tidle
meas tran cfp_v avg v(cfp) from=$&t_late to=$&tidle
meas tran cfn_v avg v(cfn) from=$&t_late to=$&tidle

* peaks of both runs
let q1_vds_peak_v = max(vecmax(q1), $q1_fall)
let q2_vds_peak_v = max(vecmax(q2), $q2_fall)
let q3_vds_peak_v = max(vecmax(q3), $q3_fall)
let q4_vds_peak_v = max(vecmax(q4), $q4_fall)
print q1_vds_peak_v q2_vds_peak_v q3_vds_peak_v q4_vds_peak_v
rusage time
.endc
.end
