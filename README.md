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

![Balance core layout](doc/balance_core_layout.png)

The balance core is drawn (`make core`) and every bench simulates its extracted netlist. Its own configuration, `signoff/balance_core.toml`, holds the layout to the kit's KLayout DRC deck and to LVS and judges the core's balance error under mismatch on the extracted netlist.

## Results

The figures below come from one whole `.ci/run` on a clean clone of commit 71a1e4e, with an empty HOME. It runs pytest, then `signoff run` on `signoff/hamfly.toml` and on `signoff/balance_core.toml`. The first ended SIGNOFF OPEN: every binding row was met at tt, slow and fast, and what failed is listed in `signoff/pending` (the model, the code selection logic, and the goal on peak Vds at slow, below). The second ended SIGNOFF PASS. Every converter bench simulates the schematic of the power stage, the error amplifier, the ramps, the comparators and the Vt string, with the balance core's extracted layout (`make netlist`). Nothing comes from a model yet.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Output error at 100 mA, 3.3 V (regulation_tt) | +-12 mV | +0.86 mV | | |
| Output error at 30 mA (regulation) | +-24 mV | +1.19 mV | +1.89 mV | +1.41 mV |
| Output error at 200 mA (regulation) | +-24 mV | +1.46 mV | -2.88 mV | +1.26 mV |
| Output ripple at 200 mA | 10 mV pp | 1.36 mV | 1.74 mV | 0.95 mV |
| CF error at 30 mA, code 000 (vcf_error) | +-100 mV | +1.16 mV | +1.56 mV | -0.64 mV |
| CF drift across the 5 us window at 30 mA | printed | +0.74 mV | -0.10 mV | 0.00 mV |
| CF error from mismatch, 3 sigma of 30 samples | +-100 mV | -40.9 to +37.4 mV | -39.2 to +35.4 mV | -44.7 to +40.9 mV |
| Worst sum of the systematic and the 3-sigma CF error | +-100 mV | -39.7 mV | -37.6 mV | -45.4 mV |
| CF recovery from 200 mV at 100 mA (balance_recovery) | 20 us | 6.88 us | 6.08 us | 9.58 us |
| Efficiency at 100 mA, 3.3 V | 75 % | 86.5 % | 84.7 % | 86.2 % |
| Load step 30 to 200 mA, undershoot | 60 mV | 23.3 mV | 15.1 mV | 24.6 mV |
| Load step 30 to 200 mA, 1 % settling | 20 us | 7.53 us | 5.26 us | 7.55 us |
| CMFB phase margin, loaded by both comparators | 50 deg | 58.8 deg | 78.1 deg | 55.5 deg |
| Error amplifier loop phase margin | 45 deg | 105.4 deg | 118.2 deg | 90.9 deg |
| Output noise, 10 Hz to 100 kHz (estimate from .noise) | 60 uVrms | 26.0 uVrms | 24.0 uVrms | not bounded |
| Control current at 100 mA, 3.3 V | 1 mA | 0.304 mA | | |
| Error amplifier offset at the output, 3 sigma of 30 samples | +-24 mV | -5.9 to +7.9 mV | -6.0 to +7.7 mV | -5.7 to +8.1 mV |
| Largest abs(Vds) of the switches, 200 mA | 3.0 V | 2.59 V | **3.21 V, not met** | 2.71 V |
| Largest abs(Vgs) of the switches, 200 mA | 3.0 V | 2.13 V | 1.76 V | 2.33 V |
| CF set-point error at code 100 (vcf_code_step, DC) | +-50 mV | +3.82 mV | | |
| Largest abs(Vds) with EN low, VIN 3.6 V (Q1 to Q4) | 3.0 V | 2.23 V | 2.30 V | 2.13 V |

The slow and hot crossing (ss devices, wcs passives, 1.08 V, 85 C, VIN 3.0 V), where CF once ran away, is now a set of project rows at 200 mA in the same run: output error +6.16 mV, CF error -1.26 mV, ripple 2.95 mV pp and peak Vds 2.74 V, all met.

The peak Vds of 3.21 V at slow and 200 mA is a single event in the 5 us window, where a D1 rising edge met a D2 falling edge: the settled duty there is 0.5, and the power stage does not yet order the two commutations (design notes, Q2 above 3.0 V where the phases' edges meet). The rest of that window stayed under 2.62 V in a signoff sim run of the same deck. It is listed in `signoff/pending`.

Since commit a35832e every converter run starts from a state that a two-period first run measures, and settles for 2 us before its 5 us window (design notes, Converter runs that had not settled). The runs of a35832e had not settled: at slow its figures carried an output still falling from a 21 mV rise (+15.5 mV read at 200 mA, -2.9 mV now) and a ripple of 8.79 mV pp that was mostly that drift (1.74 mV now). The Type III network's C1 went from 76 to 42 pF, which took the worst load-step settling from 12.0 to 7.55 us. The balance step now runs 15 us, long enough for its final value at fast, and its recovery there reads 9.58 us where the 12 us run of a35832e read 7.31 us. The mismatch figures moved with the sample draws, since the cells hold four devices fewer.

The balance core's own configuration judged DRC (zero errors), LVS (match), the capacitance extraction and its balance error under mismatch on the extracted netlist: -51.7 to +49.8 mV (tt), -50.2 to +48.0 mV (slow) and -54.2 to +51.9 mV (fast), 3 sigma of 30 samples against +-100 mV. Its planted layout slip was caught. The drawn core takes 0.532 mm2.

The balance figures with the core's schematic next to its extracted layout, from `signoff sim ... --schematic` runs of the same benches on commit a35832e after its CI run (not rerun on 71a1e4e):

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

`make crossings` ran each block's shortest bench on the schematic of commit a35832e at four crossings of the specification's ranges (slow and hot, fast and hot at low supply, and each device corner with the other's passives), outside CI. Every run completed and met every row. The worst figures were 9.46 mV pp of ripple and -11.9 mV of output error (ff devices with wcs passives) and 2.96 V of peak Vds (ff, 1.08 V, 85 C, VIN 3.0 V). The record is `doc/crossings.rst`. Those runs used the start of a35832e, whose converter runs had not settled, and were not repeated on 71a1e4e.

Open, and listed in `signoff/pending`: the behavioural model, the code selection logic with its flow, CF precharge, the remaining planted faults and the datasheet, the ordering of the two commutations where the phases' edges meet, the EN-low reservoir path, a mismatch row over the two ramps, and the cost of the sign-off below.

### Cost of the sign-off

That run took 213.0 CPU-minutes of ngspice over 298 runs, and `make test` took 33 minutes 0 seconds on 8 cores. The wall time is inside the 40 minute goal; the CPU time is over the 200 CPU-minute goal, and is listed in `signoff/pending`. The ten converter runs cost 7.2 to 10.7 minutes each (93.1 in all), the three load steps 19.2 to 21.2 (61.1), the three balance steps 15.8 to 17.2 (49.1), and everything else 9.7. Each transient simulates a two-period first run (1 us) and then 7 us (converter), 20 us (load step) or 15 us (balance step); the first run costs 60 to 98 CPU-seconds and each later microsecond about 60 to 65, because a period holds at least 2083 points at the 0.24 ns maximum step and about 1200 more in its edge events. The whole runs so far took 706 CPU-minutes (first circuit), 221, 270 (after the duty limit and the shifter refresh) and now 213. A second whole `.ci/run` on a clean clone of commit 300b124, which changed only comments, documents and an unused control parameter, gave the same figures in every row, 202.0 CPU-minutes and 31 minutes 10 seconds, so the CPU time of one commit varies by about 5 % from run to run. `.ci/run` prints both figures at its end, the CPU time summed from the `rusage` lines of every run log by `scripts/ngspice_cost.py`.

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
| CLK | 2 MHz, VCTL logic | the two ramps reset on its two edges |
| CODE[2:0] | VCTL logic | CF set-point |
| EN | VCTL logic | low turns all four switches off |

The loop sets VCF = VIN - VT, and `vt_string` makes VT = VIN (57 - k)/114 for code k, so VCF = VIN (57 + k)/114. Code 000 gives VIN/2 and each step adds VIN/114 (29 mV at 3.3 V). These are design values, and the DC balance bench checks code 100 (row `vcf_code_step`).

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

`make bench` takes any bench name, `balance` for the balance benches or `all`, with `CORNER=tt|slow|fast` and an optional `TEMP`. `make tables` regenerates the gm/ID tables in `sizing/` from ngspice. `benches/settled.inc` is generated by `scripts/settled.py`. Every converter transient first runs `benches/start.inc`, a two-period run that measures the ramps' phase, the D2 region and the switch-node mean, from which the bench's own run starts. `scripts/voltage_loop.py` is the averaged small-signal model of the voltage loop that set the Type III network. `make core` draws the balance core into `build/gds/` and redraws its picture, and `make netlist` extracts it through `signoff extract` and merges Magic's gate fingers into multi-finger devices (`scripts/merge_fingers.py`), which is the netlist that the benches simulate. `make crossings` runs each block's shortest bench at four crossings of the specification's ranges, outside CI, and writes `doc/crossings.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `hamfly.spice`, the top that instantiates them |
| `benches/` | ngspice testbenches, the board and package model, and the measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `sizing/` | gm/ID tables (generated) |
| `layout/` | the balance core's layout script (gdstk around the kit's PCells) and its picture script |
| `scripts/` | table, initial-state and netlist generators, the cost sum and the crossings driver |
| `doc/` | design review table, design notes, the crossings record and the layout picture |
| `tests/` | pytest tests of the measurement code and generators |
