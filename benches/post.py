#!/usr/bin/env python3
"""Figures of the transient benches from the waveforms that their decks write."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIOD = 500e-9
VOUT_NOMINAL = 1.2


def load_step(folder):
    """Undershoot and 1 % settling of VOUT after the load step; the step is found in the load current."""
    time, (vout, iload) = measure.load(folder / "load_step.txt", 2)
    low, high = iload[0], iload.max()
    if high - low < 1e-3:
        raise measure.MeasureError("the load current never steps")
    event = float(time[np.argmax(iload > low + 0.01 * (high - low))])
    dip, before = measure.undershoot(time, vout, event, 2e-6)
    settle, final = measure.settle_time(time, vout, event, 0.01 * VOUT_NOMINAL, 3e-6)
    figures = {"undershoot_mv": dip * 1e3, "settle_us": settle * 1e6, "vout_before_v": before, "vout_final_v": final}
    figures.update(phases(folder, float(time[0]), on_time=False))
    return figures


def balance_step(folder):
    """Recovery of the flying-capacitor voltage, period-averaged, to within 20 mV of its final value."""
    time, (vcf, vout) = measure.load(folder / "balance_step.txt", 2)
    grid, vcf_mean = measure.period_average(time, vcf, PERIOD)
    settle, final = measure.settle_time(grid, vcf_mean, time[0], 0.02, 3e-6)
    grid_out, vout_mean = measure.period_average(time, vout, PERIOD)
    swing = measure.excursion(grid_out, vout_mean, grid_out[0], grid_out[-1], VOUT_NOMINAL)
    return {"settle_us": settle * 1e6, "vcf_final_v": final, "vcf_start_v": float(vcf_mean[0]),
            "vout_excursion_mv": swing * 1e3}


WINDOW = 5e-6  # the converter deck's measured window
SWITCHES = ("q1", "q2", "q3", "q4")


def converter(folder):
    """Peak abs(Vds) and abs(Vgs) of each switch over the measured window, the worst of the four, and each
    phase's pulses over the window."""
    time, columns = measure.load(folder / "stress.txt", 2 * len(SWITCHES))
    start = time[-1] - WINDOW
    if start < time[0]:
        raise measure.MeasureError("the run is shorter than the measured window")
    inside = time >= start
    figures = {}
    for index, switch in enumerate(SWITCHES):
        figures[f"{switch}_vds_peak_v"] = float(np.abs(columns[2 * index][inside]).max())
        figures[f"{switch}_vgs_peak_v"] = float(np.abs(columns[2 * index + 1][inside]).max())
    figures["switch_vds_peak_v"] = max(figures[f"{switch}_vds_peak_v"] for switch in SWITCHES)
    figures["switch_vgs_peak_v"] = max(figures[f"{switch}_vgs_peak_v"] for switch in SWITCHES)
    figures.update(phases(folder, start, on_time=True))
    return figures


def phases(folder, start, on_time):
    """Pulses of each phase's switch command (d1e and d2e, which the drivers follow) from start to the end.

    Counts the rising edges in every clock period of the phase: a period with none has a missed pulse and one
    with two or more a doubled pulse. With on_time, also the least and greatest width of the whole pulses.
    The logic threshold is half of VCTL at each sample."""
    time, (d1, d2, clk, vctl) = measure.load(folder / "phases.txt", 4)
    if start < time[0]:
        raise measure.MeasureError("phases.txt begins after the measured window")
    half = vctl / 2
    figures = {}
    faults = 0
    # Each phase's pulse ends at its clock edge: phase 1 at the rising edges of CLK, phase 2 at the falling ones.
    for phase, command, rising in (("d1", d1, True), ("d2", d2, False)):
        edges = measure.crossings(time, clk, half, rising)
        counts = measure.pulses_per_period(time, command, half, edges[edges >= start])
        figures[f"{phase}_periods"] = len(counts)
        figures[f"{phase}_missed_pulses"] = int(np.count_nonzero(counts == 0))
        figures[f"{phase}_doubled_pulses"] = int(np.count_nonzero(counts > 1))
        faults += figures[f"{phase}_missed_pulses"] + figures[f"{phase}_doubled_pulses"]
        if on_time:
            widths = measure.on_times(time, command, half, start, time[-1])
            if len(widths) < 2:
                raise measure.MeasureError(f"{phase} has fewer than two whole pulses in the window")
            figures[f"{phase}_on_min_ns"] = float(widths.min()) * 1e9
            figures[f"{phase}_on_max_ns"] = float(widths.max()) * 1e9
            figures[f"{phase}_on_spread_ns"] = float(widths.max() - widths.min()) * 1e9
    figures["pulse_faults"] = faults
    return figures


BENCHES = {"converter": converter, "load_step": load_step, "balance_step": balance_step}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.folder))
    except measure.MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {measure.finite(name, value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
