#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402

CUBIC_SLOPE = 3.0        # dB/dB of IM3 for a cubic law
# a level pair qualifies within this of the cubic slope. The decks' levels (-44 to -36 dBm) keep
# the reading in the small-signal region; at 0.03 the transient's own scatter refused every
# pair at ff_cold (3.031 and 3.032 dB/dB)
SLOPE_TOL = 0.1
PAIR_SPACING = (3.0, 5.0)  # dB between the two levels of a pair
INPUT_TOL_DB = 0.2       # the records' input tones must step as their labels do


def _file_level(text, what):
    parts = text.rsplit(":", 1)
    if len(parts) != 2:
        raise rm.MeasError(f"{what} {text!r}: need FILE:PIN")
    try:
        return parts[0], float(parts[1])
    except ValueError:
        raise rm.MeasError(f"{what} {text!r}: {parts[1]!r} is not a number") from None


def _read(args, name, pin, margin_db):
    record = rm.read_transient(args.dir, name)
    t = record.scale
    sides, worse, floor = rm.iip3_two_tone(t, record.real(args.out), args.f1, args.f2, args.t0,
                                           pin, args.tw, record.path, margin_db)
    (vin_f1,) = rm.dft_tones(t, record.real(args.inp), [args.f1], args.t0, args.tw, record.path)
    return sides, worse, floor, abs(vin_f1)


def _level_figures(sides, worse, floor, vin):
    return [("iip3_dbm", sides[worse][0]),
            ("iip3_lower_dbm", sides["lower"][0]),
            ("iip3_upper_dbm", sides["upper"][0]),
            ("fund_out_dbv", rm.dbv_rms(sides[worse][1])),
            ("im3_out_dbv", rm.dbv_rms(sides[worse][2])),
            ("fund_in_dbv", rm.dbv_rms(vin)),
            ("im3_margin_db", rm.db20(sides[worse][2]) - rm.db20(floor))]


def _tag(pin):
    return f"{'m' if pin < 0 else 'p'}{abs(pin):g}".replace(".", "p")


def choose_level(args):
    """The row's IIP3 at the upper level of the highest pair whose IM3 rises 3.0 +- 0.1 dB/dB."""
    levels = sorted((_file_level(text, "--level") for text in args.level), key=lambda fl: fl[1])
    if len(levels) < 2:
        raise rm.MeasError("--level: need at least two levels for an IM3 slope")
    for (_, a), (_, b) in zip(levels, levels[1:]):
        if not PAIR_SPACING[0] <= b - a <= PAIR_SPACING[1]:
            raise rm.MeasError(f"levels {a:g} and {b:g} dBm are {b - a:g} dB apart; a pair needs "
                               f"{PAIR_SPACING[0]:g} to {PAIR_SPACING[1]:g} dB")

    # every level, with those too near the floor kept as unmeasured (read with no margin)
    read, refused = {}, {}
    for name, pin in levels:
        sides, worse, floor, vin = _read(args, name, pin, -300.0)
        margin = rm.db20(sides[worse][2]) - rm.db20(floor)
        if margin > args.margin_db:
            read[pin] = (sides, worse, floor, vin)
        else:
            refused[pin] = margin
    for (_, a), (_, b) in zip(levels, levels[1:]):
        if a in read and b in read:
            step = rm.db20(read[b][3]) - rm.db20(read[a][3])
            if abs(step - (b - a)) > INPUT_TOL_DB:
                raise rm.MeasError(f"the input tone rises {step:.2f} dB from the {a:g} to the {b:g} dBm "
                                   "record: the records are not at their labelled levels")

    # slopes on the side that is worse at the upper level
    slopes = {}
    for (_, a), (_, b) in zip(levels, levels[1:]):
        if a in read and b in read:
            side = read[b][1]
            slopes[(a, b)] = (rm.db20(read[b][0][side][2]) - rm.db20(read[a][0][side][2])) / (b - a)
    figures = [(f"im3_slope_{_tag(a)}_{_tag(b)}", s) for (a, b), s in slopes.items()]
    figures += [(f"im3_margin_{_tag(p)}_db", rm.db20(r[0][r[1]][2]) - rm.db20(r[2])) for p, r in read.items()]
    chosen = [pair for pair, s in slopes.items() if abs(s - CUBIC_SLOPE) <= SLOPE_TOL]
    if not chosen:
        found = ", ".join(f"{s:.3f} from {a:g} to {b:g} dBm" for (a, b), s in slopes.items()) or "none measurable"
        low = ", ".join(f"{p:g} dBm ({m:.1f} dB)" for p, m in refused.items())
        raise rm.MeasError(f"no pair of levels where IM3 rises {CUBIC_SLOPE:.2f} +- {SLOPE_TOL:g} dB/dB: "
                           f"slopes {found}" + (f"; within {args.margin_db:g} dB of the floor: {low}" if low else ""))
    a, b = max(chosen, key=lambda pair: pair[1])
    return (_level_figures(*read[b])
            + [("iip3_level_dbm", b), ("iip3_pair_dbm", a), ("im3_slope_db_per_db", slopes[(a, b)])]
            + figures)


def measure(argv=None):
    parser = rm.run_parser("Input IP3 from the two-tone bench: reads iip3.txt (time, v(rfin), v(rfout)).", "iip3.txt")
    parser.add_argument("--pin-dbm", type=float, help="available power of each tone, dBm")
    parser.add_argument("--t0", type=float, required=True, help="window start, s")
    parser.add_argument("--tw", type=float, default=100e-9,
                        help="window length, s (100 ns: 10 MHz bins, on which both tones and "
                        "both IM3 products fall)")
    parser.add_argument("--f1", type=float, default=2.43e9)
    parser.add_argument("--f2", type=float, default=2.47e9)
    parser.add_argument("--out", default="v(rfout)")
    parser.add_argument("--inp", default="v(rfin)")
    parser.add_argument("--margin-db", type=float, default=20.0,
                        help="least height of the IM3 tone over the measurement floor")
    parser.add_argument("--level", action="append", default=[],
                        help="FILE:PIN, one record a level, two or more: iip3_dbm is read at the upper "
                        "level of the highest adjacent pair where IM3 rises 3.0 +- 0.1 dB/dB")
    args = parser.parse_args(argv)
    if args.level:
        if args.pin_dbm is not None:
            raise rm.MeasError("--level reads every record itself: give no --pin-dbm with it")
        return choose_level(args)
    if args.pin_dbm is None:
        raise rm.MeasError("need --pin-dbm, or two or more --level FILE:PIN")
    return _level_figures(*_read(args, args.file, args.pin_dbm, args.margin_db))


def main(argv=None):
    return rm.run_main(measure, argv, "post_iip3")


if __name__ == "__main__":
    sys.exit(main())
