#!/usr/bin/env python3
"""Averaged small-signal model of hamfly's voltage loop, for sizing the Type III network.

The loop is the Type III network of the error amplifier (ideal amplifier), the modulator gain VIN/span
with a first-order Pade delay, and the output filter: L with the converter's effective series loss Rs
(switches, dead times, DCR), COUT with its ESR, and the load resistance Ro. Time is in microseconds, so
capacitances are in uF and inductances in uH. It prints the crossover, the phase margin and the output's
response to the specification's 30 to 200 mA load step with a 1 us edge.

Transfer functions are polynomial pairs (numerator, denominator), highest power first:
    Zf    = (1 + s R2 C1) / (s (C1 + C2) (1 + s R2 C1 C2 / (C1 + C2)))
    1/Zi  = (1 + s (R1 + R3) C3) / (R1 (1 + s R3 C3))
    Gc    = Zf / Zi
    Gp    = Gm Zload / (Zload + s L + Rs),  Zload = Ro || (ESR + 1 / (s C))
    T     = Gc Gp (1 - s d / 2) / (1 + s d / 2)
    Zcl   = Zo / (1 + T),  Zo = (s L + Rs) || Zload
"""
import argparse

import numpy as np
from scipy import signal

# cells/error_amp.spice and benches/board.inc, in ohm, uF and uH
NETWORK = {"r1": 153e3, "r3": 3.8e3, "c3": 20.8e-6, "r2": 53e3, "c1": 42.2e-6, "c2": 1.49e-6}
FILTER = {"l": 2.2, "c": 10.0, "esr": 0.005}


def polymul(*polys):
    out = np.array([1.0])
    for poly in polys:
        out = np.polymul(out, poly)
    return out


def loop(r1, r3, c3, r2, c1, c2, l, c, esr, rs, ro, gm, delay):
    """Loop gain T and closed-loop output impedance Zcl, each as (numerator, denominator)."""
    cs = c1 * c2 / (c1 + c2)
    zf = ([r2 * c1, 1.0], polymul([c1 + c2, 0.0], [r2 * cs, 1.0]))
    yi = ([(r1 + r3) * c3, 1.0], [r1 * r3 * c3, r1])
    zload = ([ro * esr * c, ro], [c * (ro + esr), 1.0])
    series = [l, rs]
    # Zload + s L + Rs over Zload's denominator: the plant's denominator and Zo's denominator alike
    filter_den = np.polyadd(zload[0], polymul(series, zload[1]))
    plant = (gm * np.array(zload[0]), filter_den)
    pade = ([-delay / 2, 1.0], [delay / 2, 1.0])
    t_num = polymul(zf[0], yi[0], plant[0], pade[0])
    t_den = polymul(zf[1], yi[1], plant[1], pade[1])
    zo_num = polymul(series, zload[0])
    return (t_num, t_den), (polymul(zo_num, t_den), polymul(filter_den, np.polyadd(t_den, t_num)))


def margin(t):
    """Crossover (kHz) and phase margin (degrees) of a loop gain; the loop must cross once."""
    f = np.logspace(-4, 1, 20000)  # MHz
    _, h = signal.freqs(t[0], t[1], worN=2 * np.pi * f)
    above = np.abs(h) > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 1:
        raise ValueError(f"the loop gain crosses unity {len(crossings)} times")
    i = crossings[0]
    return f[i] * 1e3, 180 + np.degrees(np.angle(h[i]))


def load_step(zcl, step_a=0.17, edge_us=1.0, stop_us=30.0, band_v=0.012):
    """Output deviation (V, positive down) for a load step with a linear edge, and its settling time (us)."""
    time = np.linspace(0, stop_us, 6001)
    _, unit = signal.step(zcl, T=time)
    width = int(round(edge_us / (time[1] - time[0])))
    dip = np.convolve(unit, np.ones(width) / width)[:len(time)] * step_a
    outside = np.flatnonzero(np.abs(dip - dip[-1]) > band_v)
    return time, dip, (time[outside[-1]] if len(outside) else 0.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--c1", type=float, default=NETWORK["c1"] * 1e6, help="C1 in pF")
    parser.add_argument("--gm", type=float, default=3.3 / 0.3, help="modulator gain VIN/span")
    parser.add_argument("--delay", type=float, default=0.2, help="modulator delay in us")
    parser.add_argument("--ro", type=float, default=6.0, help="load in ohm")
    args = parser.parse_args()
    network = NETWORK | {"c1": args.c1 * 1e-6}
    print("Rs (ohm)  crossover (kHz)  margin (deg)  dip (mV)  settle (us)")
    for rs in (1.0, 1.74, 2.5):
        t, zcl = loop(**network, **FILTER, rs=rs, ro=args.ro, gm=args.gm, delay=args.delay)
        fc, pm = margin(t)
        _, dip, settle = load_step(zcl)
        print(f"{rs:8.2f}  {fc:15.0f}  {pm:12.0f}  {dip.max() * 1e3:8.1f}  {settle:11.1f}")


if __name__ == "__main__":
    main()
