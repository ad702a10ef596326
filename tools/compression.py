#!/usr/bin/env python3
import argparse
import datetime
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402

RS = 50.0
RECORD = "compress.txt"
RANGES = ("hi", "lo")
RANGE_WORDS = {"hi": "high", "lo": "low"}


def emf_from_dbm(p_dbm):
    """Peak EMF of a 50 ohm source with p_dbm available: sqrt(8 Rs P)."""
    return math.sqrt(8.0 * RS * 1e-3 * 10.0 ** (p_dbm / 10.0))


def dbm_from_emf(emf):
    return 10.0 * math.log10(emf ** 2 / (8.0 * RS) / 1e-3)


HEADER = ["range", "pin_dbm", "vout_dbv", "gain_db"]


def read_record(path, least=5):
    """{range: [(pin_dbm, vout_dbv, gain_db)]} from a compression CSV, pin rising, both ranges."""
    if not os.path.isfile(path):
        raise rm.MeasError(f"missing file {path}")
    with open(path, encoding="utf-8", errors="strict") as fh:
        lines = fh.read().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise rm.MeasError(f"{path}: the first line must be the '#' line that says what made it")
    if len(lines) < 2 or [field.strip() for field in lines[1].split(",")] != HEADER:
        raise rm.MeasError(f"{path}:2: header must be {','.join(HEADER)}")
    points = {}
    for line_number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 4 or fields[0] not in RANGES:
            raise rm.MeasError(f"{path}:{line_number}: unparsed line {line!r}")
        try:
            numbers = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise rm.MeasError(f"{path}:{line_number}: unparsed line {line!r}") from None
        if not all(math.isfinite(x) for x in numbers):
            raise rm.MeasError(f"{path}:{line_number}: non-finite value in {line!r}")
        points.setdefault(fields[0], []).append(numbers)
    for gain_range in RANGES:
        got = points.get(gain_range, [])
        if len(got) < least:
            raise rm.MeasError(f"{path}: {len(got)} points in the {gain_range} range, need at least {least}")
        if any(b[0] <= a[0] for a, b in zip(got, got[1:])):
            raise rm.MeasError(f"{path}: pin_dbm of the {gain_range} range does not rise from line to line")
    return points


def read_level(folder, f0, t0, tw, t_early):
    """One run: its range, level and the fundamental at rfout in two windows."""
    rec = rm.read_transient(folder, RECORD)
    t = rec.scale
    (src,) = rm.dft_tones(t, rec.real("v(src)"), [f0], t0, tw, rec.path)
    out, out_early = (abs(rm.dft_tones(t, rec.real("v(rfout)"), [f0], start, tw, rec.path)[0])
                      for start in (t0, t_early))
    # range from the range pin against the supply, as the mean over the record
    vdd = float(rec.real("v(vdd)").mean())
    pin_level = float(rec.real("v(range)").mean())
    if not vdd > 0:
        raise rm.MeasError(f"{rec.path}: supply reads {vdd:g} V")
    if abs(pin_level - vdd) < 0.01 * vdd:
        rng = "hi"
    elif abs(pin_level) < 0.01 * vdd:
        rng = "lo"
    else:
        raise rm.MeasError(f"{rec.path}: range pin at {pin_level:g} V is neither 0 nor vdd ({vdd:g} V)")
    # the EMF is the source node's fundamental; levels lie on a 0.1 dB grid
    emf = abs(src)
    measured = dbm_from_emf(emf)
    pin = round(measured, 1)
    if abs(measured - pin) > 0.01:
        raise rm.MeasError(f"{rec.path}: source at {measured:.4f} dBm, not on a 0.1 dB grid of levels")
    gain = rm.db20(out / emf)
    return {"range": rng, "pin_dbm": pin, "vout_dbv": rm.dbv_rms(out), "gain_db": gain,
            "drift_db": gain - rm.db20(out_early / emf), "path": rec.path}


def read_runs(runs, f0, t0, tw, t_early):
    """Every run folder directly under runs: the levels read and what could not be read."""
    if not os.path.isdir(runs):
        raise rm.MeasError(f"run folder {runs!r} does not exist")
    folders = sorted(os.path.join(runs, d) for d in os.listdir(runs) if os.path.isdir(os.path.join(runs, d)))
    if not folders:
        raise rm.MeasError(f"{runs}: no run folders")
    points, problems, seen = [], [], {}
    for d in folders:
        try:
            p = read_level(d, f0, t0, tw, t_early)
        except rm.MeasError as exc:
            problems.append(str(exc))
            continue
        key = (p["range"], p["pin_dbm"])
        if key in seen:
            problems.append(f"{p['path']} and {seen[key]} are both {RANGE_WORDS[key[0]]} range at {key[1]:g} dBm")
            continue
        seen[key] = p["path"]
        points.append(p)
    if not points:
        raise rm.MeasError("; ".join(problems))
    return points, problems


def p1db(levels, ref_dbm, max_step_db):
    """(P1dB, small-signal gain) from (pin, gain) pairs sorted by pin: the first fall of
    1 dB below the gain at ref_dbm, interpolated linearly between the levels around it."""
    if not levels or abs(levels[0][0] - ref_dbm) > 0.005:
        raise rm.MeasError(f"the lowest level is not the {ref_dbm:g} dBm small-signal reference")
    g0 = levels[0][1]
    target = g0 - 1.0
    for (p_a, g_a), (p_b, g_b) in zip(levels, levels[1:]):
        if g_b <= target:
            if p_b - p_a > max_step_db + 1e-6:
                raise rm.MeasError(f"levels {p_a:g} and {p_b:g} dBm around P1dB are more than "
                                   f"{max_step_db:g} dB apart")
            return p_a + (target - g_a) * (p_b - p_a) / (g_b - g_a), g0
    raise rm.MeasError(f"the gain never falls 1 dB below its small-signal {g0:.3f} dB: "
                       f"{levels[-1][1]:.3f} dB at the last level, {levels[-1][0]:g} dBm")


def monotonic(levels):
    """(every step up in level raises the output, the highest level up to which it does)."""
    top = levels[0][0]
    for (_, v_a), (p_b, v_b) in zip(levels, levels[1:]):
        if not v_b > v_a:
            return False, top
        top = p_b
    return True, top


def analyse(points, ref_dbm=-40.0, span_db=10.0, max_step_db=1.0, drift_db=0.05):
    """Each range's figures and the list of what failed; a range's figure is None when it
    can't be measured."""
    result, problems = {}, []
    for rng in RANGES:
        mine = sorted((p for p in points if p["range"] == rng), key=lambda p: p["pin_dbm"])
        word = RANGE_WORDS[rng]
        r = {"levels": len(mine), "p1db": None, "gain": None, "monotonic": None, "monotonic_to": None,
             "last": mine[-1]["pin_dbm"] if mine else None,
             "drift": max((abs(p["drift_db"]) for p in mine), default=None)}
        result[rng] = r
        if len(mine) < 2:
            problems.append(f"{word} range: {len(mine)} level(s), a sweep needs at least two")
            continue
        try:
            r["p1db"], r["gain"] = p1db([(p["pin_dbm"], p["gain_db"]) for p in mine], ref_dbm, max_step_db)
        except rm.MeasError as exc:
            problems.append(f"{word} range: {exc}")
        r["monotonic"], r["monotonic_to"] = monotonic([(p["pin_dbm"], p["vout_dbv"]) for p in mine])
        if r["p1db"] is not None and r["last"] < r["p1db"] + span_db - 1e-6:
            problems.append(f"{word} range: the last level, {r['last']:g} dBm, is short of "
                            f"P1dB + {span_db:g} dB ({r['p1db'] + span_db:.2f} dBm)")
        unsettled = [p for p in mine if abs(p["drift_db"]) > drift_db]
        if unsettled:
            worst = max(unsettled, key=lambda p: abs(p["drift_db"]))
            problems.append(f"{word} range: the two windows differ by {worst['drift_db']:+.3f} dB at "
                            f"{worst['pin_dbm']:g} dBm (limit {drift_db:g} dB): not settled")
    return result, problems


def write_csv(path, points, source):
    rows = sorted(points, key=lambda p: (RANGES.index(p["range"]), p["pin_dbm"]))
    with open(path, "w", encoding="ascii") as fh:
        fh.write(f"# generated by tools/compression.py (make compression) from {source}; do not edit\n")
        fh.write("range,pin_dbm,vout_dbv,gain_db\n")
        for p in rows:
            fh.write(f"{p['range']},{p['pin_dbm']:.2f},{p['vout_dbv']:.4f},{p['gain_db']:.4f}\n")


def write_md(path, result, problems, a, date):
    def num(x, fmt):
        return "not measured" if x is None else format(x, fmt)
    lines = [
        "<!-- generated by tools/compression.py (make compression); do not edit -->",
        "# Single-tone compression at 2.45 GHz",
        "",
        f"Run: `{a.run}`, {a.netlists}, on {date}"
        + (f", {a.wall_s / 60:.1f} minutes of wall time" if a.wall_s else "") + ".",
        "The gain is 20 log10 of the fundamental at rfout (loaded by mixer_gm) over the source's "
        "peak EMF, sqrt(8 x 50 ohm x P), read as the fundamental of the source node; the "
        f"small-signal gain is the gain at {a.ref_dbm:g} dBm. P1dB is the available input power "
        "at which the gain first falls 1 dB below the small-signal gain, interpolated linearly "
        f"between levels. Each reading is the {a.tw * 1e9:g} ns window from {a.t0 * 1e9:g} ns; "
        f"the settling column is the largest change from the window at {a.t_early * 1e9:g} ns. "
        "Every level is in compression-extracted.csv.",
        "",
        "| range | levels | small-signal gain (dB) | P1dB (dBm) | last level (dBm) | output monotonic | settling (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for rng in RANGES:
        r = result[rng]
        if r["monotonic"] is None:
            mono = "not measured"
        elif r["monotonic"]:
            mono = f"yes, to {r['monotonic_to']:g} dBm"
        else:
            mono = f"no, only to {r['monotonic_to']:g} dBm"
        lines.append(f"| {RANGE_WORDS[rng]} | {r['levels']} | {num(r['gain'], '.2f')} | {num(r['p1db'], '.2f')} | "
                     f"{num(r['last'], 'g')} | {mono} | {num(r['drift'], '.3f')} |")
    lines += ["", "Failures: " + ("; ".join(problems) + "." if problems else "none.")]
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines) + "\n")


def measure(argv=None):
    ap = argparse.ArgumentParser(description="Single-tone compression at 2.45 GHz from the compress bench's run folders, both ranges.")
    ap.add_argument("runs", help="folder holding one run folder a level and range (spec/compress)")
    ap.add_argument("--csv", help="record of every level")
    ap.add_argument("--md", help="table of the figures")
    ap.add_argument("--run", default="signoff sim signoff/lna.toml compress --corner tt",
                    help="the command of the run, for the records")
    ap.add_argument("--netlists", default="lna_core extracted with merged fingers, other blocks schematic",
                    help="the netlists of the run, for the records")
    ap.add_argument("--wall-s", type=float, help="the run's wall time, s")
    ap.add_argument("--f0", type=float, default=2.45e9)
    ap.add_argument("--t0", type=float, default=500e-9, help="window start, s")
    ap.add_argument("--t-early", type=float, default=400e-9, help="settling check window start, s")
    ap.add_argument("--tw", type=float, default=100e-9, help="window length, s")
    ap.add_argument("--ref-dbm", type=float, default=-40.0, help="small-signal level, dBm")
    ap.add_argument("--span-db", type=float, default=10.0, help="levels needed above P1dB, dB")
    ap.add_argument("--max-step-db", type=float, default=1.0, help="widest step around P1dB, dB")
    ap.add_argument("--drift-db", type=float, default=0.05, help="largest change between the windows, dB")
    a = ap.parse_args(argv)
    points, unread = read_runs(a.runs, a.f0, a.t0, a.tw, a.t_early)
    result, problems = analyse(points, a.ref_dbm, a.span_db, a.max_step_db, a.drift_db)
    problems = unread + problems
    date = datetime.date.fromtimestamp(max(os.path.getmtime(p["path"]) for p in points)).isoformat()
    if a.csv:
        write_csv(a.csv, points, f"{a.run}, {a.netlists}")
    if a.md:
        write_md(a.md, result, problems, a, date)
    if problems:
        raise rm.MeasError("; ".join(problems))
    figs = []
    for rng in RANGES:
        r = result[rng]
        figs += [(f"p1db_{rng}_dbm", r["p1db"]), (f"gain_{rng}_db", r["gain"]),
                 (f"monotonic_{rng}", 1.0 if r["monotonic"] else 0.0),
                 (f"monotonic_{rng}_to_dbm", r["monotonic_to"]), (f"last_{rng}_dbm", r["last"]),
                 (f"drift_{rng}_db", r["drift"])]
    return figs


def main(argv=None):
    return rm.run_main(measure, argv, "compression")


if __name__ == "__main__":
    sys.exit(main())
