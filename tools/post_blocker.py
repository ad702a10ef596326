#!/usr/bin/env python3
import datetime
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post_func  # noqa: E402
import rfmeas as rm  # noqa: E402

WANTED = "v(srcw)"      # the wanted tone's EMF alone
SOURCE = "v(src)"       # the whole EMF, wanted and blocker
OUTPUT = "v(rfout)"
CANCEL_MARGIN_DB = 20.0  # the blocker left in the difference, under the wanted tone's output
GUARD = 20e-9            # the gain must stay back for this long before the record ends


def dbm_from_emf(emf):
    """Available power of a 50 ohm source of peak EMF emf: emf^2 / (8 x 50 ohm)."""
    return 10.0 * math.log10(emf ** 2 / (8.0 * 50.0) / 1e-3)


def _aligned(record, alone):
    """The alone run's vectors on the main run's time points."""
    t, ta = record.scale, alone.scale
    for rec in (record, alone):
        if np.any(np.diff(rec.scale) <= 0):
            raise rm.MeasError(f"{rec.path}: time does not increase (two runs in one file?)")
    if ta[0] > t[0] + 1e-15 or ta[-1] < t[-1] - 1e-15:
        raise rm.MeasError(f"{alone.path}: record {ta[0]:.4g} to {ta[-1]:.4g} s does not cover "
                           f"{record.path}'s {t[0]:.4g} to {t[-1]:.4g} s")
    return {name: np.interp(t, ta, alone.real(name)) for name in (WANTED, SOURCE, OUTPUT)}


def _window(t, start, tw, what):
    if start < t[0] - 1e-15 or start + tw > t[-1] + 1e-15:
        raise rm.MeasError(f"{what} window {start:.4g} to {start + tw:.4g} s lies outside the record "
                           f"{t[0]:.4g} to {t[-1]:.4g} s")
    return start


def measure(argv=None):
    parser = rm.run_parser("Blocker case: the wanted tone's gain during and after a blocker, from a run "
                           "with the wanted tone and the same run without it.", "blocker.txt")
    parser.add_argument("--alone", default="blocker_alone.txt", help="the run without the wanted tone")
    parser.add_argument("--f-wanted", type=float, default=2.45e9)
    parser.add_argument("--f-blocker", type=float, default=2.40e9)
    parser.add_argument("--on", type=float, required=True, help="blocker start, s")
    parser.add_argument("--off", type=float, required=True, help="blocker end, s")
    parser.add_argument("--tw", type=float, default=100e-9,
                        help="gain windows, s, whole cycles of both tones (100 ns: 245 and 240)")
    parser.add_argument("--tol-db", type=float, default=0.5, help="recovery band about the undisturbed gain")
    parser.add_argument("--fine-db", type=float,
                        help="a second, narrower band: recovery_fine_ns, until the gain stays within it")
    parser.add_argument("--probe", action="append", default=[],
                        help="a node of the main run: its mean shift over the blocker's last window "
                        "(shift_NODE_mv) and over the record's last --probe-span (end_NODE_mv), and "
                        "the time after the blocker until the shift of its moving mean falls under "
                        "half of that (half_NODE_ns), where it does within the record")
    parser.add_argument("--probe-span", type=float, default=10e-9,
                        help="moving mean of a probed node, s")
    parser.add_argument("--probe-floor", type=float, default=0.1e-3,
                        help="a probed shift under this (V) has nothing to return from: half_NODE_ns is 0")
    parser.add_argument("--env-cycles", type=int, default=10,
                        help="cycles of the wanted tone in the sliding DFT of the recovery")
    parser.add_argument("--md", help="also write the record to this markdown file")
    parser.add_argument("--run", help="the command that made the records, for --md")
    parser.add_argument("--netlists", help="what the run simulated, for --md")
    parser.add_argument("--corner", help="the corner of the run, for --md")
    args = parser.parse_args(argv)
    if args.md and not (args.run and args.netlists):
        raise rm.MeasError("--md needs --run and --netlists: the command and what it simulated")
    if not args.off - args.on >= args.tw:
        raise rm.MeasError(f"blocker from {args.on:.4g} to {args.off:.4g} s is shorter than a "
                           f"{args.tw:.4g} s window")
    if not args.tol_db > 0:
        raise rm.MeasError(f"--tol-db {args.tol_db}: must be positive")
    if args.fine_db is not None and not 0 < args.fine_db < args.tol_db:
        raise rm.MeasError(f"--fine-db {args.fine_db}: must be positive and under --tol-db")

    folder = rm.run_dir(args.dir)
    record = rm.read_transient(folder, args.file)
    alone = rm.read_transient(folder, args.alone)
    t = record.scale
    wanted, source, out = (record.real(n) for n in (WANTED, SOURCE, OUTPUT))
    other = _aligned(record, alone)

    # the wanted tone in the main run only, the same blocker in both
    fw, fb, tw = args.f_wanted, args.f_blocker, args.tw
    undisturbed = _window(t, args.on - tw, tw, "undisturbed")
    blocked = _window(t, args.off - tw, tw, "blocked")
    (w_in,) = rm.dft_tones(t, wanted, [fw], undisturbed, tw, record.path)
    (w_alone,) = rm.dft_tones(alone.scale, alone.real(WANTED), [fw], undisturbed, tw, alone.path)
    if abs(w_alone) > 1e-3 * abs(w_in):
        raise rm.MeasError(f"{alone.path}: the alone record carries the wanted tone "
                           f"({abs(w_alone):.3g} V against {abs(w_in):.3g} V): records swapped?")
    if not abs(w_in) > 0:
        raise rm.MeasError(f"{record.path}: no wanted tone at {fw:.6g} Hz in {WANTED}")
    (b_main,) = rm.dft_tones(t, source - wanted, [fb], blocked, tw, record.path)
    (b_alone,) = rm.dft_tones(alone.scale, alone.real(SOURCE) - alone.real(WANTED), [fb], blocked, tw,
                              alone.path)
    if not abs(b_main) > 100 * abs(w_in):
        raise rm.MeasError(f"{record.path}: no blocker at {fb:.6g} Hz between {blocked:.4g} and "
                           f"{blocked + tw:.4g} s")
    if abs(b_alone - b_main) > 1e-3 * abs(b_main):
        raise rm.MeasError(f"{alone.path}: its blocker ({abs(b_alone):.6g} V) is not the main run's "
                           f"({abs(b_main):.6g} V)")
    end = _window(t, t[-1] - tw, tw, "end")
    after = _window(t, args.off, tw, "after")
    for name, start in (("undisturbed", undisturbed), ("after", after)):
        (b,) = rm.dft_tones(t, source - wanted, [fb], start, tw, record.path)
        if abs(b) > 1e-3 * abs(b_main):
            raise rm.MeasError(f"{record.path}: the blocker is on in the {name} window {start:.4g} to "
                               f"{start + tw:.4g} s: --on and --off are not its start and end")

    # the difference is the wanted tone's response alone; on whole cycles of both tones the
    # products of the two (on 50 MHz steps) fall on other bins
    diff = out - other[OUTPUT]
    gains = {}
    for name, start in (("undisturbed", undisturbed), ("blocked", blocked)):
        d_w, d_b = rm.dft_tones(t, diff, [fw, fb], start, tw, record.path)
        (w,) = rm.dft_tones(t, wanted, [fw], start, tw, record.path)
        gains[name] = rm.db20(d_w) - rm.db20(w)
        if name == "blocked":
            (o_b,) = rm.dft_tones(t, out, [fb], start, tw, record.path)
            leak = abs(d_b)
            if not leak * 10 ** (CANCEL_MARGIN_DB / 20) < abs(d_w):
                raise rm.MeasError(f"the blocker does not cancel between the runs: {leak:.3g} V of it "
                                   f"is left in the difference, within {CANCEL_MARGIN_DB:g} dB of the "
                                   f"wanted tone's {abs(d_w):.3g} V")
            cancel_db = rm.db20(leak) - rm.db20(o_b) if leak > 0 else -300.0

    # recovery: the sliding DFT of the difference back within the band about the undisturbed gain
    half = args.env_cycles / fw / 2.0
    t_end = t[-1] - half
    span = t_end - args.off
    if span < 2 * GUARD:
        raise rm.MeasError(f"{record.path}: the record ends {t[-1] - args.off:.4g} s after the blocker; "
                           f"the recovery needs at least {2 * GUARD + half:.3g} s")
    recoveries = []
    for tol in [args.tol_db] + ([args.fine_db] if args.fine_db is not None else []):
        r = post_func.gain_settle(t, wanted, diff, fw, args.env_cycles, args.off, t_end,
                                  gains["undisturbed"], abs(w_in), tol, record.path)
        if r > span - GUARD:
            raise rm.MeasError(f"{record.path}: the wanted gain is not back within {tol:g} dB of "
                               f"{gains['undisturbed']:.3f} dB for the last {GUARD * 1e9:.0f} ns of the record")
        recoveries.append(r)
    recovery = recoveries[0]
    (d_end,) = rm.dft_tones(t, diff, [fw], end, tw, record.path)
    (w_end,) = rm.dft_tones(t, wanted, [fw], end, tw, record.path)

    during = (t >= args.on) & (t <= args.off)
    figures = [("wanted_dbm", dbm_from_emf(abs(w_in))),
               ("blocker_dbm", dbm_from_emf(abs(b_main))),
               ("gain_undisturbed_db", gains["undisturbed"]),
               ("gain_blocked_db", gains["blocked"]),
               ("compression_db", gains["undisturbed"] - gains["blocked"]),
               ("recovery_ns", recovery * 1e9),
               *([("recovery_fine_ns", recoveries[1] * 1e9)] if len(recoveries) > 1 else []),
               ("gain_end_db", rm.db20(d_end) - rm.db20(w_end)),
               ("rfout_peak_v", float(np.max(out[during]))),
               ("rfout_least_v", float(np.min(out[during]))),
               ("blocker_left_dbc", cancel_db)]
    for node in args.probe:
        figures += probe_shift(t, record.real(node), node, undisturbed, blocked, tw, args.off,
                               t[-1], args.probe_span, args.probe_floor, record.path)
    if args.md:
        write_record(args.md, args, figures)
    return figures


def probe_shift(t, v, node, undisturbed, blocked, tw, t_off, t_end, span, floor, path):
    """A node's mean over the blocker's last window less its mean before the blocker, the same
    over the record's last span, and the time after the blocker until its moving mean comes
    back within half of that shift; a node still out by the record's end has no such time."""
    tag = rm.sanitise(node)
    if t_end - span <= t_off:
        raise rm.MeasError(f"{path}: no room for a {span:.3g} s mean of {node} after the blocker")
    area = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2.0)))

    def mean(a, b):
        # the mean over [a, b] from the running trapezoid area; a and b may be arrays
        return (np.interp(b, t, area) - np.interp(a, t, area)) / (b - a)

    before = float(mean(undisturbed, undisturbed + tw))
    shift = float(mean(blocked, blocked + tw)) - before
    end = float(mean(t_end - span, t_end)) - before
    figures = [(f"shift_{tag}_mv", shift * 1e3), (f"end_{tag}_mv", end * 1e3)]
    if abs(shift) < floor:
        return figures + [(f"half_{tag}_ns", 0.0)]
    starts = np.arange(t_off, t_end - span, span / 100.0)
    moved = mean(starts, starts + span) - before
    back = np.abs(moved) <= abs(shift) / 2.0
    if not back[-1]:
        return figures
    k = np.flatnonzero(~back)
    half = 0.0 if len(k) == 0 else starts[k[-1] + 1] + span / 2.0 - t_off
    return figures + [(f"half_{tag}_ns", half * 1e9)]


def write_record(path, args, figures):
    f = dict(figures)
    lines = [
        "<!-- generated by tools/post_blocker.py (make blocker); do not edit -->",
        "# Blocker case: the wanted tone beside a strong blocker"
        + (f", {args.corner}" if args.corner else ""),
        "",
        f"Run: `{args.run}`, {args.netlists}, on {datetime.date.today().isoformat()}.",
        f"High range. The wanted tone at {args.f_wanted / 1e9:g} GHz is {f['wanted_dbm']:.1f} dBm "
        f"available from the 50 ohm source; the blocker at {args.f_blocker / 1e9:g} GHz is "
        f"{f['blocker_dbm']:.1f} dBm from {args.on * 1e9:g} to {args.off * 1e9:g} ns. The same run "
        "without the wanted tone is "
        "subtracted from the run with it, so that the difference at rfout is the wanted tone's "
        "response alone. Each gain is rfout's fundamental in that difference over the wanted "
        f"tone's EMF, by DFT over {args.tw * 1e9:g} ns (whole cycles of both tones): undisturbed "
        "just before the blocker, blocked in its last window, and at the end of the record. The "
        f"recovery is the time from the blocker's end until a sliding DFT of {args.env_cycles} "
        f"cycles ({args.env_cycles / args.f_wanted * 1e9:.1f} ns) stays within {args.tol_db:g} dB of the "
        "undisturbed gain; a recovery under half that span is at the DFT's resolution.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| undisturbed gain | {f['gain_undisturbed_db']:.2f} dB |",
        f"| gain during the blocker | {f['gain_blocked_db']:.2f} dB |",
        f"| compression of the wanted tone | {f['compression_db']:.2f} dB |",
        f"| recovery within {args.tol_db:g} dB after the blocker | {f['recovery_ns']:.1f} ns |",
        *([f"| recovery within {args.fine_db:g} dB after the blocker | {f['recovery_fine_ns']:.1f} ns |"]
          if "recovery_fine_ns" in f else []),
        f"| gain at the end of the record | {f['gain_end_db']:.2f} dB |",
        f"| rfout during the blocker | {f['rfout_least_v']:.2f} to {f['rfout_peak_v']:.2f} V |",
        f"| blocker left in the difference | {f['blocker_left_dbc']:.1f} dBc |",
    ]
    for node in args.probe:
        tag = rm.sanitise(node)
        lines.append(f"| {node}: mean shift in the blocker's last window | {f[f'shift_{tag}_mv']:+.2f} mV |")
        lines.append(f"| {node}: mean shift over the record's last {args.probe_span * 1e9:g} ns | "
                     f"{f[f'end_{tag}_mv']:+.2f} mV |")
        half = f.get(f"half_{tag}_ns")
        lines.append(f"| {node}: back within half of its shift after the blocker | "
                     + (f"{half:.0f} ns |" if half is not None else "not by the record's end |"))
    lines.append("")
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines))


def main(argv=None):
    return rm.run_main(measure, argv, "post_blocker")


if __name__ == "__main__":
    sys.exit(main())
