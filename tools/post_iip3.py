#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402


def measure(argv=None):
    parser = rm.run_parser("Input IP3 from the two-tone bench: reads iip3.txt (time, v(rfin), v(rfout)).", "iip3.txt")
    parser.add_argument("--pin-dbm", type=float, required=True, help="available power of each tone, dBm")
    parser.add_argument("--t0", type=float, required=True, help="window start, s")
    parser.add_argument("--tw", type=float, default=100e-9,
                        help="window length, s (100 ns: 10 MHz bins, on which both tones and "
                        "both IM3 products fall)")
    parser.add_argument("--f1", type=float, default=2.43e9)
    parser.add_argument("--f2", type=float, default=2.47e9)
    parser.add_argument("--out", default="v(rfout)")
    parser.add_argument("--inp", default="v(rfin)")
    parser.add_argument("--also", help="FILE:PIN, a second record at PIN dBm each, for "
                        "iip3_also_dbm and the IM3 slope (3 dB/dB for a cubic law)")
    args = parser.parse_args(argv)

    # main record, worse side
    record = rm.read_transient(args.dir, args.file)
    t = record.scale
    sides, worse, floor = rm.iip3_two_tone(t, record.real(args.out), args.f1, args.f2, args.t0,
                                           args.pin_dbm, args.tw, record.path)
    (vin_f1,) = rm.dft_tones(t, record.real(args.inp), [args.f1], args.t0, args.tw, record.path)
    figures = [("iip3_dbm", sides[worse][0]),
               ("iip3_lower_dbm", sides["lower"][0]),
               ("iip3_upper_dbm", sides["upper"][0]),
               ("fund_out_dbv", rm.dbv_rms(sides[worse][1])),
               ("im3_out_dbv", rm.dbv_rms(sides[worse][2])),
               ("fund_in_dbv", rm.dbv_rms(abs(vin_f1))),
               ("im3_margin_db", rm.db20(sides[worse][2]) - rm.db20(floor))]
    if not args.also:
        return figures

    # second level and the IM3 slope on the main record's worse side
    parts = args.also.rsplit(":", 1)
    if len(parts) != 2:
        raise rm.MeasError(f"--also {args.also!r}: need FILE:PIN")
    try:
        pin2 = float(parts[1])
    except ValueError:
        raise rm.MeasError(f"--also {args.also!r}: {parts[1]!r} is not a number") from None
    if abs(pin2 - args.pin_dbm) < 1.0:
        raise rm.MeasError(f"--also level {pin2:g} dBm is within 1 dB of --pin-dbm: no slope")
    record2 = rm.read_transient(args.dir, parts[0])
    sides2, worse2, _ = rm.iip3_two_tone(record2.scale, record2.real(args.out), args.f1, args.f2,
                                         args.t0, pin2, args.tw, record2.path)
    slope = (rm.db20(sides[worse][2]) - rm.db20(sides2[worse][2])) / (args.pin_dbm - pin2)
    return figures + [("iip3_also_dbm", sides2[worse2][0]), ("im3_slope_db_per_db", slope)]


def main(argv=None):
    return rm.run_main(measure, argv, "post_iip3")


if __name__ == "__main__":
    sys.exit(main())
