"""Known answers of the averaged voltage-loop model."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import voltage_loop  # noqa: E402


def test_integrator_crosses_at_its_gain_with_90_degrees():
    fc, pm = voltage_loop.margin(([2 * np.pi * 0.1], [1.0, 0.0]))  # 0.1 MHz
    assert fc == pytest.approx(100, rel=0.01)
    assert pm == pytest.approx(90, abs=0.5)


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(ValueError):
        voltage_loop.margin(([1e-9], [1.0, 1.0]))


def test_resistive_output_dips_by_step_times_resistance():
    _, dip, settle = voltage_loop.load_step(([0.1], [1.0]))
    assert dip.max() == pytest.approx(0.017, rel=1e-3)
    assert settle < 1.0  # inside the 1 us edge


def test_loop_gain_below_the_zeros_is_the_integrator_times_the_plant():
    net = voltage_loop.NETWORK
    t, _ = voltage_loop.loop(**net, **voltage_loop.FILTER, rs=1.0, ro=6.0, gm=11.0, delay=0.2)
    w = 2 * np.pi * 1e-4  # 100 Hz in rad/us
    _, h = signal.freqs(t[0], t[1], worN=[w])
    expected = 11.0 * 6.0 / 7.0 / (w * net["r1"] * (net["c1"] + net["c2"]))
    assert abs(h[0]) == pytest.approx(expected, rel=0.02)
    # the integrator adds 90 degrees of lag, and the plant none at 100 Hz
    assert np.degrees(np.angle(h[0])) == pytest.approx(-90, abs=2)
