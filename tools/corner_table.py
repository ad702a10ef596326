#!/usr/bin/env python3
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a meas line adds where it was taken: "name = 1.2e+00 at= 2.3e-07", or from= and to=
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+(?:at|from|to)=\s*{NUMBER})*\s*$")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def printed(text):
    # the 'name = number' lines of a log or a post-script's output, as signoff reads them
    out = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def figures(folder):
    out = {}
    for name in ("run.log", "post.log", "command.log"):
        p = folder / name
        if p.is_file():
            out.update(printed(p.read_text(errors="replace")))
    return out


def figure_table(per):
    # markdown rows: figures down, corners across; a figure missing at a corner is none, never 0
    names = []
    for f in per.values():
        names += [n for n in f if n not in names]
    lines = ["| figure | " + " | ".join(per) + " |", "|---|" + "---|" * len(per)]
    for n in names:
        lines.append(f"| {n} | " + " | ".join(f"{per[c][n]:.4g}" if n in per[c] else "none" for c in per) + " |")
    return lines


def main(root, netlists="schematic netlists"):
    root = Path(root)
    if not root.is_dir():
        print(f"corner_table: no run folder {root}", file=sys.stderr)
        return 1
    print(f"Figures printed by each bench in the sign-off run under {root} ({netlists}).\n")

    for bench in sorted(p.name for p in root.iterdir() if p.is_dir()):
        per = {c: figures(root / bench / c) for c in CORNERS if (root / bench / c).is_dir()}
        if not per:
            continue
        print(f"### {bench}\n")
        print("\n".join(figure_table(per)))

        # mismatch samples, as the range of step_db
        samples = {}
        for p in (root / bench).glob("*_sample_*"):
            corner = p.name.split("_sample_")[0]
            v = figures(p).get("step_db")
            if v is not None:
                samples.setdefault(corner, []).append(v)
        if samples:
            print("\nMismatch samples, step_db: " + "; ".join(
                f"{c}: {len(v)} samples, {min(v):.3f} to {max(v):.3f} dB" for c, v in samples.items()))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(*(sys.argv[1:3] if len(sys.argv) > 1 else ["build/signoff/lna/spec"])))
