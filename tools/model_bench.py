#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import compression as cp  # noqa: E402
import rfmeas as rm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
F0 = 2.45e9
RS = 50.0
COMPARE_HZ = (2.40e9, 2.45e9, 2.48e9)
SWEEP_DBM = [-40.0] + [float(p) for p in range(-30, 16)]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def write_dut(run, header, netlist):
    cells = ROOT / "cells"
    text = (cells / "lna.spice").read_text()
    includes = {"lumped.spice": cells / "lumped.spice",
                "lna_core.spice": Path(netlist),
                "lna_casbias.spice": cells / "lna_casbias.spice"}
    found = set()

    def swap(match):
        name = match.group(1)
        if name not in includes:
            raise rm.MeasError(f"cells/lna.spice includes {name}, which the model bench does not place")
        found.add(name)
        return f".include {includes[name]}"

    text = re.sub(r"^\.include\s+(\S+)\s*$", swap, text, flags=re.M)
    if found != set(includes):
        raise rm.MeasError(f"cells/lna.spice lacks includes {sorted(set(includes) - found)}")
    (run / "lna_top.spice").write_text(text)

    fixture = (ROOT / "benches" / "dut.inc").read_text()
    body = [line for line in fixture.splitlines() if not line.lower().startswith(".include")]
    lines = [f".include {header}", ".include lna_top.spice", f".include {cells / 'mixer_gm.spice'}"]
    (run / "dut.inc").write_text("\n".join(lines + body) + "\n")


def device_paths(netlist):
    """ngspice paths of unit A (gate cg_on) and M1 (gate g, drain x) in lna_core."""
    text = Path(netlist).read_text().lower()
    sub = re.search(r"^\.subckt\s+lna_core\b.*?^\.ends", text, flags=re.M | re.S)
    if not sub:
        raise rm.MeasError(f"{netlist}: no lna_core subcircuit")
    flat = {}
    for line in sub.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].startswith("x") and fields[5] == "sky130_fd_pr__nfet_01v8":
            d, g, s = fields[1:4]
            if g == "cg_on" and {d, s} == {"out", "x"}:
                flat["a"] = fields[0]
            if g == "g" and {d, s} == {"x", "s"}:
                flat["m1"] = fields[0]
    model = "msky130_fd_pr__nfet_01v8"
    if set(flat) == {"a", "m1"}:
        return {k: f"@m.xdut.xcore.{v}.{model}" for k, v in flat.items()}
    if re.search(r"^xcas\s", sub.group(0), flags=re.M) and re.search(r"^xin\s", sub.group(0), flags=re.M):
        return {"a": f"@m.xdut.xcore.xcas.xa.{model}", "m1": f"@m.xdut.xcore.xin.xm1.{model}"}
    raise rm.MeasError(f"{netlist}: unit A or M1 not found in lna_core")


def ngspice(run, deck):
    log = run / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if proc.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted|no such vector", text, flags=re.M | re.I):
        tail = "\n".join(text.splitlines()[-15:])
        raise rm.MeasError(f"ngspice {deck} failed (exit {proc.returncode}):\n{tail}")
    return text


def printed(text, name):
    hits = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, flags=re.M)
    if len(hits) != 1:
        raise rm.MeasError(f"{name}: {len(hits)} values printed, one expected")
    return float(hits[0])


def read_ac(run, name, *vectors):
    rec = rm.read_wrdata(str(run / name), min_rows=3)
    return rec.scale, [rec.complex(v) for v in vectors]


def fit_input(f, z, lo=2.395e9, hi=2.485e9, cp_max=1.0e-12, cp_step=5e-15):
    """Shunt C at rfin, then a series R, L, C: the shunt C that puts v(rfin) closest to the
    record over the band, the series part a least-squares fit to what it leaves."""
    band = (f >= lo) & (f <= hi)
    if band.sum() < 5:
        raise rm.MeasError(f"Zin record holds {band.sum()} points in {lo / 1e9:g} to {hi / 1e9:g} GHz")
    w, w0 = 2 * np.pi * f[band], 2 * np.pi * F0
    z = z[band]
    n = len(w)
    basis = np.zeros((2 * n, 3))
    basis[:n, 0] = 1.0
    basis[n:, 1] = w / w0
    basis[n:, 2] = -w0 / w
    best = None
    for cp in np.arange(0.0, cp_max + cp_step / 2, cp_step):
        zs = 1.0 / (1.0 / z - 1j * w * cp)
        (rin, b_ind, b_cap), *_ = np.linalg.lstsq(basis, np.concatenate([zs.real, zs.imag]), rcond=None)
        if rin <= 0 or b_ind <= 0 or b_cap <= 0:
            continue
        net = (float(cp), float(rin), float(b_ind / w0), float(1.0 / (b_cap * w0)))
        if not (0.1e-9 < net[2] < 30e-9 and 50e-15 < net[3] < 10e-12):
            continue
        err = np.max(np.abs(20.0 * np.log10(np.abs(pin_voltage(f[band], *net) / (z / (RS + z))))))
        if best is None or err < best[0]:
            best = (err, net)
    if best is None:
        raise rm.MeasError("Zin fits no shunt C with a series resonance over the band")
    return best[1]


def input_impedance(f, cp, rin, lin, cin):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    zs = rin + 1j * w * lin + 1.0 / (1j * w * cin)
    return zs, 1.0 / (1j * w * cp + 1.0 / zs)


def pin_voltage(f, cp, rin, lin, cin):
    """v(rfin) per volt of source EMF."""
    _, z = input_impedance(f, cp, rin, lin, cin)
    return z / (RS + z)


def fit_parallel_rlc(f, y):
    """G, C, L and the inductor's series loss r fitted to Y = G + j w C + 1 / (r + j w L)."""
    w, w0 = 2 * np.pi * f, 2 * np.pi * F0
    loss = 0.0
    for _ in range(4):
        ind = np.column_stack([w / w0, -w0 / w])
        b_eff = y.imag
        if loss:
            b_eff = y.imag + w * lin / (loss ** 2 + (w * lin) ** 2) - 1.0 / (w * lin)
        (b_cap, b_ind), *_ = np.linalg.lstsq(ind, b_eff, rcond=None)
        cap, inv_l = b_cap / w0, b_ind * w0
        if cap <= 0 or inv_l <= 0:
            raise rm.MeasError(f"Y(rfout) is not a parallel resonance over the band (C {cap:.3g}, 1/L {inv_l:.3g})")
        lin = 1.0 / inv_l
        real = np.column_stack([np.ones_like(w), (w0 / w) ** 2 / (1.0 + (loss / (w * lin)) ** 2)])
        (g_par, g_ind), *_ = np.linalg.lstsq(real, y.real, rcond=None)
        loss = g_ind * (w0 * lin) ** 2
        if g_par < 0 or loss < -1e-9:
            raise rm.MeasError(f"Y(rfout) has no positive loss split (G {g_par:.3g}, r {loss:.3g})")
        loss = max(loss, 0.0)
    return float(g_par), float(cap), float(lin), float(loss)


def gate_transfer(f, cp, rin, lin, cin):
    """Voltage on cin per volt of source EMF, through the 50 ohm source."""
    zs, _ = input_impedance(f, cp, rin, lin, cin)
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return pin_voltage(f, cp, rin, lin, cin) / (zs * 1j * w * cin)


def stage_current(v, g1, g3, vk, isat):
    u = g1 * v + g3 * v ** 3 / (1.0 + (v / vk) ** 2)
    return u / (1.0 + (u / isat) ** 4) ** 0.25


def describing(amp, g1, g3, vk, isat, points=2048):
    """Fundamental of the stage current over its linear value at gate amplitude amp."""
    th = np.linspace(0.0, 2 * np.pi, points, endpoint=False)
    c = np.cos(th)
    return 2.0 * np.mean(stage_current(amp * c, g1, g3, vk, isat) * c) / (g1 * amp)


def bisect(fun, target, lo, hi, rising):
    for _ in range(80):
        mid = np.sqrt(lo * hi)
        if (fun(mid) < target) == rising:
            lo = mid
        else:
            hi = mid
    return float(np.sqrt(lo * hi))


def fit_saturation(g1, g3, levels, vk_range=(1e-3, 10.0), isat_range=(1e-4, 10.0)):
    """vk and isat from two single-tone levels (gate amplitude, measured ratio): for each vk
    on a grid, isat meets the high level; the vk that best meets both levels, refined."""
    (a_low, r_low), (a_high, r_high) = levels

    def isat_for(vk):
        return bisect(lambda x: describing(a_high, g1, g3, vk, x), r_high, *isat_range, rising=True)

    def miss(vk):
        isat = isat_for(vk)
        return sum(abs(rm.db20(describing(amp, g1, g3, vk, isat)) - rm.db20(target))
                   for amp, target in levels)

    grid = np.geomspace(*vk_range, 61)
    k = int(np.argmin([miss(v) for v in grid]))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    for _ in range(40):
        m1, m2 = lo * (hi / lo) ** 0.382, lo * (hi / lo) ** 0.618
        if miss(m1) < miss(m2):
            hi = m2
        else:
            lo = m1
    vk = float(np.sqrt(lo * hi))
    isat = isat_for(vk)
    for name, amp, target in (("low", a_low, r_low), ("high", a_high, r_high)):
        got = describing(amp, g1, g3, vk, isat)
        if abs(rm.db20(got) - rm.db20(target)) > 0.05:
            raise rm.MeasError(f"saturation fit misses the {name} level: {rm.db20(got):.3f} dB "
                               f"against {rm.db20(target):.3f} dB")
    if isat > 0.99 * isat_range[1]:
        raise rm.MeasError(f"saturation fit put isat = {isat:.4g} A at the edge of its range")
    return vk, isat


def past_1db(levels):
    """The first (gate amplitude, ratio) whose ratio lies 1 dB or more under the small-signal one."""
    for amp, ratio in levels:
        if rm.db20(ratio) <= -1.0:
            return amp, ratio
    least = min(rm.db20(r) for _, r in levels)
    raise rm.MeasError(f"no single-tone level compresses the stage by 1 dB (least {least:.3f} dB)")


def cubic_from_tones(cur, gates):
    """g3 of i = g1 v + g3 v^3 from the lower IM3 tone and the two tones' currents at
    2 f1 - f2, f1, f2 (complex), with gate amplitudes a1, a2: |IM3| = 3/4 |g3| a1^2 a2;
    the sign from the IM3 phase against 2 phi1 - phi2."""
    im3, c1, c2 = cur
    a1, a2 = gates
    if not (abs(c1) > 0 and abs(c2) > 0 and a1 > 0 and a2 > 0):
        raise rm.MeasError("two-tone record holds no tones")
    sign = np.sign(np.cos(np.angle(im3 * c2 / c1 ** 2)))
    return float(sign * (4.0 / 3.0) * abs(im3) / (a1 ** 2 * a2))


def am_sensitivity(carrier, upper, lower, ripple):
    """k of i = I (1 + k v_ripple) from the carrier, its two sidebands and the ripple
    (complex, one window): u + conj(l) = k r, so phase modulation reads zero."""
    if not (abs(carrier) > 0 and abs(ripple) > 0):
        raise rm.MeasError("ripple record holds no carrier or no ripple")
    am = upper / carrier + np.conj(lower / carrier)
    return float(np.real(am * np.conj(ripple)) / abs(ripple) ** 2)


def fit_blocks(run, paths):
    # input network, once per range
    net = {}
    for rng in ("hi", "lo"):
        fz, (vz,) = read_ac(run, f"zin_{rng}.txt", "v(rfin)")
        net[rng] = fit_input(fz, RS * vz / (1.0 - vz))

    # small-signal stage, both ranges
    op = ngspice_log(run, "gm")
    fg, (src_hi, ish_hi) = read_ac(run, "gm_hi.txt", "v(src)", "i(vsh)")
    _, (src_lo, ish_lo) = read_ac(run, "gm_lo.txt", "v(src)", "i(vsh)")
    at = int(np.argmin(np.abs(fg - F0)))
    if abs(fg[at] - F0) > 1e3:
        raise rm.MeasError("gm records hold no 2.45 GHz point")
    h0 = abs(gate_transfer(F0, *net["hi"]))
    y_hi, y_lo = abs(ish_hi[at] / src_hi[at]), abs(ish_lo[at] / src_lo[at])
    g1 = y_hi / h0
    share_lo = y_lo / y_hi
    kgate_lo = h0 / abs(gate_transfer(F0, *net["lo"]))

    # third-order term from the two tones
    rec = rm.read_transient(str(run), "twotone.txt")
    f1, f2 = 2.43e9, 2.47e9
    t0, tw = 50e-9, 100e-9
    cur = rm.dft_tones(rec.scale, rec.real("i(vsh)"), [2 * f1 - f2, f1, f2], t0, tw, rec.path, dt=2e-12)
    emf = rm.dft_tones(rec.scale, rec.real("v(src)"), [f1, f2], t0, tw, rec.path, dt=2e-12)
    gates = [abs(e) * abs(gate_transfer(f, *net["hi"])) for e, f in zip(emf, (f1, f2))]
    g3 = cubic_from_tones(cur, gates)
    im3_dbc = rm.db20(abs(cur[0]) / abs(cur[1]))

    # saturation from the single tones: -10 dBm and the lower high level past the 1 dB point
    levels = []
    for name in ("compress_10.txt", "compress_4.txt", "compress_0.txt"):
        rec = rm.read_transient(str(run), name)
        (i1,) = rm.dft_tones(rec.scale, rec.real("i(vsh)"), [F0], 80e-9, 20e-9, rec.path, dt=2e-12)
        (e1,) = rm.dft_tones(rec.scale, rec.real("v(src)"), [F0], 80e-9, 20e-9, rec.path, dt=2e-12)
        levels.append((abs(e1) * h0, abs(i1) / (y_hi * abs(e1))))
    vk, isat = fit_saturation(g1, g3, [levels[0], past_1db(levels[1:])])

    # supply sensitivity from the ripple on vdd
    rec = rm.read_transient(str(run), "ripple.txt")
    fc, fm = 2.448e9, 16e6
    car, usb, lsb = rm.dft_tones(rec.scale, rec.real("i(vsh)"), [fc, fc + fm, fc - fm], 50e-9, 62.5e-9, rec.path, dt=2e-12)
    (rip,) = rm.dft_tones(rec.scale, rec.real("v(vdd)"), [fm], 50e-9, 62.5e-9, rec.path, dt=2e-12)
    ksup = am_sensitivity(car, usb, lsb, rip)

    # output admittance, once per range
    out = {}
    for rng in ("hi", "lo"):
        fy, (vy,) = read_ac(run, f"yout_{rng}.txt", "v(rfout)")
        band = (fy >= 2.38e9) & (fy <= 2.52e9)
        out[rng] = fit_parallel_rlc(fy[band], 1.0 / vy[band])

    # swing bounds under rfout's DC level: unit A's saturation edge, then M1's
    head = {rng: printed(op, f"vout_{rng}") - printed(op, f"vx_{rng}") - printed(op, f"vdsat_{rng}")
            for rng in ("hi", "lo")}
    head2 = {rng: head[rng] + printed(op, f"vx_{rng}") - printed(op, f"vs_{rng}") - printed(op, f"vdsat1_{rng}")
             for rng in ("hi", "lo")}
    gtri = {rng: printed(op, f"gds1_{rng}") for rng in ("hi", "lo")}

    common = dict(g1=g1, g3=g3, vk=vk, isat=isat, ksup=ksup,
                  vdd0=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    params = {}
    for rng, share, kgate in (("hi", 1.0, 1.0), ("lo", share_lo, kgate_lo)):
        gout, cout, lout, rlout = out[rng]
        cpin, rin, lin, cin = net[rng]
        params[rng] = dict(common, cpin=cpin, rin=rin, lin=lin, cin=cin, kgate=kgate, share=share, gout=gout, cout=cout,
                           lout=lout, rlout=rlout, vhead=head[rng], gtri=gtri[rng], vhead2=head2[rng])
    info = dict(im3_dbc=im3_dbc, id_m1=printed(op, "id_m1"), levels=levels)
    return params, info


def ngspice_log(run, stem):
    return (run / f"{stem}.log").read_text(errors="replace")


def model_line(name, p):
    keys = ("cpin", "rin", "lin", "cin", "kgate", "g1", "g3", "vk", "isat", "share", "ksup", "vdd0",
            "gout", "cout", "lout", "rlout", "vhead", "gtri", "vhead2")
    return f".model {name} lna " + " ".join(f"{k}={p[k]:.9g}" for k in keys)


def write_model_decks(run, params, vdd):
    lines = [f".param vdd={vdd}", model_line("lna_hi", params["hi"]), model_line("lna_lo", params["lo"])]
    (run / "model.inc").write_text("\n".join(lines) + "\n")

    ac = ["TULVAG model: gain at 2.40 to 2.48 GHz in both ranges", ".include model.inc",
          "Vdd vdd 0 {vdd}"]
    for rng in ("hi", "lo"):
        ac += [f"Vs_{rng} src_{rng} 0 dc 0 ac 1", f"Rs_{rng} src_{rng} rfin_{rng} 50",
               f"N{rng} rfin_{rng} rfout_{rng} vdd 0 lna_{rng}"]
    ac += [".control", "pre_osdi lna.osdi", "set wr_singlescale", "set wr_vecnames", "op",
           "ac lin 9 2.40e9 2.48e9",
           "wrdata model_ac.txt v(rfin_hi) v(rfout_hi) v(rfin_lo) v(rfout_lo)", ".endc", ".end"]
    (run / "model_ac.sp").write_text("\n".join(ac) + "\n")

    sweep = ["TULVAG model: single-tone compression sweep at 2.45 GHz in both ranges",
             "* one copy of the model for each level and range, all in one transient, each on",
             "* its own supply source: on one shared source the first step failed to converge",
             ".include model.inc"]
    saved = []
    for rng in ("hi", "lo"):
        for k, p in enumerate(SWEEP_DBM):
            tag = f"{rng}{k}"
            amp = cp.emf_from_dbm(p)
            sweep += [f"Vdd_{tag} vdd_{tag} 0 {{vdd}}",
                      f"Vs_{tag} src_{tag} 0 dc 0 sin(0 {amp:.9g} {F0:g})",
                      f"Rs_{tag} src_{tag} in_{tag} 50",
                      f"N{tag} in_{tag} out_{tag} vdd_{tag} 0 lna_{rng}"]
            saved.append(f"v(out_{tag})")
    sweep += [".control", "pre_osdi lna.osdi", "set wr_singlescale", "set wr_vecnames",
              "tran 2p 60n 0 2p", "linearize " + " ".join(saved),
              "wrdata model_sweep.txt " + " ".join(saved), ".endc", ".end"]
    (run / "model_sweep.sp").write_text("\n".join(sweep) + "\n")


def compile_model(run):
    proc = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(run / "lna.osdi")],
                          cwd=run, capture_output=True, text=True)
    (run / "openvaf.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not (run / "lna.osdi").is_file():
        raise rm.MeasError(f"openvaf failed (exit {proc.returncode}): {proc.stderr.strip()[-400:]}")


def gain_db(f, vin, vout, at):
    out = []
    for fx in at:
        k = int(np.argmin(np.abs(f - fx)))
        if abs(f[k] - fx) > 1e3:
            raise rm.MeasError(f"no {fx / 1e9:.2f} GHz point in the gain record")
        out.append(rm.db20(abs(vout[k] / vin[k])))
    return np.array(out)


def sweep_table(run, vdd):
    rec = rm.read_transient(str(run), "model_sweep.txt")
    rows = []
    for rng in ("hi", "lo"):
        for k, p in enumerate(SWEEP_DBM):
            (v1,) = rm.dft_tones(rec.scale, rec.real(f"v(out_{rng}{k})"), [F0], 40e-9, 20e-9, rec.path, dt=2e-12)
            rows.append((rng, p, rm.dbv_rms(abs(v1)), rm.db20(abs(v1) / cp.emf_from_dbm(p))))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description="Model bench: block simulations at one corner, fitted into model/lna.va and compared.")
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    a = ap.parse_args(argv)
    run = Path(rm.run_dir(a.dir)).resolve()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise rm.MeasError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    (run / ".spiceinit").write_text(SPICEINIT)
    write_dut(run, header, netlist)
    paths = device_paths(netlist)
    for deck in BLOCKS.glob("*"):
        text = deck.read_text()
        if deck.name == "gm.sp":
            text = text.replace("@CASCODE_A", paths["a"]).replace("@INPUT_M1", paths["m1"])
        (run / deck.name).write_text(text)

    for stem in ("zin", "gm", "yout", "twotone", "compress", "ripple", "gain"):
        ngspice(run, f"{stem}.sp")
    params, info = fit_blocks(run, paths)
    (run / "model_params.json").write_text(json.dumps({"params": params, "info": info}, indent=1))

    compile_model(run)
    write_model_decks(run, params, vdd)
    ngspice(run, "model_ac.sp")
    ngspice(run, "model_sweep.sp")

    ft, (vin_t, vout_t) = read_ac(run, "gain_hi.txt", "v(rfin)", "v(rfout)")
    _, (vin_tl, vout_tl) = read_ac(run, "gain_lo.txt", "v(rfin)", "v(rfout)")
    fm, (vin_h, vout_h, vin_l, vout_l) = read_ac(run, "model_ac.txt", "v(rfin_hi)", "v(rfout_hi)", "v(rfin_lo)", "v(rfout_lo)")
    err_hi = gain_db(fm, vin_h, vout_h, COMPARE_HZ) - gain_db(ft, vin_t, vout_t, COMPARE_HZ)
    err_lo = gain_db(fm, vin_l, vout_l, COMPARE_HZ) - gain_db(ft, vin_tl, vout_tl, COMPARE_HZ)

    rows = sweep_table(run, vdd)
    with open(run / "compression-model.csv", "w") as out:
        out.write(f"# generated by tools/model_bench.py (model bench, corner {os.environ.get('SIGNOFF_CORNER', '?')}) "
                  "from model/lna.va with parameters from block simulations; do not edit\n")
        out.write("range,pin_dbm,vout_dbv,gain_db\n")
        for rng, p, vdbv, g in rows:
            out.write(f"{rng},{p:g},{vdbv:.4f},{g:.4f}\n")
    figures = [("gain_error_db", float(np.max(np.abs(err_hi)))),
               ("gain_error_lo_db", float(np.max(np.abs(err_lo))))]
    for rng in ("hi", "lo"):
        mine = [r for r in rows if r[0] == rng]
        p1, _ = cp.p1db([(r[1], r[3]) for r in mine], SWEEP_DBM[0], 1.0)
        reach = [r for r in mine if r[1] <= p1 + 10.0 + 1.0]
        if reach[-1][1] < p1 + 10.0:
            raise rm.MeasError(f"{rng} range: the model sweep ends at {reach[-1][1]:g} dBm, short of P1dB + 10 dB")
        rising, _ = cp.monotonic([(r[1], r[2]) for r in reach])
        figures += [(f"p1db_{rng}_dbm", p1), (f"monotonic_{rng}", 1.0 if rising else 0.0)]
    p = params["hi"]
    figures += [("g1_ms", 1e3 * p["g1"]), ("isat_ma", 1e3 * p["isat"]), ("vk_mv", 1e3 * p["vk"]),
                ("im3_stage_dbc", info["im3_dbc"]), ("share_lo", params["lo"]["share"]),
                ("ksup_per_v", p["ksup"]), ("vhead_hi_v", p["vhead"]), ("vhead2_hi_v", p["vhead2"]),
                ("gtri_hi_ms", 1e3 * p["gtri"]),
                ("cout_hi_pf", 1e12 * p["cout"]), ("cpin_hi_ff", 1e15 * p["cpin"])]
    return figures


if __name__ == "__main__":
    rm.run_main(main)
