#!/usr/bin/env python3
"""Generator of the known-answer inputs of tests/test_rfmeas.py.

Run as a script, it rewrites the small committed files of this folder (Touchstone
two-ports). The long transient records are written by the same functions into each
test's temporary folder, in the format of ngspice's wrdata with wr_singlescale and
wr_vecnames (a header of names, then %.8e columns), on a seeded non-uniform time grid.
Every answer is in closed form beside its case.
"""
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
Z0 = 50.0


# ---------------------------------------------------------------- file writers

def write_wrdata(path, names, columns):
    """names: header names (a complex vector's name twice); columns: equal-length arrays."""
    data = np.column_stack(columns)
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" " + " ".join(f"{n:<15s}" for n in names) + "\n")
        np.savetxt(fh, data, fmt="% .8e", delimiter=" ")


def write_s2p(path, f, s, comment):
    """Touchstone v1, Hz, S, RI, R 50; s has shape (N, 2, 2); data order S11 S21 S12 S22."""
    with open(path, "w", encoding="ascii") as fh:
        fh.write(f"! {comment}\n! written by tests/cases/make_cases.py\n# Hz S RI R 50\n")
        for fk, sk in zip(f, s):
            vals = [sk[0, 0], sk[1, 0], sk[0, 1], sk[1, 1]]
            fh.write(f"{fk:.6e} " + " ".join(f"{v.real: .9e} {v.imag: .9e}" for v in vals) + "\n")


def time_grid(t_end, dt_min, dt_max, seed):
    """A seeded non-uniform grid from 0 to t_end, like a simulator's accepted steps."""
    rng = np.random.default_rng(seed)
    n = int(2 * t_end / (dt_min + dt_max)) + 16
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(dt_min, dt_max, n))])
    while t[-1] < t_end:
        t = np.concatenate([t, t[-1] + np.cumsum(rng.uniform(dt_min, dt_max, 1000))])
    return t[t <= t_end]


# ---------------------------------------------------------------- two-tone (IIP3)

def amp_from_dbm(p_dbm):
    """Amplitude at a matched 50 ohm port (EMF / 2) of a source with p_dbm available:
    P_av = EMF^2 / (8 Z0) = A^2 / (2 Z0), A = EMF / 2."""
    return math.sqrt(2 * Z0 * 1e-3 * 10 ** (p_dbm / 10))


def iip3_known_dbm(a1, a3):
    """IIP3 of y = a1 x + a3 x^3: the extrapolated IM3 (3/4 |a3| A^3) meets the linear
    fundamental (|a1| A) at A^2 = (4/3) |a1 / a3|; in dBm available at a matched port,
    10 log10(A^2 / (2 * 50 ohm) / 1 mW)."""
    return 10 * math.log10((4 / 3) * abs(a1 / a3) / (2 * Z0) / 1e-3)


def a3_for_iip3(a1, iip3_dbm):
    return -(4 / 3) * abs(a1) / (2 * Z0 * 1e-3 * 10 ** (iip3_dbm / 10))


def two_tone_record(path, a1, a3, pin_dbm, f1=2.43e9, f2=2.47e9, gain=1.0, offset=0.0,
                    t_end=130e-9, seed=1):
    """v(rfin) = two tones of amplitude A each (a settling start before 20 ns);
    v(rfout) = offset + gain * (a1 x + a3 x^3)."""
    t = time_grid(t_end, 1.0e-12, 3.0e-12, seed)
    amp = amp_from_dbm(pin_dbm)
    env = 1 - np.exp(-t / 2e-9)  # start-up before the window; 1 - 5e-5 at 20 ns, 1 - 2e-9 at 40 ns
    x = amp * env * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t + 0.7))
    y = offset + gain * (a1 * x + a3 * x ** 3)
    write_wrdata(path, ["time", "v(rfin)", "v(rfout)"], [t, x, y])
    return amp


# ---------------------------------------------------------------- ripple sidebands

def am_pm_record(path, m=0.0, beta=0.0, fc=2.448e9, fm=16e6, carrier=0.2, offset=0.9,
                 probes=(), t_end=300e-9, seed=2):
    """v(rfout) = offset + C (1 + m cos wm t) cos(wc t + beta sin wm t).

    With AM in cos and PM in sin the lower sideband is C (m - beta') / 2 and the upper
    C (m + beta') / 2 to first order, beta' = 2 J1(beta) / J0(beta): AM alone gives
    -20 log10(2 / m) dBc on both sides, PM alone 20 log10(J1 / J0) on both sides.
    probes: (name, dc, amplitude at fm) columns, read back as rip16_<node>_mv.
    """
    t = time_grid(t_end, 1.0e-12, 3.0e-12, seed)
    wm, wc = 2 * np.pi * fm, 2 * np.pi * fc
    v = offset + carrier * (1 + m * np.cos(wm * t)) * np.cos(wc * t + beta * np.sin(wm * t))
    names, cols = ["time", "v(rfout)"], [t, v]
    for k, (name, dc, amp) in enumerate(probes):
        names.append(name)
        cols.append(dc + amp * np.cos(wm * t + 0.3 * k) + 1e-3 * np.cos(wc * t))
    write_wrdata(path, names, cols)


def bessel_j(n, x, steps=20001):
    """J_n(x) = (1/pi) integral_0^pi cos(n tau - x sin tau) d tau (trapezoid, exact enough)."""
    tau = np.linspace(0, np.pi, steps)
    return np.trapezoid(np.cos(n * tau - x * np.sin(tau)), tau) / np.pi


# ---------------------------------------------------------------- function record

FUNC = dict(freq=2.45e9, vin=0.0032, g_hi=10.0, g_lo=2.5, e1=250e-9, e2=450e-9, tau=8e-9,
            cg=0.9, dip=0.12, wins=dict(hi1=(100e-9, 200e-9), lo=(300e-9, 400e-9), hi2=(500e-9, 600e-9)))


def func_record(path, seed=3, **kw):
    """A range round trip: gain g_hi until e1, g_lo until e2, g_hi after; each change
    settles exponentially with tau. v(x1.cg_on) sits at cg, dips by `dip` at each edge and
    recovers with tau: settle within 5 mV takes tau ln(dip / 5 mV); its least value is cg - dip."""
    p = dict(FUNC, **kw)
    t = time_grid(650e-9, 2e-12, 8e-12, seed)
    w = 2 * np.pi * p["freq"]
    vin = 0.6 + p["vin"] * np.cos(w * t)

    def step(t0, a, b):
        return np.where(t < t0, a, b + (a - b) * np.exp(-np.clip(t - t0, 0, None) / p["tau"]))

    g = step(p["e1"], p["g_hi"], p["g_lo"])
    g = np.where(t < p["e2"], g, step(p["e2"], p["g_lo"], p["g_hi"]))
    vout = 1.2 + g * p["vin"] * np.cos(w * t + 2.0)
    cg = np.full_like(t, p["cg"])
    for te in (p["e1"], p["e2"]):
        sel = t >= te
        cg[sel] -= p["dip"] * np.exp(-(t[sel] - te) / p["tau"])
    write_wrdata(path, ["time", "v(rfin)", "v(rfout)", "v(x1.cg_on)"], [t, vin, vout, cg])
    return p


def gate_bumps(t, level, bumps, rise=2e-9, hold=20e-9, fall=5e-9):
    """level plus a trapezoid of each signed height from its edge: up in rise, flat for hold,
    back in fall. Its plateau is far longer than a few carrier cycles, so a moving mean of
    them reads each height exactly."""
    v = np.full_like(t, level)
    for te, h in bumps:
        x = t - te
        up = np.clip(x / rise, 0, 1)
        down = np.clip((x - rise - hold) / fall, 0, 1)
        v += h * (up - down)
    return v


# ---------------------------------------------------------------- two-ports

F_SP = np.round(np.linspace(0.1e9, 30e9, 599), 3)  # 0.05 GHz steps: 2.45 GHz is a point


def pad_s(f, loss_db=6.0):
    """A matched attenuator: S11 = S22 = 0, S21 = S12 = 1/K, K = 10^(loss/20);
    mu = (1 - 0) / (|0 - Delta * 0| + 1/K^2) = K^2 = 3.981 for 6 dB."""
    k = 10 ** (loss_db / 20)
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 1 / k
    return s


def s22_mag(f):
    """|S22| peaks at 0.9 at 3.0 GHz."""
    return 0.5 + 0.4 * np.exp(-(((f - 3e9) / 1e9) ** 2))


def unilateral_s(f, s22=None):
    """S12 = 0: Delta = S11 S22, S22 - Delta conj(S11) = S22 (1 - |S11|^2), so
    mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22|, whatever S11 and S21."""
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 0] = 0.3 * np.exp(-1j * np.pi / 3)
    s[:, 1, 0] = 4.0 * np.exp(1j * 1.745)          # |S21| = 4: 12.04 dB
    mag = s22_mag(f) if s22 is None else np.full(len(f), s22)
    s[:, 1, 1] = mag * np.exp(-1j * np.pi / 6)
    return s


def main():
    write_s2p(os.path.join(HERE, "pad6db.s2p"), F_SP, pad_s(F_SP),
              "matched 6 dB attenuator: mu = 10^(6/10) = 3.981 everywhere, s21 = -6.00 dB")
    write_s2p(os.path.join(HERE, "unilateral.s2p"), F_SP, unilateral_s(F_SP),
              "unilateral amplifier: mu = 1/|S22|, least 1/0.9 = 1.1111 at 3.00 GHz, s21 = 12.04 dB")
    write_s2p(os.path.join(HERE, "unilateral_unstable.s2p"), F_SP, unilateral_s(F_SP, s22=1.25),
              "unilateral with |S22| = 1.25: mu = 0.8, potentially unstable")


if __name__ == "__main__":
    main()
