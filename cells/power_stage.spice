* hamfly power stage: four hv switches with level-shifted, bootstrapped drivers

* Level shifter from the control rail into the domain lo..hi. Short set and reset pulses
* flip the latch through strong cascoded legs, and weak static legs hold the state with EN
* low and after power-up. q follows the command.
.subckt power_stage_shift set reset on off hi lo q casc pgnd
* set side: 10u legs sink about 0.5 mA at vgs 1.2 V (50 uA/um, sg13_hv_nmos table, L 0.45u),
* 4u/4u weak legs about 2 uA, 2u clamps hold p above lo - 0.7 V during a pulse
xnsp yp set pgnd pgnd sg13_hv_nmos w=10u l=0.45u ng=2
xnwp yp on pgnd pgnd sg13_hv_nmos w=0.5u l=4u ng=1
xncp p casc yp yp sg13_hv_nmos w=10u l=0.45u ng=2
xkp lo lo p p sg13_hv_nmos w=2u l=0.45u ng=1

* reset side
xnsq yq reset pgnd pgnd sg13_hv_nmos w=10u l=0.45u ng=2
xnwq yq off pgnd pgnd sg13_hv_nmos w=0.5u l=4u ng=1
xncq q casc yq yq sg13_hv_nmos w=10u l=0.45u ng=2
xkq lo lo q q sg13_hv_nmos w=2u l=0.45u ng=1

* power-up state: as the domain rises, p is pulled up with hi and q held at lo, so the latch
* comes up off (q low) before any leg can act
xcpu p hi cap_cmim w=8e-6 l=8e-6
xcqu q lo cap_cmim w=8e-6 l=8e-6

* latch: 4u pmos (about 150 uA at vgs 1.65 V) loses clearly to a 0.5 mA leg
xlpp p q hi hi sg13_hv_pmos w=4u l=0.45u ng=1
xlnp p q lo lo sg13_hv_nmos w=2u l=0.45u ng=1
xlpq q p hi hi sg13_hv_pmos w=4u l=0.45u ng=1
xlnq q p lo lo sg13_hv_nmos w=2u l=0.45u ng=1
.ends power_stage_shift

* Driver for a PMOS switch: gate low (on) while q is high
.subckt power_stage_pdrive q gate pre hi lo
* taper near 8, first stage kept small to load the latch lightly
xp1 s1 q hi hi sg13_hv_pmos w=8u l=0.45u ng=1
xn1 s1 q lo lo sg13_hv_nmos w=3u l=0.45u ng=1
xp2 pre s1 hi hi sg13_hv_pmos w=80u l=0.45u ng=8
xn2 pre s1 lo lo sg13_hv_nmos w=24u l=0.45u ng=4
* 13 Ohm each way into about 40 pF
xp3 gate pre hi hi sg13_hv_pmos w=800u l=0.45u ng=80
xn3 gate pre lo lo sg13_hv_nmos w=200u l=0.45u ng=20
.ends power_stage_pdrive

* Driver for an NMOS switch: gate high (on) while q is high
.subckt power_stage_ndrive q gate pre hi lo
* taper near 4, pmos three times the nmos for equal edges
xp1 s1 q hi hi sg13_hv_pmos w=4u l=0.45u ng=1
xn1 s1 q lo lo sg13_hv_nmos w=1.5u l=0.45u ng=1
xp2 s2 s1 hi hi sg13_hv_pmos w=24u l=0.45u ng=2
xn2 s2 s1 lo lo sg13_hv_nmos w=8u l=0.45u ng=1
xp3 pre s2 hi hi sg13_hv_pmos w=120u l=0.45u ng=12
xn3 pre s2 lo lo sg13_hv_nmos w=40u l=0.45u ng=4
* 40 Ohm up, 33 Ohm down into about 12 pF
xp4 gate pre hi hi sg13_hv_pmos w=240u l=0.45u ng=24
xn4 gate pre lo lo sg13_hv_nmos w=80u l=0.45u ng=8
.ends power_stage_ndrive

* RC delay on the control rail, about 2.5 ns for the 80 um default (41 kOhm, 75 fF): the dead time
.subckt power_stage_delay in out outn vctl agnd length=80e-6
xr in r agnd rppd w=0.5e-6 l={length}
xc r agnd cap_cmim w=7e-6 l=7e-6
* minimum inverters restore the slow RC edge
* 45 fF on each inverter's output holds its edge near 1.5 V/ns, so that a transient step cannot jump
* the whole chain behind the slow RC node at once.
xp1 outn r vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
xn1 outn r agnd agnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn outn agnd cap_cmim w=5.5e-6 l=5.5e-6
xco out agnd cap_cmim w=5.5e-6 l=5.5e-6
xp2 out outn vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
xn2 out outn agnd agnd sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends power_stage_delay

.subckt power_stage_inv in out vctl agnd
* minimum lv inverter, pmos twice the nmos for equal edges; it drives one gate and a shifter leg
xp out in vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
xn out in agnd agnd sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends power_stage_inv

.subckt power_stage_nand3 a b c out vctl agnd
* series nmos at 1.5u, three times the inverter's, so the falling edge matches the inverter's
xpa out a vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
xpb out b vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
xpc out c vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
xna out a m1 agnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xnb m1 b m2 agnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xnc m2 c agnd agnd sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends power_stage_nand3

.subckt power_stage_nor3 a b c out vctl agnd
* series pmos at 3u so the rising edge of a three-high stack stays near the inverter's
xpa m1 a vctl vctl sg13_lv_pmos w=3u l=0.13u ng=1
xpb m2 b m1 vctl sg13_lv_pmos w=3u l=0.13u ng=1
xpc out c m2 vctl sg13_lv_pmos w=3u l=0.13u ng=1
xna out a agnd agnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb out b agnd agnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xnc out c agnd agnd sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends power_stage_nor3

.subckt power_stage_nand2 a b out vctl agnd
* series nmos at 1u, twice the inverter's
xpa out a vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
xpb out b vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
xna out a m1 agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnb m1 b agnd agnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends power_stage_nand2

* out = not(((a and b) or c) and d); d low forces out high. Series nmos at 1.5u as in the nand3,
* pmos at 2u and 1u for d alone. Every set and reset gate is one of these, so the
* D1 and D2 paths keep the same delay.
.subckt power_stage_aoai a b c d out vctl agnd
xna m0 a m1 agnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xnb m1 b agnd agnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xnc m0 c agnd agnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xnd out d m0 agnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xpa m2 a vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpb m2 b vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpc out c m2 vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpd out d vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
.ends power_stage_aoai

.subckt power_stage_aoi22 a b c d out vctl agnd
* out = not((a and b) or (c and d)); series nmos at 1u and pmos at 2u
xna out a m1 agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnb m1 b agnd agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnc out c m3 agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnd m3 d agnd agnd sg13_lv_nmos w=1u l=0.13u ng=1
xpa m2 a vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpb m2 b vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpc out c m2 vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpd out d m2 vctl sg13_lv_pmos w=2u l=0.13u ng=1
.ends power_stage_aoi22

.subckt power_stage_nor2 a b out vctl agnd
* series pmos at 2u, twice the inverter's; the parallel nmos at the inverter's 0.5u
xpa m1 a vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpb out b m1 vctl sg13_lv_pmos w=2u l=0.13u ng=1
xna out a agnd agnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb out b agnd agnd sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends power_stage_nor2

* out = not majority(a, b, c), mirror form; series nmos at 1u and series pmos at 2u as in the aoi22
.subckt power_stage_nmaj a b c out vctl agnd
xna1 out a m1 agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnb1 m1 b agnd agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnc out c m2 agnd sg13_lv_nmos w=1u l=0.13u ng=1
xna2 m2 a agnd agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnb2 m2 b agnd agnd sg13_lv_nmos w=1u l=0.13u ng=1
xpa1 m3 a vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpb1 out b m3 vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpc out c m4 vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpa2 m4 a vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
xpb2 m4 b vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
.ends power_stage_nmaj

* Level latch, q follows d while en is high and holds while enb is high
* qb = not(d en + q enb + d q). The third term covers the hand-over between en and enb, so that a
* held high state cannot glitch when the latch opens or closes.
.subckt power_stage_latch d en enb q vctl agnd
* three series pairs of nmos, 1u as in the aoi22
xna qb d m1 agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnb m1 en agnd agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnc qb q m2 agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnd m2 enb agnd agnd sg13_lv_nmos w=1u l=0.13u ng=1
xne qb d m3 agnd sg13_lv_nmos w=1u l=0.13u ng=1
xnf m3 q agnd agnd sg13_lv_nmos w=1u l=0.13u ng=1
* three series pairs, 3u as in the nor3
xpa m4 d vctl vctl sg13_lv_pmos w=3u l=0.13u ng=1
xpb m4 en vctl vctl sg13_lv_pmos w=3u l=0.13u ng=1
xpc m5 q m4 vctl sg13_lv_pmos w=3u l=0.13u ng=1
xpd m5 enb m4 vctl sg13_lv_pmos w=3u l=0.13u ng=1
xpe qb d m5 vctl sg13_lv_pmos w=3u l=0.13u ng=1
xpf qb q m5 vctl sg13_lv_pmos w=3u l=0.13u ng=1
* output inverter at the minimum inverter's sizes
xpq q qb vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1
xnq q qb agnd agnd sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends power_stage_latch

.subckt power_stage VIN PGND CFP CFN SW D1 D2 EN LOST1 LOST2 RUN VCTL AGND

* estimated wire load
cwd1 D1 AGND 30f
cwd2 D2 AGND 30f

* Commutation order
* Where the phases' edges meet (D near 0.5), a D1 edge inside a D2 commutation turned Q4 off while Q3 was
* still in its dead time. CFN then fell a diode below PGND, the Q3 shifter could not be set, and Q2 took
* 3.2 V. Each phase's falling edge therefore opens a window, from the edge until its off-going switch
* has been replaced, and the other phase's latch holds its input through it. The falling edge itself
* reaches the switches one long delay (about 7 ns at tt, 1.8 dead times) after it opens the window, so a
* rising edge that got through just before has finished its own commutation first. A window opens only
* on a falling edge and closes on its own delay, so the two latches cannot lock each other.
* d1e changes only once d1dd has caught up with it (a majority of the request, d1e and d1ddn), so every
* commutation that starts also finishes. A pulse of a few ns used to reset one switch of a pair before the
* other's set came, and left both off until the next edge.
xopen1 win2 open1 VCTL AGND power_stage_inv
xd1l d1g open1 win2 d1l VCTL AGND power_stage_latch
xd1x d1l d1x d1xn VCTL AGND power_stage_delay length=160e-6
xd1r d1l d1x d1rn VCTL AGND power_stage_nor2
xd1q d1rn d1r VCTL AGND power_stage_inv
xd1n d1r d1e d1ddn d1n VCTL AGND power_stage_nmaj
xd1e d1n d1e VCTL AGND power_stage_inv
xwin1 d1l d1ddn win1 VCTL AGND power_stage_nor2

xopen2 win1 open2 VCTL AGND power_stage_inv
xd2l d2g open2 win1 d2l VCTL AGND power_stage_latch
xd2x d2l d2x d2xn VCTL AGND power_stage_delay length=160e-6
xd2r d2l d2x d2rn VCTL AGND power_stage_nor2
xd2q d2rn d2r VCTL AGND power_stage_inv
xd2n d2r d2e d2ddn d2n VCTL AGND power_stage_nmaj
xd2e d2n d2e VCTL AGND power_stage_inv
xwin2 d2l d2ddn win2 VCTL AGND power_stage_nor2

* non-overlap and enable
xenb EN enb VCTL AGND power_stage_inv
xrun enb LOST1 LOST2 RUN VCTL AGND power_stage_nor3

* Turn-off sequence
* RUN low first takes both commands low, so that the normal commutations put Q3 and Q4 on and the inductor
* current freewheels with CFN at PGND. Once that has settled (about 30 ns, and never while a command or
* the refresh window after a D1 edge is still running), Q1, Q2 and Q3 are reset and Q3 can no longer be
* set, and once the inductor current has died, Q4 is reset for about 100 ns and can no longer be set. Q4 goes last
* because the current then pulls CFN a diode below PGND, and a shifter leg of the flying domain held on in
* that state lifts its latch instead of resetting it. Two first tries, with all four reset at once and
* with fixed delays alone, turned Q3 or Q2 back on that way and shorted CF. A sequence once started runs
* to its end before RUN can take effect again (at least about 150 ns off), so that an EN glitch cannot
* cut it short. The resets are held only through these windows because a held reset drains the Q1
* reservoir through its shifter's clamp (0.5 mA); after them the latches and the weak legs hold the off
* state. VCTL rising with RUN low runs the same sequence.
xbusy step1 step3n busyb VCTL AGND power_stage_nand2
xrunib RUN busyb runb VCTL AGND power_stage_nand2
xruni runb enabled VCTL AGND power_stage_inv
xoff1 runb off1 off1n VCTL AGND power_stage_delay length=640e-6
xquiet1 d1e d1dd quiet1 VCTL AGND power_stage_nor2
xquiet2 d2e d2dd quiet2 VCTL AGND power_stage_nor2
xquiet quiet1 quiet2 busyd VCTL AGND power_stage_nand2
xready off1 hold waitn VCTL AGND power_stage_nand2
xstep1 busyd waitn step1 VCTL AGND power_stage_nor2
* Q4 is reset only once the inductor current has died out of Q3's body diode, that is once SW is back
* above about -0.5 V. With Q4 reset while the current still flowed, CFN sat 1.1 V below PGND for hundreds
* of ns, the off legs of the flying shifters (gates at 0 V, sources dragged below PGND through the
* cascodes) conducted into both latch nodes, and at fast Q2 and Q3 came on together for 600 ns.
xdetn det PGND SW PGND sg13_hv_nmos w=2u l=0.45u ng=1
* about 1 uA of pull-up
xdetp det AGND VCTL VCTL sg13_lv_pmos w=0.5u l=20u ng=1
xdet1 det detb VCTL AGND power_stage_inv
xcdet1 detb AGND cap_cmim w=5.5e-6 l=5.5e-6
xdet2 detb settled VCTL AGND power_stage_inv
xcdet2 settled AGND cap_cmim w=5.5e-6 l=5.5e-6
xstep1q step1 settled step1qn VCTL AGND power_stage_nand2
xstep1qi step1qn step1q VCTL AGND power_stage_inv
xstep2 step1q step2 step2n VCTL AGND power_stage_delay length=320e-6
xstep3 step2 step3 step3n VCTL AGND power_stage_delay length=3200e-6
xoffw1 step1 step2n offb1 VCTL AGND power_stage_nand2
xoffw2 step2 step3n offb2 VCTL AGND power_stage_nand2
xblock3 step1 runb block3n VCTL AGND power_stage_nand2
xblock3i block3n block3 VCTL AGND power_stage_inv
xblock4 step2 runb block4n VCTL AGND power_stage_nand2
xblock4i block4n block4 VCTL AGND power_stage_inv

* commands gated by RUN
xd1g D1 enabled d1gn VCTL AGND power_stage_nand2
xd1gi d1gn d1g VCTL AGND power_stage_inv
xd2g D2 enabled d2gn VCTL AGND power_stage_nand2
xd2gi d2gn d2g VCTL AGND power_stage_inv
xd1d d1e d1d d1dn VCTL AGND power_stage_delay
xd1dd d1d d1dd d1ddn VCTL AGND power_stage_delay
xd2d d2e d2d d2dn VCTL AGND power_stage_delay
xd2dd d2d d2dd d2ddn VCTL AGND power_stage_delay

xq1nand VCTL d1e d1d q1off VCTL AGND power_stage_nand3
xq1inv q1off q1on VCTL AGND power_stage_inv
xq4nor block4 d1e d1d q4on VCTL AGND power_stage_nor3
xq4inv q4on q4off VCTL AGND power_stage_inv
xq2nand VCTL d2e d2d q2off VCTL AGND power_stage_nand3
xq2inv q2off q2on VCTL AGND power_stage_inv
xq3nor block3 d2e d2d q3on VCTL AGND power_stage_nor3
xq3inv q3on q3off VCTL AGND power_stage_inv

* refresh window for the flying-domain shifters
* hold is low from d1dd, when Q1 or Q4 turns on, to the end of the window delay (about 29 ns after the
* D1 edge at tt, 39 ns at slow and 24 ns at fast), while CFP..CFN slews by VIN - VCF. Inside it the Q2
* and Q3 shifters get their present command as a set or reset, so the strong legs hold each latch
* through the slew. With only the 2.5 ns pulses, a D2 edge 3 ns after a D1 edge left Q2's latch mid-flip
* in the slew, it came back on, and Q2 and Q3 shorted CF until the next D2 edge. The window starts after
* the dead time because CFN sits a diode drop below PGND there, and a held leg then conducts backwards.
xd1w d1e d1w d1wn VCTL AGND power_stage_delay length=640e-6
xhold d1dd d1wn d1ddn d1w hold VCTL AGND power_stage_aoi22

* set and reset pulses, one delay long, and for Q2 and Q3 also the whole refresh window
xset1 d1dd VCTL q1off VCTL set1 VCTL AGND power_stage_aoai
xreset1 d1dn VCTL d1e offb1 reset1 VCTL AGND power_stage_aoai
xset4 d1ddn VCTL q4off VCTL set4 VCTL AGND power_stage_aoai
xreset4 d1d VCTL d1n offb2 reset4 VCTL AGND power_stage_aoai
xset2 d2dd hold q2off VCTL set2 VCTL AGND power_stage_aoai
xreset2 d2dn hold d2e offb1 reset2 VCTL AGND power_stage_aoai
xset3 d2ddn hold q3off VCTL set3 VCTL AGND power_stage_aoai
xreset3 d2d hold d2n offb1 reset3 VCTL AGND power_stage_aoai

* level shifters
* Cascode gate at VIN/2 from its own divider, so that the legs work from the first volt of VIN.
* With the Q4 reservoir here the legs were cut off until it charged (through 200 kOhm from CFP),
* and at power-up the latches came up in any state. 800 kOhm draws 4.5 uA at 3.6 V, and 5 pF
* (a 1 us time constant) holds the gates through the legs' pulses.
xrcasc1 VIN casc PGND rppd w=0.5e-6 l=780e-6
xrcasc2 casc PGND PGND rppd w=0.5e-6 l=780e-6
xccasc casc PGND cap_cmim w=57e-6 l=57e-6

xsq1 set1 reset1 q1on q1off VIN vres1 lq1 casc PGND power_stage_shift
xsq4 set4 reset4 q4on q4off vres4 PGND lq4 casc PGND power_stage_shift
xsq2 set2 reset2 q2on q2off CFP CFN lq2 casc PGND power_stage_shift
xsq3 set3 reset3 q3on q3off CFP CFN lq3 casc PGND power_stage_shift

* gate drivers
xdq1 lq1 g1 pre1 VIN vres1 power_stage_pdrive
xdq2 lq2 g2 pre2 CFP CFN power_stage_pdrive
xdq3 lq3 g3 pre3 CFP CFN power_stage_ndrive
xdq4 lq4 g4 pre4 vres4 PGND power_stage_ndrive

* estimated wire load
cwg1 g1 PGND 0.5p
cwg2 g2 PGND 0.5p
cwg3 g3 PGND 0.3p
cwg4 g4 PGND 0.3p

* switches, 0.5 Ohm at |vgs| 1.65 V from the triode sweep (hv pmos 10.3 Ohm mm, hv nmos 2.67 Ohm mm)
xq1 CFP g1 VIN VIN sg13_hv_pmos w=20800u l=0.45u ng=2080
xq2 SW g2 CFP CFP sg13_hv_pmos w=20800u l=0.45u ng=2080
xq3 SW g3 CFN CFN sg13_hv_nmos w=5400u l=0.45u ng=540
xq4 CFN g4 PGND PGND sg13_hv_nmos w=5400u l=0.45u ng=540

* Q1 reservoir, VIN - VCF, emptied into CFN while Q1 is on
* Each refresh path is a series pair, one device gated from each side of the dead time,
* because CFN sits a diode drop below PGND in both dead times and would drain a single switch.
* 1.2 nF: Q1 takes about 65 pC, so the rail moves about 4 %
xcres1 VIN vres1 cap_cmim w=895e-6 l=895e-6
* 10 Ohm each from the triode sweep, refresh time constant near 25 ns
xref1a CFN g4 m1 m1 sg13_hv_pmos w=1000u l=0.45u ng=100
xref1b m1 pre1 vres1 m1 sg13_hv_nmos w=270u l=0.45u ng=27

* Q4 reservoir, VCF, filled from CFP while Q4 is on
* 500 pF: Q4 and the Q1 refresh gate take about 20 pC, so the rail moves about 4 %
xcres4 vres4 PGND cap_cmim w=575e-6 l=575e-6
* 20 Ohm each, refresh time constant near 20 ns
xref4a CFP g1 m4 m4 sg13_hv_nmos w=140u l=0.45u ng=14
xref4b m4 pre4 vres4 vres4 sg13_hv_pmos w=500u l=0.45u ng=50

* idle bias with EN low: CFP near VIN/2, both reservoirs at CFP, every gate off
* 530 kOhm matches the 520 kOhm CFP divider of the balance core, so CFP idles near VIN/2.
* 200 kOhm elsewhere keeps the bleed under 10 uA.
xrcfp VIN CFP PGND rppd w=0.5e-6 l=1024e-6
xrres1 CFP vres1 PGND rppd w=0.5e-6 l=394e-6
xrres4 CFP vres4 PGND rppd w=0.5e-6 l=394e-6
xrg1 VIN g1 PGND rppd w=0.5e-6 l=394e-6
xrg2 CFP g2 PGND rppd w=0.5e-6 l=394e-6
xrg3 g3 CFN PGND rppd w=0.5e-6 l=394e-6
xrg4 g4 PGND PGND rppd w=0.5e-6 l=394e-6

* decoupling with dampers, about 500 pF and 1 Ohm for Q near 1 with the package
xcdvin VIN dvin cap_cmim w=575e-6 l=575e-6
xrdvin dvin PGND PGND rppd w=200e-6 l=0.5e-6
xcdcf CFP dcf cap_cmim w=575e-6 l=575e-6
xrdcf dcf CFN PGND rppd w=200e-6 l=0.5e-6

* Control-rail decoupling for every block on VCTL. Each of VCTL and AGND has 1 nH of package, and with
* only device capacitance on chip a logic edge moved the rail by tens of mV. 100 pF (258 um square) with
* about 4 Ohm (50u/0.5u) is near the 4.5 Ohm characteristic impedance of 2 nH and 100 pF, for Q near 1.
xcdctl VCTL dctl cap_cmim w=258e-6 l=258e-6
xrdctl dctl AGND AGND rppd w=50e-6 l=0.5e-6

* Snubbers, 100 pF and 2 Ohm on CFN, 250 pF and 1 Ohm on SW. Without them the soft edges slew at 7 to
* 25 V/ns and undershoot a diode drop plus 0.5 V, which puts more than 3.0 V across Q1 and Q2.
xcsn CFN dsn cap_cmim w=258e-6 l=258e-6
xrsn dsn PGND PGND rppd w=100e-6 l=0.5e-6
xcsw SW dsw cap_cmim w=408e-6 l=408e-6
xrsw dsw PGND PGND rppd w=200e-6 l=0.5e-6

.ends power_stage

