Design notes
============

Each failure met while the first circuit was built, with its cause and the fix that went in. The figures in the block sections come from block testbench runs on the schematic at tt, made while each block was designed. Those decks are not committed. The figures under Converter testbenches come from the committed benches.

Power stage
-----------

Slow level shifters
   The first shifters had static pull-down legs behind a PMOS cascode. Near the trip point the cascode had only about 0.3 V of overdrive, so the latch took 8.5 ns to flip and the shift delay was 10 to 24 ns. The legs are now pulsed and cascoded by NMOS, weak static legs hold the state, and a diode clamp stops a latch node falling below its rail.

Reservoir drained in the dead time
   CFN sits a diode drop below PGND in both dead times, so a single refresh switch from CFN would drain Q1's reservoir there. Each refresh path is now a series pair, one device gated from each side of the dead time.

Q1 and Q2 above 3.0 V
   The soft edges slewed at 7 to 25 V/ns and undershot by a diode drop plus the drop across a 1.5 Ohm damper, which put 3.14 V across Q1 and 3.28 V across Q2. The dampers were cut to 1 Ohm and snubbers were added on CFN (100 pF, 2 Ohm) and SW (250 pF, 1 Ohm).

Refresh device body
   A single refresh NMOS with its body on CFN would have put VIN between its gate and body. The body now sits at the midpoint of the back-to-back pair.

Idle bias after the dividers changed
   The EN-low pull-up from VIN to CFP was sized against a 260 kOhm CFP divider. Once the dividers became 520 kOhm, CFP would have idled at two thirds of VIN. The pull-up is now 530 kOhm.

Control rail without on-chip decoupling
   VCTL and AGND each reach the board through 1 nH of package, and the chip had only device capacitance between them. In a trial copy of the fast-corner 200 mA converter deck (schematic, 1 ns maximum step, run outside the benches) the on-chip rail moved between 1.280 and 1.354 V around its 1.32 V, and AGND by up to 26 mV, at the logic edges. The power stage now carries 100 pF from VCTL to AGND with a 4 Ohm rppd damper, near the characteristic impedance of the 2 nH and 100 pF.

Stale shifter state at full duty
   At the slow corner the balance step diverged: CF fell from 1.70 to 1.57 V and then rose past 1.90 V. A trial copy of the slow balance-step deck, with the modulator nodes saved, showed the DDA's clamped output putting VTH2 above the ramp's top, so D2 stayed high for the whole 12 us run. The shifters of Q2 and Q3 flip only on the set and reset pulses of a D2 edge, and with no edge they kept the state of the operating point, Q2 off and Q3 on. CF then only charged, the DDA raised VTH2 further, and D1 reached 100 % as well, which also stops the refresh of Q4's reservoir. The crossing at ss, 1.08 V and 85 C failed the same way at 200 mA. Each ramp now sends a blanking pulse of about 52 ns from its own clock edge to its comparator's output NOR, so no pulse runs past its clock edge and every period has both edges of each phase. The duty of each phase is limited to about 90 %. The whole run of commit a35832e recovered the 200 mV step in 5.76 (tt), 6.29 (slow) and 7.31 us (fast).

Q2 and Q3 on together after a flying-domain slew
   With the blanking in place the slow balance step settled, but in a trial copy with the nodes saved CF fell by about 40 mV in single periods. In those periods a D2 falling edge came about 3 ns after a D1 rising edge. Q2's reset pulse ended while Q1 turned on and the flying domain slewed up by VIN - VCF, and Q2's latch came back on. Q2 and Q3 then shorted CF until the next D2 edge. During a window from d1dd, when Q1 or Q4 turns on, to about 29 ns after each D1 edge, the Q2 and Q3 shifters now get their present command as a set or reset. A first version opened the window at the D1 edge itself. A second reading of the change found that in the dead time CFN sits a diode drop below PGND, so a held leg conducts backwards and pulls the low latch node up by about 0.7 V, which left 0.2 to 0.7 V of latch margin at every D1 rising edge. The window now starts after the dead time.

Error amplifier, ramps and comparators
--------------------------------------

Type III recipe
   With the 150 kOhm top resistor fixed, zeros near 30 kHz and poles near 600 kHz gave only 40 degrees of voltage-loop margin and needed 227 pF. The zeros were moved to 40 and 50 kHz and the poles to 2 MHz, which needs 99 pF.

Slow tail after a load step
   The whole run of commit a35832e settled the load step in 12.0 us at tt, and the output recovered with a tail of about 7 us. scripts/voltage_loop.py, an averaged small-signal model of the loop, matched that run's 29 mV and 12 us only with the converter's effective series loss of 1.74 Ohm (the fit in scripts/settled.py) in series with the inductor, where the Type III recipe had assumed about 1 Ohm. That loss damps the output filter's pair, so the recovery follows the integrator, 1/(R1 C1), and not the zeros' phase boost. C1 went from 76 to 42 pF. In the model the loop then crosses at 56 to 102 kHz with 59 to 73 degrees of margin for a loss of 1.0 to 2.5 Ohm and 200 ns of modulator delay. In signoff sim runs of the load-step deck, the settling time went to 7.5 (tt), 6.3 (slow) and 7.3 us (fast), and the undershoot to 23.6, 15.7 and 25.1 mV. The amplifier's own loop kept 90.9 to 118.2 degrees, and the output noise rose from 23.8 to 25.7 uV to 24.0 to 28.6 uV.

Error amplifier bandwidth
   With a 20 uA tail and a 2 pF Miller cap the GBW was 10.8 MHz. A 30 uA tail, a 45 uA second stage and a 1.27 pF Miller cap give 17.4 MHz.

Ramp undershoot
   A 5 uA Schmitt trigger took 4 ns to trip, so the ramp fell to 0.095 V. A 10 uA tail and a trip point raised to match bring the bottom to 0.15 V. These two notes and the next were written for the first, rising ramps. The falling ramps keep the same Schmitt trigger with its inputs exchanged, so it now ends the reset at the top of the ramp (see the CF error at 30 mA below).

Schmitt threshold at the cold corner
   The Schmitt trigger of the source paper trips at VCTL/2 less a PMOS threshold, which we estimate at about 0.05 V at 1.08 V and -20 C (not simulated). The trip is referenced instead to a mirrored current in rppd, and a 1 pF cap_cmim on that reference stops the first clock edge being missed.

Ramp current
   The first ramp drew 17 uA. Feeding the reference from eight stacked units and halving the Schmitt output stage brings it to 14.1 uA.

Comparator delay
   The first comparator took 10.9 ns, partly from a 2 mV systematic offset. More current, shorter loads and a narrower gain device, which nulls the offset, bring it to 4.4 ns.

Balance core and Vt string
--------------------------

Switching content at VTH1 - VTH2
   With the 430 kHz tap pole, 45 mV of on-chip CF ripple left 13 to 23 mV peak to peak at VTH1 - VTH2 against a 10 mV budget. The divider resistance was doubled at the same area, which puts the pole near 200 kHz and leaves 4.6 mV.

CMFB phase margin
   The large sink gates put a pole at the CMFB diode near 24 MHz, below the 43 MHz crossover, for 34 degrees. Smaller sinks and 20 kOhm source resistors in the CMFB pair give 65 degrees.

CMFB common-mode error
   The output sinks ran at a lower Vds than the CMFB diode, which left 16 mV of common-mode error. The sinks were made 5 % wider, for 3.6 mV.

Input device in triode at the fast corner
   One input device of the VB13 pair had 0.10 V of Vds against a 0.13 V saturation voltage, for a 27 mV systematic CF error. The first-stage loads were cut from 22 to 17.5 kOhm, for 6 mV.

VT13 lagging VG13
   The rppd parasitic capacitance along the 25-unit top of the Vt string delayed VT13 by 0.45 us against the divider taps. Its filter was cut to 7.6 pF so that both taps move alike on a VIN ramp.

Balance core layout
-------------------

The core is drawn by ``layout/balance_core.py`` with gdstk around the kit's PCells (``make core``). The 39 divider units sit in slot order with a dummy at each end, both input pairs and the tail array are interdigitated with dummies, the tap capacitors sit in a row above the dividers, and every port is labelled on Metal3 in the top cell. In its own sign-off (``signoff run signoff/balance_core.toml``) the core has zero DRC errors, matches in LVS, and carries 8.25 pF of extracted wiring on 0.53 mm2.

Pin shape past its track
   The first DRC run failed only ``Pin.f_M3``, in five places. Each Metal3 pin square was drawn 0.35 um right of its label point, and on a net with one pin the track ends 0.25 um past its only via, so the pin stuck out of its wire. The pin square now stays within 0.25 um of the via.

Ideal capacitors in the schematic
   LVS refused to compare while the schematic still held the five estimated wire loads (ideal capacitors on the taps and on VTH1 and VTH2). They were removed, since every bench now simulates the extracted core.

CMFB margin without the wire estimate
   With the 20 fF wire estimates on VTH1 and VTH2 gone, the CMFB phase margin at fast fell from 56.1 to 49.3 degrees on the schematic and to 46.1 degrees on the extracted core, against 50. The estimate had been the loop's compensation. The CMFB pair's source resistors went from 20 to 30 kOhm, which gives 56.3 (fast), 59.5 (tt) and 78.8 degrees (slow) on the extracted core.

Routing spines at the edge
   In the first floorplan every net that reached more than one routing channel ran to a Metal4 spine at the left edge. VTH1 and VTH2 then carried 134 fF each and y1 and y2 up to 176 fF, five to seven times the estimates, behind the 426 kOhm second-stage loads. Each spine now sits near the middle of its net's pins, and the second stage, output stage and CMFB pair sit beside the y1 and y2 ends of the 820 um loads, for about 15 fF on VTH1 and VTH2 and 22 to 24 fF on y1 and y2.

Modes around steady switching
-----------------------------

The figures here come from signoff sim runs of the committed mode benches (enable_stop, clock_loss, power_up, release, load_release) on the schematic, and from decks outside the benches where said. The design review's section on the safe modes holds what the reviewer found.

All four switches reset at once
   The first disable reset every shifter together for 100 ns while RUN blocked every set. In the enable_stop run at tt it turned Q3 on and left Q2 on, shorting CF for 240 ns. Q4 had gone off with the inductor current still flowing, CFN fell 0.9 V below PGND, and a reset leg of the flying domain, which pulls toward PGND, then lifted its latch instead of resetting it (the mechanism of review row 26). RUN low now first gates the commands, so the normal commutations put Q3 and Q4 on, and the flying-domain shifters are reset before Q4.

Turn-off on fixed delays
   The next version ran the windows on fixed delays from RUN (Q1 to Q3 from 30 ns, Q4 from 60 ns). In the clock_loss run at tt the watchdog's RUN fall came while D2's falling edge held D1's latch, so D1's forced fall reached the stage 26 ns late. Window 1 then began inside D1's dead time, and Q4 was reset while the refresh window after that D1 edge still held Q2's reset leg. CFN fell to -1.1 V and Q2 came back on, alone with Q1, Q3 and Q4 off, until the clock returned. The sequence now starts only when both commands and their dead-time chains are low and the refresh window is over, so its first step waits for any commutation in flight. The first delay of 960 um of rppd had also come out at 45 ns and not 30 ns (103.5 ns to all four off at tt), so the delays are now 640 and 320 um.

Commutation cut off by RUN
   RUN also gated the set of Q1 and Q2 (review row 33.2). An EN fall 0.5 to 4 ns after a D1 rising edge let that edge reset Q4 and then blocked the set of Q1, so both stayed off, CFN fell below PGND inside the refresh window, and Q2 came on with RUN low (13 ns at tt, 23 ns at slow, in the reviewer's power-stage decks). RUN now gates only the commands, so a commutation that has started finishes.

EN glitch inside the sequence
   An EN low pulse of 40 to 60 ns let RUN return while Q4's reset was still held, so the next D1 pulse lost its Q4 set, and at slow Q2 and Q3 were on together for 10.5 ns (review row 33.1). Once the sequence has started, the stage now holds its own RUN low until the last window ends, about 150 ns.

Switch stress at power-up
   With EN low and everything empty, VIN rising to 3.6 V in 10 us puts 3.15 V (tt), 3.10 V (slow) and 3.28 V (fast) across Q1. An empty CF carries both plates together, and Q3's body diode holds CFN within a diode drop of SW, which the empty output holds at 0 V, so Q1 blocks VIN less a diode drop. Half of the CFN snubber was moved to VIN to lift the plates, and the peak did not move (3.18 V in a run of the VIN-first order at tt), which is how the clamp was found. The change was taken out. Lifting the plates needs charge into CF through that path at the rate VIN rises, which no bias of the stage can give, so the row stays open (``signoff/pending``) until the CF precharge of the start-up path can show what it can do.

Soft start by ramping the summing node
   A first soft start held a third input device beside the SUMG device at VREF during the hold and let it fall on a capacitor riding on SUM, so the loop raised SUM from the output's level to VREF. In an averaged converter deck around the transistor amplifier (outside the benches) the output overshot by 37 to 105 mV and dipped 0.11 to 0.2 V after release. A moving SUM draws the Type III network's C1 current through the top resistor, which puts the output about 120 mV ahead of its ramp, and holding VC at AGND had emptied the integrator, so VC took 2 to 3 us to come back. The amplifier now injects a current into SUM that keeps SUM at VREF, held during the hold by the first stage's own loop, and C1 is cut off from VC so that it keeps its state. In the same averaged deck the output rose from 0.8 V without overshoot (10 mV at slow) and settled within 1 % in 17.8 us.

Injection too weak for an empty output
   With 30 kOhm and a 2 um device the injected current stopped at 5.4 to 6.6 uA, because the gate cannot go below the input pair's tail, where 8 uA holds SUM at VREF with the output at 0 V (review row 33.4). The resistor is now 15 kOhm and the device 4 um wide.

Watchdog at the operating point
   With no clock edge in an operating point, the missing-clock timers sat at VCTL and LOST held RUN low for the first 259 ns of every converter run. benches/settled.inc now holds both timers at 0 V. The timer's source was first a copy of the Schmitt reference device. When a returning edge emptied the timer from VCTL it pulled IBIAS down by 6 mV and shortened the first pulse by up to 3 ns, so the source now has a quarter of that gate area (block decks of the ramp, outside the benches).

Clock resume on the step grid
   The first clock_loss run stopped with "timestep too small" at 2.1 us, where the clock resumed while the stage sat idle. That time is 8750 maximum steps of 0.24 ns, the grid problem that the converter testbenches met at the clock corners (below). The resume is now at 2.11 us, and top.inc says to keep such times off the grid.

Flying shifters with CFN below PGND
   With Q4 reset about 45 ns after RUN fell, the inductor current went on through the body diodes of Q4 and Q3, and CFN sat 1.1 V below PGND until it died. In the clock_loss run at fast both flying latches then went to mid-rail, and Q2 and Q3 were on together for 600 ns, shorting CF. A copy of that run with the shifter nodes saved (outside the benches) showed why: the leg sources follow the latch nodes below PGND through the cascodes, so every off leg, whose gate sits at 0 V, conducts into its latch node, on both sides at once. Q4 is now reset only once a detector on SW (an hv NMOS with its gate on PGND) sees SW back above about -0.5 V, so CFN stays at PGND while the current dies. The cost is the 100 ns turn-off of Q4: in the enable_stop runs at 200 mA, Q1 to Q3 are off within about 25 ns and Q4 after 286 ns (tt) and 292 ns (fast). Shifter legs that block reverse current would allow both, and are not built.

Stress and recovery after a lost clock
   In the clock_loss run at tt both phases stayed on from the D1 rise until the watchdog tripped, about 200 ns after the first missing edge, and the commutation that RUN low then forced on D2 put 3.097 V on Q2 at the higher inductor current. After each restart the output kept falling with the load for microseconds: in a copy of that run with the amplifier's nodes saved (outside the benches), VC came back to only 0.24 V where 0.29 V holds 200 mA, and 2.5 us after the second restart the output was 78 mV low. A 600 ns watchdog with a soft start twice as fast was tried next, and its run stopped with "timestep too small" at 4.92 us, so both changes were taken back. Both rows are open in ``signoff/pending``.

Slow restart after a lost clock
   The soft start was then made twice as fast alone (xrise 2 um wide, about 340 nA into the 10 pF gate capacitor), with the 720 ns watchdog kept. In the clock_loss run at tt (signoff sim, commit 6c8d492) the output was still 72.8 mV low 2.5 us after the second restart, against 76.2 mV before. A copy of that run with the amplifier's nodes saved (outside the benches) shows why the rate does not matter here. At each restart the output is only 13 to 55 mV low, so the injected current that holds SUM at VREF is 0.1 to 0.4 uA, with its device in weak inversion, and it dies away by e only every 1.2 us or so as the gate rises; until it has gone it hides most of the output's error from the loop. VC comes back within 0.3 us to 0.25 to 0.29 V, the duty for a light load, and the inductor current, which starts from zero, builds with the time constant of the inductor over the series loss (2.2 uH over 1.74 Ohm, 1.3 us) while the output goes on falling at 20 mV/us. The bench's two stops come 1.3 us apart, so the first restart has not recovered when the second stop begins, and the second leaves the output about 55 mV low when RUN returns at 4.8 us. Meeting the regulation row 2.1 us later would take about 0.3 A over the load at once, which a loop that crosses at 56 to 102 kHz does not give. The faster soft start was then taken back for the overshoot that it gave on release (below). A soft start that skips the injection when the output is already near 1.2 V is the change that is left to try; the row stays open in ``signoff/pending``.

Faster soft start
   With the soft start at its first rate (about 170 nA into 10 pF) the output rose from 0.8 V at 25 to 35 mV/us, and a release run of 18 us at tt reached 1.191 V 16.5 us after EN rose, close to the 20 us of the settling row. The charge rate was doubled (xrise 2 um wide). In release runs of 18 us (signoff sim at tt, slow and fast, commit 6c8d492) the output overshot: 1.234 V at tt, still there when the run ended, and 1.255 V at slow, still rising at the end. The release post then judged the settling against the mean of the last microsecond, which an overshoot that is still coming back sets itself, so it gave 14.4 to 16.9 us and passed. It now judges against 1.2 V and asks for the last microsecond inside the band. An averaged converter around the transistor amplifier (outside the benches, about 6 s a run) showed the mechanism: SUM stays at VREF through the whole ramp, so the output follows its target, but the charge current, 0.5 A over the load at twice the rate, takes about 70 mV more VC, which the integrator C1 holds. At the end of the ramp C1 can only give that back through the 150 kOhm top resistor, which needs the output above 1.2 V for several times the 6.3 us of R1 C1. In that deck the settling to 1 % of 1.2 V took 14.9 to 18.4 us at the first rate and 17.6 to 21.8 us at twice it, with 7 to 11 and 18 to 28 mV of overshoot, so the first rate is back. A target that ends on a tail of about 4 us, as long as the integrator's own time, would let C1 unwind before the output gets to 1.2 V; it is not built.

Watchdog at 600 ns
   The missing-clock timer's capacitor was cut from 22.4 to 20.4 um a side, so that it trips about 600 ns after an edge at tt and not 720 ns, with the soft start as built. In clock_loss runs (signoff sim on a clone of commit c3a8aa4 with that change) the largest abs(Vds) fell to 2.919 V at tt and 2.821 V at fast, and all four switches were off 461 ns (tt) and 428 ns (fast) after the first missing edge, inside one period; the output was still 82.1 mV (tt) and 80.6 mV (fast) low 2.5 us after the second restart. Block decks of the ramp with its watchdog (outside the benches, a 2 MHz clock stopped after a rising edge, 24 runs over tt, ss and ff devices, VCTL 1.08 and 1.32 V, -20 and 85 C, and both capacitor corners) then gave the spread of the trip: 469 to 741 ns from the last edge for the 600 ns timer and 561 to 889 ns for the present one. The timer's time is its capacitance times the trip inverter's threshold over a copy of IBIAS, and the MIM corner moves it by about 21 % and VCTL by about 18 %. With VCTL at 1.08 V and the bcs capacitors the shorter timer trips 469 to 518 ns after an edge, inside the 500 ns period, so at the crossings that pair those (fast_hot_low and slow_fast_passives) it would stop a running converter every period. The change was not taken. A watchdog that tracks the ramp itself, tripping when the ramp falls below its own bottom by a fraction of its span, would remove both spreads and is not built.

Release at slow held by the duty limit
   The release run was made 1 us longer, so that it ends 21 us after EN rises and can judge a settling at the 20 us limit. At slow (signoff sim, commit c3a8aa4) the output, averaged over its ripple, came within 1 % of 1.2 V 19.05 us after EN rose, left that band upward 20.42 us after it, and was at 1.2196 V and still rising at 15 mV/us when the run ended. A copy of the first 13 us of that run with the loop's nodes saved (outside the benches) shows why. From 9 us on both duties sat at the blanking limit of 0.89, with VTH1 at 0.465 to 0.475 V above the ramp's top, and the inductor current at 0.47 to 0.50 A raised the output at 27 mV/us; SUM stayed at VREF, so the soft start's target rose just as fast and no error reached the loop. At VIN 3.0 V, -20 C and ss devices the stage then loses about 3.6 Ohm ((0.89 x 3.0 V - 0.93 V) / 0.47 A), twice the 1.74 Ohm of the averaged deck at tt, which did not saturate at slow and settled in 17.5 us. With the duty at its limit VC went on rising (0.35 to 0.37 V), and the integrator gives that back only through the top resistor with the output above 1.2 V. A soft start whose rate stays under what the stage can give at slow, or that stops the target while the duty is at its limit, is the change left to try; the rows stay open in ``signoff/pending``.

Soft start held at the duty limit
   The second of those changes was tried. Each PWM comparator got a flag, a latch that is open while its blanking is high and holds from the blanking's fall, so that it stays high for a whole period when the blanking cut the pulse, and the error amplifier took about 0.3 uA per flagged phase from the soft start's gate, more than the 170 nA that charges it, so that the target stops while a duty is at its limit. In the first runs a flag latch that settled high in the operating point emptied the soft start's gate before the first period and stopped the converter at fast in the start run of clock_loss, so the operating point then set both latches low. Release runs (signoff sim on a clone of commit bcf6464 with the change, schematic) gave 18.30 us to within 1 % at tt, peaking at 1.209 V, and 17.56 us at fast, peaking at 1.203 V, 0.5 to 0.8 us later than without it. At slow the overshoot was gone (peak 1.194 V), but the post gave no value: the output, averaged over 500 ns, entered the band only 20.58 us after EN rose and was at 1.190 V, still rising at 15 mV/us, when the run ended 21 us after EN. clock_loss at slow and fast gave the same figures as before (-87.5 and -73.9 mV, 2.854 and 3.141 V). The run shows why the limit is still missed. For the first 3 us after EN the output fell from 0.784 to 0.776 V while VC came back from AGND, and from 7 us on it rose at the 25 to 27 mV/us that the stage gives at the duty limit at slow, so the 0.41 V from 0.78 V to the band takes 15 us after those 3 us, and the approach into the band adds the rest. Holding the target trades the overshoot for time, which the slow corner does not have. The change was not taken. The restart's 3 us are the lever left: a VC preset to the duty that matches the output when RUN returns, which the release from a stale integrator (``signoff/pending``) needs too, and which is not built.

Start-up from empty at the duty limit
   ``make startup`` (Start-up from empty, Runs: signoff sim on the circuits of commit bcf6464, schematic) starts the converter with CF, COUT, both reservoirs and the inductor empty and EN rising 12 us after VIN begins to rise. At fast the output came within 1 % of 1.2 V 25.0 us after EN rose but peaked at 1.275 V, over the 1.26 V limit. At tt and slow it peaked at 1.552 V (32.0 us after EN) and 1.599 V (39.8 us), and had not settled when the runs ended 49 us after EN, so their posts gave no value (the peaks are read from the waveforms that the runs wrote; at slow CF was still 0.40 V above VIN/2 at the end). With CF empty at EN (1.50 to 1.80 V below VIN/2) the switches saw 4.38 to 5.12 V once switching began, which is the CF precharge's to remove. A copy of the first 30 us of the tt deck with the loop's nodes saved (ngspice on the deck that signoff wrote, outside the benches) shows why the output ran through 1.2 V. C1 comes up empty at power-up, so the integrator's held state is VC at SUM's level: 0.25 us after EN VC was at 0.79 V, above the ramp's top, VTH1 and VTH2 went to the 1.2 V rail, and both duties sat at the blanking limit from the first period. From there the output rose at 53 mV/us with 0.44 to 0.67 A in the inductor, what the stage gives at its limit, while the soft start's target ran ahead: SUM fell from VREF to 0.74 V and VC sat at 1.15 V for as long as that run lasted (18 us after EN, the output then at 0.84 V), so the integrator was winding up the whole way that it saw; the run did not reach 1.2 V. This is the stale integrator of the design review's row 33.3 at its worst, together with the duty limit of the release at slow. A VC and C1 preset to the duty that matches the output, and a target that waits while a duty is at its limit (the change of the note above, which is not taken), are the levers; neither is in the circuits that ran. The second was then run: ``signoff sim`` of ``benches/startup.toml`` at tt and slow on a clone of commit bcf6464 with the target held at the duty limit (schematic) met the output row, peaking at 1.230 V (tt) and 1.211 V (slow), and settled within 1 % 44.8 us (tt) and 46.1 us (slow) after EN, with CF 2.7 and 0.5 mV from VIN/2 at the end; the switch and CF rows failed as before (4.44 and 4.42 V, CF empty at EN). So the held target removes the start-up overshoot, at the cost of 0.5 to 0.8 us on every release and the release at slow's settling row (20.58 us against 20). It is not in the circuits yet: taking it changes the comparators' and the amplifier's pins and needs the whole sign-off, which was not run with it.

Converter testbenches
---------------------

Start from initial conditions
   A transient started with ``uic`` stopped at t = 0 with "timestep too small". The kit's PSP models have inner nodes that ``.ic`` cannot reach, and with ``uic`` they start at 0 V while the 20 mm switches sit at full voltage. Without ``uic``, holding both ends of the inductor gave a wrong inductor current. The benches now start from an operating point that holds COUT, CF, the reservoirs, the latch states and the tap filters, with Q3 and Q4 held off so that a bench current source alone sets the inductor current. That source is released 10 ps into the run.

Simulation time
   The first whole-converter run cost 76 CPU seconds per simulated microsecond at reltol = 1e-4. At reltol = 1e-3 it costs about 26, with mean output and CF voltages within 0.1 mV of the tighter run.

Cost of the sign-off
   The whole sign-off of the first circuit took 706 CPU-minutes. Every deck now prints ``rusage time`` before each ``reset`` and at its end, and ``scripts/ngspice_cost.py`` sums those lines over the run logs, which ``.ci/run`` prints. A 1.5 us run at tt and 200 mA, read with ``rusage`` and perf, shows where the time goes. Evaluating the PSP model takes 54 % of the CPU and the matrix load 83 %. Each period holds about 2000 points at the maximum step and about 1200 more in six edge events: each ramp reset takes about 65 steps and each power-stage commutation 250 to 350 steps over 9 to 14 ns. A further 17 % of the attempted points are rejected, and a point takes 3.2 Newton iterations on average.

   The changes that cut the cost, with no tolerance eased: KLU instead of Sparse 1.3 for the transients (78.9 against 99.7 s on that run, with the same 35.9k iterations); unit devices in parallel merged into one device of the same width in the comparators and the error amplifier, and the ramp's stacked mirror units into one long device (30 fewer PSP instances); VC started from the ramp range that a 0.52 us first run measures, with a loss of 1.43 Ohm and a delay of 2.2 % of duty fitted to the tt runs, so that the 100 and 200 mA runs settle within 10 us instead of 20 to 30; at 30 mA, CF settled first for 12 us with CF at an eighth of its value; 5 us windows; the load step at 4 us in a 28 us run; the code step judged in the DC balance bench; and the lock's duplicate runs gone.

   The 30 mA presettle deserves a word. With the real CF the balance loop's time constant at 30 mA is 10 to 19 us, and five of them cost 50 to 95 us of a transient. With CF at an eighth of its value the same loop settles eight times faster. The measured run then starts CF where it settled and runs 15 us with the real CF, and it prints the drift across its window. In a trial run at tt (before the 45 fF below) the presettle gave +46.4 mV of CF error and the measured run +48.0 mV, drifting by +1.1 mV across its window. In the whole sign-off run the drift across the window was -3.1 (tt), +3.8 (slow) and -2.5 mV (fast) at 30 mA.

   After these changes the whole sign-off run took 226.4 CPU-minutes of ngspice and 38 minutes of wall time on 8 cores. That is still above the 200 CPU-minute goal. The load steps (28.5 us each), the 30 mA runs (27.5 us) and the balance steps (25.5 us) cost 17 to 20 CPU-minutes each, with eight runs sharing the machine. The levers left are the edge events of the power stage, which hold a third of the points, and a shorter load-step run once the slow corner settles well inside 20 us.

   A start from the ideal duty alone cost run time. At 200 mA and tt VC started 30 mV low, the output fell 34 mV, and it was still 12 mV low after 15 us, because the Type III network's zeros near 40 kHz leave a tail of about 7.5 us. The efficiency over a 5 us window also counts the energy left in COUT and CF between its ends, since 1 mV of output drift over the window alone is 2 % of the output power at 100 mA.

   The whole run of commit 71a1e4e took 213.0 CPU-minutes and 33 minutes. Against a35832e (270.0), the converter runs went from 15.6 to 8 us (a two-period first run, 2 us of settling and the 5 us window), the load steps from 25.6 to 21 us, and the balance steps from 12.6 to 16 us, because their final value at fast needed the longer run. One converter run was added for the slow and hot crossing.

Timestep too small at switching edges
   The converter, load-step and balance-step transients stopped with "timestep too small" a few microseconds into most runs. In the runs that saved every node, the last accepted points all sat at the start of a PWM comparator edge: the comparator's second stage was halfway through its swing and its first inverter had just begun to move, while the step was still at the 1 ns maximum. The next 1 ns attempt did not converge, and neither did the 13 attempts that followed, each an eighth of the one before, down to 1.25e-21 s; ``rusage`` counted 1414 iterations at that last time point, which is the full 100 iterations of every attempt. At the same moment the kit's resistor model printed "voltage is greater than specified by vmax" for rppd instances all over the chip (balance core, ramps, error amplifier), so that first failed iterate had put node voltages far outside their range. In the ngspice source read for this (the transient loop and the OSDI load routine), a retry after a failed attempt starts from the last iterate, and the OSDI models, which the kit uses for PSP and rppd, are evaluated at it rather than at a prediction from the accepted history as the built-in models are. So no retry could recover. The node that ngspice names at the end (the CIN node or the PGND package node) is only where the last test failed.

   The fix is a 0.25 ns maximum step in the three transient decks, so that a comparator edge is always spread over several steps. At the failing case (fast corner, 200 mA) the run then completed its 30 us with the same figures as the one run with a 1 ns step that had also completed (VOUT error +1.17 against +1.20 mV, ripple 1.45 against 1.42 mV pp), at 18 % more CPU time. These were trial copies of the sign-off deck, run outside the benches.

   Ruled out on the way: the failure did not depend on the linear solver (KLU and Sparse 1.3 stopped at the same time point to five digits), and valgrind found no read of uninitialised memory in the first 20 ns. A shunt capacitance on every node, looser tolerances and the new control-rail decoupling, each with the 1 ns maximum step, moved the failure without removing it. Earlier trials (plain resistors for the dampers, no package inductance, 200 fF on D1 and D2, trapezoidal integration) had done the same.

Timestep too small, the remaining stops
   With the 0.25 ns maximum step, 2 of the 20 transient runs of the whole sign-off still stopped: the 30 mA converter run at tt at 43.5 us of 70 us, and the slow load-step run at 14.3 us. Three causes were found, each from a rerun of a stopped deck with every node saved over its last tens of nanoseconds.

   The first is a slow edge in front of high-gain logic. In the tt 30 mA deck the ramp's Schmitt output, a current-mirror node, rose at about 0.3 V/ns and drove the reset input of the ramp's latch through one inverter. The step grew to 90 ps while that input crept towards the latch's trip point, and the next step had to take the inverter, the latch, the discharge switch and, at the same moment, the Q4 gate edge of the power stage. That attempt did not converge, and the rppd models printed "voltage is greater than specified by vmax" in the dead-time delays of the power stage, so the failed iterate lay far outside the circuit's range. A three-inverter buffer alone moved the stop: in the tt balance-step deck the same chain, now four stages long, flipped inside one 0.24 ns step at 3.51 us with nothing else moving. The fix holds the first inverter's edge near 1.5 V/ns with 45 fF of cap_cmim, so the step control sees it coming and shortens the steps before the rest of the chain moves. The power stage's dead-time delays have the same shape (a 3 ns RC edge into a minimum inverter) and got the same 45 fF. The dead time grows by about 0.3 ns in both paths alike.

   The second is the bench clock. Its corners lie 2, 248 and 500 ns apart, all whole multiples of the old 0.25 ns maximum step. In the tt balance-step deck a quiet run of maximum steps ended 4.3e-16 s short of a clock corner at 19.005 us. ngspice took that sliver as a step, and after a corner it limits the next step to a tenth of the previous one, so the steps fell to 6e-17 s and below. Over such steps the microfarad board capacitors leave the matrix without a usable solution, and every retry failed ("trouble with node pgnd_pkg"). The maximum step is now 0.24 ns, off that grid, and no larger than before.

   The third is what turns one failed attempt into a stop. A retry starts from the last iterate of the failed attempt, and the kit's OSDI models are evaluated there, so once an attempt has run far out of range no shorter step recovers. This is how ngspice works with these models, and the two fixes above act on the attempts that fail, not on the retries. Setting itl4 = 10 instead of 100 gave the same stop at the same time to six digits; in the ngspice source read for this, the Newton loop raises any limit under 100 to 100, so the limit was not a cause.

CF error at 30 mA: the balance loop changed sign
   At 30 mA the converter settled with CF 57.6 mV (tt) to 105.4 mV (fast) below VIN/2, while the DDA's own null is within 2 mV. A rerun of the tt and fast cases with the amplifier and ramp nodes saved showed why. D1 was on for 280 ns and D2 for 91 ns (182 ns each would be symmetric), and VTH1 - VTH2 was 111 mV, so the balance loop was asking for a large on-time difference and not getting the charge it expected.

   The cause is the trailing-edge modulator. The balance loop lengthens D1 by a and shortens D2 by a, and the output loop holds the sum. The charge into CF per period then changes by I(end of D1) + I(end of D2) - (VIN/2L) t_on, because the extra inductor current that D1's longer pulse builds up is carried into D2's pulse and leaves CF there. With L = 2.2 uH, VIN = 3.3 V and t_on near 182 ns the last term is about 136 mA, so below roughly 50 mA of load the loop's plant gain changes sign. The symmetric point is then unstable and the converter settles where the overlap of the two pulses (D1 ran 30 ns past the start of D2) balances the charge. The 45 fF of the transient fixes had moved that point, which is why the error looked like an edge-timing effect.

   With leading-edge pulses (each pulse starts where the ramp crosses VTH and ends at the clock edge) the same change gives 2 I(start of pulse) + (VIN/2L) t_on, which is positive at any load in continuous conduction. The ramps now fall: each is reset to its top at its clock edge through a narrow PMOS switch until the Schmitt trigger, now against a reference near 0.33 V, ends the reset, and a 1.25 uA NMOS mirror discharges it. VC = ramp bottom + D times the ramp range still holds, so the comparators, the amplifiers and both loop signs are unchanged. A trial with the old ramps inverted by an ideal source (a test copy, not the product) gave +0.6 mV of CF error at tt and -1.3 mV at fast, with under 0.2 mV of drift. The balance loop is also faster at every load, which shortened the benches (see the cost section).

Timestep too small with the falling ramps
   The falling ramps made two new stops at the reset edge. The ramp now sweeps up through VTH at 40 mV/ns, so the comparator's gain stage slews at 1.3 V/ns into its output buffer, and Q1 turns off within a few ns of the ramp's own Schmitt trip. In a rerun with every node saved, the buffer, the power-stage logic and the ramp's reset chain were all mid-edge when the step failed. The first inverter of each comparator's buffer and the second inverter of each ramp's reset buffer now carry 45 fF as well, the same fix as for the slow edges above.

Timestep too small at the dead-time output
   The whole ``.ci/run`` of the commit that brought the duty limit and the shifter refresh stopped once, in the slow 200 mA converter run at 3.4986 us. A rerun of that deck with every node saved stopped at the same time. In its last accepted points D2 had risen 6 ns before, Q3 was off with SW on its body diode, and the second inverter of the D2 dead-time delay (d2d) was mid-edge at about 1.2 V/ns. The next step would have taken the NAND3, the set gate and the Q2 shifter's latch behind it at once. The delay's second inverter now carries 45 fF as well, as the first one already did, and the rerun with that change completed its 15 us (ripple 8.8 mV pp). Both dead-time paths carry the same load, so the D1 and D2 delays stay matched.

Junction areas
   The cells give no as, ad, ps or pd. The kit's sg13_lv and sg13_hv subcircuits compute all four from w, ng, z1 and z2 when they are left at zero (read in the kit's model files, not checked in an operating-point print), and every device gives w and ng as drawn.

Ripple at the slow corner
   At the slow corner, 200 mA and VIN 3.0 V, the converter ran but the output rippled 35.1 mV pp and sat 18.5 mV low, with 72.3 % efficiency. Over the last 20 periods Q1 was on for 242 to 313 ns and Q2 for 34 to 374 ns of each 500 ns period (read from their gate voltages), where the tt run holds 219 and 220 ns, so each phase needs a duty near 0.5 and the phases no longer alternate evenly. The cause is the series drop, not a weak switch alone. An operating point of the switches at 50 mV and a gate drive of VIN/2 gives 0.50 Ohm for both at tt, and 0.54 Ohm for Q3 and Q4 and 0.61 Ohm for Q1 and Q2 at ss and -20 C. Two switches, the inductor and the pads in series put about 0.24 V on top of the 1.2 V output at 200 mA, so SW must average about 1.44 V. SW is at VIN/2 for twice the duty D of each switch, so D = 1.44/3.0 = 0.48, next to the 0.5 where the two phases meet and the three-level operation changes its region (row 5 of the design review table names this case). Not fixed yet: lower switch resistance moves D away from 0.5, and the modulator must in any case handle D at and above 0.5. The whole sign-off run of this stage gave 22.7 mV pp there, with the output 12.6 mV low and CF drifting 15 mV across the 5 us window.

Start of the transient
   The bench released the current source that holds the inductor current in the operating point within 10 ps. In the same trial copy, that 20 A/ns step across the 0.25 nH package put on-chip PGND 4 V below ground and VIN 5.7 V above it for a few picoseconds. The source now ramps out over 2 ns while the drivers turn Q3 and Q4 on.

Converter runs that had not settled
   The whole run of commit a35832e gave +15.5 mV of output error at slow and 200 mA, and +11.2 mV at 30 mA. Copies of that run's decks, run for 25 us with VC, VTH1, VTH2, CF and the Type III node saved (outside the benches), showed the output still coming down from a 21 mV rise through the 10 to 15 us window, to +2.1 mV at 24.5 us; at fast and 200 mA and at tt and 30 mA it dipped 13 and 8 mV instead. A 1.1 us copy with the modulator nodes saved showed why: the first period after t = 0 lost most of a pulse, and the Type III integrator then took some 20 us to undo the inductor current that it cost.

   - RAMP1 started at its top, and the first clock edge charged it about 60 mV further, so the first D1 pulse came 100 ns late (fast, 200 mA).
   - At slow and 200 mA the duty is just above 0.5, so a D2 pulse is already running at the clock edge. The start held Q2 off and Q3 on, and D2, high from t = 0, gave its shifters no edge: Q2 stayed off for the whole first D2 pulse and the inductor current fell from 214 to 40 mA.
   - The inductor current started at its mean, 20 mA below the top of its ripple where t = 0 sits.
   - VC started from the series-loss fit of the tt runs. VTH1 and VTH2 settle about +30 mV (slow), -3 mV (tt) and -17 mV (fast) from VC in their common mode, which that fit does not see; at slow VC started 28 mV high.

   The fix is in scripts/settled.py and benches/start.inc. RAMP1 starts at the bottom of its fall, and both ramps start where a two-period first run finds them at the same phase. The Q2 and Q3 latches start in the state that D2 will have at t = 0, judged from VTH2 against RAMP2 in that first run. The inductor current starts at the top of its ripple. VC takes one step from the VC and switch-node mean of the first run's second period, counting the switches' share of the series loss on the inductor current's error there. In 12 us copies of the converter deck with the new start (outside the benches), VC's start was 0.3 mV (fast, 200 mA), 0.6 mV (tt, 30 mA) and 4.1 mV (slow, 200 mA) from its settled value. Over 5 us windows that began 1 to 6 us into those runs, the mean output moved by at most 0.9 mV and the mean CF by at most 2.0 mV. The converter deck now settles for 2 us before its window, where it took 10 us. The first run costs 1 us of each transient.

Q2 above 3.0 V where the phases' edges meet
   Once the converter runs settled, the slow corner at 200 mA sat at a duty of 0.5, and a signoff sim run of the converter deck there gave 3.21 V of Vds on Q2 at 3.77 us, against the 3.0 V rating. A 0.4 us copy of that deck with the power-stage nodes saved (outside the benches) showed a D1 rising edge within 0.3 ns of a D2 falling edge. Q2 turned off and Q3 waited out its dead time, but Q4 turned off at the same moment, CFN fell 0.9 V below PGND, and the Q3 shifter, whose set leg pulls toward PGND, could not flip until Q1 had lifted the flying domain, about 14 ns after the edges. The inductor current ran through Q3's body diode meanwhile, and SW stayed 1.2 V below CFN while CFP rose, which put 3.21 V across Q2. The rest of that window stayed under 2.62 V. The runs of commit a35832e never reached this duty at slow, because their VC had not settled.

   The fix orders the two commutations in the power stage, so that a rising edge of one phase and a falling edge of the other never put both pairs in their dead time at once. With leading-edge pulses the edges that meet at D = 0.5 are one phase's modulated rising edge and the other phase's falling edge at its clock edge. Each raw D now passes a level latch. A falling edge opens a window on the other phase's latch at once, but reaches the switches only one long delay later (7.1 ns at tt, 1.8 dead times). The window closes two dead-time delays after that, when the incoming switch has been commanded on and has had one delay to turn on. A rising edge that arrives inside the window waits for its end, and one that got through just before has finished its own commutation before the falling edge's begins. A window opens only on a falling edge and closes on its own delay, so the two latches cannot wait on each other. The cost is 5.2 (fast) to 10.9 ns (slow) more on every pulse, the same in both phases, which the voltage loop takes up in VC, and as much less of the minimum off time. Two rising edges together (D1 - D2 = 0.5, which only a balance transient reaches) open no window and are not ordered yet (design review, row 37.2).

   A short pulse had a fault of its own, found in the review of this change. A D1 pulse of a few ns reset Q4 but never reached d1dd, which sets Q1 and Q4, so both stayed off until the next edge. The extended D now changes only once its dead-time chain has caught up with it (a majority gate of the request, the output and d1ddn), so every commutation that starts finishes. A pulse shorter than the refresh window still gives its own falling edge no refresh, and in power-stage decks the Q2 and Q3 latches then flipped at tt and fast (design review, row 37.4). A first try gated the majority on the refresh window's delay instead of d1dd, for a minimum on-time of one window, but the RC delay of a short pulse never charges fully and ends early, so the latches still flipped. A rising edge held by the window starts its pulse late, so each phase's pulse has a dead band near D = 0.5, and the voltage loop crosses it by alternating. In the slow 200 mA run below, Q1 turned on 4 to 8 ns before Q2 turned off in eight of the ten periods of the window, and in the other two it was held until 23 ns after, so Q1's on-time alternated between 258 and 227 ns (read from the switches' Vds). The ripple there went from 1.74 to 3.42 mV pp.

   In signoff sim runs of the converter deck with the change, the largest abs(Vds) at 200 mA was 2.63 V at slow (2.65 V with VIN at 3.3 V), 2.72 V at the slow and hot crossing, and 2.65 V with tt devices at 85 C, 1.08 V and VIN 3.0 V, where the duty also sits near 0.5.

Operating point with the order latches
   The first whole run with the commutation order failed at tt and 100 mA: the output read +262 mV with 331 mV pp of ripple. A copy of its first run with the modulator and power-stage nodes saved started with both ramps at 0 V, VC at 1.17 V and D1 and D2 high. Its operating point had failed dynamic gmin, true gmin and source stepping, and ngspice had fallen back to a transient operating point, which keeps none of the held nodes. Four more decks of that run did the same (30 mA at tt and slow, the slow balance step, and EN low at slow), and the run was stopped there. The cross-coupled input latches and the majority gates are the only new loops, and with the old power stage the same decks converged by dynamic gmin stepping alone. Holding both windows closed was not enough (four slow decks still fell back), and neither was a nodeset on the latch outputs. benches/settled.inc now also holds the latch outputs (D1 high until the first clock edge, D2 as d2_on says) and both windows, and the initial operating points of all nineteen transient decks then converged by dynamic gmin stepping.

Bench figures hidden by node names
   The first sign-off run printed the converter figures as long tables instead of single values, because the control script's parameter ``vin`` was hidden by the saved node vector of the same name. The control script now names its parameters ``vin_param`` and ``iload_param``.

False crossover in the CMFB loop bench
   A plain series voltage injection at the CMFB output read a second unity crossing at 71 MHz, because the output is a high-impedance node and the gates that it drives load it at those frequencies. The loop benches now combine voltage and current injection, which a two-pole test circuit with a known answer confirms within 0.1 degree.
