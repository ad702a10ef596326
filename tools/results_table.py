#!/usr/bin/env python3
"""Results table of the main job (`make typical`).

Reads what `signoff sim CONFIG BENCH --corner tt` left for each bench,
build/signoff/lna.sim.BENCH/spec/values.csv (row, where, value, unit, netlist),
and prints one Markdown table of every row measured, with the bench that made
it and signoff's word for the netlist, followed by the blocks that signoff/lna.toml
simulates from their extraction. A bench
whose values.csv is missing is printed as such and makes the exit status 1.
"""
import csv
import sys
import tomllib
from pathlib import Path

BENCHES = ["ac", "sp_hi", "sp_lo", "noise", "iip3", "ripple", "ripple_bias", "power", "func", "toggle"]


def main(root):
    root = Path(root)
    lines = ["| row | value | unit | corner | bench run | netlist |", "|---|---|---|---|---|---|"]
    missing = []
    for bench in BENCHES:
        path = root / f"lna.sim.{bench}" / "spec" / "values.csv"
        if not path.is_file():
            missing.append(bench)
            continue
        with path.open() as fh:
            for rec in csv.DictReader(fh):
                lines.append(f"| {rec['row']} | {rec['value']} | {rec['unit']} | {rec['where']} "
                             f"| signoff sim {bench} --corner tt | {rec['netlist']} |")
    print("\n".join(lines))
    config = Path(__file__).resolve().parent.parent / "signoff" / "lna.toml"
    drawn = [c["name"] for c in tomllib.loads(config.read_text()).get("cell", []) if "extracted" in c or "layout" in c]
    if drawn:
        print(f"\nThe netlist column is signoff's word; {', '.join(drawn)} is simulated from its "
              f"extraction (signoff/lna.toml), the other blocks as schematic.")
    for bench in missing:
        print(f"\nbench {bench}: no values.csv (not run, or it failed)")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
