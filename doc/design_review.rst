Design review
=============

The plan was reviewed against the specification and the locked rows before the circuits were drawn, and again from the plan alone after the first review. Each row below is a fault that was shown with a concrete case. The last column names the bench or check that covers it now, or says plainly that nothing covers it yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At balance both DDA input pairs sit at VIN/26 (115 to 138 mV) of standing differential input. An undegenerated pair at gm/ID 15 to 25 keeps 15 to 62 % of its gain there, so a DDA gain of 30 falls to 3 to 20 and recovery from 200 mV misses 20 us.
     - serious
     - Both pairs are degenerated with matched rppd and fed from one cascoded common-centroid tail. The pair gm difference times VIN/26 is carried in the systematic budget.
     - ``balance_offset`` runs at the real tap voltages and prints ``dda_gain`` there. ``balance_step`` prints the recovery time.
   * - 2
     - At 3.6 V and 200 mA, Q1 turning off holds VIN/2 plus a body-diode drop plus package ringing, 3.4 to 3.9 V with single pads and no damping, against the 3.0 V rating of the hv devices.
     - serious
     - Four pads on VIN and PGND, two on CFP and CFN, at least 500 pF of on-chip decoupling per loop with an RC damper, cascoded level shifters.
     - ``converter`` prints the peak abs(Vds) and abs(Vgs) of each switch, bounded to 3.0 V by goals in ``signoff/hamfly.toml``.
   * - 3
     - All four gate charges leave CF (about 0.6 mA), not 120 uA. At 30 mA that is a 2 % duty difference and a CF error of about 4 mV, always low.
     - minor
     - Budgeted as 0.6 mA. The behavioural model is to carry the same drain.
     - ``converter`` at 30 mA (``vcf_error``). The model is not built yet.
   * - 4
     - A 200 mV CF start error at DDA gain 20 to 40 saturates D1 and D2, overshoots IL and leaves Q1's reservoir without refresh.
     - minor
     - The DDA output is clamped near +-0.2 V.
     - ``balance_step`` prints ``settle_us`` and ``vout_excursion_mv``.
   * - 5
     - At 3.0 V and 200 mA the duty reaches 0.5, so one level shifter switches while the other domain slews.
     - minor
     - The level shifters are built to switch during a concurrent slew. Once the runs settled (commit 71a1e4e), the slow corner at 200 mA sat at D = 0.5, and where a D1 rising edge met a D2 falling edge the Q3 shifter could not be set while CFN was below PGND: Q2 reached 3.21 V of Vds once in the window. The power stage now orders the two commutations, so that a rising edge waits while the other phase's falling commutation is under way (design notes, Q2 above 3.0 V where the phases' edges meet, and row 37).
     - ``converter`` and ``load_step`` at the slow corner, and the goal on ``switch_vds_stress`` at every corner.
   * - 6
     - Transients started with empty bootstrap reservoirs drive Q1 to Vgs = -3.6 V at the first edge, and Q4 never turns on.
     - minor
     - Both reservoirs and the level-shifter states are part of the computed initial state.
     - ``benches/settled.inc``, used by every transient bench.
   * - 7
     - The balance time constant at 30 mA is 10 to 15 us, so a 30 us run hides part of the CF error.
     - minor
     - A presettle with CF at an eighth of its value was used first and later dropped. CF now starts at its set point, the 30 mA run prints the drift across its 5 us window, and in the run of commit 71a1e4e that drift was +0.74 (tt), -0.10 (slow) and 0.00 mV (fast).
     - ``converter`` at 30 mA prints ``vcf_drift_mv``.
   * - 8
     - Package and ESR steps make the on-chip CF ripple about 45 mV peak to peak, so about 19 mV reaches VTH1 - VTH2 at a DDA gain of 30.
     - minor
     - Tap filters are sized against the 45 mV input.
     - ``converter`` at 200 mA (``ripple``).
   * - 9
     - The error amplifier output drives the balance core's common-mode reference, not the comparators, so a loop bench loaded by the comparators tests the wrong load.
     - minor
     - The loop bench is loaded by the balance core's VC input.
     - ``error_amp_loop``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - With EN low long enough for both bootstrap reservoirs to leak away, Q4's driver has no supply and Q1's gate cannot fall, and each reservoir is refreshed only while its own switch conducts. The converter then never starts, even with CF precharged.
     - serious
     - The CF precharge circuit must also fill both reservoirs before EN releases the switches, and its start-up run must begin with CF and both reservoirs empty.
     - Not built yet. CF precharge is on the pending list with this rule.
   * - 11
     - With EN low at VIN = 3.6 V, the load discharges SW and VOUT and the CFP and CFN dividers discharge CF, so Q1 would block the whole 3.6 V.
     - serious
     - An rppd pull-up from VIN to CFP equal to the CFP divider holds CFP near VIN/2 whenever the switches are off.
     - ``enable_low`` prints abs(Vds) of each switch with EN low at 3.6 V.
   * - 12
     - Codes 001 to 111 were undefined, and reading VT as the CF set-point gives the wrong direction, because the loop sets VCF = VIN - VT.
     - minor
     - ``vt_string`` gives VT = VIN (57 - k)/114 for code k, so VCF = VIN (57 + k)/114 and each step raises VCF by VIN/114. The code table is in the datasheet section of the README.
     - ``balance_offset`` at code 4, a DC run at the real tap voltages (project row ``vcf_code_step``).

Review of the first circuit
---------------------------

The first circuit was reviewed by rerunning the whole sign-off on a clean clone and reading every cell, bench and run folder.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A converter transient cost about 48 CPU-seconds per simulated microsecond, and the whole sign-off 706 CPU-minutes, against a CI of 120 minutes that may run on two cores.
     - serious
     - Duplicate runs removed by the lock. KLU for the transients, merged unit devices, VC started from the measured ramp range, CF presettled at 30 mA, 5 us windows, the code step in a DC bench. After the duty limit and the shifter refresh, with the extracted core, the whole sign-off of commit a35832e took 270.0 CPU-minutes and 44 minutes on 8 cores. Converter runs started from a measured state with 2 us of settling, a faster Type III tail and shorter load steps brought commit 71a1e4e to 213.0 CPU-minutes and 33 minutes (202.0 and 31 minutes in a second run of the same circuits on 300b124). With the mismatch row over the ramps and comparators and the commutation order, whole runs of the same circuits took 241.0 CPU-minutes and 35 minutes (32920c4), 268.2 CPU-minutes and 40 minutes 4 seconds (ac10d88; both commits were lost before they landed) and 232.8 CPU-minutes and 34 minutes 25 seconds (3b86cbe), so the CPU time is not met and the wall time is inside its goal, with about 15 % between runs of the same sources (README, cost of the sign-off).
     - ``.ci/run`` prints the ngspice CPU minutes summed from every run log, and the wall time.
   * - 14
     - Transients stopped with "timestep too small" (tt 30 mA converter at 43.5 us, slow load step at 14.3 us).
     - serious
     - Two causes were found and removed. The ramp's reset latch is fed through a three-inverter buffer, and the maximum step is 0.24 ns so that the clock corners no longer lie on its grid.
     - Every transient row at every corner.
   * - 15
     - Slow corner, 3.0 V, 200 mA: D near 0.48, phases stop alternating, ripple 35.1 mV pp.
     - serious
     - Fixed by the leading-edge modulator, the duty limit and the refresh of the flying-domain shifters while CF slews (design notes). The whole run of commit a35832e gave 8.79 mV pp at slow, with the output still settling by about 8 mV across the window. With the measured start, commit 71a1e4e gave 1.74 mV pp there. The ordering of the commutations (row 37) makes phase 1 alternate across a small dead band just under D = 0.5 at slow, which gives 3.53 mV pp there.
     - ``ripple`` at every corner. The converter bench prints each phase's pulses per clock period and the spread of its on-time over the window, and the project row ``load_step_pulses`` holds every period of both phases to one pulse through the load step at every corner.
   * - 16
     - Systematic CF error at 30 mA of -38 to -44 mV at slow and fast, against a 25 mV budget.
     - serious
     - Found and fixed. With trailing-edge pulses the balance loop's plant gain changes sign below about 50 mA, so the symmetric point was unstable. The modulator now uses leading-edge pulses from falling ramps (design notes, CF error at 30 mA), and a second reviewer read that change first (below).
     - ``vcf_error`` with its drift, and ``balance_recovery``.
   * - 17
     - Peak Vds of 2.90 V at slow against 3.0 V.
     - minor
     - The power stage's switches and drivers are unchanged. The peak at slow rose to 3.21 V on the leading-edge modulator and fell to 2.80 V with the duty limit and the shifter refresh (2.59 V at tt, 2.73 V at fast, whole run of commit a35832e). The 3.21 V peak came from a D1 rising edge that met a D2 falling edge, and the ordering of the two commutations removed it (row 37): the whole run of commit 3b86cbe read 2.60 V at tt, 2.63 V at slow and 2.71 V at fast, and make crossings on the same circuits read at most 2.72 V (slow and hot).
     - ``switch_vds_stress`` and its goal.
   * - 18
     - The EN-low operating point converged only through ngspice's transient fallback.
     - minor
     - The figures now come from two short transients with EN low, one from a clock edge of the running converter and one from the output at 0 V. A full discharge takes seconds through the feedback divider, so neither run reaches it, and the bench says so. While this was built, the Q1 reservoir's refresh pair was found to conduct with Q1 and Q4 both off (its NMOS turns on in reverse once CFN falls a threshold below the reservoir), which empties the reservoir into CFN. Not fixed yet.
     - ``enable_low``, and the open item ``enable_low_refresh`` in ``signoff/pending``.
   * - 19
     - The error amplifier's offset under mismatch is not judged.
     - minor
     - A DC bench closes the error amplifier with its divider and finds the FB voltage at which VC reaches its operating level, over 30 fixed-seed samples.
     - ``ea_offset_mismatch`` in ``signoff/hamfly.toml``, held to the regulation limit.


Review of the modulator change
------------------------------

The move from trailing-edge to leading-edge pulses was written up and read by a reviewer who had no part in it, before the benches were changed to match. The reviewer read the plan, the cells and the run folders of the first trial runs, and ran block decks of the new ramp at tt, ss and ff, but no converter transient. The findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The tt 30 mA converter stopped with "timestep too small" 8 ns after a rising clock edge, where Q1 turns off while the ramp's reset latch flips.
     - serious
     - 45 fF on the first inverter of each comparator's buffer and on the second inverter of each ramp's reset buffer (design notes). The two events still fall close together, and this is a numerical fix, not a separation by design.
     - Every transient row at every corner.
   * - 21
     - RAMP1 starts at its top, so the first clock edge charges it past the trip. The range measured in the first period was 40 to 60 mV high, VC started 33 to 53 mV high, and the 30 mA output sat 30 to 34 mV high in the window.
     - serious
     - ``start.inc`` takes the top at the second edge and the fall over the first period. The series loss and duty offset of the VC start were fitted again on the new modulator (1.74 Ohm, 1.0 %).
     - ``regulation`` and ``regulation_tt``.
   * - 22
     - The balance loop's plant gain at 200 mA roughly doubles, which the reviewer estimates leaves 27 to 43 degrees of margin at slow, where the DDA gain is 32 to 42.
     - minor
     - Not analysed further. The plan's loop table still describes the old modulator.
     - ``ripple`` and ``vcf_error`` at slow show ringing if there is any; no row bounds the balance loop's margin.
   * - 23
     - At fast and 30 mA, with a DDA gain of 13.5 to 18.1, the balance time constant is 7 to 9 us against a window that starts at 10 us, now that CF is no longer presettled.
     - minor
     - None yet; the drift across the window is printed.
     - ``vcf_drift_mv`` of the converter bench (printed, not bounded).
   * - 24
     - The ramp's Schmitt tail has only 0.16 to 0.18 V at ss, 1.08 V and -20 C near the trip (8 uA instead of 10 uA), and the reset slope there is about 19 mV/ns.
     - minor
     - Not changed. The ramp still reaches 0.45 V within the reset.
     - Converter rows at slow.
   * - 25
     - Slope mismatch of the two ramps (up to 4.8 % over a few seeds, mostly the new NMOS mirror) gives a pulse-width difference of 17 to 23 ns rms, about 5 to 10 mV sigma of CF error, and neither the balance budget nor the mismatch row includes it.
     - minor
     - The project row ``vcf_error_mismatch_loop`` judges the whole untrimmed CF error under one mismatch draw of the core, both ramps and both comparators: the pulse-width difference of the two phases at a common threshold, times the ramp slope, is the VTH1 - VTH2 that the loop must hold, and the core's DC curve turns it into a CF voltage. With the comparators in, the pulse difference has a sigma of 31 to 41 ns, larger than the estimate above.
     - ``ramp_mismatch``, 30 samples at tt, slow and fast.

Review of the duty limit and the shifter refresh
------------------------------------------------

The blanking pulse and the refresh window of the flying-domain shifters were read by a reviewer who had no part in them, after the first converter trials. The reviewer read the cells and the power-stage section of the plan and ran two block decks at tt, slow and fast (the power stage with its package, CF and inductor at 30 mA with eight D1 and D2 edge cases, and the ramp with its comparator), but no converter transient. The findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The first window opened at the D1 edge. In the dead time CFN sits 0.6 to 0.72 V below PGND, so a held set or reset leg conducts backwards and pulls the low latch node up to about PGND. The latch margin at an ordinary D1 rising edge fell from 0.96 to 0.99 V to 0.21 to 0.71 V, and Q2's driver input sat 0.61 to 0.67 V above CFN.
     - serious
     - The window now opens at d1dd, when Q1 or Q4 turns on, and still ends about 29 ns (tt) after the D1 edge.
     - ``balance_recovery``, ``ripple`` and the efficiency rows at every corner.
   * - 27
     - When a D2 edge falls inside the window, set and reset of one shifter overlap by 150 to 340 ps, because reset comes straight from D2 while set waits for the NAND3. In the dead time after a D2 edge the incoming switch's latch gets neither.
     - minor
     - Not changed. The final state is the commanded one in every case that the reviewer ran.
     - ``ripple`` and ``switch_vds_stress`` at slow, where the edges meet.
   * - 28
     - A D1 pulse shorter than the window (about 21 ns from d1dd) cancels the window for its own falling edge, because the window is the XNOR of D1's delayed copies.
     - minor
     - Not changed. Such pulses occur only in load and balance transients. Retriggerable one-shots would close the gap.
     - ``load_step`` and ``balance_step`` at every corner.
   * - 29
     - The blanking ends every pulse 3.9 (fast) to 7.9 ns (slow) earlier than the ramp reset did, 0.8 to 1.6 % of duty, so the VC start was 3 to 5 mV off.
     - minor
     - Not changed. An earlier pulse end needs a higher VC, not a lower one. A trial with the duty term at zero started the tt 30 mA run 5.9 mV low, against 3.3 mV in the trial before it, which kept the fitted 1.0 % and opened the window at the D1 edge, so the term stays at 1.0 % until it is fitted again on the new modulator. Since commit 71a1e4e that estimate only starts a two-period first run, and VC starts from what that run measures; the start was 0.3 to 4.1 mV from the settled VC in the runs that the design notes give.
     - ``regulation`` at every corner.
   * - 30
     - The blanking lasts 51 to 55 ns, not the 40 ns first written, and BLANK2 is 2.1 to 2.7 ns longer than BLANK1, which gives 0.5 % of duty difference when both phases saturate.
     - minor
     - Comments corrected to 52 ns. The limit of about 90 % duty is far from the 0.5 that the load needs.
     - ``balance_recovery`` at every corner.
   * - 31
     - The window covers the slew with at least 8.6 ns to spare at fast and 21 ns at slow. The dead time measured 4.0 (tt), 6.2 (slow) and 2.9 ns (fast), above the plan's 2 to 4 ns at slow, as before this change.
     - minor
     - None.
     - ``switch_vds_stress`` at every corner.
   * - 32
     - The added D1 to D2 skew is 25 to 110 ps against the 1 ns budget, and the held legs draw 105 to 384 uA while held, about 0.1 % of efficiency at 30 mA.
     - minor
     - None.
     - ``vcf_error`` and the efficiency rows.

Review of the landed converter
------------------------------

The converter as it first met every binding row at three corners was reviewed with a whole ``.ci/run`` on a clean clone, a reading of the cells and benches, and short decks at the cases below, some at operating points inside the specification's ranges that no corner visits. The review asked for every mode around steady switching to be safe.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - EN gates only the set side of the shifters, and the resets come only from falling D edges. At tt, 3.3 V and 100 mA with CLK stopped low and then EN low, the gates, the inductor current and VOUT did not change.
     - serious
     - RUN (EN and no missing clock) now gates both commands low, and a turn-off sequence then resets Q1, Q2 and Q3, and Q4 once the inductor current has died, through held resets of their shifters, with every set blocked, whatever D1, D2 and CLK do. The error amplifier holds VC at AGND while RUN is low (design notes, Modes around steady switching). A reviewer with no part in the change read it first (below). Q4's wait misses the 100 ns (286 ns at tt and 200 mA).
     - ``enable_stop_vout_peak`` and ``enable_stop_vds_peak`` at every corner (CLK stopped high so that both phases are on, then EN low at 200 mA). ``enable_stop_off_time`` is open in ``signoff/pending``.
   * - 34
     - With no clock edge both ramps fall to 0 V, both comparators stay high and the blanking never starts, so both phases run at 100 % duty. In the same case the inductor current rose from 0.11 to 0.79 A and VOUT passed 1.27 V, rising about 70 mV/us.
     - serious
     - Each ramp has a watchdog timer that its reset empties. About 700 ns after the last edge it raises LOST, which forces BLANK (so the comparator holds D low) and takes RUN low, so the stage turns off and the amplifier holds. The next edge clears it within 2 to 5 ns.
     - ``clock_loss_vout_peak`` at every corner. ``clock_loss_off_time`` (643 to 660 ns with Q4's wait), ``clock_loss_vds_peak`` (up to 3.14 V at fast) and ``clock_loss_regulation`` (about -75 mV 2.5 us after the restart) are open in ``signoff/pending``.
   * - 35
     - The shifters' cascode gate is the Q4 reservoir, which starts empty, so the latches come up in any state. At tt with EN low, CF, COUT and both reservoirs empty, VIN rising to 3.6 V in 100 us and CLK low, Q1 and Q2 came up on and VOUT peaked at 2.87 V.
     - serious
     - The cascode gate is now VIN/2 from its own divider, each shifter latch has a capacitor from p to its high rail and from q to its low rail so that it powers up off, and VCTL rising with RUN low runs the turn-off sequence. With EN low the output stays at 0.4 mV. The stress with CF empty is not met (design notes, Switch stress at power-up).
     - ``power_up_vout_peak`` at every corner. ``power_up_vds_peak`` is open in ``signoff/pending`` (3.10 to 3.28 V).
   * - 36
     - Nothing holds VC while the loop is open, so it winds up with EN low, and on release both phases run at the 90 % blanking limit for an estimated 4 to 6 us (0.3 to 0.4 V of overshoot, an estimate from the slew rates of row 34, not simulated).
     - serious
     - VC is held at AGND with RUN low, the integrator capacitor is cut off so that it keeps its state, and a current into SUM, held by the first stage's own loop, keeps SUM at VREF whatever the output is. After release that current falls off and the output ramps up from where it stands (design notes, Soft start by ramping the summing node).
     - ``release_vout_peak`` and ``release_settling`` (settling to 1 % of 1.2 V), and ``load_release_vout_peak`` and ``load_release_settling`` for a 200 to 30 mA load release with a 1 us edge, at every corner.
   * - 37
     - The edge collision at D = 0.5 is not confined to the slow corner. At an operating point that no corner visits, with devices other than slow, the converter settled near D = 0.5 and Q2 passed 2.9 V four times in its window, peaking at 3.147 V.
     - serious
     - The power stage now orders the two commutations: a falling edge opens a window on the other phase's latch and reaches the switches one long delay later, so a rising edge either finishes before it or waits for the window's end (design notes, Q2 above 3.0 V where the phases' edges meet). A reviewer with no part in the change read it first (below).
     - The goal on ``switch_vds_stress`` at every corner, and ``switch_vds_slow_hot``.
   * - 38
     - Code 111 puts VCF at 64/114 VIN, 2.02 V at 3.6 V. At ss, 1.08 V, -20 C, VIN 3.6 V and 200 mA, in a 2.5 us window, Q2 peaked at 2.997 V and Q3's Vgs at 2.57 V, and the stress rows run at code 000 only.
     - serious
     - A converter row at code 111, VIN 3.6 V and 200 mA. It is met without limiting the codes (2.94 V at tt in a signoff sim run of the schematic).
     - ``top_code_vds_stress`` and ``top_code_vgs_stress`` at every corner.
   * - 39
     - ``scripts/crossings.py`` judges the crossing figures against the rows with its own code, where ``signoff sim`` already judges every row at a given corner.
     - minor
     - ``make crossings`` now calls ``signoff sim`` for each block's shortest bench at each crossing of ``benches/crossings.toml``, a configuration outside ``signoff/`` that includes the project's, and ``scripts/crossing_record.py`` formats signoff's own tables into the record. The project's judging code and its tests are gone.
     - signoff itself, in ``doc/crossings.rst``.

Review of the safe modes
------------------------

The changes for rows 33 to 36 were read by a reviewer who had no part in them, before the mode benches were settled. The reviewer read the diffs of the power stage, the ramp and the error amplifier with the new benches, and ran power-stage decks (the stage with the board's package, CF, inductor and output, D1, D2, EN and LOST from sources through 1 kOhm) for 23 EN cases at tt and the worst at slow and fast, two 4 us idle decks with EN low, and decks of the amplifier alone and of the amplifier around an averaged stage at tt. No whole converter transient and none of the project's benches were run in the review. In every single EN fall all four switches were off within 49 ns (tt), 39 ns (fast) and 69 ns (slow) with no pair overlapping, nothing came on over 4 us of EN low with D1 and D2 still pulsing, and VC kept its range (1.155 V top at tt against 1.172 V before). The findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33.1
     - An EN low pulse of 40 to 60 ns while D1 was high let RUN return while Q4's reset was still held, so the next D1 pulse lost its Q4 set and CFN sat 0.6 to 1.2 V below PGND. At slow Q2 came on beside Q3 for 10.5 ns, shorting CF, and Q2 reached 3.34 to 3.39 V at tt and 3.65 V at fast.
     - serious
     - Once the turn-off sequence has started, the stage holds its own RUN low until the last window ends (about 150 ns). The reviewer's decks rerun on the changed stage, before Q4 came to wait for the inductor current (40 and 60 ns pulses at slow and fast, 40 ns at tt), had no overlap and at most 2.80 V of Vds.
     - The reviewer's decks only. No bench of the sign-off makes an EN glitch.
   * - 33.2
     - An EN fall 0.5 to 4 ns after a D1 rising edge let that edge reset Q4, and RUN then blocked the set of Q1, so both stayed off. CFN fell below PGND inside the refresh window and Q2 came on with RUN low, from 122 to 135 ns at tt and for up to 23 ns at slow.
     - serious
     - RUN now gates only the commands, so a commutation that has started finishes, and the turn-off sequence starts only once both commands and their dead-time chains are low and the refresh window is over. The reviewer's decks rerun on the same stage (EN 0.5 and 4 ns after the edge at slow, 0.5 ns at tt) turned every switch off within 69 ns (slow) and 49 ns (tt), with at most 2.49 V of Vds.
     - ``enable_stop`` and ``clock_loss`` at every corner, and the reviewer's decks.
   * - 33.3
     - VC restarts from the integrator state held in C1. After a long hold (the open switch leaks 1.66 nA at fast and 85 C, which moves C1 by 0.1 V in about 2.5 ms), or at the first release after power-up with the output charged, that state is stale. In the averaged decks at tt a release at 1.16 V and 200 mA took the output to 0.918 V and the inductor current to -0.50 A.
     - serious
     - Not fixed yet. VC and C1 should be preset to the duty that matches the output while RUN is low.
     - Nothing yet. ``stale_integrator_release`` in ``signoff/pending``; ``release`` starts from the state of a 20 us hold.
   * - 33.4
     - The injected current stopped at 5.4 uA (slow), 6.1 uA (tt) and 6.6 uA (fast), because its gate cannot go below the input pair's tail, and 8 uA holds an empty output. From 0 V, VC went to 1.13 V within 0.2 us at tt and the averaged inductor current peaked at 0.93 A.
     - serious
     - The injection resistor went from 30 to 15 kOhm and its device from 2 to 4 um.
     - The averaged decks of the design notes. The start-up from empty is now ``make startup`` (Start-up from empty, Runs), where the output overshoots to 1.275 to 1.599 V because the loop starts from an empty C1 at the duty limit (design notes, Start-up from empty at the duty limit); the injection's range there has not been read out separately.
   * - 33.5
     - Every disable now leaves Q1 and Q4 off, which lets the Q1 reservoir's refresh pair drain the reservoir into CFN. VIN - vres1 rose from 1.72 to 1.94 V at tt and from 1.86 to 2.34 V at fast within 1 us, and CFN floated to 0.75 V.
     - minor
     - Not fixed yet. The refresh pair should be cut while RUN is low.
     - ``enable_low_refresh`` in ``signoff/pending``.
   * - 33.6
     - With -0.2 A in the inductor when EN fell, Q4 reached 2.74 V (tt) and Q3 2.81 V (fast), and row 33.3 can drive -0.5 A.
     - minor
     - No change to the stage. The enable_stop rows also run at iload = -0.2, a load that feeds 200 mA into the output: every switch was off 49 ns (tt), 69 ns (slow) and 39 ns (fast) after EN fell, and the largest abs(Vds) was 2.734, 2.619 and 2.849 V (signoff sim runs on the schematic). The -0.5 A of a stale release is not run (``stale_integrator_release`` in ``signoff/pending``).
     - ``enable_stop_off_time``, ``enable_stop_vout_peak`` and ``enable_stop_vds_peak`` at iload = -0.2.
   * - 33.7
     - Power-up and the watchdog were read, not run. With CF empty both plates rise together and Q3's body diode holds CFN near SW, so Q1 takes VIN less a diode drop. The watchdog's timing has no mismatch run.
     - minor
     - The power-up stress is open (design notes, Switch stress at power-up). The timer's spread under mismatch is not run; its spread over corners was run in block decks of the ramp (design notes, Watchdog at 600 ns).
     - ``power_up_vds_peak`` in ``signoff/pending``.

Review of the commutation order
-------------------------------

The ordering stage (row 37) was read by a reviewer who had no part in it, before the converter runs were settled. The reviewer ran 241 decks of the power stage alone (its package, CF and inductor, VOUT held at 1.2 V, D1 and D2 from sources through 1 kOhm) at slow, tt and fast, 3.0 to 3.6 V and 100 to 200 mA, and one converter deck at tt, 3.3 V and 200 mA, and read the first converter runs at slow. The change removed the case it was built for: every D1 rise from 12 ns before to 30 ns after a D2 falling edge kept Q2 at or under 2.64 V at slow, where the earlier stage reached 3.07 V, and the mirror case was clean. The findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37.1
     - A rising edge that comes 0.49 ns or more after the other phase's falling edge is held until that window closes (23.1 ns at slow, 14.9 ns at tt, 10.8 ns at fast), so duties just under 0.5 cannot be made. At slow and 200 mA the voltage loop crosses the gap by alternating, and the ripple went from 1.74 to 3.42 mV pp.
     - minor
     - Accepted and described in the design notes. Letting the fixed edge wait instead of the modulated one would narrow the gap to the commutation itself.
     - ``ripple`` and ``regulation`` at slow, and the on-time spread that the converter bench prints for each phase (phase 1 236.3 to 269.1 ns and phase 2 260.9 to 276.3 ns at slow and 200 mA, a signoff sim run of the schematic).
   * - 37.2
     - Two rising edges together (D1 - D2 = 0.5) open no window. At slow, 200 mA and 3.0 V a D1 rise 1.5 to 6 ns after a D2 rise left all four switches off for 6.3 to 7.4 ns, and Q2 reached 3.03 V. The same case gave 3.07 V (tt), 3.09 V (fast), 3.21 V at tt and 3.3 V with 100 mA, 3.40 V at fast and 3.6 V with 100 mA, and 3.69 V at 3.6 V and 200 mA. The stage before the change gave the same. The DDA clamp allows a duty difference of about 0.67, so a 200 mV balance step can pass through this case.
     - serious
     - Not fixed yet. Each phase needs a window on both of its edges, and since two rising edges can then arrive together, the two latches must become an arbiter (a mutual-exclusion element) that passes one commutation at a time.
     - Nothing yet: ``balance_step`` records no switch stress. Listed in ``signoff/pending`` as ``commutation_order_rising``.
   * - 37.3
     - A D1 pulse of 1 to 6 ns at slow (0.5 to 5 ns at tt, 0.5 to 3 ns at fast) reset Q4, but set1 and set4 wait for d1dd, which such a pulse never reaches, so Q1 and Q4 stayed off until the next edge with CFN below -0.3 V for 95 ns. The stage before the change did the same.
     - serious
     - d1e and d2e now change only once their dead-time chain has caught up (a majority gate of the request, the output and d1ddn or d2ddn), so every commutation that starts finishes. In decks of the same kind, 1 to 8 ns D1 pulses at slow, tt and fast then turned Q1 on and Q4 back on every time.
     - Block decks only. No bench of the sign-off makes such a pulse.
   * - 37.4
     - After a D1 pulse shorter than the refresh window, its falling edge gets no refresh, and the Q2 and Q3 latches can flip in the slew (review row 28). With the majority gate of 37.3, 1 to 6 ns D1 pulses at tt and 1 to 3 ns at fast still turned Q3 off and Q2 on with D2 low, until the next D2 edge. Gating the majority on the window's own delay did not remove them (1 to 20 ns pulses at tt and 8 to 20 ns gaps at fast still flipped), because the RC delay of a short pulse never charges fully and so ends early.
     - serious
     - Not fixed yet. Each edge needs a retriggerable one-shot for its refresh window.
     - Nothing yet. Listed in ``signoff/pending`` as ``short_pulse_refresh``.
   * - 37.5
     - The comments gave the long delay as about 5 ns and twice the dead time. It measured 7.1 ns at tt (1.8 dead times), and each pulse grows by 10.9 (slow), 7.1 (tt) and 5.2 ns (fast). The minimum off time then leaves Q4 on for 36.8 ns at slow instead of 48.1 ns, about 1.5 refresh time constants of its reservoir instead of 2.
     - minor
     - Comments corrected. The extra reservoir droop is estimated at a few mV.
     - ``balance_recovery`` at every corner.

