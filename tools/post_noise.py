#!/usr/bin/env python3
"""Noise figure from the noise bench: reads noise.txt in the run folder.

The deck (see doc/notes/meas-noise.md) runs, on the Sparse solver,
    .noise v(rfout) Vsrc lin 1 2.45e9 2.45e9 1
with the source resistor noiseless (noisy=0), and writes plot noise1 with
    setplot noise1
    wrdata noise.txt all
F = 1 + inoise^2 / (4 k 290 K 50 ohm): the 50 ohm source at 290 K, whatever the
simulation's temperature. Prints nf_db, noise_factor and each element's share of F
(the shares add up to F - 1): the largest ten, and every element whose own name holds 'rg'.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402


def measure(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--file", default="noise.txt")
    ap.add_argument("--freq", type=float, default=2.45e9, help="frequency to read, Hz")
    ap.add_argument("--top", type=int, default=10, help="how many largest shares to print")
    ap.add_argument("--no-shares", action="store_true", help="print nf_db only")
    a = ap.parse_args(argv)
    rec = rm.read_wrdata(rm.data_path(rm.run_dir(a.dir), a.file))
    if rec.scale_name != "frequency":
        raise rm.MeasError(f"{rec.path}: scale is {rec.scale_name!r}, not frequency")
    rows = [i for i, f in enumerate(rec.scale) if abs(f - a.freq) <= 1e-9 * a.freq]
    if len(rows) != 1:
        raise rm.MeasError(f"{rec.path}: {len(rows)} rows at {a.freq:.6g} Hz; need exactly one")
    row = rows[0]
    inoise = rec.real("inoise_spectrum")[row]
    f = rm.noise_factor(inoise)
    figs = [("nf_db", 10.0 * math.log10(f)), ("noise_factor", f)]
    if not a.no_shares:
        shares = rm.noise_shares(rec, row)
        order = sorted(shares, key=lambda e: -shares[e])
        keep = order[: a.top] + [e for e in order[a.top:] if "rg" in e.split(".")[-1]]
        seen = set()
        for e in keep:
            name = "share_" + rm.sanitise(e)
            if name in seen:
                raise rm.MeasError(f"two elements give the figure name {name}")
            seen.add(name)
            figs.append((name, shares[e]))
    return figs


def main(argv=None):
    return rm.run_main(measure, argv, "post_noise")


if __name__ == "__main__":
    sys.exit(main())
