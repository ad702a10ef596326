#!/usr/bin/env python3
import csv
import sys
import tomllib
from pathlib import Path

BENCHES = ["ac", "sp_hi", "sp_lo", "noise", "iip3", "ripple", "ripple_bias", "power", "func", "toggle"]


def main(root):
    # one row a figure that signoff sim left in values.csv, at tt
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

    # blocks simulated from their extraction, then the benches that left no values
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
