* hamfly falling ramp: clock-edge reset to the top, Schmitt-trigger end of the reset, linear discharge,
* and the blanking pulse that bounds its phase's duty cycle

.subckt ramp CLK PHASE RAMP BLANK LOST IBIAS VCTL AGND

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

* reset switch, on while the latch is set
* Kept narrow so that the ramp rises at about 40 mV/ns near the trip, which bounds the overshoot from the Schmitt delay.
xdrvn chargeb q AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xdrvp chargeb q VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xchg RAMP chargeb VCTL VCTL sg13_lv_pmos w=0.4u l=0.13u ng=1

* discharge current, 1.25 uA from one long device on the IBIAS gate, turned round by an NMOS mirror
* L 4.3u gives the current of four stacked 1u/1u units within 2 % at tt, ss -20 C and ff 85 C, in one device.
* The mirror runs near gm/ID 20, so the sink stays saturated down to the 0.15 V bottom of the ramp.
xsrc nmirror IBIAS VCTL VCTL sg13_lv_pmos w=1u l=4.3u ng=1
xmirror nmirror nmirror AGND AGND sg13_lv_nmos w=2u l=4u ng=1
xsink RAMP nmirror AGND AGND sg13_lv_nmos w=2u l=4u ng=1
xcramp RAMP AGND cap_cmim w=36.4e-6 l=36.4e-6

* Schmitt threshold reference, 0.62 uA into rppd (L 8.6u matches eight stacked units within 2 %)
* The trip sits near 0.36 V because the reset runs on for about 3 ns of Schmitt and latch delay and ends near 0.45 V.
xref highref IBIAS VCTL VCTL sg13_lv_pmos w=1u l=8.6u ng=1
xrref highref AGND AGND rppd w=0.5e-6 l=1043e-6
xcref highref AGND cap_cmim w=25.7e-6 l=25.7e-6

* Schmitt trigger, PMOS pair with cross-coupled loads for hysteresis
* pair gm/ID 13 at L 0.5u, 1.25 uA/um (sg13_lv_pmos table), loads gm/ID 13 at L 0.5u, 5 uA/um (sg13_lv_nmos table)
* tail, two IBIAS units (10 uA)
xstail stail IBIAS VCTL VCTL sg13_lv_pmos w=2u l=1u ng=2
xsinr sleft highref stail stail sg13_lv_pmos w=4u l=0.5u ng=1
xsinl sright RAMP stail stail sg13_lv_pmos w=4u l=0.5u ng=1
xsdl sleft sleft AGND AGND sg13_lv_nmos w=1u l=0.5u ng=1
xsdr sright sright AGND AGND sg13_lv_nmos w=1u l=0.5u ng=1
xsxl sleft sright AGND AGND sg13_lv_nmos w=0.3u l=0.5u ng=1
xsxr sright sleft AGND AGND sg13_lv_nmos w=0.3u l=0.5u ng=1
xsol smirror sleft AGND AGND sg13_lv_nmos w=0.5u l=0.5u ng=1
xsor sout sright AGND AGND sg13_lv_nmos w=0.5u l=0.5u ng=1
xsml smirror smirror VCTL VCTL sg13_lv_pmos w=1u l=0.25u ng=1
xsmr sout smirror VCTL VCTL sg13_lv_pmos w=1u l=0.25u ng=1

* reset buffer, three minimum inverters
* The mirror output rises at only about 0.3 V/ns, so the first two inverters' own edges are held to
* about 1.5 V/ns by 45 fF each. Without them the inverters, the latch and the reset switch flipped inside
* one step while Q1 turned off, and the transient stopped with "timestep too small" (see the design notes).
xrst1n rst1 sout AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrst1p rst1 sout VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xcrst1 rst1 AGND cap_cmim w=5.5e-6 l=5.5e-6
xrst2n rst2 rst1 AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrst2p rst2 rst1 VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xcrst2 rst2 AGND cap_cmim w=5.5e-6 l=5.5e-6
xrst3n resetb rst2 AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrst3p resetb rst2 VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1

* maximum duty cycle: BLANK is high for about 52 ns from this ramp's clock edge and holds its
* comparator's output low, so each pulse ends at its clock edge even with VTH above the ramp's top.
* Every period then has both edges of each pulse: the edges re-set the power stage's pulsed level
* shifters, whose latches otherwise keep a stale state while a duty sits at 100 %, and the off time
* refreshes Q4's reservoir. 52 ns covers both dead times and about two refresh time constants at tt.
* At slow the power stage's falling-edge extension leaves Q4 on for about 37 ns of it, 1.5 time constants.
* one IBIAS unit (5 uA) into 400 fF reaches the inverter trip near 0.6 V
xselbn selb sel AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xselbp selb sel VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xbsrc bsrc IBIAS VCTL VCTL sg13_lv_pmos w=1u l=1u ng=1
xbsw bcap selb bsrc VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xbrst bcap selb AGND AGND sg13_lv_nmos w=1u l=0.13u ng=1
xcblank bcap AGND cap_cmim w=16.3e-6 l=16.3e-6
* trip inverter, its input slope of about 12 mV/ns keeps its own edge slow
xbtrn btrip bcap AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xbtrp btrip bcap VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
* BLANK is sel and not tripped, or LOST (two NANDs)
xbn1 blankb sel bn AGND sg13_lv_nmos w=1u l=0.13u ng=1
xbn2 bn btrip AGND AGND sg13_lv_nmos w=1u l=0.13u ng=1
xbp1 blankb sel VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xbp2 blankb btrip VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
* series NMOS at twice the old inverter's width, so BLANK's edges are unchanged
xbon1 BLANK blankb bon AGND sg13_lv_nmos w=1u l=0.13u ng=1
xbon2 bon lostb AGND AGND sg13_lv_nmos w=1u l=0.13u ng=1
xbop1 BLANK blankb VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xbop2 BLANK lostb VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1

* missing-clock watchdog
* 0.66 uA into 0.76 pF, emptied by every reset (q). With no edge of this ramp for about 720 ns the
* timer reaches the inverter's trip. A lower VCTL lowers the trip while the MIM capacitance rises, so
* the time moves by only a few percent over the corners.
* With no clock edge the timer sits at VCTL, so LOST is high at a DC operating point until the first
* edge. Benches that start from a held state must hold timer too.
* The source has a quarter of the reference device's gate area. It sits in triode while the timer is
* at VCTL, and the larger device pulled IBIAS down by 6 mV at the edge that empties it.
xwsrc timer IBIAS VCTL VCTL sg13_lv_pmos w=0.5u l=4.3u ng=1
xwclr timer q AGND AGND sg13_lv_nmos w=1u l=0.13u ng=1
xctimer timer AGND cap_cmim w=22.4e-6 l=22.4e-6
* The timer rises at about 1 mV/ns, so the trip inverter and the next one carry 45 fF each.
xwtrn tripb timer AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xwtrp tripb timer VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xctrip tripb AGND cap_cmim w=5.5e-6 l=5.5e-6
xlostn LOST tripb AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xlostp LOST tripb VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xclost LOST AGND cap_cmim w=5.5e-6 l=5.5e-6
xlostbn lostb LOST AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xlostbp lostb LOST VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1

* estimated wire load
cwire_ramp RAMP AGND 20f
.ends ramp
