#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_table import printed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"


def nominal(benches, corner):
    # the decks and cells that signoff writes at this corner, so that models, corner and cells are its own
    out = ROOT / "build" / "variants" / "base" / corner
    subprocess.run(["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "-j", "2",
                    "--out", str(out)], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return {bench: (out, corner) for bench in benches}


def edit(text, pattern, repl):
    new, n = re.subn(pattern, repl, text, flags=re.M)
    if n == 0:
        sys.exit(f"variants: no line matches {pattern!r}: the cells changed, fix the edit")
    return new


def run_variant(base, bench, name, edits, post=None):
    # a copy of the nominal run with one edit, in its own folder under build/variants/
    base, corner = base
    src = base / "spec" / bench / corner
    deck = (src / "run.sp").read_text()
    cells = (src / "cells.spice").read_text()
    for target, pattern, repl in edits:
        if pattern is None:
            cells = repl(cells)
        elif target == "cells":
            cells = edit(cells, pattern, repl)
        else:
            deck = edit(deck, pattern, repl)

    out = ROOT / "build" / "variants" / corner / f"{bench}_{name}"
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
# the merged extraction holds M1's body network as drawn (tools/merge_fingers.py --body)
MERGED = ROOT / "build" / "layout" / "lna_core.merged.spice"
# smaller resistances, for the ties that the NF and gain bound of 0.03 dB at ss_hot needs
SWEEP_OHMS = (20, 10, 5, 2)


def drawn_body_ohm():
    found = re.findall(r"^Rbody bm1 vss (\S+)$", MERGED.read_text(), re.M) if MERGED.is_file() else []
    if len(found) != 1:
        sys.exit(f"variants: {MERGED} has no body network; run make layout")
    return float(found[0])

DECAPS = r"^(XC(?:H|L)\d|XCON) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)"


def halve_decaps(m):
    # half the area: each side over sqrt 2
    side = float(m.group(4)) / 2 ** 0.5
    return f"{m.group(1)} {m.group(2)} {m.group(3)} sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"


def body_network(cells, ohm):
    # M1's body on vss (ohm None) or through ohm to vss, whether the netlist holds the drawn
    # body network (bulk on bm1, Rbody bm1 vss) or the body on vss
    if re.search(r"^Rbody bm1 vss \S+$", cells, re.M):
        if ohm is not None:
            return edit(cells, r"^Rbody bm1 vss \S+$", f"Rbody bm1 vss {ohm:g}")
        cells = edit(cells, r"^Rbody bm1 vss \S+\n", "")
        return edit(cells, r"^(X\d+ \S+ \S+ \S+) bm1 (sky130_fd_pr__nfet_01v8 )", r"\g<1> vss \g<2>")
    if ohm is None:
        return cells
    return edit(cells, M1_LINE, rf"\g<1> bm1 \g<2>\nRbody bm1 vss {ohm:g}")


def body_variants(bases, corner, ohms):
    # noise and ac with M1's body through each resistance; None is the body on vss
    jobs = []
    for ohm in ohms:
        tag = "vss" if ohm is None else f"{ohm:g}"
        edits = [("cells", None, lambda cells, ohm=ohm: body_network(cells, ohm))]
        jobs.append((ohm, "noise", (bases["noise"], "noise", f"body_{tag}", edits, "tools/post_noise.py")))
        jobs.append((ohm, "ac", (bases["ac"], "ac", f"body_{tag}", edits)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda job: run_variant(*job[2]), jobs))
    out = {}
    for (ohm, bench, _), figures in zip(jobs, done):
        out.setdefault(ohm, {}).update(figures)
    return out


def main():
    rows = []
    for corner in ("tt", "ss_hot"):
        bases = nominal(["ac", "noise"], corner)
        if corner == "tt":
            ac, noise = bases["ac"], bases["noise"]

            # gain step against the tank's Q and the cascode-gate decaps
            base = run_variant(ac, "ac", "nominal", [])
            rows.append(("R5", f"ac, {corner}", "nominal (tank Q 10, decaps as drawn)", base["step_db"], "dB step", None))
            for q in (7, 13):
                r = run_variant(ac, "ac", f"q{q}", [("deck", r"^(XLt vdd rfout ind_q10 l=\S+)$", rf"\g<1> q={q}")])
                rows.append(("R5", f"ac, {corner}", f"tank Q {q}", r["step_db"], "dB step", r["step_db"] - base["step_db"]))
            r = run_variant(ac, "ac", "decaps_half", [("cells", DECAPS, halve_decaps)])
            rows.append(("R5", f"ac, {corner}", "cascode-gate decaps halved", r["step_db"], "dB step", r["step_db"] - base["step_db"]))

            # nf with and without M1's gate resistor as drawn
            n0 = run_variant(noise, "noise", "nominal", [], post="tools/post_noise.py")
            n1 = run_variant(noise, "noise", "no_rg", [("deck", r"^Rg gx g \S+", "Rg gx g 1e-3")], post="tools/post_noise.py")
            rows.append(("R6", f"noise, {corner}", "NF with the gate resistor as drawn", n0["nf_db"], "dB NF", None))
            rows.append(("R6", f"noise, {corner}", "NF without it (1 mohm)", n1["nf_db"], "dB NF", n1["nf_db"] - n0["nf_db"]))

        # M1's body on vss against the body network as drawn, and smaller resistances
        drawn = drawn_body_ohm()
        ohms = [None, drawn, 700] + list(SWEEP_OHMS)
        body = body_variants(bases, corner, ohms)
        ref = body[None]
        for ohm in ohms:
            what = "M1's body on vss" if ohm is None else f"{ohm:g} ohm from M1's body to vss"
            if ohm == drawn:
                what += " (as drawn)"
            for figure, unit in (("nf_db", "dB NF"), ("gain_hi_db", "dB gain"), ("step_db", "dB step")):
                delta = None if ohm is None else body[ohm][figure] - ref[figure]
                rows.append(("X7", corner, what, body[ohm][figure], unit, delta))

    print("| finding | run | variant (extracted core) | figure | change |")
    print("|---|---|---|---|---|")
    for fid, run, what, val, unit, delta in rows:
        d = "" if delta is None else f"{delta:+.3f} dB"
        print(f"| {fid} | {run} | {what} | {val:.3f} {unit} | {d} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
