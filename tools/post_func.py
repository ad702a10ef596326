#!/usr/bin/env python3
"""Whole-circuit function bench: reads func.txt (time, v(rfin), v(rfout), gate nodes).

For each --win name:t0:t1 the gain 20 log10 |V_out(f)| / |V_in(f)| is taken by DFT at
--freq over the largest whole number of cycles that fits in the window. Windows hi1, lo
and hi2 are required: gain_hi_db is the lower high window, step_db the one of hi1 - lo
and hi2 - lo further from 12.04 dB (both printed as step_hi1_db, step_hi2_db).
--edge name:t_edge:node prints settle_<name>_ns, the time from t_edge until the node stays
within --tol (5 mV) of its value at the end of the first window starting at or after
t_edge. --min node:t_after prints min_<node>_v, the node's least value after t_after, and
dip_<node>_mv, its value at t_after less that least value.
Both read the node's mean over --avg-cycles whole cycles of --freq (a moving mean):
the cascode gates carry a few mV of the carrier through Cgd, which is no bias error
and would otherwise hold a settled gate outside a 5 mV band.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402

STEP_NOMINAL_DB = 20.0 * math.log10(4.0)  # 12.04 dB: one conducting unit of four to out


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


def cycle_mean(t, v, freq, ncyc):
    """v's moving mean over ncyc whole cycles of freq, on a uniform grid of 1/(50 freq)."""
    if ncyc <= 0:
        return t, v
    dt = 1.0 / (50.0 * freq)
    n = 50 * ncyc
    tu = np.arange(t[0], t[-1], dt)
    if len(tu) <= n:
        raise rm.MeasError(f"record of {t[-1] - t[0]:.4g} s is shorter than {ncyc} cycles")
    vu = np.interp(tu, t, v)
    vm = np.convolve(vu, np.ones(n) / n, mode="valid")
    tm = tu[: len(vm)] + (n - 1) * dt / 2.0  # centre of each averaging span
    return tm, vm


def settle_time(t, v, t_edge, t_end, tol, path):
    """Time from t_edge until v stays within tol of v(t_end), up to t_end."""
    if t[0] > t_edge or t[-1] < t_end:
        raise rm.MeasError(f"{path}: record {t[0]:.4g} to {t[-1]:.4g} s does not cover "
                           f"{t_edge:.4g} to {t_end:.4g} s")
    final = np.interp(t_end, t, v)
    sel = (t >= t_edge) & (t <= t_end)
    ts, vs = t[sel], v[sel]
    out = np.abs(vs - final) > tol
    if not np.any(out):
        return 0.0
    k = np.flatnonzero(out)[-1]
    # the last point outside the band; it settles by the next point (or by t_end)
    t_in = ts[k + 1] if k + 1 < len(ts) else t_end
    return t_in - t_edge


def measure(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--file", default="func.txt")
    ap.add_argument("--freq", type=float, default=2.45e9)
    ap.add_argument("--win", action="append", default=[], help="name:t0:t1 (s)")
    ap.add_argument("--edge", action="append", default=[], help="name:t_edge:node")
    ap.add_argument("--min", action="append", default=[], dest="mins", help="node:t_after")
    ap.add_argument("--tol", type=float, default=5e-3, help="settling band, V")
    ap.add_argument("--avg-cycles", type=int, default=4,
                    help="cycles of --freq in the moving mean for --edge and --min (0: none)")
    ap.add_argument("--out", default="v(rfout)")
    ap.add_argument("--inp", default="v(rfin)")
    a = ap.parse_args(argv)
    wins = {}
    for w in a.win:
        name, t0, t1 = _split(w, 3, "--win")
        t0, t1 = _float(t0, "--win t0"), _float(t1, "--win t1")
        if not t1 > t0:
            raise rm.MeasError(f"--win {w!r}: t1 must follow t0")
        if name in wins:
            raise rm.MeasError(f"--win {name} given twice")
        wins[name] = (t0, t1)
    for need in ("hi1", "lo", "hi2"):
        if need not in wins:
            raise rm.MeasError(f"--win {need}:t0:t1 is required")
    rec = rm.read_wrdata(rm.data_path(rm.run_dir(a.dir), a.file), min_rows=2)
    if rec.scale_name != "time":
        raise rm.MeasError(f"{rec.path}: scale is {rec.scale_name!r}, not time")
    t = rec.scale
    vin, vout = rec.real(a.inp), rec.real(a.out)
    gains = {}
    figs = []
    for name, (t0, t1) in wins.items():
        ncyc = math.floor((t1 - t0) * a.freq * (1 + 1e-12))
        if ncyc < 1:
            raise rm.MeasError(f"window {name} holds no whole cycle at {a.freq:.6g} Hz")
        tw = ncyc / a.freq
        (ci,) = rm.dft_tones(t, vin, [a.freq], t0, tw, rec.path)
        (co,) = rm.dft_tones(t, vout, [a.freq], t0, tw, rec.path)
        gains[name] = rm.db20(co) - rm.db20(ci)
        figs.append((f"gain_{rm.sanitise(name)}_db", gains[name]))
    s1, s2 = gains["hi1"] - gains["lo"], gains["hi2"] - gains["lo"]
    step = s1 if abs(s1 - STEP_NOMINAL_DB) >= abs(s2 - STEP_NOMINAL_DB) else s2
    figs += [("gain_hi_db", min(gains["hi1"], gains["hi2"])), ("step_db", step),
             ("step_hi1_db", s1), ("step_hi2_db", s2)]
    starts = sorted(wins.values())
    for e in a.edge:
        name, te, node = _split(e, 3, "--edge")
        te = _float(te, "--edge t_edge")
        nxt = [w for w in starts if w[0] >= te]
        if not nxt:
            raise rm.MeasError(f"--edge {e!r}: no window starts after the edge")
        tm, vm = cycle_mean(t, rec.real(node), a.freq, a.avg_cycles)
        ts = settle_time(tm, vm, te, nxt[0][1], a.tol, rec.path)
        figs.append((f"settle_{rm.sanitise(name)}_ns", ts * 1e9))
    for m in a.mins:
        node, ta = _split(m, 2, "--min")
        ta = _float(ta, "--min t_after")
        tm, vm = cycle_mean(t, rec.real(node), a.freq, a.avg_cycles)
        sel = tm >= ta
        if not np.any(sel) or tm[-1] <= ta:
            raise rm.MeasError(f"{rec.path}: no record after {ta:.4g} s for --min {node}")
        least = float(np.min(vm[sel]))
        figs.append((f"min_{rm.sanitise(node)}_v", least))
        # the dip: the node's mean at t_after (settled, before the range edges) less its least
        figs.append((f"dip_{rm.sanitise(node)}_mv", 1e3 * (float(np.interp(ta, tm, vm)) - least)))
    return figs


def main(argv=None):
    return rm.run_main(measure, argv, "post_func")


if __name__ == "__main__":
    sys.exit(main())
