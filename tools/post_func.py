#!/usr/bin/env python3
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


def cycle_mean(t, v, freq, cycles):
    """v's moving mean over whole cycles of freq, on a uniform grid of 1/(50 freq)."""
    if cycles <= 0:
        return t, v
    tu, dt = _uniform(t, freq, t[0], t[-1])
    n = SAMPLES_PER_CYCLE * cycles
    if len(tu) <= n:
        raise rm.MeasError(f"record of {t[-1] - t[0]:.4g} s is shorter than {cycles} cycles")
    vu = np.interp(tu, t, v)
    vm = np.convolve(vu, np.ones(n) / n, mode="valid")
    tm = tu[: len(vm)] + (n - 1) * dt / 2.0  # centre of each averaging span
    return tm, vm


def envelope(t, v, freq, cycles, t0, t1):
    """Complex amplitude of v at freq, a Hann-weighted DFT over whole cycles sliding from t0 to t1."""
    # over whole cycles the Hann window reads a steady tone exactly and rejects DC and
    # harmonics; unlike a plain DFT it also rejects a slowly moving DC level (a bias
    # transient after a range change) to about 1/cycles^2
    if cycles < 2:
        raise rm.MeasError(f"--env-cycles {cycles}: need at least two cycles")
    tu, dt = _uniform(t, freq, t0, t1)
    n = SAMPLES_PER_CYCLE * cycles
    if len(tu) <= n:
        raise rm.MeasError(f"span {t0:.4g} to {t1:.4g} s is shorter than {cycles} cycles")
    z = np.interp(tu, t, v) * np.exp(-2j * np.pi * freq * tu)
    w = 1.0 - np.cos(2.0 * np.pi * (np.arange(n) + 0.5) / n)
    amp = np.convolve(z, w * (2.0 / np.sum(w)), mode="valid")
    return tu[: len(amp)] + (n - 1) * dt / 2.0, amp


def settle_time(t, v, t_edge, t_end, tol, path):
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

    # settled by the point after the last one outside the band (or by t_end)
    k = np.flatnonzero(out)[-1]
    t_in = ts[k + 1] if k + 1 < len(ts) else t_end
    return t_in - t_edge


def excursions(t, v, t_ref, edges, what):
    """Signed largest departure of v from v(t_ref) from each edge to the next (the last to
    the record's end): the larger of the rise and the fall, with its sign."""
    if not all(b > a for a, b in zip(edges, edges[1:])):
        raise rm.MeasError(f"{what}: edges must increase")
    if not t[0] <= t_ref < edges[0]:
        raise rm.MeasError(f"{what}: t_ref {t_ref:.4g} s must be in the record and before the "
                           f"first edge")
    if edges[-1] >= t[-1]:
        raise rm.MeasError(f"{what}: the record ends at {t[-1]:.4g} s, not after the last edge "
                           f"{edges[-1]:.4g} s")
    ref = float(np.interp(t_ref, t, v))
    out = []
    for a, b in zip(edges, edges[1:] + [np.inf]):
        d = v[(t >= a) & (t < b)] - ref
        if len(d) == 0:
            raise rm.MeasError(f"{what}: no point between {a:.4g} and {b:.4g} s")
        hi, lo = float(np.max(d)), float(np.min(d))
        out.append(hi if hi >= -lo else lo)
    return out


def gain_settle(t, vin, vout, freq, cycles, t_edge, t_end, ref_db, ref_in, tol_db, path):
    half = cycles / freq / 2.0
    if t[0] > t_edge - half or t[-1] < t_end + half:
        raise rm.MeasError(f"{path}: record {t[0]:.4g} to {t[-1]:.4g} s does not cover "
                           f"{t_edge:.4g} to {t_end:.4g} s and half a DFT span either side")
    if np.any(np.diff(t) < 0):
        raise rm.MeasError(f"{path}: time does not increase (two runs in one file?)")

    te, zo = envelope(t, vout, freq, cycles, t_edge - half, t_end + half)
    _, zi = envelope(t, vin, freq, cycles, t_edge - half, t_end + half)
    if not np.all(np.abs(zi) >= 0.5 * ref_in):
        raise rm.MeasError(f"{path}: no input tone at {freq:.6g} Hz between {t_edge:.4g} and "
                           f"{t_end:.4g} s")
    with np.errstate(divide="ignore"):
        g = 20.0 * np.log10(np.abs(zo) / np.abs(zi))
    g = np.where(np.isfinite(g), g, -1e3)  # no output at all is far outside any band
    return band_exit(te, g, ref_db, t_edge, t_end, tol_db)


def measure(argv=None):
    parser = rm.run_parser("Whole-circuit transient benches (func, toggle): gain windows, settling and gate nets.", "func.txt")
    parser.add_argument("--freq", type=float, default=2.45e9)
    parser.add_argument("--win", action="append", default=[],
                        help="name:t0:t1 (s), gain_NAME_db by DFT over the whole cycles in the window; "
                        "hi1, lo and hi2 go together and add gain_hi_db and step_db")
    parser.add_argument("--settle", action="append", default=[],
                        help="name:t_edge:t_end:window, settle_NAME_ns, until the gain envelope stays "
                        "within --gain-tol of the window's gain")
    parser.add_argument("--delta", action="append", default=[],
                        help="name:window_a:window_b, NAME_db = gain_a - gain_b")
    parser.add_argument("--edge", action="append", default=[],
                        help="name:t_edge:node, gate_settle_NAME_ns, until the node stays within --tol "
                        "of its value at the end of the next window")
    parser.add_argument("--min", action="append", default=[], dest="mins",
                        help="node:t_after, min_NODE_v after t_after and dip_NODE_mv below the value at t_after")
    parser.add_argument("--excursion", action="append", default=[],
                        help="node:t_ref:t_edge[:t_edge...], excursion_NODE_eK_mv after each edge from the "
                        "value at t_ref, signed, and excursion_NODE_mv, the worst of them")
    parser.add_argument("--gain-tol", type=float, default=0.1, help="settling band of the gain, dB")
    parser.add_argument("--env-cycles", type=int, default=10,
                        help="cycles of --freq in the sliding DFT of the gain envelope")
    parser.add_argument("--tol", type=float, default=5e-3, help="settling band of a gate net, V")
    parser.add_argument("--avg-cycles", type=int, default=4,
                        help="cycles of --freq in the moving mean for --edge and --min (0: none)")
    parser.add_argument("--out", default="v(rfout)")
    parser.add_argument("--inp", default="v(rfin)")
    args = parser.parse_args(argv)
    if not args.freq > 0:
        raise rm.MeasError(f"--freq {args.freq}: must be positive")
    if not args.gain_tol > 0:
        raise rm.MeasError(f"--gain-tol {args.gain_tol}: must be positive")

    # windows
    windows = {}
    for text in args.win:
        name, t0, t1 = _split(text, 3, "--win")
        t0, t1 = _float(t0, "--win t0"), _float(t1, "--win t1")
        if not t1 > t0:
            raise rm.MeasError(f"--win {text!r}: t1 must follow t0")
        if name in windows:
            raise rm.MeasError(f"--win {name} given twice")
        windows[name] = (t0, t1)
    if not windows:
        raise rm.MeasError("no --win given")
    given = [w for w in STEP_WINDOWS if w in windows]
    if given and len(given) != len(STEP_WINDOWS):
        missing = ", ".join(w for w in STEP_WINDOWS if w not in windows)
        raise rm.MeasError(f"windows {', '.join(STEP_WINDOWS)} go together: --win {missing} is missing")

    record = rm.read_transient(args.dir, args.file)
    t = record.scale
    vin, vout = record.real(args.inp), record.real(args.out)

    # gain in each window
    gains, inputs = {}, {}
    figures = []
    for name, (t0, t1) in windows.items():
        cycles = math.floor((t1 - t0) * args.freq * (1 + 1e-12))
        if cycles < 1:
            raise rm.MeasError(f"window {name} holds no whole cycle at {args.freq:.6g} Hz")
        tw = cycles / args.freq
        (ci,) = rm.dft_tones(t, vin, [args.freq], t0, tw, record.path)
        (co,) = rm.dft_tones(t, vout, [args.freq], t0, tw, record.path)
        gains[name] = rm.db20(co) - rm.db20(ci)
        inputs[name] = abs(ci)
        figures.append((f"gain_{rm.sanitise(name)}_db", gains[name]))

    # step, the one of the two further from 12.04 dB
    if given:
        s1, s2 = gains["hi1"] - gains["lo"], gains["hi2"] - gains["lo"]
        step = s1 if abs(s1 - STEP_NOMINAL_DB) >= abs(s2 - STEP_NOMINAL_DB) else s2
        figures += [("gain_hi_db", min(gains["hi1"], gains["hi2"])), ("step_db", step),
                    ("step_hi1_db", s1), ("step_hi2_db", s2)]

    for text in args.delta:
        name, wa, wb = _split(text, 3, "--delta")
        for w in (wa, wb):
            if w not in gains:
                raise rm.MeasError(f"--delta {text!r}: no --win {w}")
        figures.append((f"{rm.sanitise(name)}_db", gains[wa] - gains[wb]))

    # gain settling
    for text in args.settle:
        name, te, tend, w = _split(text, 4, "--settle")
        te, tend = _float(te, "--settle t_edge"), _float(tend, "--settle t_end")
        if not tend > te:
            raise rm.MeasError(f"--settle {text!r}: t_end must follow t_edge")
        if w not in gains:
            raise rm.MeasError(f"--settle {text!r}: no --win {w}")
        ts = gain_settle(t, vin, vout, args.freq, args.env_cycles, te, tend, gains[w], inputs[w],
                         args.gain_tol, record.path)
        figures.append((f"settle_{rm.sanitise(name)}_ns", ts * 1e9))

    # gate nets, through a moving mean because the cascode gates carry a few mV of the
    # carrier through Cgd, which is no bias error
    starts = sorted(windows.values())
    for text in args.edge:
        name, te, node = _split(text, 3, "--edge")
        te = _float(te, "--edge t_edge")
        following = [w for w in starts if w[0] >= te]
        if not following:
            raise rm.MeasError(f"--edge {text!r}: no window starts after the edge")
        tm, vm = cycle_mean(t, record.real(node), args.freq, args.avg_cycles)
        ts = settle_time(tm, vm, te, following[0][1], args.tol, record.path)
        figures.append((f"gate_settle_{rm.sanitise(name)}_ns", ts * 1e9))

    for text in args.mins:
        node, ta = _split(text, 2, "--min")
        ta = _float(ta, "--min t_after")
        tm, vm = cycle_mean(t, record.real(node), args.freq, args.avg_cycles)
        sel = tm >= ta
        if not np.any(sel) or tm[-1] <= ta or tm[0] > ta:
            raise rm.MeasError(f"{record.path}: the record does not cover {ta:.4g} s and after "
                               f"for --min {node}")
        least = float(np.min(vm[sel]))
        figures.append((f"min_{rm.sanitise(node)}_v", least))
        # the dip is taken from the settled value at t_after, before the range edges
        figures.append((f"dip_{rm.sanitise(node)}_mv", 1e3 * (float(np.interp(ta, tm, vm)) - least)))

    for text in args.excursion:
        parts = text.split(":")
        if len(parts) < 3:
            raise rm.MeasError(f"--excursion {text!r}: need node:t_ref:t_edge[:t_edge...]")
        node, tref = parts[0], _float(parts[1], "--excursion t_ref")
        edges = [_float(x, "--excursion t_edge") for x in parts[2:]]
        tm, vm = cycle_mean(t, record.real(node), args.freq, args.avg_cycles)
        worst = excursions(tm, vm, tref, edges, f"{record.path}: --excursion {node}")
        tag = rm.sanitise(node)
        for k, e in enumerate(worst, 1):
            figures.append((f"excursion_{tag}_e{k}_mv", 1e3 * e))
        figures.append((f"excursion_{tag}_mv", 1e3 * max(worst, key=abs)))
    return figures


def main(argv=None):
    return rm.run_main(measure, argv, "post_func")


if __name__ == "__main__":
    sys.exit(main())
