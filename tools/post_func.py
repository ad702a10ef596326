#!/usr/bin/env python3
"""Whole-circuit transient benches (func, toggle): gain windows, settling and gate nets.

Reads a wrdata record (time, v(rfin), v(rfout) and probed nodes) and prints:
  --win name:t0:t1            gain_<name>_db, 20 log10 |V_out(f)| / |V_in(f)| by DFT at --freq
                              over the most whole cycles that fit in the window
  windows hi1, lo, hi2        (all three or none) gain_hi_db, the lower high window, and
                              step_db, the one of hi1 - lo and hi2 - lo further from 12.04 dB
  --settle name:t_edge:t_end:win
                              settle_<name>_ns, the time from t_edge until the gain envelope
                              stays within --gain-tol dB of window win's gain, up to t_end
  --delta name:a:b            <name>_db = gain_a - gain_b
  --edge name:t_edge:node     gate_settle_<name>_ns, the time from t_edge until the node stays
                              within --tol of its value at the end of the first window that
                              starts at or after t_edge
  --min node:t_after          min_<node>_v, the least value after t_after, and dip_<node>_mv,
                              the value at t_after less that least value

The gain envelope is a sliding Hann-weighted DFT at --freq over --env-cycles whole cycles
of both v(rfout) and v(rfin), so that DC, harmonics and the bias transients of a range
change drop out. --edge and --min read a node's moving mean over --avg-cycles whole cycles:
the cascode gates carry a few mV of the carrier through Cgd, which is no bias error.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402

STEP_NOMINAL_DB = 20.0 * math.log10(4.0)  # 12.04 dB: one conducting unit of four to out
STEP_WINDOWS = ("hi1", "lo", "hi2")
SAMPLES_PER_CYCLE = 50


def _split(text, n, what):
    parts = text.split(":")
    if len(parts) != n:
        raise rm.MeasError(f"{what} {text!r}: need {n} fields separated by ':'")
    return parts


def _float(text, what):
    try:
        v = float(text)
    except ValueError:
        raise rm.MeasError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise rm.MeasError(f"{what}: {text!r} is not finite")
    return v


def _uniform(t, freq, t0, t1):
    dt = 1.0 / (SAMPLES_PER_CYCLE * freq)
    return np.arange(t0, t1, dt), dt


def cycle_mean(t, v, freq, ncyc):
    """v's moving mean over ncyc whole cycles of freq, on a uniform grid of 1/(50 freq)."""
    if ncyc <= 0:
        return t, v
    tu, dt = _uniform(t, freq, t[0], t[-1])
    n = SAMPLES_PER_CYCLE * ncyc
    if len(tu) <= n:
        raise rm.MeasError(f"record of {t[-1] - t[0]:.4g} s is shorter than {ncyc} cycles")
    vu = np.interp(tu, t, v)
    vm = np.convolve(vu, np.ones(n) / n, mode="valid")
    tm = tu[: len(vm)] + (n - 1) * dt / 2.0  # centre of each averaging span
    return tm, vm


def envelope(t, v, freq, ncyc, t0, t1):
    """Complex amplitude of v at freq by a Hann-weighted DFT over ncyc whole cycles, sliding
    from t0 to t1; each value is stamped with the centre of its span. Over whole cycles the
    Hann window reads a steady tone exactly and rejects DC and harmonics; unlike a plain
    DFT it also rejects a slowly moving DC level (a bias transient) to about 1/ncyc^2."""
    if ncyc < 2:
        raise rm.MeasError(f"--env-cycles {ncyc}: need at least two cycles")
    tu, dt = _uniform(t, freq, t0, t1)
    n = SAMPLES_PER_CYCLE * ncyc
    if len(tu) <= n:
        raise rm.MeasError(f"span {t0:.4g} to {t1:.4g} s is shorter than {ncyc} cycles")
    z = np.interp(tu, t, v) * np.exp(-2j * np.pi * freq * tu)
    w = 1.0 - np.cos(2.0 * np.pi * (np.arange(n) + 0.5) / n)
    amp = np.convolve(z, w * (2.0 / np.sum(w)), mode="valid")
    return tu[: len(amp)] + (n - 1) * dt / 2.0, amp


def settle_time(t, v, t_edge, t_end, tol, path):
    """Time from t_edge until v stays within tol of v(t_end), up to t_end."""
    if t[0] > t_edge or t[-1] < t_end:
        raise rm.MeasError(f"{path}: record {t[0]:.4g} to {t[-1]:.4g} s does not cover "
                           f"{t_edge:.4g} to {t_end:.4g} s")
    return band_exit(t, v, np.interp(t_end, t, v), t_edge, t_end, tol)


def band_exit(t, v, final, t_edge, t_end, tol):
    """Time from t_edge until v stays within tol of final, up to t_end."""
    sel = (t >= t_edge) & (t <= t_end)
    ts, vs = t[sel], v[sel]
    out = np.abs(vs - final) > tol
    if not np.any(out):
        return 0.0
    k = np.flatnonzero(out)[-1]
    # the last point outside the band; it settles by the next point (or by t_end)
    t_in = ts[k + 1] if k + 1 < len(ts) else t_end
    return t_in - t_edge


def gain_settle(t, vin, vout, freq, ncyc, t_edge, t_end, ref_db, ref_in, tol_db, path):
    """Time from t_edge until the gain envelope stays within tol_db of ref_db, up to t_end;
    the input tone must hold at least half its amplitude ref_in throughout."""
    half = ncyc / freq / 2.0
    if t[0] > t_edge - half or t[-1] < t_end + half:
        raise rm.MeasError(f"{path}: record {t[0]:.4g} to {t[-1]:.4g} s does not cover "
                           f"{t_edge:.4g} to {t_end:.4g} s and half a DFT span either side")
    if np.any(np.diff(t) < 0):
        raise rm.MeasError(f"{path}: time does not increase (two runs in one file?)")
    te, zo = envelope(t, vout, freq, ncyc, t_edge - half, t_end + half)
    _, zi = envelope(t, vin, freq, ncyc, t_edge - half, t_end + half)
    if not np.all(np.abs(zi) >= 0.5 * ref_in):
        raise rm.MeasError(f"{path}: no input tone at {freq:.6g} Hz between {t_edge:.4g} and "
                           f"{t_end:.4g} s")
    with np.errstate(divide="ignore"):
        g = 20.0 * np.log10(np.abs(zo) / np.abs(zi))
    g = np.where(np.isfinite(g), g, -1e3)  # no output at all is far outside any band
    return band_exit(te, g, ref_db, t_edge, t_end, tol_db)


def measure(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--file", default="func.txt")
    ap.add_argument("--freq", type=float, default=2.45e9)
    ap.add_argument("--win", action="append", default=[], help="name:t0:t1 (s)")
    ap.add_argument("--settle", action="append", default=[], help="name:t_edge:t_end:window")
    ap.add_argument("--delta", action="append", default=[], help="name:window_a:window_b")
    ap.add_argument("--edge", action="append", default=[], help="name:t_edge:node")
    ap.add_argument("--min", action="append", default=[], dest="mins", help="node:t_after")
    ap.add_argument("--gain-tol", type=float, default=0.1, help="settling band of the gain, dB")
    ap.add_argument("--env-cycles", type=int, default=10,
                    help="cycles of --freq in the sliding DFT of the gain envelope")
    ap.add_argument("--tol", type=float, default=5e-3, help="settling band of a gate net, V")
    ap.add_argument("--avg-cycles", type=int, default=4,
                    help="cycles of --freq in the moving mean for --edge and --min (0: none)")
    ap.add_argument("--out", default="v(rfout)")
    ap.add_argument("--inp", default="v(rfin)")
    a = ap.parse_args(argv)
    if not a.freq > 0:
        raise rm.MeasError(f"--freq {a.freq}: must be positive")
    if not a.gain_tol > 0:
        raise rm.MeasError(f"--gain-tol {a.gain_tol}: must be positive")
    wins = {}
    for w in a.win:
        name, t0, t1 = _split(w, 3, "--win")
        t0, t1 = _float(t0, "--win t0"), _float(t1, "--win t1")
        if not t1 > t0:
            raise rm.MeasError(f"--win {w!r}: t1 must follow t0")
        if name in wins:
            raise rm.MeasError(f"--win {name} given twice")
        wins[name] = (t0, t1)
    if not wins:
        raise rm.MeasError("no --win given")
    given = [w for w in STEP_WINDOWS if w in wins]
    if given and len(given) != len(STEP_WINDOWS):
        missing = ", ".join(w for w in STEP_WINDOWS if w not in wins)
        raise rm.MeasError(f"windows {', '.join(STEP_WINDOWS)} go together: --win {missing} is missing")
    rec = rm.read_transient(a.dir, a.file)
    t = rec.scale
    vin, vout = rec.real(a.inp), rec.real(a.out)
    gains, inputs = {}, {}
    figs = []
    for name, (t0, t1) in wins.items():
        ncyc = math.floor((t1 - t0) * a.freq * (1 + 1e-12))
        if ncyc < 1:
            raise rm.MeasError(f"window {name} holds no whole cycle at {a.freq:.6g} Hz")
        tw = ncyc / a.freq
        (ci,) = rm.dft_tones(t, vin, [a.freq], t0, tw, rec.path)
        (co,) = rm.dft_tones(t, vout, [a.freq], t0, tw, rec.path)
        gains[name] = rm.db20(co) - rm.db20(ci)
        inputs[name] = abs(ci)
        figs.append((f"gain_{rm.sanitise(name)}_db", gains[name]))
    if given:
        s1, s2 = gains["hi1"] - gains["lo"], gains["hi2"] - gains["lo"]
        step = s1 if abs(s1 - STEP_NOMINAL_DB) >= abs(s2 - STEP_NOMINAL_DB) else s2
        figs += [("gain_hi_db", min(gains["hi1"], gains["hi2"])), ("step_db", step),
                 ("step_hi1_db", s1), ("step_hi2_db", s2)]
    for d in a.delta:
        name, wa, wb = _split(d, 3, "--delta")
        for w in (wa, wb):
            if w not in gains:
                raise rm.MeasError(f"--delta {d!r}: no --win {w}")
        figs.append((f"{rm.sanitise(name)}_db", gains[wa] - gains[wb]))
    for s in a.settle:
        name, te, tend, w = _split(s, 4, "--settle")
        te, tend = _float(te, "--settle t_edge"), _float(tend, "--settle t_end")
        if not tend > te:
            raise rm.MeasError(f"--settle {s!r}: t_end must follow t_edge")
        if w not in gains:
            raise rm.MeasError(f"--settle {s!r}: no --win {w}")
        ts = gain_settle(t, vin, vout, a.freq, a.env_cycles, te, tend, gains[w], inputs[w], a.gain_tol,
                         rec.path)
        figs.append((f"settle_{rm.sanitise(name)}_ns", ts * 1e9))
    starts = sorted(wins.values())
    for e in a.edge:
        name, te, node = _split(e, 3, "--edge")
        te = _float(te, "--edge t_edge")
        nxt = [w for w in starts if w[0] >= te]
        if not nxt:
            raise rm.MeasError(f"--edge {e!r}: no window starts after the edge")
        tm, vm = cycle_mean(t, rec.real(node), a.freq, a.avg_cycles)
        ts = settle_time(tm, vm, te, nxt[0][1], a.tol, rec.path)
        figs.append((f"gate_settle_{rm.sanitise(name)}_ns", ts * 1e9))
    for m in a.mins:
        node, ta = _split(m, 2, "--min")
        ta = _float(ta, "--min t_after")
        tm, vm = cycle_mean(t, rec.real(node), a.freq, a.avg_cycles)
        sel = tm >= ta
        if not np.any(sel) or tm[-1] <= ta or tm[0] > ta:
            raise rm.MeasError(f"{rec.path}: the record does not cover {ta:.4g} s and after "
                               f"for --min {node}")
        least = float(np.min(vm[sel]))
        figs.append((f"min_{rm.sanitise(node)}_v", least))
        # the dip: the node's mean at t_after (settled, before the range edges) less its least
        figs.append((f"dip_{rm.sanitise(node)}_mv", 1e3 * (float(np.interp(ta, tm, vm)) - least)))
    return figs


def main(argv=None):
    return rm.run_main(measure, argv, "post_func")


if __name__ == "__main__":
    sys.exit(main())
