import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import post  # noqa: E402


def write(path, time, *columns):
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)
    return path


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    value = 1 - np.exp(-time / 1e-6)
    settle, final = measure.settle_time(time, value, 0.0, 0.01, 3e-6)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=0.01)


def test_settle_time_counts_from_the_event():
    time = np.linspace(0, 20e-6, 20001)
    value = np.where(time < 5e-6, 0.0, 1 - np.exp(-(time - 5e-6) / 1e-6))
    settle, _ = measure.settle_time(time, value, 5e-6, 0.01, 3e-6)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=0.01)


@pytest.mark.parametrize("high_at, low_at", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_settle_time_takes_the_last_exit_on_either_side(high_at, low_at):
    time = np.linspace(0, 20e-6, 20001)
    value = np.zeros_like(time)
    value[np.abs(time - high_at) < 0.1e-6] = 0.05
    value[np.abs(time - low_at) < 0.1e-6] = -0.05
    settle, _ = measure.settle_time(time, value, 0.0, 0.01, 3e-6)
    assert settle == pytest.approx(5.1e-6, abs=0.01e-6)


def test_unsettled_value_fails():
    time = np.linspace(0, 20e-6, 2001)
    value = 1e5 * time
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 1e-6, 0.01, 3e-6)


def test_undershoot_sign_and_size():
    time = np.linspace(0, 10e-6, 10001)
    dip = 1.2 - 0.04 * np.exp(-((time - 6e-6) / 0.5e-6) ** 2) * (time > 5e-6)
    assert measure.undershoot(time, dip, 5e-6, 2e-6)[0] == pytest.approx(0.04, rel=0.01)
    bump = 1.2 + 0.04 * np.exp(-((time - 6e-6) / 0.5e-6) ** 2) * (time > 5e-6)
    assert measure.undershoot(time, bump, 5e-6, 2e-6)[0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [(0.03, -0.05, -0.05), (-0.03, 0.05, 0.05), (0.05, -0.03, 0.05)])
def test_excursion_keeps_the_largest_with_its_sign(first, second, worst):
    time = np.linspace(0, 10e-6, 1001)
    value = np.full_like(time, 1.2)
    value[200] += first
    value[600] += second
    assert measure.excursion(time, value, 0, 10e-6, 1.2) == pytest.approx(worst)


def test_period_average_removes_the_switching_ripple():
    time = np.linspace(0, 10e-6, 100001)
    square = 1.0 + 0.1 * np.sign(np.sin(2 * np.pi * time / 500e-9))
    _, averaged = measure.period_average(time, square, 500e-9)
    assert np.abs(averaged - 1.0).max() < 0.005


def test_mean_weighs_time_not_points():
    time = np.concatenate([np.linspace(0, 1, 1001), np.linspace(1.001, 2, 10)])
    value = np.where(time <= 1, 0.0, 1.0)
    assert measure.mean(time, value, 0, 2) == pytest.approx(0.5, abs=0.01)


def test_drift_sign():
    time = np.linspace(0, 10e-6, 1001)
    rising = 1.65 + 1e3 * time
    assert measure.drift(time, rising, 0, 10e-6, 1e-6) == pytest.approx(9e-3, rel=0.01)
    assert measure.drift(time, -rising, 0, 10e-6, 1e-6) == pytest.approx(-9e-3, rel=0.01)


def test_load_rejects_missing_garbled_and_short_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.txt", 1)
    (tmp_path / "garbled.txt").write_text("0 1.2\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "garbled.txt", 1)
    (tmp_path / "short.txt").write_text("0 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "short.txt", 1)
    (tmp_path / "nan.txt").write_text("0 1.2\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "nan.txt", 1)
    (tmp_path / "columns.txt").write_text("0 1.2 0 0.1\n1e-9 1.2 1e-9 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "columns.txt", 1)


def test_load_step_figures_from_a_known_waveform(tmp_path, capsys):
    time = np.linspace(0, 45e-6, 45001)
    event = 15e-6
    iload = np.interp(time, [0, event, event + 1e-6, 45e-6], [0.03, 0.03, 0.2, 0.2])
    after = np.clip(time - event, 0, None)
    vout = 1.2 - 0.05 * (after / 2e-6) * np.exp(1 - after / 2e-6)
    write(tmp_path / "load_step.txt", time, vout, iload)
    write_phases(tmp_path, 45e-6)
    assert post.main(["load_step", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["undershoot_mv"]) == pytest.approx(50, rel=0.01)
    # 0.05 x e^(1 - x) = 0.012 past the peak at x = 3.748
    assert float(printed["settle_us"]) == pytest.approx(2 * 3.748, rel=0.01)


def test_load_step_without_a_step_fails(tmp_path):
    time = np.linspace(0, 45e-6, 4501)
    write_phases(tmp_path, 45e-6)
    write(tmp_path / "load_step.txt", time, np.full_like(time, 1.2), np.full_like(time, 0.03))
    assert post.main(["load_step", "--folder", str(tmp_path)]) == 1


def test_balance_step_recovery_from_a_known_waveform(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 60001)
    vcf = 1.65 + 0.2 * np.exp(-time / 3e-6) + 0.008 * np.sign(np.sin(2 * np.pi * time / 500e-9))
    vout = 1.2 + 0.01 * np.exp(-time / 3e-6)
    write(tmp_path / "balance_step.txt", time, vcf, vout)
    assert post.main(["balance_step", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(3 * math.log(10), rel=0.05)
    assert float(printed["vout_excursion_mv"]) == pytest.approx(10, rel=0.1)


def test_balance_step_missing_file_fails(tmp_path):
    assert post.main(["balance_step", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("worst", range(4))
def test_converter_stress_takes_each_peak_and_the_worst_switch(tmp_path, capsys, worst):
    time = np.linspace(0, 30e-6, 3001)
    columns = []
    for index in range(4):
        vds = np.full_like(time, 1.65)
        vgs = np.full_like(time, -1.7 if index < 2 else 1.7)
        vds[-100 - 10 * index] = 2.0 + 0.1 * index if index != worst else 2.9
        vgs[-50] = -2.5 if index == worst else vgs[-50]
        columns += [vds, vgs]
    # An early spike outside the window must not count
    columns[0][10] = 5.0
    write(tmp_path / "stress.txt", time, *columns)
    write_phases(tmp_path, 30e-6)
    assert post.main(["converter", "--folder", str(tmp_path)]) == 0
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["switch_vds_peak_v"] == pytest.approx(2.9)
    assert printed[f"q{worst + 1}_vds_peak_v"] == pytest.approx(2.9)
    assert printed["switch_vgs_peak_v"] == pytest.approx(2.5)
    assert printed[f"q{worst + 1}_vgs_peak_v"] == pytest.approx(2.5)
    other = (worst + 1) % 4
    assert printed[f"q{other + 1}_vds_peak_v"] == pytest.approx(2.0 + 0.1 * other)


def test_converter_stress_needs_all_eight_columns(tmp_path):
    time = np.linspace(0, 30e-6, 301)
    write(tmp_path / "stress.txt", time, *[np.ones_like(time)] * 6)
    assert post.main(["converter", "--folder", str(tmp_path)]) == 1


PERIOD = 500e-9
FIRST_EDGE = 5e-9  # the benches' first rising clock edge


def phase_waveforms(stop, vctl=1.2, d1_rises=None, d2_rises=None, d1_extra=(), step=0.5e-9):
    """Clock, d1e and d2e of a converter: each pulse rises at the given fraction of its phase's period and
    ends 5 ns after the phase's clock edge (rising for phase 1, falling for phase 2). A rise of None leaves
    that period without a pulse; d1_extra adds (start, stop) pulses to phase 1."""
    time = np.arange(0, stop + step / 2, step)
    clk = np.where(((time - FIRST_EDGE) % PERIOD < PERIOD / 2) & (time >= FIRST_EDGE), vctl, 0.0)
    periods = int(stop / PERIOD)
    phases = []
    for offset, rises in ((FIRST_EDGE, d1_rises), (FIRST_EDGE + PERIOD / 2, d2_rises)):
        rises = rises or [0.6] * periods
        command = np.zeros_like(time)
        for index, fraction in enumerate(rises):
            if fraction is None:
                continue
            start = offset + (index + fraction) * PERIOD
            command[(time >= start) & (time < offset + (index + 1) * PERIOD + 5e-9)] = vctl
        phases.append(command)
    for start, end in d1_extra:
        phases[0][(time >= start) & (time < end)] = vctl
    return time, phases[0], phases[1], clk, np.full_like(time, vctl)


def write_phases(folder, stop, **kwargs):
    time, d1, d2, clk, vctl = phase_waveforms(stop, **kwargs)
    write(folder / "phases.txt", time, d1, d2, clk, vctl)


def test_on_times_alternating_and_steady(tmp_path):
    # phase 1 alternates 0.516 and 0.454 of a period in both orders; phase 2 stays at 0.4
    alternating = [0.484 if index % 2 else 0.546 for index in range(20)]
    write_phases(tmp_path, 10e-6, vctl=1.08, d1_rises=alternating, d2_rises=[0.6] * 20)
    figures = post.phases(tmp_path, 2e-6, on_time=True)
    assert figures["d1_on_min_ns"] == pytest.approx(0.454 * 500 + 5, abs=1)
    assert figures["d1_on_max_ns"] == pytest.approx(0.516 * 500 + 5, abs=1)
    assert figures["d1_on_spread_ns"] == pytest.approx(31, abs=1)
    assert figures["d2_on_min_ns"] == pytest.approx(205, abs=1)
    assert figures["d2_on_spread_ns"] == pytest.approx(0, abs=1)
    assert figures["pulse_faults"] == 0


def test_pulses_are_counted_in_each_phase_own_periods(tmp_path):
    # Rises early in the period, one of them late: one pulse in every period of the right clock edges,
    # but a missed and a doubled pulse if phase 1 were counted between falling edges.
    rises = [0.3] * 20
    rises[8] = 0.55
    write_phases(tmp_path, 10e-6, d1_rises=rises, d2_rises=rises)
    figures = post.phases(tmp_path, 0.0, on_time=True)
    assert figures["d1_periods"] == 19
    assert figures["pulse_faults"] == 0


def test_a_missed_and_a_doubled_pulse(tmp_path):
    rises = [0.6] * 20
    rises[6] = None
    extra = [(FIRST_EDGE + 12.2 * PERIOD, FIRST_EDGE + 12.3 * PERIOD)]
    write_phases(tmp_path, 10e-6, d1_rises=rises, d1_extra=extra)
    figures = post.phases(tmp_path, 0.0, on_time=False)
    assert figures["d1_missed_pulses"] == 1
    assert figures["d1_doubled_pulses"] == 1
    assert figures["d2_missed_pulses"] == 0
    assert figures["d2_doubled_pulses"] == 0
    assert figures["pulse_faults"] == 2


def test_on_times_need_two_whole_pulses(tmp_path):
    write_phases(tmp_path, 10e-6, d1_rises=[None] * 19 + [0.6])
    with pytest.raises(measure.MeasureError):
        post.phases(tmp_path, 2e-6, on_time=True)


def test_converter_without_phases_fails(tmp_path):
    time = np.linspace(0, 30e-6, 301)
    write(tmp_path / "stress.txt", time, *[np.ones_like(time)] * 8)
    assert post.main(["converter", "--folder", str(tmp_path)]) == 1
    (tmp_path / "phases.txt").write_text("0 1.2 0 0 0 1.2\n")
    assert post.main(["converter", "--folder", str(tmp_path)]) == 1


def test_crossings_interpolate_and_keep_their_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.25, True) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, False) == pytest.approx([2.75])
