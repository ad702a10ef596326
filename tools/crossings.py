#!/usr/bin/env python3
import argparse
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_table import figure_table, figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/lna.toml"  # --config replaces it
LIMITS = "signoff/lna.limits.toml"
OUT = ROOT / "build/crossings"

# name: (process, vdd, temp, res and cap, why)
CROSSINGS = {
    "ff_lv_hot_high": ("ff", 1.62, 85, "high", "fast and hot at the low supply, slow passives"),
    "ff_lv_hot_low": ("ff", 1.62, 85, "low", "fast and hot at the low supply, fast passives"),
    "ss_lv_cold_low": ("ss", 1.62, -40, "low", "slow and cold with fast passives"),
    "ff_hv_cold_high": ("ff", 1.98, -40, "high", "fast and cold with slow passives"),
    # this kit's sf has the fast nfet and the slow pfet, fs the reverse (operating points of
    # 2 um devices at -40 C); doc/notes/crossings-sf-fs.md
    "fs_lv_cold_high": ("fs", 1.62, -40, "high",
                        "slow nfet, fast pfet: the highest vcas with the slowest passives"),
    "fs_lv_cold_low": ("fs", 1.62, -40, "low", "slow nfet, fast pfet, fast passives"),
    "sf_lv_cold_low": ("sf", 1.62, -40, "low",
                       "fast nfet, slow pfet: the weakest recharge with the fastest passives"),
    "sf_lv_cold_high": ("sf", 1.62, -40, "high",
                        "fast nfet, slow pfet, slow passives: the reference switch's largest drop"),
    "tt_hv_hot": ("tt", 1.98, 85, None, "typical devices and passives, high supply and hot"),
    "ff_hv_hot_low": ("ff", 1.98, 85, "low", "fast and hot at the high supply, fast passives: "
                      "the largest swings across the devices"),
    "ff_hv_hot_high": ("ff", 1.98, 85, "high", "fast and hot at the high supply, slow passives"),
}
SHORT = [("ac", False), ("headroom", True), ("stress", False)]
LONG = ["func", "toggle"]
RANGE_CHANGE = ["ss_lv_cold_low", "ff_lv_hot_high", "sf_lv_cold_low"]  # func and toggle always run here


def toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {toml_value(x)}" for k, x in v.items()) + "}"
    raise SystemExit(f"crossings: can't write {v!r} as TOML")


def write_config(path):
    # the locked limits (whose corners stay), lna.toml's benches, cells and rows, and one
    # corner a crossing
    cfg = tomllib.loads(CONFIG.read_text())
    if cfg.get("include") != LIMITS:
        raise SystemExit(f"crossings: {CONFIG} no longer includes {LIMITS}; update this script")
    lines = [f"# written by tools/crossings.py from {CONFIG.relative_to(ROOT)}; do not edit",
             f'include = "{LIMITS}"', 'name = "crossings"', ""]

    # every table but the planted faults: a crossing run judges the design, not its tests
    for key, val in cfg.items():
        if key in ("include", "name", "fault"):
            continue
        if isinstance(val, dict):
            lines.append(f"[{key}]")
            lines += [f"{k} = {toml_value(v)}" for k, v in val.items()]
            lines.append("")
        elif isinstance(val, list) and all(isinstance(e, dict) for e in val):
            for entry in val:
                lines.append(f"[[{key}]]")
                lines += [f"{k} = {toml_value(v)}" for k, v in entry.items()]
                lines.append("")
        else:
            raise SystemExit(f"crossings: top-level key {key!r} of {CONFIG} is not copied; "
                             "update this script")

    have = {c.get("name") for c in cfg.get("corner", [])}
    for name, (process, vdd, temp, rc, _) in CROSSINGS.items():
        if name in have:
            continue
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}"]
        if rc:
            lines += [f'res = "{rc}"', f'cap = "{rc}"']
        lines.append("")

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    names = {b["name"] for b in cfg.get("bench", [])}
    missing = [b for b, _ in SHORT if b not in names] + [b for b in LONG if b not in names]
    if missing:
        raise SystemExit(f"crossings: {CONFIG} has no bench {', '.join(missing)}")


def sim(config, bench, corner, schematic):
    # one bench at one crossing, in its own output folder
    out = OUT / "runs" / f"{bench}_{corner}"
    cmd = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
           "--samples", "0", "--out", str(out.relative_to(ROOT))]
    if schematic:
        cmd.append("--schematic")
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    (OUT / "logs" / f"{bench}_{corner}.log").write_text(res.stdout + res.stderr)
    rows = [line.strip() for line in res.stdout.splitlines() if line.startswith("row ")]
    return bench, corner, out / "spec" / bench / corner, rows, res.returncode


def margins(config):
    # least margin of each crossing on the ac bench's rows, dB
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    own = tomllib.loads(CONFIG.read_text())
    rows = [r for r in limits.get("spec", []) + own.get("spec", [])
            if r["figure"].startswith("ac.") and not r.get("stretch")]
    least = {}
    for corner in CROSSINGS:
        figs = figures(OUT / "runs" / f"ac_{corner}" / "spec" / "ac" / corner)
        m = []
        for r in rows:
            v = figs.get(r["figure"].split(".", 1)[1])
            if v is None:
                m.append(float("-inf"))
                continue
            if "min" in r:
                m.append(v - r["min"])
            if "max" in r:
                m.append(r["max"] - v)
        least[corner] = min(m) if m else float("-inf")
    return least


def table(results, least, picked):
    date = datetime.date.today().isoformat()
    rev = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                         capture_output=True, text=True).stdout.strip() or "unknown"
    cfg = tomllib.loads(CONFIG.read_text())
    drawn = [c["name"] for c in cfg.get("cell", []) if "layout" in c or "extracted" in c]
    netlists = (f"{', '.join(drawn)} extracted, the other blocks schematic" if drawn
                else "schematic netlists")

    # crossings
    out = [f"Crossings run of {date} ({netlists}; headroom always on the schematic), by "
           f"tools/crossings.py on tree {rev}.", ""]
    out += ["| crossing | process | vdd (V) | temp (C) | res, cap | why | least ac margin (dB) |",
            "|---|---|---|---|---|---|---|"]
    for name, (process, vdd, temp, rc, why) in CROSSINGS.items():
        out.append(f"| {name} | {process} | {vdd} | {temp} | {rc or 'typical'} | {why} | "
                   f"{least.get(name, float('nan')):.3g} |")
    out += ["", f"func and toggle ran at {', '.join(picked)}.", ""]

    # one table a bench; a run without figures or a row not met counts as bad
    bad = 0
    for bench in [b for b, _ in SHORT] + LONG:
        per = {c: r for (b, c), r in results.items() if b == bench}
        if not per:
            continue
        corners = [c for c in CROSSINGS if c in per]
        figs = {c: figures(per[c][0]) for c in corners}
        out += [f"### {bench}", ""] + figure_table(figs)
        for c in corners:
            if not figs[c] or per[c][2] != 0:
                bad += 1
                out.append(f"| (run) | " + " | ".join(
                    ("no figure" if not figs[k] else f"exit {per[k][2]}") if k == c else ""
                    for k in corners) + " |")
        rows = [(c, r) for c in corners for r in per[c][1]]
        if rows:
            out += ["", "Rows as signoff printed them:", ""]
            out += [f"- {c}: {r}" for c, r in rows]
            bad += sum(1 for _, r in rows if ", met" not in r)
        out.append("")
    return "\n".join(out), bad


def main(argv=None):
    parser = argparse.ArgumentParser(description="The short benches at the crossings of the specification's ranges, outside CI (make crossings).")
    parser.add_argument("-j", type=int, default=3, help="simulations at once (one thread each)")
    parser.add_argument("--only", help="crossings, comma-separated (default: all)")
    parser.add_argument("--config", help="the configuration whose benches and rows to use "
                        "(default signoff/lna.toml)")
    args = parser.parse_args(argv)
    global CONFIG
    if args.config:
        CONFIG = (ROOT / args.config).resolve()
    if args.only:
        unknown = [c for c in args.only.split(",") if c not in CROSSINGS]
        if unknown:
            raise SystemExit(f"crossings: no crossing {', '.join(unknown)}")
        for c in list(CROSSINGS):
            if c not in args.only.split(","):
                del CROSSINGS[c]
    config = OUT / "crossings.toml"
    write_config(config)

    # short benches at every crossing, then func and toggle at the two least ac margins
    results = {}
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        jobs = [pool.submit(sim, config, b, c, s) for c in CROSSINGS for b, s in SHORT]
        for j in jobs:
            b, c, folder, rows, rc = j.result()
            results[(b, c)] = (folder, rows, rc)
        least = margins(config)
        by_margin = sorted(CROSSINGS, key=lambda c: least[c])[:2]
        picked = by_margin + [c for c in RANGE_CHANGE if c in CROSSINGS and c not in by_margin]
        jobs = [pool.submit(sim, config, b, c, False) for c in picked for b in LONG]
        for j in jobs:
            b, c, folder, rows, rc = j.result()
            results[(b, c)] = (folder, rows, rc)

    text, bad = table(results, least, picked)
    (OUT / "table.md").write_text(text + "\n")
    print(text)
    if bad:
        print(f"crossings: {bad} run(s) without figures or rows not met; see build/crossings/logs",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
