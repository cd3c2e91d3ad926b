* Board and package around the hamfly pins
* Node names: supply, vin_b, vout, cfp_b, cfn_b, sw_b, vctl_b (board); vin, pgnd, cfp, cfn, sw, fb, vctl, agnd (pads)
* The transient starts from an operating point that holds COUT at vout0 and CF at vcf0 (CFP = vcf0, CFN = 0).
* The switches are held off in that operating point, so istart alone sets the inductor current to il_start (settled.inc);
* it is ramped out over the first 2 ns while the drivers turn Q3 and Q4 on, so that the package
* inductances see a physical di/dt (a 10 ps release put PGND 4 V below ground for a few ps).

* input supply, 0.1 Ohm, and CIN at the pins
* ramps for the power-up bench; the defaults hold both rails at their level from t = 0
.param supply_start=1 supply_delay=1 supply_rise=1n control_start=1 control_delay=1 control_rise=1n
vsupply supply 0 pwl(0 {vin*supply_start} {supply_delay} {vin*supply_start} {supply_delay+supply_rise} {vin})
rsupply supply vin_b 0.1
ccin vin_b cin_esr 4.7u
rcin cin_esr 0 10m

* VIN and PGND, four pads each
lpkg_vin vin_b vin_pkg 0.25n
rpkg_vin vin_pkg vin 10m
lpkg_pgnd 0 pgnd_pkg 0.25n
rpkg_pgnd pgnd_pkg pgnd 10m

* CFP and CFN, two pads each
lpkg_cfp cfp_b cfp_pkg 0.5n
rpkg_cfp cfp_pkg cfp 15m
lpkg_cfn cfn_b cfn_pkg 0.5n
rpkg_cfn cfn_pkg cfn 15m

* flying capacitor, 2.2 uF, 10 mOhm, 0.4 nH
.param cf_bench=2.2u
ccf cfp_b cf_esr {cf_bench}
rcf cf_esr cf_esl 10m
lcf cf_esl cfn_b 0.4n

* SW, two pads
lpkg_sw sw sw_pkg 0.5n
rpkg_sw sw_pkg sw_b 15m

* inductor, 2.2 uH, 50 mOhm DCR, Q = 30 at 4 MHz
.param l_bench=2.2u rdcr_bench=50m
lout sw_b lout_dcr {l_bench}
rdcr lout_dcr vout {rdcr_bench}
rcore sw_b vout 1.66k

* output capacitor, 10 uF, 5 mOhm, 0.4 nH
.param cout_bench=10u
cout vout cout_esr {cout_bench}
rcout cout_esr cout_esl 5m
lcout cout_esl 0 0.4n

* Kelvin sense from COUT, one pad
lpkg_fb vout fb_pkg 1n
rpkg_fb fb_pkg fb 50m

* control rail, 1 uF on the board, one pad each for VCTL and AGND
vctl_supply vctl_s 0 pwl(0 {vdd*control_start} {control_delay} {vdd*control_start} {control_delay+control_rise} {vdd})
rctl_supply vctl_s vctl_b 0.1
cctl vctl_b cctl_esr 1u
rcctl cctl_esr 0 10m
lpkg_vctl vctl_b vctl_pkg 1n
rpkg_vctl vctl_pkg vctl 50m
lpkg_agnd 0 agnd_pkg 1n
rpkg_agnd agnd_pkg agnd 50m

istart 0 sw_b pwl(0 {il_start} 2n 0)

.ic v(vout)={vout0} v(cfp)={vcf0} v(cfn)=0
