#!/usr/bin/env python3
import argparse
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
from corner_table import figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/stress-levels"
RANGES = {"hi": "high", "lo": "low"}

# each range's search: the level that its stress rows name, a level above it, and the
# bisection's resolution, dBm
START = {"hi": (-22.0, -10.0), "lo": (-10.0, 5.0)}
STEP_DOWN = 6.0
FLOOR = -40.0
RESOLUTION = 0.25
CASE = ("hi", -10.0)  # the high range's peaks at this input, the case that the gain control leaves


class RunError(Exception):
    pass


def stress_rows():
    # the stress figures of each range and their limit, from the configuration's rows
    cfg = tomllib.loads(crossings.CONFIG.read_text())
    rows = {"hi": {}, "lo": {}}
    for r in cfg.get("spec", []):
        bench, name = r["figure"].split(".", 1)
        if bench != "stress":
            continue
        side = name.rsplit("_", 2)[-2]
        if side not in rows or "max" not in r or "min" in r:
            raise SystemExit(f"stress_levels: row {r['name']} is not a high or low range peak with a max")
        rows[side][name] = r["max"]
    if not rows["hi"] or not rows["lo"]:
        raise SystemExit(f"stress_levels: {crossings.CONFIG} has no stress rows of both ranges")
    return rows


def sim(config, corner, pin_hi, pin_lo):
    # one stress run: both ranges, each at its own level
    tag = f"{corner}_hi{pin_hi:+.2f}_lo{pin_lo:+.2f}"
    out = OUT / "runs" / tag
    cmd = ["signoff", "sim", str(config.relative_to(ROOT)), "stress", "--corner", corner,
           "--samples", "0", "--at", f"pin_hi={pin_hi:g}", "--at", f"pin_lo={pin_lo:g}",
           "--out", str(out.relative_to(ROOT))]
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    (OUT / "logs" / f"{tag}.log").write_text(" ".join(cmd) + "\n" + res.stdout + res.stderr)
    folders = sorted((out / "spec" / "stress").glob(f"{corner}*"))
    if len(folders) != 1:
        raise RunError(f"{tag}: {len(folders)} run folders (exit {res.returncode}); see {OUT / 'logs'}")
    figs = figures(folders[0])
    if not figs:
        raise RunError(f"{tag}: no figures (exit {res.returncode}); see {OUT / 'logs'}")
    return figs


def worst(figs, limits):
    # the figure with the least margin to its limit; a missing figure is an error
    missing = [n for n in limits if n not in figs]
    if missing:
        raise RunError(f"no figure {', '.join(missing)}")
    name = min(limits, key=lambda n: limits[n] - figs[n])
    return name, figs[name], limits[name] - figs[name] >= 0


def search(config, corner, rows):
    # both ranges bisected in step: every run moves each range's own level
    trace = []
    state = {}
    for side in RANGES:
        state[side] = {"pass": None, "fail": None, "probe": START[side][0], "next": START[side][1]}

    def run(levels):
        figs = sim(config, corner, levels["hi"], levels["lo"])
        result = {}
        for side in RANGES:
            name, value, ok = worst(figs, rows[side])
            result[side] = (levels[side], name, value, ok)
            trace.append((side, levels[side], name, value, ok))
        return figs, result

    # the stated level, then the level above it, then down from the stated level until it holds
    _, first = run({s: state[s]["probe"] for s in RANGES})
    for side in RANGES:
        state[side]["pass" if first[side][3] else "fail"] = first[side]
    while True:
        levels, todo = {}, False
        for side in RANGES:
            st = state[side]
            if st["pass"] is None:
                level = st["fail"][0] - STEP_DOWN
                if level < FLOOR:
                    raise RunError(f"{corner}, {RANGES[side]} range: over the limit down to {FLOOR:g} dBm")
                levels[side], todo = level, True
            elif st["fail"] is None and st["next"] is not None:
                levels[side], todo = st["next"], True
                st["next"] = None
            elif st["fail"] is not None and st["fail"][0] - st["pass"][0] > RESOLUTION:
                levels[side], todo = (st["pass"][0] + st["fail"][0]) / 2, True
            else:
                levels[side] = st["pass"][0] if st["pass"] is not None else st["fail"][0]
        if not todo:
            break
        _, result = run(levels)
        for side in RANGES:
            r = result[side]
            st = state[side]
            if r[3] and (st["pass"] is None or r[0] > st["pass"][0]):
                st["pass"] = r
            elif not r[3] and (st["fail"] is None or r[0] < st["fail"][0]):
                st["fail"] = r
    return state, trace


def record(config, corners, results, case, failures, wall_s, jobs):
    date = datetime.date.today().isoformat()
    rev = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                         capture_output=True, text=True).stdout.strip() or "unknown"
    cfg = tomllib.loads(crossings.CONFIG.read_text())
    drawn = [c["name"] for c in cfg.get("cell", []) if "layout" in c or "extracted" in c]
    netlists = (f"{', '.join(drawn)} extracted, the other blocks schematic" if drawn
                else "schematic netlists")
    out = ["<!-- Generated by tools/stress_levels.py (make stress-levels); do not edit. -->", "",
           "# Largest input of each range within the stress rows", "",
           f"Run of {date} on tree {rev} by `make stress-levels` (tools/stress_levels.py -j {jobs}, "
           f"{wall_s / 60:.0f} min of wall time), the stress bench (benches/stress.sp) through "
           f"`signoff sim` with its levels pin_hi and pin_lo set by `--at`, {netlists}.",
           "",
           f"Each range's level was bisected to {RESOLUTION:g} dB between the level of its stress "
           f"rows ({START['hi'][0]:g} dBm high, {START['lo'][0]:g} dBm low) and a level above it "
           f"({START['hi'][1]:g} and {START['lo'][1]:g} dBm), or stepped down by {STEP_DOWN:g} dB "
           "from the rows' level until every peak held. The largest input is the highest level "
           "at which every peak of that range (drain-source, gate-source and gate-drain of M1 and "
           "of units A, B and C) was at most its row's limit, 1.98 V; the next level up is the "
           "lowest at which one was over. The search assumes that the peaks rise with the input.",
           ""]
    out += ["| corner | process | vdd (V) | temp (C) | res, cap | range | largest input (dBm) | "
            "highest peak there | over at (dBm) | first over |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name, (process, vdd, temp, rc) in corners.items():
        if name not in results:
            out.append(f"| {name} | {process} | {vdd} | {temp} | {rc} | both | failed: "
                       f"{failures.get(name, 'no result')} | | | |")
            continue
        state = results[name]
        for side in RANGES:
            st = state[side]
            p, f = st["pass"], st["fail"]
            held = f"{p[0]:.2f}" if p else "none"
            margin = f"{p[1]} {p[2]:.3f} V" if p else ""
            if f:
                over, first = f"{f[0]:.2f}", f"{f[1]} {f[2]:.3f} V"
            else:
                over, first = f"none up to {START[side][1]:g}", ""
                held = f">= {held}"
            out.append(f"| {name} | {process} | {vdd} | {temp} | {rc} | {RANGES[side]} | {held} | "
                       f"{margin} | {over} | {first} |")
    out.append("")

    out += [f"## High range at {CASE[1]:g} dBm, fast and hot at the high supply", "",
            f"The case that the gain control must leave: the high range held at {CASE[1]:g} dBm, "
            "at the crossings of ff, 1.98 V and 85 C. Peaks from the same bench:", ""]
    if case:
        names = [n for n in next(iter(case.values())) if n.endswith("_hi_v")]
        out += ["| figure | " + " | ".join(f"{c} (V)" for c in case) + " |",
                "|---|" + "---|" * len(case)]
        out += [f"| {n} | " + " | ".join(f"{case[c][n]:.3f}" if n in case[c] else "none" for c in case) + " |"
                for n in names]
    else:
        out.append(f"No figures: {failures.get('case', 'no crossing of ff, 1.98 V and 85 C was run')}.")
    out.append("")
    if failures:
        out += ["## Failures", ""] + [f"- {k}: {v}" for k, v in failures.items()] + [""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The largest input of each range for which every stress peak stays within its row, at every locked corner and crossing, by bisection (make stress-levels, outside CI).")
    parser.add_argument("-j", type=int, default=2, help="corners searched at once (one ngspice run each)")
    parser.add_argument("--only", help="corners or crossings, comma-separated (default: all)")
    parser.add_argument("--md", help="write the record here")
    args = parser.parse_args(argv)

    config = OUT / "stress-levels.toml"
    crossings.write_config(config)
    limits = tomllib.loads((ROOT / crossings.LIMITS).read_text())
    corners = {c["name"]: (c["process"], c["vdd"], c["temp"], c.get("res", "typical"))
               for c in limits["corner"]}
    corners.update({n: (p, v, t, rc or "typical") for n, (p, v, t, rc, _) in crossings.CROSSINGS.items()})
    if args.only:
        unknown = [c for c in args.only.split(",") if c not in corners]
        if unknown:
            raise SystemExit(f"stress_levels: no corner {', '.join(unknown)}")
        corners = {c: corners[c] for c in args.only.split(",")}
    case_corners = [c for c in corners if c in crossings.CROSSINGS and corners[c][:3] == ("ff", 1.98, 85)]
    rows = stress_rows()

    start = datetime.datetime.now()
    results, failures, case = {}, {}, {}
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        jobs = {c: pool.submit(search, config, c, rows) for c in corners}
        case_jobs = {c: pool.submit(sim, config, c, CASE[1], START["lo"][0]) for c in case_corners}
        for c, job in jobs.items():
            try:
                results[c], _ = job.result()
            except RunError as exc:
                failures[c] = str(exc)
        for c, job in case_jobs.items():
            try:
                case[c] = job.result()
            except RunError as exc:
                failures[f"{c} at {CASE[1]:g} dBm"] = str(exc)
    wall = (datetime.datetime.now() - start).total_seconds()

    text = record(config, corners, results, case, failures, wall, args.j)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "record.md").write_text(text)
    if args.md:
        Path(args.md).write_text(text)
    print(text)
    if failures:
        print(f"stress_levels: {len(failures)} search(es) failed; see {OUT / 'logs'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
