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
     - The level shifters are built to switch during a concurrent slew. Once the runs settled (commit 71a1e4e), the slow corner at 200 mA sat at D = 0.5, and where a D1 rising edge met a D2 falling edge the Q3 shifter could not be set while CFN was below PGND: Q2 reached 3.21 V of Vds once in the window. Not fixed yet; the two commutations need an order (design notes).
     - ``converter`` and ``load_step`` at the slow corner; the goal on ``switch_vds_stress`` is listed in ``signoff/pending``.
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
     - Duplicate runs removed by the lock. KLU for the transients, merged unit devices, VC started from the measured ramp range, CF presettled at 30 mA, 5 us windows, the code step in a DC bench. After the duty limit and the shifter refresh, with the extracted core, the whole sign-off of commit a35832e took 270.0 CPU-minutes and 44 minutes on 8 cores. Converter runs started from a measured state with 2 us of settling, a faster Type III tail and shorter load steps brought commit 71a1e4e to 213.0 CPU-minutes and 33 minutes (202.0 and 31 minutes in a second run of the same circuits on 300b124): the wall time is met, the CPU time is not (README, cost of the sign-off).
     - ``.ci/run`` prints the ngspice CPU minutes summed from every run log, and the wall time.
   * - 14
     - Transients stopped with "timestep too small" (tt 30 mA converter at 43.5 us, slow load step at 14.3 us).
     - serious
     - Two causes were found and removed. The ramp's reset latch is fed through a three-inverter buffer, and the maximum step is 0.24 ns so that the clock corners no longer lie on its grid.
     - Every transient row at every corner.
   * - 15
     - Slow corner, 3.0 V, 200 mA: D near 0.48, phases stop alternating, ripple 35.1 mV pp.
     - serious
     - Fixed by the leading-edge modulator, the duty limit and the refresh of the flying-domain shifters while CF slews (design notes). The whole run of commit a35832e gave 8.79 mV pp at slow, with the output still settling by about 8 mV across the window. With the measured start, commit 71a1e4e gave 1.74 mV pp there.
     - ``ripple`` at every corner.
   * - 16
     - Systematic CF error at 30 mA of -38 to -44 mV at slow and fast, against a 25 mV budget.
     - serious
     - Found and fixed. With trailing-edge pulses the balance loop's plant gain changes sign below about 50 mA, so the symmetric point was unstable. The modulator now uses leading-edge pulses from falling ramps (design notes, CF error at 30 mA), and a second reviewer read that change first (below).
     - ``vcf_error`` with its drift, and ``balance_recovery``.
   * - 17
     - Peak Vds of 2.90 V at slow against 3.0 V.
     - minor
     - The power stage's switches and drivers are unchanged. The peak at slow rose to 3.21 V on the leading-edge modulator and fell to 2.80 V with the duty limit and the shifter refresh (2.59 V at tt, 2.73 V at fast, whole run of commit a35832e). Which edge made the 3.21 V peak was not isolated.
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
     - Not fixed yet. A project mismatch row over both ramps is the next step.
     - Listed in ``signoff/pending`` as ``ramp_mismatch``.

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
