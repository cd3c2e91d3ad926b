* hamfly converter in steady state at one load
.param iload=0.1 code=0
.param vout0=1.2 vcf0={vin*(57+code)/114} il0={iload}
* 2 us to settle, then a 5 us window of ten periods. From the start that benches/start.inc measures, the
* window's means moved by at most 0.9 mV (output) and 2.0 mV (CF) when it began 1 to 6 us in, in 12 us
* trial copies of this deck at slow and fast, 200 mA, and tt, 30 mA (see the design notes).
.param tstop=7u
.csparam tstop={tstop}
.csparam vin_param={vin}
.csparam iload_param={iload}
.csparam cout_param={cout_bench}
.csparam cf_param={cf_bench}

* The control names parameters *_param, because the node vectors vin and so on hide same-named ones.
.include top.inc
.include start.inc
iload_src vout 0 dc {iload}

* Replica of the divider unit (40 kOhm rppd), so that the divider currents follow the corner.
* The 1/13 dividers are 13 units each and the Vt string 26 at code 000.
vunit unit_top 0 dc 1
xunit unit_top 0 0 rppd w=2.83e-6 l=436e-6

.control
save v(vout) v(cfp_b) v(cfn_b) v(vin_b) i(vsupply) v(vctl_b) i(vctl_supply) i(vunit)
save v(vin) v(pgnd) v(cfp) v(cfn) v(sw) v(xdut.xstage.g1) v(xdut.xstage.g2) v(xdut.xstage.g3) v(xdut.xstage.g4)
save v(clk) v(vctl) v(xdut.xstage.d1e) v(xdut.xstage.d2e)
tran 1n $&tstop 0 $&tmax
let t_end = tstop
let t_start = tstop - 5u
let t_early = t_start + 2u
let t_late = t_end - 2u

* output
meas tran vout_mean avg v(vout) from=$&t_start to=$&t_end
meas tran vout_pp pp v(vout) from=$&t_start to=$&t_end
let vout_error_mv = (vout_mean - 1.2)*1000
let ripple_mvpp = vout_pp*1000

* flying capacitor
let vcf = v(cfp_b) - v(cfn_b)
meas tran vcf_mean avg vcf from=$&t_start to=$&t_end
meas tran vcf_early avg vcf from=$&t_start to=$&t_early
meas tran vcf_late avg vcf from=$&t_late to=$&t_end
let vcf_error_mv = (vcf_mean - vin_param/2)*1000
let vcf_drift_mv = (vcf_late - vcf_early)*1000

* power
let pin_vin = -v(vin_b)*i(vsupply)
let pin_ctl = -v(vctl_b)*i(vctl_supply)
meas tran pvin avg pin_vin from=$&t_start to=$&t_end
meas tran pctl avg pin_ctl from=$&t_start to=$&t_end
meas tran ictl avg i(vctl_supply) from=$&t_start to=$&t_end

* Energy left in COUT and CF over the window is not a loss. The window holds ten whole periods, so both
* ends sit at the same phase; the last sample is 1 ns early because find at the very end fails.
let t_last = t_end - 1n
meas tran vout_first find v(vout) at=$&t_start
meas tran vout_last find v(vout) at=$&t_last
meas tran vcf_first find vcf at=$&t_start
meas tran vcf_last find vcf at=$&t_last
let stored_w = (cout_param*(vout_last^2 - vout_first^2) + cf_param*(vcf_last^2 - vcf_first^2))/(2*(t_end - t_start))
let efficiency_pct = 100*vout_mean*iload_param/(pvin + pctl - stored_w)
meas tran vin_mean avg v(vin) from=$&t_start to=$&t_end
meas tran cfp_mean avg v(cfp) from=$&t_start to=$&t_end
meas tran cfn_mean avg v(cfn) from=$&t_start to=$&t_end
let unit_ohm = -1/i(vunit)[0]
let divider_ma = 1000*((vin_mean + cfp_mean + cfn_mean)/13 + vin_mean/26)/unit_ohm
let control_current_ma = -ictl*1000 + divider_ma

* switch stress, peaks taken by the post script
let q1_vds = v(vin) - v(cfp)
let q1_vgs = v(xdut.xstage.g1) - v(vin)
let q2_vds = v(cfp) - v(sw)
let q2_vgs = v(xdut.xstage.g2) - v(cfp)
let q3_vds = v(sw) - v(cfn)
let q3_vgs = v(xdut.xstage.g3) - v(cfn)
let q4_vds = v(cfn) - v(pgnd)
let q4_vgs = v(xdut.xstage.g4) - v(pgnd)
wrdata stress.txt q1_vds q1_vgs q2_vds q2_vgs q3_vds q3_vgs q4_vds q4_vgs

* each phase's switch command against the clock, for its on-time spread and its pulse count per period
wrdata phases.txt v(xdut.xstage.d1e) v(xdut.xstage.d2e) v(clk) v(vctl)

print vout_error_mv ripple_mvpp vcf_error_mv vcf_drift_mv efficiency_pct stored_w control_current_ma divider_ma
rusage time
.endc
.end
