#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_table import printed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"


def nominal(bench):
    # the deck and cells that signoff writes at tt, so that models, corner and cells are its own
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0"],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return ROOT / f"build/signoff/lna.sim.{bench}"


def edit(text, pattern, repl):
    new, n = re.subn(pattern, repl, text, flags=re.M)
    if n == 0:
        sys.exit(f"variants: no line matches {pattern!r}: the cells changed, fix the edit")
    return new


def run_variant(base, bench, name, edits, post=None):
    # a copy of the nominal run with one edit, in its own folder under build/variants/
    src = base / "spec" / bench / "tt"
    deck = (src / "run.sp").read_text()
    cells = (src / "cells.spice").read_text()
    for target, pattern, repl in edits:
        if target == "cells":
            cells = edit(cells, pattern, repl)
        else:
            deck = edit(deck, pattern, repl)

    out = ROOT / "build" / "variants" / f"{bench}_{name}"
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text(cells)
    (out / "run.sp").write_text(deck)

    env = dict(os.environ, SPICE_USERINIT_DIR=str(base / "spice"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True)
    (out / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", done.stdout, re.M):
        sys.exit(f"variants: ngspice failed for {bench}/{name}; see {out / 'run.log'}")

    text = done.stdout
    if post:
        p = subprocess.run([sys.executable, str(ROOT / post), "--dir", str(out)], capture_output=True, text=True)
        if p.returncode != 0:
            sys.exit(f"variants: {post} failed for {bench}/{name}: {p.stderr.strip()}")
        text += p.stdout
    return printed(text)


# M1 in the merged extraction: the nfet with gate g between x and s
M1_LINE = r"^(X\d+ x g s) vss (sky130_fd_pr__nfet_01v8 .* l=0\.15 m=176 mult=176)$"
# M1's body to vss through the drawing, p-substrate 4.4 kohm/sq ($PDK_ROOT/sky130A/libs.tech/
# magic/sky130A.tech): each half of the 2 um row to its tie 1.4 um away along 86.7 um,
# 4400*(1.4 + 1/3)/86.7 = 88 ohm, 263 p-tap contacts of 585 ohm (2.2), the tie's metal1 fed
# from one end (28/3): 99.6 ohm a side, both sides 50 ohm
BODY_OHM = 50

DECAPS = r"^(XC(?:H|L)\d|XCON) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)"


def halve_decaps(m):
    # half the area: each side over sqrt 2
    side = float(m.group(4)) / 2 ** 0.5
    return f"{m.group(1)} {m.group(2)} {m.group(3)} sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"


def main():
    ac, noise = nominal("ac"), nominal("noise")
    rows = []

    # gain step against the tank's Q and the cascode-gate decaps
    base = run_variant(ac, "ac", "nominal", [])
    rows.append(("R5", "ac", "nominal (tank Q 10, decaps as drawn)", base["step_db"], None))
    for q in (7, 13):
        r = run_variant(ac, "ac", f"q{q}", [("deck", r"^(XLt vdd rfout ind_q10 l=\S+)$", rf"\g<1> q={q}")])
        rows.append(("R5", "ac", f"tank Q {q}", r["step_db"], r["step_db"] - base["step_db"]))
    r = run_variant(ac, "ac", "decaps_half", [("cells", DECAPS, halve_decaps)])
    rows.append(("R5", "ac", "cascode-gate decaps halved", r["step_db"], r["step_db"] - base["step_db"]))

    # nf with and without M1's gate resistor as drawn
    n0 = run_variant(noise, "noise", "nominal", [], post="tools/post_noise.py")
    n1 = run_variant(noise, "noise", "no_rg", [("deck", r"^Rg gx g \S+", "Rg gx g 1e-3")], post="tools/post_noise.py")
    rows.append(("R6", "noise", "NF with the gate resistor as drawn", n0["nf_db"], None))
    rows.append(("R6", "noise", "NF without it (1 mohm)", n1["nf_db"], n1["nf_db"] - n0["nf_db"]))

    # nf with a body network: the extraction ties M1's body straight to vss
    rows.append(("X7", "noise", "NF, M1's body on vss (extraction)", n0["nf_db"], None))
    for ohm, what in ((BODY_OHM, "the ring and metalled ties as drawn"), (700, "the review's case for the old ties")):
        r = run_variant(noise, "noise", f"body_{ohm}", [("cells", M1_LINE, rf"\g<1> bm1 \g<2>\nRbody bm1 vss {ohm}")],
                        post="tools/post_noise.py")
        rows.append(("X7", "noise", f"NF, {ohm} ohm from M1's body to vss ({what})", r["nf_db"], r["nf_db"] - n0["nf_db"]))

    print("| finding | bench | variant (tt, extracted core) | figure | change |")
    print("|---|---|---|---|---|")
    for fid, bench, what, val, delta in rows:
        unit = "dB step" if bench == "ac" else "dB NF"
        d = "" if delta is None else f"{delta:+.3f} dB"
        print(f"| {fid} | {bench} | {what} | {val:.3f} {unit} | {d} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
