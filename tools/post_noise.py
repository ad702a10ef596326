#!/usr/bin/env python3
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402


def measure(argv=None):
    parser = rm.run_parser("Noise figure from the noise bench: reads noise.txt in the run folder.", "noise.txt")
    parser.add_argument("--freq", type=float, default=2.45e9, help="frequency to read, Hz")
    parser.add_argument("--top", type=int, default=10,
                        help="how many largest shares to print; every element whose own name holds rg prints too")
    parser.add_argument("--no-shares", action="store_true", help="print nf_db only")
    args = parser.parse_args(argv)

    record = rm.read_record(rm.data_path(rm.run_dir(args.dir), args.file), "frequency")
    rows = [i for i, f in enumerate(record.scale) if abs(f - args.freq) <= 1e-9 * args.freq]
    if len(rows) != 1:
        raise rm.MeasError(f"{record.path}: {len(rows)} rows at {args.freq:.6g} Hz; need exactly one")
    row = rows[0]

    # F against the 50 ohm source at 290 K, whatever the simulation's temperature
    inoise = record.real("inoise_spectrum")[row]
    f = rm.noise_factor(inoise)
    figures = [("nf_db", 10.0 * math.log10(f)), ("noise_factor", f)]
    if args.no_shares:
        return figures

    # shares of F
    shares = rm.noise_shares(record, row)
    order = sorted(shares, key=lambda e: -shares[e])
    keep = order[: args.top] + [e for e in order[args.top:] if "rg" in e.split(".")[-1]]
    seen = set()
    for element in keep:
        name = "share_" + rm.sanitise(element)
        if name in seen:
            raise rm.MeasError(f"two elements give the figure name {name}")
        seen.add(name)
        figures.append((name, shares[element]))
    return figures


def main(argv=None):
    return rm.run_main(measure, argv, "post_noise")


if __name__ == "__main__":
    sys.exit(main())
