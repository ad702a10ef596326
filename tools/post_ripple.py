#!/usr/bin/env python3
"""Supply-ripple sideband from the ripple bench: reads ripple.txt (time, v(rfout), probes).

A carrier --fc (2.448 GHz) under --fm (16 MHz) ripple: the window is --periods whole
ripple periods (4 x 62.5 ns = 250 ns) from --t0, on which fc and fc -+ fm are exact bins.
sideband_dbc is the worse of the two sidebands of v(rfout) relative to its carrier
(amplitude and phase modulation both count); every other column is a probed node, and
rip16_<node>_mv is its fm amplitude (peak, mV). --lo-file names a second record of the
same carrier in the low range, whose worse sideband prints as sideband_lo_dbc.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402


def measure(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--file", default="ripple.txt")
    ap.add_argument("--t0", type=float, required=True, help="window start, s")
    ap.add_argument("--fc", type=float, default=2.448e9)
    ap.add_argument("--fm", type=float, default=16e6)
    ap.add_argument("--periods", type=int, default=4, help="ripple periods in the window")
    ap.add_argument("--out", default="v(rfout)")
    ap.add_argument("--lo-file", help="low-range record of the same carrier")
    a = ap.parse_args(argv)
    if a.periods < 1:
        raise rm.MeasError("--periods must be 1 or more")
    rec = rm.read_transient(a.dir, a.file)
    t = rec.scale
    tw = a.periods / a.fm
    worst, lo, hi = rm.sideband_dbc(t, rec.real(a.out), a.fc, a.fm, a.t0, tw, rec.path)
    figs = [("sideband_dbc", worst), ("sideband_lower_dbc", lo), ("sideband_upper_dbc", hi)]
    out_key = rec.find(a.out)
    for name in rec.names():
        vec = rec.vectors[name]
        if vec is out_key:
            continue
        if "#branch" in name or name.startswith("i("):
            raise rm.MeasError(f"{rec.path}: column {name!r} is a current; rip16 reads node voltages")
        (amp,) = rm.dft_tones(t, rec.real(name), [a.fm], a.t0, tw, rec.path)
        figs.append((f"rip16_{rm.sanitise(name)}_mv", abs(amp) * 1e3))
    if a.lo_file:
        lo_rec = rm.read_transient(a.dir, a.lo_file)
        worst_lo, _, _ = rm.sideband_dbc(lo_rec.scale, lo_rec.real(a.out), a.fc, a.fm, a.t0, tw, lo_rec.path)
        figs.append(("sideband_lo_dbc", worst_lo))
    return figs


def main(argv=None):
    return rm.run_main(measure, argv, "post_ripple")


if __name__ == "__main__":
    sys.exit(main())
