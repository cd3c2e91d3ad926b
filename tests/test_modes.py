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


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def step_down(time, level, at):
    return np.where(time < at, level, 0.0)


@pytest.mark.parametrize("first, second", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_turn_off_time_waits_for_the_last_switch(first, second):
    time = np.linspace(0, 1e-6, 10001)
    signals = [step_down(time, -1.6, 0.2e-6 + first), step_down(time, 1.6, 0.2e-6 + second)]
    off = measure.turn_off_time(time, signals, 0.2e-6, 1e-6, 0.3)
    assert off == pytest.approx(80e-9, abs=0.2e-9)


def test_turn_off_time_counts_a_switch_that_comes_back_on():
    time = np.linspace(0, 1e-6, 10001)
    signal = step_down(time, 1.6, 0.25e-6) + np.where((time > 0.5e-6) & (time < 0.6e-6), 1.6, 0.0)
    assert measure.turn_off_time(time, [signal], 0.2e-6, 1e-6, 0.3) == pytest.approx(0.4e-6, abs=0.2e-9)


def test_turn_off_time_of_a_switch_still_on_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.turn_off_time(time, [np.full_like(time, 1.6)], 0.2e-6, 1e-6, 0.3)


def enable_stop_waves(time, enable_fall, q1_off, q3_off):
    vctl = np.full_like(time, 1.2)
    enable = np.where(time < enable_fall, 1.2, 0.0)
    vout = 1.2 + 0.03 * np.exp(-((time - 1.5e-6) / 50e-9) ** 2)
    vgs = [step_down(time, -1.6, q1_off), np.zeros_like(time), step_down(time, 1.6, q3_off), np.zeros_like(time)]
    vds = [np.full_like(time, 1.6), -2.9 * np.exp(-((time - 1.4e-6) / 5e-9) ** 2), np.full_like(time, 0.4),
           np.full_like(time, 1.6)]
    return [enable, vctl, vout] + vgs + vds


@pytest.mark.parametrize("q1_off, q3_off", [(1.35e-6, 1.37e-6), (1.37e-6, 1.35e-6)])
def test_enable_stop_figures(tmp_path, capsys, q1_off, q3_off):
    time = np.linspace(0, 1.8e-6, 18001)
    write(tmp_path / "enable_stop.txt", time, *enable_stop_waves(time, 1.3e-6, q1_off, q3_off))
    assert post.main(["enable_stop", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["off_time_ns"] == pytest.approx(70, abs=0.3)
    assert figures["vout_peak_v"] == pytest.approx(1.23, abs=1e-3)
    assert figures["switch_vds_peak_v"] == pytest.approx(2.9, abs=1e-3)


def test_enable_stop_without_an_enable_edge_fails(tmp_path):
    time = np.linspace(0, 1.8e-6, 1801)
    write(tmp_path / "enable_stop.txt", time, *enable_stop_waves(time, 2e-6, 1.35e-6, 1.37e-6))
    assert post.main(["enable_stop", "--folder", str(tmp_path)]) == 1


def test_enable_stop_missing_or_short_file_fails(tmp_path):
    assert post.main(["enable_stop", "--folder", str(tmp_path)]) == 1
    time = np.linspace(0, 1.8e-6, 1801)
    write(tmp_path / "enable_stop.txt", time, *enable_stop_waves(time, 1.3e-6, 1.35e-6, 1.37e-6)[:10])
    assert post.main(["enable_stop", "--folder", str(tmp_path)]) == 1


def clock_loss_waves(time, delays):
    """2 MHz clock stopped high at 1.1 us and low at 3.4 us, each for 1 us; Q1 stays on for the given delay
    after the first missed edge of each stop (1.255 us and 3.505 us) and comes back at each resume."""
    vctl = np.full_like(time, 1.2)
    clock = np.where(((time - 5e-9) % 500e-9) < 250e-9, 1.2, 0.0)
    gate = np.where(((time > 1.1e-6) & (time < 2.1e-6)) | ((time > 3.4e-6) & (time < 4.4e-6)), 0.0, 1.0)
    on = np.ones_like(time, dtype=bool)
    for missed, delay, stop, resume in ((1.255e-6, delays[0], 1.1e-6, 2.1e-6), (3.505e-6, delays[1], 3.4e-6, 4.4e-6)):
        on &= ~((time >= missed + delay) & (time < resume))
    q1_vgs = np.where(on, -1.6, 0.0)
    vout = 1.2 + 0.004 * np.sin(2 * np.pi * time / 500e-9)
    vds = [np.full_like(time, 2.0)] * 4
    return [clock, gate, vctl, vout, q1_vgs, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)] + vds


@pytest.mark.parametrize("delays", [(300e-9, 200e-9), (200e-9, 300e-9)])
def test_clock_loss_takes_the_worst_stop(tmp_path, capsys, delays):
    time = np.linspace(0, 6.9e-6, 69001)
    write(tmp_path / "clock_loss.txt", time, *clock_loss_waves(time, delays))
    assert post.main(["clock_loss", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["off_after_missing_edge_ns"] == pytest.approx(300, abs=0.3)
    assert figures["vout_error_mv"] == pytest.approx(0, abs=0.1)
    assert figures["switch_vds_peak_v"] == pytest.approx(2.0)


def test_clock_loss_switch_never_off_fails(tmp_path):
    time = np.linspace(0, 6.9e-6, 6901)
    waves = clock_loss_waves(time, (300e-9, 200e-9))
    waves[4] = np.full_like(time, -1.6)
    write(tmp_path / "clock_loss.txt", time, *waves)
    assert post.main(["clock_loss", "--folder", str(tmp_path)]) == 1


def write_release(path, rate, top):
    """EN rising at 0.5 us, the output rising from 0.8 V at rate (V/s) to top, over a 20.5 us run."""
    time = np.linspace(0, 20.5e-6, 20501)
    enable = np.where(time < 0.5e-6, 0.0, 1.2)
    vout = np.clip(0.8 + rate * (time - 0.5e-6), 0.8, top)
    write(path / "release.txt", time, enable, np.full_like(time, 1.2), vout)


def test_release_figures(tmp_path, capsys):
    time = np.linspace(0, 20.5e-6, 20501)
    vctl = np.full_like(time, 1.2)
    enable = np.where(time < 0.5e-6, 0.0, 1.2)
    vout = np.clip(0.8 + 0.05e6 * (time - 0.5e-6), 0.8, 1.2)
    after = np.clip(time - 8.5e-6, 0, None)
    vout = vout + 0.02 * (after / 0.5e-6) * np.exp(1 - after / 0.5e-6)
    write(tmp_path / "release.txt", time, enable, vctl, vout)
    assert post.main(["release", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["vout_peak_v"] == pytest.approx(1.22, abs=1e-3)
    # the ramp reaches 1.2 V at 8.5 us; 0.02 x e^(1 - x) = 0.012 past the peak at x = 2.377, in units of 0.5 us
    assert figures["settle_us"] == pytest.approx(8.0 + 2.377 * 0.5, rel=0.005)


def test_release_slower_ramp_settles_later(tmp_path, capsys):
    write_release(tmp_path, 0.025e6, 1.2)
    assert post.main(["release", "--folder", str(tmp_path)]) == 0
    # 0.8 V to within 12 mV of 1.2 V at 25 mV/us
    assert printed(capsys)["settle_us"] == pytest.approx(0.388 / 0.025, rel=0.01)


def test_release_without_enable_fails(tmp_path):
    time = np.linspace(0, 20.5e-6, 2051)
    flat = np.full_like(time, 1.2)
    write(tmp_path / "release.txt", time, flat, flat, flat)
    assert post.main(["release", "--folder", str(tmp_path)]) == 1


def test_release_unsettled_fails(tmp_path):
    time = np.linspace(0, 20.5e-6, 2051)
    vctl = np.full_like(time, 1.2)
    enable = np.where(time < 0.5e-6, 0.0, 1.2)
    # still rising at the end, 25 mV from the last microsecond's mean
    vout = np.clip(0.8 + 0.05e6 * (time - 0.5e-6), 0.8, None)
    write(tmp_path / "release.txt", time, enable, vctl, vout)
    assert post.main(["release", "--folder", str(tmp_path)]) == 1


def load_release_waves(time, peak_mv, tau):
    """200 mA falling to 30 mA over 1 us from 2 us; the output rises along x e^(1 - x), x in units of tau,
    to peak_mv over 1.2 V at x = 1, and comes back."""
    iload = np.interp(time, [0, 2e-6, 3e-6, time[-1]], [0.2, 0.2, 0.03, 0.03])
    after = np.clip(time - 2e-6, 0, None) / tau
    vout = 1.2 + peak_mv * 1e-3 * after * np.exp(1 - after)
    return vout, iload


def test_load_release_figures(tmp_path, capsys):
    time = np.linspace(0, 14e-6, 14001)
    write(tmp_path / "load_release.txt", time, *load_release_waves(time, 40, 1e-6))
    assert post.main(["load_release", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["vout_peak_v"] == pytest.approx(1.24, abs=2e-4)
    assert figures["overshoot_mv"] == pytest.approx(40, abs=0.2)
    # 40 x e^(1 - x) falls to 12 mV at x = 3.439 (and the final mean is 1.2 V within 0.1 mV)
    assert figures["settle_us"] == pytest.approx(3.439, abs=0.05)


@pytest.mark.parametrize("peak_mv, tau, settle", [(40, 0.5e-6, 1.720), (20, 1e-6, 2.376)])
def test_load_release_smaller_and_faster(tmp_path, capsys, peak_mv, tau, settle):
    time = np.linspace(0, 14e-6, 14001)
    write(tmp_path / "load_release.txt", time, *load_release_waves(time, peak_mv, tau))
    assert post.main(["load_release", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["overshoot_mv"] == pytest.approx(peak_mv, abs=0.2)
    assert figures["settle_us"] == pytest.approx(settle, abs=0.05)


def test_load_release_step_up_fails(tmp_path):
    # a load that rises, not falls, is not a release
    time = np.linspace(0, 14e-6, 14001)
    vout, iload = load_release_waves(time, 40, 1e-6)
    write(tmp_path / "load_release.txt", time, vout, 0.23 - iload)
    assert post.main(["load_release", "--folder", str(tmp_path)]) == 1


def test_load_release_missing_or_short_file_fails(tmp_path):
    assert post.main(["load_release", "--folder", str(tmp_path)]) == 1
    (tmp_path / "load_release.txt").write_text("0 1.2 0\n")
    assert post.main(["load_release", "--folder", str(tmp_path)]) == 1


def test_release_ending_on_an_overshoot_fails(tmp_path):
    # the output rises to 1.234 V and sits there to the end: within 1 % of its own last values, but not of
    # 1.2 V, so it has not come back and no settling time is given
    write_release(tmp_path, 0.05e6, 1.234)
    assert post.main(["release", "--folder", str(tmp_path)]) == 1


def test_settle_to_known_answer_and_late_return():
    time = np.linspace(0, 10e-6, 10001)
    value = np.clip(1.0 + 0.1e6 * time, 1.0, 1.2)          # 1.0 V rising 0.1 V/us, at 1.2 V from 2 us
    assert measure.settle_to(time, value, 0.0, 1.2, 0.012, 1e-6) == pytest.approx(1.88e-6, rel=1e-3)
    assert measure.settle_to(time, value, 0.5e-6, 1.2, 0.012, 1e-6) == pytest.approx(1.38e-6, rel=1e-3)
    # back in the band only 0.5 us before the end: not settled for the 1 us asked
    late = np.clip(1.0 + 0.1e6 * (time - 7.5e-6), 1.0, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.settle_to(time, late, 0.0, 1.2, 0.012, 1e-6)
    # a value above the band is outside as well as one below
    with pytest.raises(measure.MeasureError):
        measure.settle_to(time, np.full_like(time, 1.22), 0.0, 1.2, 0.012, 1e-6)


def startup_waves(time, rate, vcf_offset):
    """EN rising at 11 us after VCTL has come up; the output rising from 0 at rate (V/s) to 1.2 V; VIN at 3.3 V; CF at VIN/2 plus
    vcf_offset."""
    # VCTL rises from 0 at 0.2 us over 2 us while EN sits at 0 with a microvolt of noise
    vctl = np.clip((time - 0.2e-6) / 2e-6, 0.0, 1.0) * 1.2
    noise = 1e-6 * np.where(np.arange(len(time)) % 2, 1.0, -1.0)
    enable = np.where(time < 11e-6, noise, 1.2)
    vout = np.clip(rate * (time - 11e-6), 0.0, 1.2)
    vin = np.full_like(time, 3.3)
    return enable, vctl, vout, vin / 2 + vcf_offset, vin


def test_startup_figures(tmp_path, capsys):
    time = np.linspace(0, 60e-6, 60001)
    write(tmp_path / "startup.txt", time, *startup_waves(time, 0.03e6, -0.02))
    assert post.main(["startup", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    # 0 to 1.188 V at 30 mV/us
    assert figures["settle_us"] == pytest.approx(1.188 / 0.03, rel=0.005)
    assert figures["vout_peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vcf_error_final_mv"] == pytest.approx(-20, abs=0.01)


def test_startup_cf_error_sign(tmp_path, capsys):
    time = np.linspace(0, 60e-6, 60001)
    write(tmp_path / "startup.txt", time, *startup_waves(time, 0.06e6, 0.035))
    assert post.main(["startup", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["vcf_error_final_mv"] == pytest.approx(35, abs=0.01)
    assert figures["settle_us"] == pytest.approx(1.188 / 0.06, rel=0.005)


def test_startup_not_in_regulation_fails(tmp_path):
    time = np.linspace(0, 40e-6, 40001)
    # at 30 mV/us the output is still 0.33 V short of 1.2 V when the run ends
    write(tmp_path / "startup.txt", time, *startup_waves(time, 0.03e6, 0.0))
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1


def test_startup_missing_file_fails(tmp_path):
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1
