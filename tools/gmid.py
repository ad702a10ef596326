#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "build" / "gmid"
# nfet at M1's and the cascode's lengths, pfet at the least length and at lna_casbias's mirror length
DEFAULT_TABLES = [("nfet_01v8", 0.15), ("nfet_01v8", 0.3),
                  ("pfet_01v8", 0.15), ("pfet_01v8", 0.5)]
# magnitudes, the _w columns per um of the total width nf * wf; cgg_w, cgs_w and cgd_w hold
# the overlaps, cggi_w the op's intrinsic cgg alone, and ft uses the total cgg
COLUMNS = ["vgs", "id", "gm", "gds", "gmid", "id_w", "cgg_w", "cgs_w", "cgd_w",
           "cbd_w", "ft", "vth", "vdsat", "gm_gds", "cggi_w", "cgso_w", "cgdo_w"]
# the kit's ngspice start-up lines ($PDK_ROOT/sky130A/libs.tech/ngspice/spinit)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
SD_LEN = 0.29  # um, a contacted source/drain strip, as in cells/lna_input.spice


class KitError(Exception):
    """A kit, corner or device name that the kit under PDK_ROOT does not have."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def lib_file(kit):
    return pdk_root() / kit / "libs.tech" / "combined" / "sky130.lib.spice"


def check_names(kit, corner, devices):
    # every name is checked against the kit's files before any run
    lib = lib_file(kit)
    if not lib.is_file():
        raise KitError(f"kit '{kit}' not found: no {lib} (PDK_ROOT={pdk_root()})")
    text = lib.read_text(errors="replace")
    corners = re.findall(r"^\.lib\s+(\S+)", text, flags=re.M)
    if corner not in corners:
        raise KitError(f"corner '{corner}' is not a section of {lib}; "
                       f"the kit has: {' '.join(corners)}")
    fets = lib.parent / "continuous" / "models_fet.spice"
    if not fets.is_file():
        raise KitError(f"kit '{kit}' has no {fets}")
    ftext = fets.read_text(errors="replace")
    for dev in devices:
        sub = re.search(r"^\.subckt\s+sky130_fd_pr__%s\s" % re.escape(dev), ftext,
                        flags=re.M | re.I)
        inst = re.search(r"^Msky130_fd_pr__%s\s" % re.escape(dev), ftext,
                         flags=re.M | re.I)
        if not (sub and inst):
            raise KitError(f"device '{dev}' (sky130_fd_pr__{dev}) is not a MOS "
                           f"subcircuit of {fets}")
        if not (dev.startswith("nfet") or dev.startswith("pfet")):
            raise KitError(f"device '{dev}': polarity unknown (name must start "
                           f"with nfet or pfet)")
    return lib


def table_path(out, device, l, corner, temp, vds):
    return Path(out) / f"{device}_L{l:g}_{corner}_{temp:g}C_vds{vds:g}.csv"


PARAMS = ["gm", "id", "gds", "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo",
          "capbd", "vth", "vdsat"]


def deck_text(lib, device, l, corner, temp, vds, wf, nf, step, vmax):
    # a loop of operating points, not a .dc sweep: a .dc sweep does not save the overlap
    # capacitances cgso, cgdo and cgbo, and the op's cgg, cgs, cgd and cgb are the intrinsic
    # part only (an .ac run at Vgs = 0.8 V gave 24.8 fF = cgg 15.05 fF + cgso + cgdo
    # 2 x 4.93 fF for W = 20 um, L = 0.15 um)
    w = wf * nf
    sgn = 1.0 if device.startswith("nfet") else -1.0

    # nf fingers share nf + 1 strips of wf x SD_LEN, nf/2 of them drain
    nd = nf / 2.0
    ad = nd * wf * SD_LEN
    pd = nd * 2 * (wf + SD_LEN)
    as_ = (nd + 1) * wf * SD_LEN                # source: nf/2 + 1 strips
    ps = (nd + 1) * 2 * (wf + SD_LEN)

    inst = f"@m.xm1.msky130_fd_pr__{device}"
    npts = int(round(vmax / step)) + 1
    takes = "\n".join(f"  let s_{p} = {inst}[{p}]" for p in PARAMS)
    row = " ".join(["$&val"] + [f"$&s_{p}" for p in PARAMS])
    return f"""gm/ID table {device} L={l} {corner} {temp} C
.lib {lib} {corner}
.temp {temp}
.options sparse
Vd d 0 {sgn * vds}
Vg g 0 0
XM1 d g 0 0 sky130_fd_pr__{device} L={l} W={w} nf={nf} ad={ad:.4f} as={as_:.4f} pd={pd:.4f} ps={ps:.4f}
.control
set num_threads=1
let n = {npts}
let i = 0
while i < n
  let val = {sgn * step:.6f} * i
  alter vg $&val
  op
{takes}
  echo GMROW {row}
  let i = i + 1
end
echo GMID_DONE
.endc
.end
"""


def parse_rows(log):
    # GMROW lines: vg, then PARAMS
    rows = []
    for line in log.splitlines():
        if not line.startswith("GMROW"):
            continue
        v = [float(x) for x in line.split()[1:]]
        if len(v) != 1 + len(PARAMS):
            raise RuntimeError(f"GMROW with {len(v)} values, expected {1 + len(PARAMS)}")
        rows.append(v)
    return rows


def derive(v, w):
    p = dict(zip(["vg"] + PARAMS, v))
    i_d = abs(p["id"])
    gm = abs(p["gm"])
    gds = abs(p["gds"])
    cgso, cgdo, cgbo = abs(p["cgso"]), abs(p["cgdo"]), abs(p["cgbo"])
    cgg = p["cgg"] + cgso + cgdo + cgbo       # total, what an .ac sees
    cgs = -p["cgs"] + cgso                    # op cgs = dQg/dVs < 0
    cgd = -p["cgd"] + cgdo
    gmid = gm / i_d if i_d > 0 else float("nan")
    ft = gm / (2 * math.pi * cgg) if cgg > 0 else float("nan")
    return [abs(p["vg"]), i_d, gm, gds, gmid, i_d / w, cgg / w, cgs / w, cgd / w,
            abs(p["capbd"]) / w, ft, abs(p["vth"]), abs(p["vdsat"]),
            gm / gds if gds else float("nan"), p["cgg"] / w, cgso / w, cgdo / w]


def build_table(device, l, corner="tt", temp=27.0, vds=0.4, kit="sky130A", wf=2.0,
                nf=10, step=0.01, vmax=1.8, out=DEFAULT_OUT, quiet=False):
    lib = check_names(kit, corner, [device])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    dest = table_path(out, device, l, corner, temp, vds)
    w = wf * nf
    with tempfile.TemporaryDirectory(dir=out, prefix="run_") as run:
        # ngbehavior=hsa bins a multi-finger device by W/nf, as signoff's own .spiceinit does;
        # without it a 10 x 2 um device takes the 20 um bin (a 2 um finger at Vgs = 0.79 V
        # reads 10.0 uA/um with it, 13.0 without)
        (Path(run) / ".spiceinit").write_text(SPICEINIT)
        deck = Path(run) / "table.sp"
        deck.write_text(deck_text(lib, device, l, corner, temp, vds, wf, nf, step, vmax))
        proc = subprocess.run(["ngspice", "-b", "table.sp"], cwd=run, text=True,
                              capture_output=True, timeout=120)

        log = proc.stdout + proc.stderr
        (out / (dest.stem + ".log")).write_text(log)
        bad = [ln for ln in log.splitlines()
               if re.search(r"\berror\b|could not find a valid modelname", ln, re.I)]
        if proc.returncode != 0 or bad or "GMID_DONE" not in log:
            raise RuntimeError(f"ngspice failed on {device} L={l} {corner}: "
                               f"rc={proc.returncode} {bad[:3]} (log {out / (dest.stem + '.log')})")
        rows = [derive(v, w) for v in parse_rows(log)]

    npts = int(round(vmax / step)) + 1
    if len(rows) != npts:
        raise RuntimeError(f"{device} L={l}: {len(rows)} points, expected {npts}")

    with open(dest, "w", newline="") as fh:
        fh.write(f"# kit={kit} corner={corner} temp={temp:g} device=sky130_fd_pr__{device} "
                 f"L={l:g}um Wf={wf:g}um nf={nf} W={w:g}um vds={vds:g} ngbehavior=hsa "
                 f"(magnitudes; per-um columns over total W)\n")
        wr = csv.writer(fh)
        wr.writerow(COLUMNS)
        for r in rows:
            wr.writerow([f"{x:.6e}" for x in r])
    if not quiet:
        print(f"wrote {dest.relative_to(ROOT) if dest.is_relative_to(ROOT) else dest}")
    return dest


def load_table(path):
    # columns as lists of floats, and the first line under _header
    with open(path) as fh:
        head = fh.readline().strip()
        rd = csv.DictReader(fh)
        cols = {c: [] for c in rd.fieldnames}
        for row in rd:
            for c in cols:
                cols[c].append(float(row[c]))
    cols["_header"] = head
    return cols


def ensure_table(device, l, corner="tt", temp=27.0, vds=0.4, kit="sky130A",
                 out=DEFAULT_OUT, **kw):
    # a table built without ngbehavior=hsa is built again
    p = table_path(out, device, l, corner, temp, vds)
    if p.is_file() and "ngbehavior=hsa" in p.open().readline():
        return p
    return build_table(device, l, corner, temp, vds, kit=kit, out=out, **kw)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit's MOS devices under PDK_ROOT, from ngspice operating points.")
    parser.add_argument("--kit", default="sky130A", help="kit under PDK_ROOT (sky130A)")
    parser.add_argument("--corner", default="tt", help="a .lib section of the kit: tt, ss, ff, sf, fs, ...")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--device", nargs="*", help="nfet_01v8, pfet_01v8 (default: both)")
    parser.add_argument("--l", type=float, nargs="*", help="lengths in um (default: nfet 0.15 0.3, pfet 0.15 0.5)")
    parser.add_argument("--vds", type=float, default=0.4, help="|Vds| of the sweep (V)")
    parser.add_argument("--nf", type=int, default=10, help="fingers of the table device")
    parser.add_argument("--wf", type=float, default=2.0, help="finger width (um)")
    parser.add_argument("--step", type=float, default=0.01, help="Vgs step (V)")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    args = parser.parse_args(argv)

    if args.device:
        tables = [(d, l) for d in args.device
                  for l in (args.l or [l for dd, l in DEFAULT_TABLES if dd == d] or [0.15])]
    else:
        tables = [(d, l) for d, l in DEFAULT_TABLES if not args.l or l in args.l]
    try:
        check_names(args.kit, args.corner, sorted({d for d, _ in tables}))
    except KitError as e:
        print(f"gmid.py: error: {e}", file=sys.stderr)
        return 2

    jobs = max(1, min(2, args.jobs))
    fails = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        pending = {ex.submit(build_table, d, l, args.corner, args.temp, args.vds, args.kit, args.wf,
                             args.nf, args.step, 1.8, args.out): (d, l) for d, l in tables}
        for f in concurrent.futures.as_completed(pending):
            try:
                f.result()
            except Exception as e:  # a table that can't be built fails the command
                fails += 1
                print(f"gmid.py: error: {pending[f]}: {e}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
