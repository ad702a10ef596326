#!/usr/bin/env python3
"""Input IP3 from the two-tone bench: reads iip3.txt (time, v(rfin), v(rfout)).

Both tones at --pin-dbm each (power available from the 50 ohm source), f1 and f2.
The record is resampled uniformly over exactly --tw (100 ns: 10 MHz bins, on which
2.43, 2.47, 2.39 and 2.51 GHz all fall) from --t0, and the DFT is taken at f1, f2,
2 f1 - f2 and 2 f2 - f1 on v(rfout). Each side's IIP3 = Pin + (P_fund - P_IM3) / 2;
iip3_dbm is the worse (lower) side. fund_out_dbv and im3_out_dbv are that side's output
tones (RMS dBV), fund_in_dbv the f1 tone at rfin, im3_margin_db that IM3 tone over the
measurement floor read on the empty bins (under 20 dB is refused). --also FILE:PIN reads a
second record of the same tones at PIN dBm each and prints that record's worse-side IIP3
(iip3_also_dbm) and the IM3 slope between the two levels on the main record's worse side
(im3_slope_db_per_db, 3 for a cubic law).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402


def measure(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--file", default="iip3.txt")
    ap.add_argument("--pin-dbm", type=float, required=True, help="available power of each tone, dBm")
    ap.add_argument("--t0", type=float, required=True, help="window start, s")
    ap.add_argument("--tw", type=float, default=100e-9, help="window length, s")
    ap.add_argument("--f1", type=float, default=2.43e9)
    ap.add_argument("--f2", type=float, default=2.47e9)
    ap.add_argument("--out", default="v(rfout)")
    ap.add_argument("--inp", default="v(rfin)")
    ap.add_argument("--also", help="FILE:PIN, a second record at PIN dBm each")
    a = ap.parse_args(argv)
    rec = rm.read_transient(a.dir, a.file)
    t = rec.scale
    sides, worse, floor = rm.iip3_two_tone(t, rec.real(a.out), a.f1, a.f2, a.t0, a.pin_dbm, a.tw, rec.path)
    (vin_f1,) = rm.dft_tones(t, rec.real(a.inp), [a.f1], a.t0, a.tw, rec.path)
    figs = [("iip3_dbm", sides[worse][0]),
            ("iip3_lower_dbm", sides["lower"][0]),
            ("iip3_upper_dbm", sides["upper"][0]),
            ("fund_out_dbv", rm.dbv_rms(sides[worse][1])),
            ("im3_out_dbv", rm.dbv_rms(sides[worse][2])),
            ("fund_in_dbv", rm.dbv_rms(abs(vin_f1))),
            ("im3_margin_db", rm.db20(sides[worse][2]) - rm.db20(floor))]
    if a.also:
        parts = a.also.rsplit(":", 1)
        if len(parts) != 2:
            raise rm.MeasError(f"--also {a.also!r}: need FILE:PIN")
        try:
            pin2 = float(parts[1])
        except ValueError:
            raise rm.MeasError(f"--also {a.also!r}: {parts[1]!r} is not a number") from None
        if abs(pin2 - a.pin_dbm) < 1.0:
            raise rm.MeasError(f"--also level {pin2:g} dBm is within 1 dB of --pin-dbm: no slope")
        rec2 = rm.read_transient(a.dir, parts[0])
        sides2, worse2, _ = rm.iip3_two_tone(rec2.scale, rec2.real(a.out), a.f1, a.f2, a.t0, pin2, a.tw, rec2.path)
        slope = (rm.db20(sides[worse][2]) - rm.db20(sides2[worse][2])) / (a.pin_dbm - pin2)
        figs += [("iip3_also_dbm", sides2[worse2][0]), ("im3_slope_db_per_db", slope)]
    return figs


def main(argv=None):
    return rm.run_main(measure, argv, "post_iip3")


if __name__ == "__main__":
    sys.exit(main())
