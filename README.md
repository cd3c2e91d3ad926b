# hamfly

hamfly is a three-level buck converter IP for IHP SG13G2. It takes 3.0 to 3.6 V and supplies the 1.2 V analog rail of an image sensor at 30 to 200 mA, switching at 2 MHz (4 MHz at the switch node). The flying capacitor CF is held at VIN/2 by a balance loop built around a fully differential differential-difference amplifier (DDA), so that the two switch-node levels stay equal and no 2 MHz subharmonic reaches the output. Voltage-mode control with a Type III error amplifier sets the duty cycle.

Every block is hand-written SPICE on the kit's devices and is simulated as transistors in ngspice.

## Block diagram

```
            VIN ──┬─────────────────────────────────────────┐
                  │                                         │
   CFP ──┐  ┌─────┴──────────────────────────┐              │
   CF    ├──┤ power_stage                    ├── SW ── L ───┼── VOUT ── COUT
   CFN ──┘  │ Q1..Q4, non-overlap, shifters, │              │    │
            │ drivers, bootstrap reservoirs  │              │    FB
            └────▲──────────▲────────────────┘              │    │
                 D1         D2                              │    ▼
        ┌────────┴──┐  ┌────┴──────┐                        │ ┌──────────┐
 RAMP1 ─┤ pwm_comp 1│  │pwm_comp 2 ├─ RAMP2                 │ │error_amp │◄─ VREF
        └────▲──────┘  └────▲──────┘                        │ │Type III  │
            VTH1           VTH2                             │ └────┬─────┘
        ┌────┴──────────────┴─────────┐                     │      │ VC
        │ balance_core                │◄── CFP/13, CFN/13, ─┘      │
        │ 1/13 dividers, DDA, CMFB    │◄── VIN/13                  │
        │ VTH1,2 = VC +- Vd/2         │◄───────────────────────────┘
        └────▲────────────────────────┘
             VT/13
        ┌────┴───────┐        ┌──────────────┐
        │ vt_string  │◄ CODE  │ ramp x 2     │◄ CLK (both edges)
        └────────────┘        └──────────────┘
```

Q1 (VIN to CFP) and Q4 (CFN to PGND) follow D1, Q2 (CFP to SW) and Q3 (SW to CFN) follow D2. The DDA compares (VCFP - VCFN)/13 with (VIN - VT)/13 and moves the two comparator thresholds apart, so a high CF voltage shortens D1 and lengthens D2.

The pulses are leading-edge modulated. Each ramp is reset to its top (about 0.44 V) at its clock edge and falls by about 0.3 V over the period, and each pulse runs from the point where its ramp falls below its threshold to the next clock edge. With pulses that end at the clock edge the balance loop keeps its sign down to light load. With the first, trailing-edge modulator it did not below about 50 mA, which left CF up to 105 mV low at 30 mA (see `doc/design_notes.rst`).

Where the phases' edges meet (D near 0.5) the power stage orders the two commutations, so that one phase's rising edge and the other's falling edge never put both switch pairs in their dead time at once. Two rising edges together (D1 - D2 = 0.5, only in balance transients) are not ordered yet and are listed in `signoff/pending`. A falling edge holds the other phase's input latch from the edge until its incoming switch is on, and reaches the switches one long delay (about 7 ns at tt) after it closes that latch. A rising edge that arrives inside the window waits for its end, which makes a small dead band in each phase's duty just under 0.5. Every commutation that starts also finishes, so a pulse of a few ns cannot leave both switches of a pair off (design notes, Q2 above 3.0 V where the phases' edges meet).

![Balance core layout](doc/balance_core_layout.png)

The balance core is drawn (`make core`) and every bench simulates its extracted netlist. Its own configuration, `signoff/balance_core.toml`, holds the layout to the kit's KLayout DRC deck and to LVS and judges the core's balance error under mismatch on the extracted netlist.

## Results

The figures below come from one whole `.ci/run` on a clean clone of commit 3b86cbe, with an empty HOME. It runs pytest, then `signoff run` on `signoff/hamfly.toml` and on `signoff/balance_core.toml`. The first ended SIGNOFF OPEN: every binding row was met at tt, slow and fast, and what failed is listed in `signoff/pending` (the model and the code selection logic, which are not built yet). The second ended SIGNOFF PASS. Every converter bench simulates the schematic of the power stage, the error amplifier, the ramps, the comparators and the Vt string, with the balance core's extracted layout (`make netlist`). Nothing comes from a model yet.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Output error at 100 mA, 3.3 V (regulation_tt) | +-12 mV | +1.10 mV | | |
| Output error at 30 mA (regulation) | +-24 mV | +1.57 mV | +1.30 mV | +1.53 mV |
| Output error at 200 mA (regulation) | +-24 mV | +2.55 mV | -5.87 mV | +1.51 mV |
| Output ripple at 200 mA | 10 mV pp | 1.43 mV | 3.53 mV | 2.03 mV |
| CF error at 30 mA, code 000 (vcf_error) | +-100 mV | +1.13 mV | +1.86 mV | -0.79 mV |
| CF drift across the 5 us window at 30 mA | printed | +0.55 mV | +0.29 mV | -0.12 mV |
| CF error from the core's mismatch, 3 sigma of 30 samples (vcf_error_mismatch) | +-100 mV | -40.9 to +37.4 mV | -39.2 to +35.4 mV | -44.7 to +40.9 mV |
| CF error from the mismatch of the core, both ramps and both comparators, 3 sigma of 30 samples (vcf_error_mismatch_loop) | +-100 mV | -49.2 to +45.9 mV | -45.6 to +42.1 mV | -64.9 to +61.1 mV |
| Worst sum of the systematic and the 3-sigma CF error, with the ramps and comparators | +-100 mV | -48.1 mV | +43.9 mV | -65.7 mV |
| CF recovery from 200 mV at 100 mA (balance_recovery) | 20 us | 6.81 us | 6.38 us | 9.63 us |
| Efficiency at 100 mA, 3.3 V | 75 % | 85.8 % | 84.9 % | 85.7 % |
| Load step 30 to 200 mA, undershoot | 60 mV | 24.1 mV | 16.8 mV | 24.0 mV |
| Load step 30 to 200 mA, 1 % settling | 20 us | 8.03 us | 5.85 us | 7.39 us |
| Load step, clock periods of either phase with a missed or doubled pulse (load_step_pulses) | 0 | 0 of 39 | 0 of 39 | 0 of 39 |
| CMFB phase margin, loaded by both comparators | 50 deg | 58.8 deg | 78.1 deg | 55.5 deg |
| Error amplifier loop phase margin | 45 deg | 105.4 deg | 118.2 deg | 90.9 deg |
| Output noise, 10 Hz to 100 kHz (estimate from .noise) | 60 uVrms | 26.0 uVrms | 24.0 uVrms | not bounded |
| Control current at 100 mA, 3.3 V | 1 mA | 0.305 mA | | |
| Error amplifier offset at the output, 3 sigma of 30 samples | +-24 mV | -5.9 to +7.9 mV | -6.0 to +7.7 mV | -5.7 to +8.1 mV |
| Largest abs(Vds) of the switches, 200 mA | 3.0 V | 2.60 V | 2.63 V | 2.71 V |
| Largest abs(Vgs) of the switches, 200 mA | 3.0 V | 2.14 V | 1.88 V | 2.33 V |
| Each phase's on-time over the 5 us window at 200 mA, phase 1 / phase 2 | printed | 221.6 to 226.4 / 221.6 to 230.6 ns | 236.3 to 269.1 / 260.9 to 276.3 ns | 202.2 to 206.4 / 199.5 to 201.8 ns |
| CF set-point error at code 100 (vcf_code_step, DC) | +-50 mV | +3.82 mV | | |
| Largest abs(Vds) with EN low, VIN 3.6 V (Q1 to Q4) | 3.0 V | 2.23 V | 2.30 V | 2.13 V |

The slow and hot crossing (ss devices, wcs passives, 1.08 V, 85 C, VIN 3.0 V), where CF once ran away, is a set of project rows at 200 mA in the same run: output error +3.06 mV, CF error -0.96 mV, ripple 1.84 mV pp and peak Vds 2.72 V, all met.

The peak Vds at slow and 200 mA read 3.21 V in the whole run of commit 71a1e4e: the settled duty there is 0.5, and a D1 rising edge met a D2 falling edge, so both switch pairs were in their dead time at once. The power stage now orders the two commutations (design notes, Q2 above 3.0 V where the phases' edges meet), and the peak there is 2.63 V. The order costs a small dead band in each phase's duty just under 0.5, which the voltage loop crosses at slow and 200 mA by alternating phase 1's on-time between about 236 and 269 ns: the ripple there went from 1.74 to 3.53 mV pp, still inside 10 mV. The converter bench prints each phase's shortest and longest on-time over its window and counts its pulses in every clock period; the load step counts them over the whole run, at every corner none is missed or doubled.

Since commit a35832e every converter run starts from a state that a two-period first run measures, and settles for 2 us before its 5 us window (design notes, Converter runs that had not settled). The runs of a35832e had not settled: at slow its figures carried an output still falling from a 21 mV rise (+15.5 mV read at 200 mA) and a ripple of 8.79 mV pp that was mostly that drift (1.74 mV on 71a1e4e). The Type III network's C1 went from 76 to 42 pF, which took the worst load-step settling from 12.0 to 7.55 us. The balance step runs 15 us, long enough for its final value at fast. The mismatch figures moved with the sample draws, since the cells hold four devices fewer.

The balance core's own configuration judged DRC (zero errors), LVS (match), the capacitance extraction and its balance error under mismatch on the extracted netlist: -51.7 to +49.8 mV (tt), -50.2 to +48.0 mV (slow) and -54.2 to +51.9 mV (fast), 3 sigma of 30 samples against +-100 mV. Its planted layout slip was caught. The drawn core takes 0.532 mm2.

The balance figures with the core's schematic next to its extracted layout, from `signoff sim ... --schematic` runs of the same benches on commit a35832e after its CI run (not rerun since):

| Figure | Netlist | tt | slow | fast |
|---|---|---|---|---|
| CF error at 30 mA (vcf_error) | schematic | +0.54 mV | +0.49 mV | -0.65 mV |
| | extracted | +1.79 mV | +1.49 mV | -0.27 mV |
| CF error from mismatch, 3 sigma | schematic | -29.8 to +52.1 mV | -29.1 to +49.7 mV | -31.6 to +55.0 mV |
| | extracted | -47.1 to +47.3 mV | -45.0 to +44.6 mV | -50.8 to +50.7 mV |
| DDA gain at the real tap voltages, over 30 samples | schematic | 23.7 to 30.5 | 31.8 to 41.6 | 13.5 to 18.1 |
| | extracted | 25.1 to 30.4 | 34.0 to 41.5 | 14.5 to 18.0 |
| CMFB phase margin | schematic | 63.3 deg | 84.0 deg | 60.3 deg |
| | extracted | 58.8 deg | 78.1 deg | 55.5 deg |

The DDA gain at fast stays below the plan's 20 to 40. The CF error and the balance recovery at fast are met with it.

`make crossings` runs `signoff sim` on each block's shortest bench at four crossings of the specification's ranges (slow and hot, fast and hot at low supply, and each device corner with the other's passives), outside CI, and signoff judges every row there. Its last run, recorded in `doc/crossings.rst`, was made on the circuits of commit 6c8d492, whose soft start charged twice as fast as the present one (no crossing run releases EN), and took 75.7 minutes of wall time three runs at a time. Of its 40 runs 11 exited 1: `enable_stop` (Q4 off 275 to 319 ns after EN) and `power_up` (3.10 to 3.28 V on Q1) at every crossing, the two rows already open at tt, slow and fast, and `ramp_mismatch` at three crossings, where four of its 90 samples gave no value (two stopped with "timestep too small" at the IBIAS node, two lost a pulse-width measure), so the mismatch row is unjudged there. Every other binding row was met, the efficiency row at slow and hot among them; the efficiency stretch row missed at three crossings (76.3 to 79.3 % at 200 mA).

`make startup` starts the converter from empty (CF, COUT, both reservoirs and the inductor) at tt, slow and fast, with EN rising 12 us after VIN begins to rise and a resistor that draws 200 mA at 1.2 V. Its run on the circuits of commit bcf6464 (schematic; Start-up from empty, Runs) did not start safely. With EN low every switch stayed at or under 2.88 V at tt and slow and reached 3.27 V at fast, the power-up row that is already open. CF was empty when switching began, and the switches then saw 4.38 to 5.12 V. The output overshot: to 1.275 V at fast, where it was within 1 % of 1.2 V 25.0 us after EN, and to 1.552 V (tt) and 1.599 V (slow), read from the runs' waveforms, where it had not settled when the runs ended 49 us after EN. The loop starts from an empty integrator at the duty limit and winds up while the soft start's target runs ahead of the output (design notes, Start-up from empty at the duty limit). Holding the soft start's target while a duty is at its limit kept the output at 1.230 V (tt) and 1.211 V (slow) in start-up runs on a clone with that change (signoff sim, schematic), but it is not in the circuits: it costs the release at slow its settling row and has not had a whole sign-off. The CF precharge and a preset integrator are the remedies still to build, and the start-up is open in `signoff/pending`.

Open, and listed in `signoff/pending`: the behavioural model, the code selection logic with its flow, CF precharge and the overshoot of a start-up from empty, the remaining planted faults and the datasheet; the 100 ns turn-off of Q4 with current flowing, the switch stress at power-up with CF and the output empty, the turn-off time, stress and recovery after a lost clock, the settling of a release at slow, where the duty sits at its limit, a release from a stale integrator state, and the stress at code 111 and 3.6 V; the EN-low drain of the Q1 reservoir; two rising edges together, which the commutation order does not handle yet, and the refresh after a very short pulse; the crossings' runs that failed and their rerun on the present circuits; and the cost of the sign-off below.

### Cost of the sign-off

The last whole run, `.ci/run` on a clean clone of commit e496dad (8 cores, empty HOME), exited 0: hamfly ended SIGNOFF OPEN with every failing row in `signoff/pending`, and balance_core SIGNOFF PASS. It took 101 minutes 52 seconds for `make test` and 750.7 CPU-minutes of ngspice over 409 runs, against 40 minutes and 200 CPU-minutes, both far over and listed in `signoff/pending`. Three start-up runs of `make startup`, and then two start-up runs and one long diagnostic transient, ran on the same machine through most of it, so both figures are higher than a quiet machine would give (a converter run cost 16.6 CPU-minutes on average here, against 8.6 in the run of 3b86cbe below). By bench: the 13 converter runs 215.7 CPU-minutes, the three load steps 133.8, the three releases 108.7, the three balance steps 104.1, the three load releases 78.8, `clock_loss` 38.4, the six `enable_stop` runs 33.5, the 90 samples of `ramp_mismatch` 15.9 and the rest 21.8. The mode benches (`release`, `load_release`, `clock_loss`, `enable_stop`, `power_up` and `enable_low`) take 275 of the 751; the releases and load releases, 20 us or more of converter each, are most of that.

Before the mode benches, the whole run of commit 3b86cbe took 232.8 CPU-minutes of ngspice over 388 runs, and `make test` took 34 minutes 25 seconds on 8 cores. The wall time is inside its 40 minutes; the CPU time is over its goal of 200 CPU-minutes, and the cost is listed in `signoff/pending`. The ten converter runs cost 7.8 to 9.6 minutes each (86.1 in all), the three load steps 22.7 to 24.6 (71.8), the three balance steps 16.9 to 19.3 (53.6), the 90 samples of `ramp_mismatch` 11.5, and everything else 9.8. Two earlier whole runs of the same sources, on commits that were lost before they landed (ac10d88 and 32920c4), gave the same figure in every row but took 268.2 CPU-minutes and 40 minutes 4 seconds, and 241.0 CPU-minutes and 35 minutes 7 seconds: the CPU time of one deck moves by about 15 % with the load of the machine (a converter run at slow and 200 mA took 6.6 CPU-minutes with four other runs beside it and 10.4 in the run of ac10d88). Against commit 71a1e4e (213.0 CPU-minutes, 33 minutes) the new mismatch row over the ramps and comparators adds about 11 CPU-minutes, and the transients cost more since the power stage's commutation order came in, by a part that the load of the machine blurs. Each transient simulates a two-period first run (1 us) and then 7 us (converter), 20 us (load step) or 15 us (balance step), and a period holds at least 2083 points at the 0.24 ns maximum step and about 1200 more in its edge events. The whole runs so far took 706 CPU-minutes (first circuit), 221, 270 (after the duty limit and the shifter refresh), 213 and 202 (71a1e4e and 300b124, the same circuits), and 241, 268 and now 233 (the same sources). `.ci/run` prints both figures at its end, the CPU time summed from the `rusage` lines of every run log by `scripts/ngspice_cost.py`.

## Pins

| Pin | Range | Notes |
|---|---|---|
| VIN, PGND | 3.0 to 3.6 V | power input, four pads each |
| VCTL, AGND | 1.08 to 1.32 V | control rail of every sg13_lv device |
| SW | 0 to VIN | to the inductor |
| CFP, CFN | VIN/2 apart | flying capacitor, two pads each |
| FB | 1.2 V | output sense, Kelvin to COUT |
| VREF | 0.8 V | reference input |
| IBIAS | 10 uA | bias current, sunk from the pin |
| CLK | 2 MHz, VCTL logic | the two ramps reset on its two edges; with no edge for about 700 ns the stage turns off as with EN low and restarts at the next edge |
| CODE[2:0] | VCTL logic | CF set-point; code 111 is not cleared for use at the top of the input range (see below) |
| EN | VCTL logic | low turns Q1 to Q3 off within about 25 ns and Q4 once the inductor current has died (about 290 ns at 200 mA), holds VC at zero duty, and on release the output ramps up from where it stands |

The switches stay off whenever RUN is low, that is with EN low or with the clock missing. RUN low first takes both phases' commands low, so that the normal commutations put Q3 and Q4 on, then resets Q1, Q2 and Q3, and resets Q4 once the inductor current has died out of Q3's body diode, with every set held off. The stage then sits with all four switches off and the output is left to the load. With the inductor current negative when EN falls (a load that feeds 200 mA into the output), all four were off within 39 to 69 ns and no switch saw more than 2.85 V (`enable_stop` at iload = -0.2, tt, slow and fast). Q4 waits because the flying domain's shifters misbehave while CFN sits below PGND (design notes, Flying shifters with CFN below PGND), so the 100 ns turn-off of the enable_stop row is met for Q1 to Q3 only and the row is open in `signoff/pending`. The error amplifier holds VC at AGND while RUN is low and keeps its integrator's state, and a current that it injects into its summing node keeps the loop balanced at the present output. When RUN returns, that current falls off and the output ramps back to 1.2 V, at about 25 to 35 mV/us from 0.8 V: after 20 us off at 200 mA it was within 1 % of 1.2 V 17.8 us (tt) and 16.8 us (fast) after EN rose, peaking at 1.207 V, while at slow, where both duties sat at their 0.89 limit for much of the ramp, the output came within 1 % only 19.05 us after EN rose and went on rising, to 1.2196 V when the 21 us run ended (`release`, signoff sim on the schematic; open in `signoff/pending`, design notes, Release at slow held by the duty limit). A soft start whose target stops while a duty is at its limit took the overshoot away at slow, but the output was then only at 1.190 V when the run ended, and it was not taken (design notes, Soft start held at the duty limit). A soft start at twice that rate overshot by 32 to 55 mV in 18 us release runs (still rising at slow when the run ended), because the integrator winds up by the duty that the charge current takes and unwinds only with the output above 1.2 V (design notes, Faster soft start). A load release from 200 to 30 mA with a 1 us edge peaks at 1.213 to 1.228 V and settles within 1 % in at most 7.5 us (`load_release` at tt, slow and fast, signoff sim on the schematic). Without a clock the watchdog in each ramp starts the turn-off about 720 ns after the last edge (200 to 235 ns after the first missing one; 561 to 889 ns over devices, VCTL, temperature and capacitor corners in block decks of the ramp), and the next edge restarts it. After a lost clock the output recovers too slowly and the commutation that ends the pulses puts up to 3.14 V on Q2, both open in `signoff/pending`. At power-up the shifters' cascodes come from a VIN/2 divider and each shifter latch comes up off, so with EN low every switch stays off from the first volt of VIN, whichever of VIN and VCTL comes first, and VCTL rising with EN low runs the same turn-off sequence. With CF and the output empty, Q1 still blocks VIN less a diode drop while VIN rises, 3.1 to 3.3 V at 3.6 V, which is over the 3.0 V stress limit and open in `signoff/pending` (design notes, Switch stress at power-up).

The loop sets VCF = VIN - VT, and `vt_string` makes VT = VIN (57 - k)/114 for code k, so VCF = VIN (57 + k)/114. Code 000 gives VIN/2 and each step adds VIN/114 (29 mV at 3.3 V). These are design values, and the DC balance bench checks code 100 (row `vcf_code_step`). At code 111 and VIN 3.6 V, Q2 and Q3 block VCF (2.02 V) plus a diode drop plus ringing, and the largest abs(Vds) read 3.002 V at slow against the 3.0 V limit (2.94 V at tt, 2.92 V at fast), so code 111 is not cleared for use at 3.6 V. Code 111 at lower inputs has not been run. The code selection logic is to keep it out of use there, and until then the row stands open in `signoff/pending`.

| CODE | VCF at VIN = 3.3 V |
|---|---|
| 000 | 1.650 V |
| 001 | 1.679 V |
| 010 | 1.708 V |
| 011 | 1.737 V |
| 100 | 1.766 V |
| 101 | 1.795 V |
| 110 | 1.824 V |
| 111 | 1.853 V |

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), KLayout for the kit's PCells, GNU make, Python 3 with the packages in `requirements.txt` (gdstk draws the layout), and `signoff`, the project's sign-off command, which runs the kit's DRC deck, Magic and Netgen for the drawn core. `signoff` judges every row of `signoff/hamfly.toml` and `signoff/balance_core.toml` at the typical, slow and fast corners, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints. Every package that the specification names (numpy, scipy, pytest, matplotlib) is served, so none was replaced.

## Running

Run the converter bench at the typical corner:

    make bench BENCH=converter CORNER=tt

Run the tests (pytest, then the whole sign-off):

    make test

Then `.venv/bin/python scripts/ngspice_cost.py build/signoff/hamfly build/signoff/balance_core/spec` sums the ngspice CPU time of both sign-offs from their run logs, as `.ci/run` does.

`make bench` takes any bench name, `balance` for the balance benches or `all`, with `CORNER=tt|slow|fast` and an optional `TEMP`. `make tables` regenerates the gm/ID tables in `sizing/` from ngspice. `benches/settled.inc` is generated by `scripts/settled.py`. Every converter transient first runs `benches/start.inc`, a two-period run that measures the ramps' phase, the D2 region and the switch-node mean, from which the bench's own run starts. `scripts/voltage_loop.py` is the averaged small-signal model of the voltage loop that set the Type III network. `make core` draws the balance core into `build/gds/` and redraws its picture, and `make netlist` extracts it through `signoff extract` and merges Magic's gate fingers into multi-finger devices (`scripts/merge_fingers.py`), which is the netlist that the benches simulate. `make crossings` runs `signoff sim` on each block's shortest bench at four crossings of the specification's ranges (`benches/crossings.toml`, a configuration that includes `signoff/hamfly.toml`), outside CI, and `scripts/crossing_record.py` writes signoff's own tables into `doc/crossings.rst`. `make startup` starts the converter from empty at tt, slow and fast through `signoff sim` on `benches/startup.toml` (about 50 us of converter a run, 85 to 101 minutes each, outside CI), and `scripts/startup_record.py` writes `doc/startup.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `hamfly.spice`, the top that instantiates them |
| `benches/` | ngspice testbenches, the board and package model, and the measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `sizing/` | gm/ID tables (generated) |
| `layout/` | the balance core's layout script (gdstk around the kit's PCells) and its picture script |
| `scripts/` | table, initial-state and netlist generators, the cost sum, the crossings record and the start-up record |
| `doc/` | design review table, design notes, the crossings record, the start-up record and the layout picture |
| `tests/` | pytest tests of the measurement code and generators |
