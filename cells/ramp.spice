* hamfly ramp generator with clock-edge reset and Schmitt-trigger end of discharge

.subckt ramp CLK PHASE RAMP IBIAS VCTL AGND

* clock and phase buffers
xclkn clkb CLK AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xclkp clkb CLK VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xbufn clkbuf clkb AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufp clkbuf clkb VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xphn phaseb PHASE AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xphp phaseb PHASE VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1

* edge select, sel follows CLK with PHASE low and its inverse with PHASE high
xtgan sel phaseb clkbuf AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xtgap sel PHASE clkbuf VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xtgbn sel PHASE clkb AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xtgbp sel phaseb clkb VCTL sg13_lv_pmos w=1u l=0.13u ng=1

* rising-edge one-shot, about 2 ns wide from three slow inverters
xdel1n dly1 sel AGND AGND sg13_lv_nmos w=0.5u l=1u ng=1
xdel1p dly1 sel VCTL VCTL sg13_lv_pmos w=1u l=1u ng=1
xdel2n dly2 dly1 AGND AGND sg13_lv_nmos w=0.5u l=1u ng=1
xdel2p dly2 dly1 VCTL VCTL sg13_lv_pmos w=1u l=1u ng=1
xdel3n dly3 dly2 AGND AGND sg13_lv_nmos w=0.5u l=1u ng=1
xdel3p dly3 dly2 VCTL VCTL sg13_lv_pmos w=1u l=1u ng=1
xset1n setb sel setn AGND sg13_lv_nmos w=1u l=0.13u ng=1
xset2n setn dly3 AGND AGND sg13_lv_nmos w=1u l=0.13u ng=1
xset1p setb sel VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xset2p setb dly3 VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1

* NAND latch, set by the edge and reset by the Schmitt trigger
xq1n q setb qn AGND sg13_lv_nmos w=1u l=0.13u ng=1
xq2n qn qb AGND AGND sg13_lv_nmos w=1u l=0.13u ng=1
xq1p q setb VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xq2p q qb VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xqb1n qb resetb qbn AGND sg13_lv_nmos w=1u l=0.13u ng=1
xqb2n qbn q AGND AGND sg13_lv_nmos w=1u l=0.13u ng=1
xqb1p qb resetb VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xqb2p qb q VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1

* discharge switch driven from qb
* Kept narrow so that the ramp falls at about 40 mV/ns near the trip, which bounds the overshoot from the Schmitt delay.
xdrvn discharge qb AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xdrvp discharge qb VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xdis RAMP discharge AGND AGND sg13_lv_nmos w=0.3u l=0.13u ng=1

* charge current, 1.25 uA from one long device on the IBIAS gate
* L 4.3u gives the current of four stacked 1u/1u units within 2 % at tt, ss -20 C and ff 85 C, in one device.
xchg RAMP IBIAS VCTL VCTL sg13_lv_pmos w=1u l=4.3u ng=1
xcramp RAMP AGND cap_cmim w=36.4e-6 l=36.4e-6

* Schmitt threshold reference, 0.62 uA into rppd (L 8.6u matches eight stacked units within 2 %)
* The trip sits near 0.24 V because the discharge runs on for about 3 ns of Schmitt and latch delay and ends near 0.15 V.
* We reference it to a mirrored current in rppd rather than to VCTL/2 less a PMOS threshold, which we estimate would fall to about 0.05 V at 1.08 V and -20 C.
xref lowref IBIAS VCTL VCTL sg13_lv_pmos w=1u l=8.6u ng=1
xrref lowref AGND AGND rppd w=0.5e-6 l=695e-6
xcref lowref AGND cap_cmim w=25.7e-6 l=25.7e-6

* Schmitt trigger, PMOS pair with cross-coupled loads for hysteresis
* pair gm/ID 13 at L 0.5u, 1.25 uA/um (sg13_lv_pmos table), loads gm/ID 13 at L 0.5u, 5 uA/um (sg13_lv_nmos table)
* tail, two IBIAS units (10 uA)
xstail stail IBIAS VCTL VCTL sg13_lv_pmos w=2u l=1u ng=2
xsinr sleft RAMP stail stail sg13_lv_pmos w=4u l=0.5u ng=1
xsinl sright lowref stail stail sg13_lv_pmos w=4u l=0.5u ng=1
xsdl sleft sleft AGND AGND sg13_lv_nmos w=1u l=0.5u ng=1
xsdr sright sright AGND AGND sg13_lv_nmos w=1u l=0.5u ng=1
xsxl sleft sright AGND AGND sg13_lv_nmos w=0.3u l=0.5u ng=1
xsxr sright sleft AGND AGND sg13_lv_nmos w=0.3u l=0.5u ng=1
xsol smirror sleft AGND AGND sg13_lv_nmos w=0.5u l=0.5u ng=1
xsor sout sright AGND AGND sg13_lv_nmos w=0.5u l=0.5u ng=1
xsml smirror smirror VCTL VCTL sg13_lv_pmos w=1u l=0.25u ng=1
xsmr sout smirror VCTL VCTL sg13_lv_pmos w=1u l=0.25u ng=1

* reset buffer, three minimum inverters
* The mirror output rises at only about 0.3 V/ns, so the first inverter's own edge is held to about
* 1.5 V/ns by 45 fF. Without it the inverter, the latch and the discharge switch all flipped inside one
* maximum step, and the transient stopped with "timestep too small" (see the design notes).
xrst1n rst1 sout AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrst1p rst1 sout VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xcrst1 rst1 AGND cap_cmim w=5.5e-6 l=5.5e-6
xrst2n rst2 rst1 AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrst2p rst2 rst1 VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xrst3n resetb rst2 AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrst3p resetb rst2 VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1

* estimated wire load
cwire_ramp RAMP AGND 20f
.ends ramp
