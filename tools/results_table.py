#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CSV_FIELDS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def load_config(path, root, seen=None):
    # the configuration with its includes (paths from the project's root), rows and
    # benches in file order
    path = Path(root) / path
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise TableError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as exc:
        raise TableError(f"{path}: not TOML: {exc}") from None
    rows, benches, cells = [], [], []
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        r, b, c = load_config(inc, root, seen)
        rows += r
        benches += b
        cells += c
    rows += data.get("spec", [])
    benches += [b["name"] for b in data.get("bench", [])]
    cells += data.get("cell", [])
    return rows, benches, cells


def row_benches(rows, benches):
    # every bench that some row reads, in the order of the rows
    wanted = []
    for row in rows:
        figure = row.get("figure", "")
        bench = figure.split(".", 1)[0]
        if "." not in figure or bench not in benches:
            raise TableError(f"row {row.get('name')}: figure {figure!r} names no bench of the configuration")
        if bench not in wanted:
            wanted.append(bench)
    return wanted


def read_values(path):
    # signoff's values.csv: one line a row and corner
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing (signoff sim did not finish)")
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != CSV_FIELDS:
            raise TableError(f"{path}: header {reader.fieldnames}, expected {CSV_FIELDS}")
        values = {}
        for n, rec in enumerate(reader, start=2):
            if None in rec or any(rec[k] is None for k in CSV_FIELDS):
                raise TableError(f"{path}, line {n}: {len(CSV_FIELDS)} fields expected")
            try:
                value = float(rec["value"])
            except ValueError:
                raise TableError(f"{path}, line {n}: value {rec['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}, line {n}: value {rec['value']!r} is not finite")
            key = (rec["row"], rec["where"])
            if key in values:
                raise TableError(f"{path}, line {n}: row {rec['row']} at {rec['where']} twice")
            values[key] = (value, rec["unit"], rec["netlist"])
    return values


def read_log(path, corner):
    # signoff sim's printed figures ("BENCH CORNER: name=value, ...") and row verdicts
    figures, verdicts = {}, {}
    for line in Path(path).read_text().splitlines():
        m = re.fullmatch(r"(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)", line.strip())
        if m and m.group(2) == corner:
            for item in m.group(3).split(", "):
                name, text = item.split("=", 1)
                try:
                    figures[f"{m.group(1)}.{name}"] = float(text)
                except ValueError:
                    raise TableError(f"{path}: figure {m.group(1)}.{name} = {text!r} is not a number") from None
        m = re.match(r"row (\w+), ([^:]+):", line.strip())
        if m:
            verdicts[m.group(1)] = m.group(2)
    return figures, verdicts


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    raise TableError(f"row {row['name']}: no min or max")


def table(rows, values, figures, verdicts, corner):
    lines = [f"| row | figure | value at {corner} | limit | unit | netlist | signoff |",
             "|---|---|---|---|---|---|---|"]
    missing = []
    words = {v[2] for v in values.values()}
    for row in rows:
        name = row["name"]
        mark = " (stretch)" if row.get("stretch") else ""
        if (name, corner) in values:
            value, _, netlist = values[(name, corner)]
            if name not in verdicts:
                raise TableError(f"row {name}: a value in values.csv but no verdict in signoff's log")
            shown, status = f"{value:.5g}", verdicts[name]
        elif "samples" in row and row["figure"] in figures:
            # signoff sim --samples 0 leaves a row with samples out; its bench still prints
            # the figure without mismatch
            shown = f"{figures[row['figure']]:.5g} (nominal)"
            bench = row["figure"].split(".")[0]
            same = {values[(r["name"], corner)][2] for r in rows
                    if r["figure"].split(".")[0] == bench and (r["name"], corner) in values}
            netlist = next(iter(same)) if len(same) == 1 else next(iter(words)) if len(words) == 1 else "unknown"
            status = f"not judged: the row holds {row['samples']} mismatch samples"
        else:
            missing.append(name)
            continue
        lines.append(f"| {name}{mark} | {row['figure']} | {shown} | {limit_text(row)} | "
                     f"{row.get('unit', '')} | {netlist} | {status} |")
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="The main job's table: every row of a configuration at one corner, from the values.csv and log of one or more signoff sim runs.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--root", default=".", help="the project's root, where the configuration's paths start")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("benches", parents=[common], help="print the benches that the configuration's rows read")
    b.add_argument("config")
    t = sub.add_parser("table", parents=[common], help="print the table; exit 1 when a row has no value")
    t.add_argument("config")
    t.add_argument("runs", nargs="+", metavar="VALUES LOG",
                   help="values.csv of a signoff sim and its printed output, one pair a run")
    t.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        rows, benches, cells = load_config(args.config, args.root)
        wanted = row_benches(rows, benches)
        if args.command == "benches":
            print(" ".join(wanted))
            return 0
        if len(args.runs) % 2:
            raise TableError(f"{len(args.runs)} files: a values.csv and a log for each run")
        values, figures, verdicts = {}, {}, {}
        for path_values, path_log in zip(args.runs[::2], args.runs[1::2]):
            run_values = read_values(path_values)
            both = sorted(set(run_values) & set(values))
            if both:
                raise TableError(f"{path_values}: row {both[0][0]} at {both[0][1]} in another run too")
            values.update(run_values)
            run_figures, run_verdicts = read_log(path_log, args.corner)
            figures.update(run_figures)
            verdicts.update(run_verdicts)
        lines, missing = table(rows, values, figures, verdicts, args.corner)
    except (TableError, OSError) as exc:
        print(f"results_table: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    drawn = [c["name"] for c in cells if "extracted" in c or "layout" in c]
    if drawn:
        print(f"\nThe netlist column is signoff's word; {', '.join(drawn)} is simulated from its "
              f"extraction ({args.config}), the other blocks as schematic.")
    if missing:
        print(f"\nrows without a value at {args.corner}: {', '.join(missing)}")
        print(f"results_table: rows without a value at {args.corner}: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
