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


# The mode benches run the converter for 1 us from its settled start before anything changes, and judge
# the output and the switches from there on.
MODE_START = 1e-6
# A switch counts as off once abs(Vgs) stays at or under this, well below the hv devices' threshold.
OFF_VGS = 0.3


def _mode_peaks(time, vout, vds):
    after = time >= MODE_START
    if not after.any():
        raise measure.MeasureError("the run ends before the mode change")
    return {"vout_peak_v": float(vout[after].max()),
            "switch_vds_peak_v": float(max(np.abs(column[after]).max() for column in vds))}


def enable_stop(folder):
    """Time from EN falling to every switch off for good, and the output and switch peaks."""
    time, columns = measure.load(folder / "enable_stop.txt", 11)
    enable, vctl, vout, vgs, vds = columns[0], columns[1], columns[2], columns[3:7], columns[7:11]
    falls = measure.crossings(time, enable, vctl / 2, False)
    if len(falls) != 1:
        raise measure.MeasureError(f"EN falls {len(falls)} times, once expected")
    figures = {"off_time_ns": measure.turn_off_time(time, vgs, falls[0], time[-1], OFF_VGS) * 1e9}
    figures.update(_mode_peaks(time, vout, vds))
    return figures


def clock_loss(folder):
    """For each stop of the clock, the time from the first edge that did not come to every switch off,
    held off until the clock resumes; the output and switch peaks; the output error at the end."""
    time, columns = measure.load(folder / "clock_loss.txt", 12)
    clock, gate, vctl, vout, vgs, vds = columns[0], columns[1], columns[2], columns[3], columns[4:8], columns[8:12]
    stops = measure.crossings(time, gate, 0.5, False)
    resumes = measure.crossings(time, gate, 0.5, True)
    if len(stops) == 0 or len(stops) != len(resumes) or np.any(resumes <= stops):
        raise measure.MeasureError("the clock's stops and resumes do not pair up")
    edges = np.sort(np.concatenate([measure.crossings(time, clock, vctl / 2, True),
                                    measure.crossings(time, clock, vctl / 2, False)]))
    worst = 0.0
    for stop, resume in zip(stops, resumes):
        missing = edges[(edges > stop) & (edges < resume)]
        if len(missing) == 0:
            raise measure.MeasureError(f"no clock edge is missed between {stop} and {resume}")
        worst = max(worst, measure.turn_off_time(time, vgs, missing[0], resume, OFF_VGS))
    figures = {"off_after_missing_edge_ns": worst * 1e9}
    figures.update(_mode_peaks(time, vout, vds))
    figures["vout_error_mv"] = (measure.mean(time, vout, time[-1] - 1e-6, time[-1]) - VOUT_NOMINAL) * 1e3
    return figures


def release(folder):
    """Output peak after EN rises, and the time from EN rising until the output stays within 1 % of 1.2 V.

    The band is around 1.2 V and not around the run's last values: an overshoot that is still coming back
    when the run ends would otherwise set the final value itself and pass. The output must have stayed in
    the band for the last microsecond, so the peak is that of a run that has come back."""
    time, (enable, vctl, vout) = measure.load(folder / "release.txt", 3)
    rises = measure.crossings(time, enable, vctl / 2, True)
    if len(rises) != 1:
        raise measure.MeasureError(f"EN rises {len(rises)} times, once expected")
    settle = measure.settle_to(time, vout, rises[0], VOUT_NOMINAL, 0.01 * VOUT_NOMINAL, 1e-6)
    return {"vout_peak_v": float(vout[time >= rises[0]].max()), "settle_us": settle * 1e6,
            "vout_final_v": measure.mean(time, vout, time[-1] - 1e-6, time[-1])}


def load_release(folder):
    """Output peak and 1 % settling after the load falls; the release is found in the load current."""
    time, (vout, iload) = measure.load(folder / "load_release.txt", 2)
    high, low = iload[0], iload.min()
    if high - low < 1e-3:
        raise measure.MeasureError("the load current never falls")
    event = float(time[np.argmax(iload < high - 0.01 * (high - low))])
    rise, before = measure.undershoot(time, -vout, event, 2e-6)
    settle, final = measure.settle_time(time, vout, event, 0.01 * VOUT_NOMINAL, 2e-6)
    return {"vout_peak_v": float(vout[time >= event].max()), "overshoot_mv": rise * 1e3,
            "settle_us": settle * 1e6, "vout_before_v": -before, "vout_final_v": final}


def startup(folder):
    """Output peak, time to regulation and the CF error at the end of a start-up from empty.

    The time runs from EN rising until the output stays within 1 % of 1.2 V, and it must have stayed
    there for the last microsecond of the run; CF's error is its mean over that microsecond less VIN/2."""
    time, (enable, vctl, vout, vcf, vin) = measure.load(folder / "startup.txt", 5)
    # VCTL itself rises from 0 in this run, so EN is judged against half of its top, not half of VCTL
    rises = measure.crossings(time, enable, vctl.max() / 2, True)
    if len(rises) != 1:
        raise measure.MeasureError(f"EN rises {len(rises)} times, once expected")
    settle = measure.settle_to(time, vout, rises[0], VOUT_NOMINAL, 0.01 * VOUT_NOMINAL, 1e-6)
    last = time[-1] - 1e-6
    error = measure.mean(time, vcf, last, time[-1]) - measure.mean(time, vin, last, time[-1]) / 2
    return {"vout_peak_v": float(vout[time >= rises[0]].max()), "settle_us": settle * 1e6,
            "vout_final_v": measure.mean(time, vout, last, time[-1]), "vcf_error_final_mv": error * 1e3}


BENCHES = {"converter": converter, "load_step": load_step, "balance_step": balance_step,
           "enable_stop": enable_stop, "clock_loss": clock_loss, "release": release,
           "load_release": load_release, "startup": startup}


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
