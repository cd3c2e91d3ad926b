* hamfly error amplifier: bias master, feedback divider, Type III network, two-stage Miller OTA

.subckt error_amp FB VREF VC SUM SUMG RUN IBIAS VCTL AGND

* bias master, two units (gm/ID 5.5 at L 1u, 4.9 uA/um, sg13_lv_pmos table)
xmaster IBIAS IBIAS VCTL VCTL sg13_lv_pmos w=2u l=1u ng=2

* feedback divider, 150k over 300k in 50k segments
xrtop1 FB div1 AGND rppd w=0.5e-6 l=98e-6
xrtop2 div1 div2 AGND rppd w=0.5e-6 l=98e-6
xrtop3 div2 SUM AGND rppd w=0.5e-6 l=98e-6
xrbot1 SUM div3 AGND rppd w=0.5e-6 l=98e-6
xrbot2 div3 div4 AGND rppd w=0.5e-6 l=98e-6
xrbot3 div4 div5 AGND rppd w=0.5e-6 l=98e-6
xrbot4 div5 div6 AGND rppd w=0.5e-6 l=98e-6
xrbot5 div6 div7 AGND rppd w=0.5e-6 l=98e-6
xrbot6 div7 AGND AGND rppd w=0.5e-6 l=98e-6

* Type III network
* The converter's effective series loss is about 1.74 Ohm (switches, dead times, DCR; fitted to VC at
* tt), which damps the output filter's 34 kHz pair well below the Q that the Type III recipe assumes,
* so the load step recovers at the rate of the integrator, 1/(R1 C1). With C1 76 pF that tail took
* 12 us to settle at tt; 42 pF puts the first zero at 72 kHz, and the averaged loop of
* scripts/voltage_loop.py (series loss 1.0 to 2.5 Ohm, 200 ns of modulator delay) crosses at 56 to
* 102 kHz with 59 to 73 degrees of margin.
* R3 3.8k and C3 21 pF across the top leg set the 50 kHz zero and the 2 MHz pole
xr3 FB net3 AGND rppd w=0.5e-6 l=7.3e-6
xc3a net3 SUM cap_cmim w=68e-6 l=68e-6
xc3b net3 SUM cap_cmim w=68e-6 l=68e-6
xc3c net3 SUM cap_cmim w=68e-6 l=68e-6
* R2 52k with C1 42 pF (five 8.4 pF units) set the 72 kHz zero, and C2 1.5 pF the second 2 MHz pole
xr2 r2top net1 AGND rppd w=0.5e-6 l=102e-6
* opens with RUN low, so that C1 keeps the integrator's state while VC is held; about 400 Ohm on
xr2sw r2top RUN VC AGND sg13_lv_nmos w=2u l=0.13u ng=1
xc1a net1 SUM cap_cmim w=75e-6 l=75e-6
xc1b net1 SUM cap_cmim w=75e-6 l=75e-6
xc1c net1 SUM cap_cmim w=75e-6 l=75e-6
xc1d net1 SUM cap_cmim w=75e-6 l=75e-6
xc1e net1 SUM cap_cmim w=75e-6 l=75e-6
xc2 VC SUM cap_cmim w=31.5e-6 l=31.5e-6

* NMOS bias, one unit into a diode (gm/ID 18 at L 2u, 0.56 uA/um, sg13_lv_nmos table)
xbias nbias IBIAS VCTL VCTL sg13_lv_pmos w=1u l=1u ng=1
xnbias nbias nbias AGND AGND sg13_lv_nmos w=8u l=2u ng=1

* tail, six times the diode (30 uA)
xtail tail nbias AGND AGND sg13_lv_nmos w=48u l=2u ng=6

* input pair, large area for flicker noise (gm/ID 16 at L 2u, 0.84 uA/um, sg13_lv_nmos table)
xinn mirror SUMG tail AGND sg13_lv_nmos w=20u l=2u ng=4
xinp stage1 VREF tail AGND sg13_lv_nmos w=20u l=2u ng=4

* hold and soft start
* While RUN is low the second stage is cut off at its drain and VC is held at AGND, so the duty is zero.
* The first stage then closes a loop of its own through xinj, a current into SUM that holds SUM at VREF
* whatever the output is, so at release the loop starts with no error from where the output stands.
* After release xrise charges the held gate at about 17 mV/us and the current falls off along its
* source resistor (15 kOhm), raising the output from 0.8 V to regulation at 25 to 35 mV/us (release runs),
* with xinj off from then on. Twice that charge rate overshot: the inductor then carries 0.5 A over the
* load, the integrator C1 winds up by the duty that this takes, and it can only come back through the top
* resistor with the output above 1.2 V (design notes, Faster soft start).
* The integrator's capacitor is cut off with VC, so at release VC returns to where it was before the hold.
* Ramping SUM itself, as a first try did, drew the Type III's C1 current through the top leg and put the
* output 90 mV over 1.2 V.
xrunbp runb RUN VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xrunbn runb RUN AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xhold VC runb AGND AGND sg13_lv_nmos w=1u l=0.13u ng=1
xtrackn stage1 runb softg AGND sg13_lv_nmos w=1u l=0.13u ng=1
xtrackp stage1 RUN softg VCTL sg13_lv_pmos w=2u l=0.13u ng=1
* The gate goes no lower than the pair's tail (about 0.26 V), and 8 uA holds an empty output. With 30 kOhm
* and a 2u device the current stopped at 5.4 uA (slow) to 6.6 uA (fast).
xrinj VCTL injs AGND rppd w=0.5e-6 l=29.5e-6
xinj SUM softg injs VCTL sg13_lv_pmos w=4u l=1u ng=1
* 10 pF to VCTL, and about 170 nA from one long device on the IBIAS gate
xcsoft softg VCTL cap_cmim w=81e-6 l=81e-6
xrise softg IBIAS VCTL VCTL sg13_lv_pmos w=1u l=30u ng=1

* PMOS load near weak inversion to leave headroom for the pair (gm/ID 12 at L 2u, 0.41 uA/um, sg13_lv_pmos table)
xload1 mirror mirror VCTL VCTL sg13_lv_pmos w=40u l=2u ng=4
xload2 stage1 mirror VCTL VCTL sg13_lv_pmos w=40u l=2u ng=4

* second stage, 45 uA, same current density as the load
xcs drive stage1 VCTL VCTL sg13_lv_pmos w=120u l=2u ng=12
* the drain switch opens with RUN low; at the drain it leaves the stage's gm as it was
xcsw VC runb drive VCTL sg13_lv_pmos w=8u l=0.13u ng=1
xsink VC nbias AGND AGND sg13_lv_nmos w=72u l=2u ng=9

* Miller compensation with nulling resistor
xcc stage1 miller cap_cmim w=29e-6 l=29e-6
xrz miller VC AGND rppd w=0.5e-6 l=6e-6

* estimated wire load
cwire_vc VC AGND 50f
.ends error_amp
