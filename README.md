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

All figures come from the schematic, with estimated wire loads and no extracted layout, and nothing comes from a model yet. They were made by one whole `.ci/run` (which runs `make test`, so pytest and then `signoff run signoff/hamfly.toml`) on a clean clone of the commit that made every transient complete (slew-limited inverters after the slow edges, a 0.24 ns maximum step). That run ended SIGNOFF FAIL only because the CF error at fast and 30 mA was not yet on the list of open items; it is listed now. After that run only `signoff/pending`, this section and the design notes changed, and a second whole `.ci/run` on a clean clone of that commit ended SIGNOFF OPEN with the same figures (226.5 CPU-minutes, 37 minutes).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Output error at 100 mA, 3.3 V (regulation_tt) | +-12 mV | +2.28 mV | | |
| Output error at 30 mA (regulation) | +-24 mV | +3.93 mV | +7.81 mV | +2.36 mV |
| Output error at 200 mA (regulation) | +-24 mV | +2.14 mV | -12.6 mV | +0.35 mV |
| Output ripple at 200 mA | 10 mV pp | 1.97 mV | 22.7 mV (missed) | 1.28 mV |
| CF error at 30 mA, code 000 (vcf_error) | +-100 mV | -57.6 mV | +36.2 mV | -105.4 mV (missed) |
| CF drift across the 5 us window at 30 mA | printed | -3.1 mV | +3.8 mV | -2.5 mV |
| CF error from mismatch, 3 sigma of 30 samples | +-100 mV | -31.6 to +55.0 mV over the three corners (fast worst) | | |
| DDA gain at the real tap voltages (30 samples, `balance_offset` logs) | 20 to 40 (plan) | 23.7 to 30.5 | 31.8 to 41.6 | 13.5 to 18.1 (below the plan) |
| CF recovery from 200 mV at 100 mA (balance_recovery) | 20 us | 8.93 us | 4.37 us | 17.2 us |
| Efficiency at 100 mA, 3.3 V | 75 % | 87.4 % | 87.3 % | 86.0 % |
| Load step 30 to 200 mA, undershoot | 60 mV | 27.4 mV | 57.2 mV | 29.3 mV |
| Load step 30 to 200 mA, 1 % settling | 20 us | 11.3 us | 18.3 us | 9.79 us |
| CMFB phase margin, loaded by both comparators | 50 deg | 58.9 deg | 64.8 deg | 56.1 deg |
| Error amplifier loop phase margin | 45 deg | 105.1 deg | 118.2 deg | 90.5 deg |
| Output noise, 10 Hz to 100 kHz (estimate from .noise) | 60 uVrms | 25.7 uVrms | 23.8 uVrms | not bounded |
| Control current at 100 mA, 3.3 V | 1 mA | 0.294 mA | | |
| Largest abs(Vds) of the switches, 200 mA | 3.0 V | 2.58 V | 2.81 V | 2.71 V |
| Largest abs(Vgs) of the switches, 200 mA | 3.0 V | 2.13 V | 1.81 V | 2.33 V |
| CF set-point error at code 100 (vcf_code_step, DC) | +-50 mV | +3.82 mV | | |
| Largest abs(Vds) with EN low, VIN 3.6 V (Q1) | 3.0 V | 2.30 V | 2.11 V | 2.34 V |
| Largest abs(Vds) with EN low, VIN 3.6 V (Q4) | 3.0 V | 1.99 V | 1.07 V | 2.05 V |

Open, and listed in `signoff/pending`: the CF error at fast and 30 mA is 5.4 mV outside its limit, and the slow corner misses the ripple limit at 200 mA, where the series drop of the switches puts each switch's duty near 0.5 (see `doc/design_notes.rst`). The sign-off also noted that the EN-low operating point converged only through ngspice's transient fallback.

### Cost of the sign-off

That run took 226.4 CPU-minutes of ngspice over 117 runs and 38 minutes of wall time for `make test` on 8 cores, against a goal of 200 CPU-minutes and 40 minutes, so the CPU goal is not met yet. The first circuit's sign-off took 706 CPU-minutes and 110 minutes. The costliest runs are the three load steps (18 to 20 minutes each), the three 30 mA converter runs (17 to 18 minutes) and the balance steps (up to 17 minutes). `.ci/run` prints both figures at its end, the CPU time summed from the `rusage` lines of every run log by `scripts/ngspice_cost.py`. The design notes say where the time goes and what was done about it.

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

`make bench` takes any bench name, `balance` for the balance benches or `all`, with `CORNER=tt|slow|fast` and an optional `TEMP`. `make tables` regenerates the gm/ID tables in `sizing/` from ngspice. `benches/settled.inc` is generated by `scripts/settled.py`. Every converter transient first runs `benches/start.inc`, which measures the ramp range for the VC start. `make core` draws the balance core into `build/gds/` and redraws its picture, and `make netlist` extracts it through `signoff extract` and merges Magic's gate fingers into multi-finger devices (`scripts/merge_fingers.py`), which is the netlist that the benches simulate. `make crossings` runs each block's shortest bench at four crossings of the specification's ranges, outside CI, and writes `doc/crossings.rst`.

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
