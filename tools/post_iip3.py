#!/usr/bin/env python3
"""Input IP3 from the two-tone bench: reads iip3.txt (time, v(rfin), v(rfout)).

Both tones at --pin-dbm each (power available from the 50 ohm source), f1 and f2.
The record is resampled uniformly over exactly --tw (100 ns: 10 MHz bins, on which
2.43, 2.47, 2.39 and 2.51 GHz all fall) from --t0, and the DFT is taken at f1, f2,
2 f1 - f2 and 2 f2 - f1 on v(rfout). Each side's IIP3 = Pin + (P_fund - P_IM3) / 2;
iip3_dbm is the worse (lower) side. fund_out_dbv and im3_out_dbv are that side's output
tones (RMS dBV), fund_in_dbv the f1 tone at rfin, im3_margin_db that IM3 tone over the
measurement floor read on the empty bins (under 20 dB is refused).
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
    a = ap.parse_args(argv)
    rec = rm.read_wrdata(rm.data_path(rm.run_dir(a.dir), a.file), min_rows=2)
    if rec.scale_name != "time":
        raise rm.MeasError(f"{rec.path}: scale is {rec.scale_name!r}, not time")
    t = rec.scale
    sides, worse, floor = rm.iip3_two_tone(t, rec.real(a.out), a.f1, a.f2, a.t0, a.pin_dbm, a.tw, rec.path)
    (vin_f1,) = rm.dft_tones(t, rec.real(a.inp), [a.f1], a.t0, a.tw, rec.path)
    return [("iip3_dbm", sides[worse][0]),
            ("iip3_lower_dbm", sides["lower"][0]),
            ("iip3_upper_dbm", sides["upper"][0]),
            ("fund_out_dbv", rm.dbv_rms(sides[worse][1])),
            ("im3_out_dbv", rm.dbv_rms(sides[worse][2])),
            ("fund_in_dbv", rm.dbv_rms(abs(vin_f1))),
            ("im3_margin_db", rm.db20(sides[worse][2]) - rm.db20(floor))]


def main(argv=None):
    return rm.run_main(measure, argv, "post_iip3")


if __name__ == "__main__":
    sys.exit(main())
