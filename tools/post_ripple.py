#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402


def measure(argv=None):
    parser = rm.run_parser("Supply-ripple sideband from the ripple bench: reads ripple.txt (time, v(rfout), probes).", "ripple.txt")
    parser.add_argument("--t0", type=float, required=True, help="window start, s")
    parser.add_argument("--fc", type=float, default=2.448e9)
    parser.add_argument("--fm", type=float, default=16e6)
    parser.add_argument("--periods", type=int, default=4,
                        help="ripple periods in the window, on which fc and fc -+ fm must be exact bins")
    parser.add_argument("--out", default="v(rfout)")
    parser.add_argument("--lo-file", help="low-range record of the same carrier")
    args = parser.parse_args(argv)
    if args.periods < 1:
        raise rm.MeasError("--periods must be 1 or more")

    # sidebands of the output, amplitude and phase modulation both
    record = rm.read_transient(args.dir, args.file)
    t = record.scale
    tw = args.periods / args.fm
    worst, lo, hi = rm.sideband_dbc(t, record.real(args.out), args.fc, args.fm, args.t0, tw, record.path)
    figures = [("sideband_dbc", worst), ("sideband_lower_dbc", lo), ("sideband_upper_dbc", hi)]

    # ripple amplitude (peak) at every probed node
    out_vector = record.find(args.out)
    for name in record.names():
        vec = record.vectors[name]
        if vec is out_vector:
            continue
        if "#branch" in name or name.startswith("i("):
            raise rm.MeasError(f"{record.path}: column {name!r} is a current; rip16 reads node voltages")
        (amp,) = rm.dft_tones(t, record.real(name), [args.fm], args.t0, tw, record.path)
        figures.append((f"rip16_{rm.sanitise(name)}_mv", abs(amp) * 1e3))

    if args.lo_file:
        low = rm.read_transient(args.dir, args.lo_file)
        worst_lo, _, _ = rm.sideband_dbc(low.scale, low.real(args.out), args.fc, args.fm, args.t0, tw, low.path)
        figures.append(("sideband_lo_dbc", worst_lo))
    return figures


def main(argv=None):
    return rm.run_main(measure, argv, "post_ripple")


if __name__ == "__main__":
    sys.exit(main())
