#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compression  # noqa: E402
import corner_table  # noqa: E402
import rfmeas as rm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^([A-Za-z]\w*)(?: sample ([1-9]\d*))?$")
RANGES = ("hi", "lo")
STEP_IDEAL_DB = 20 * math.log10(4)
PLOTS = ("gain", "nf", "step", "compression")
PLOT_SIZE = (7.5, 5.625)
PLOT_DPI = 80


class RecordError(Exception):
    """A record is missing, garbled or disagrees with another; the message says which."""


# netlists of a run

def netlist_label(folder):
    # signoff's cells.spice marks each extracted cell with a comment line before its .subckt
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RecordError(f"missing file {path}")
    extracted, cells, marked = [], [], set()
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        match = re.fullmatch(r"\* (\w+), extracted by the project", line)
        if match:
            marked.add(match.group(1).lower())
        match = re.match(r"\.subckt\s+(\w+)", line, re.I)
        if match:
            cell = match.group(1).lower()
            cells.append(cell)
            if cell in marked:
                extracted.append(cell)
    if "lna_core" not in cells:
        raise RecordError(f"{path}: holds no lna_core")
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def run_label(folders):
    labels = {netlist_label(folder) for folder in folders}
    if not labels:
        raise RecordError("no run folder to read the netlists from")
    if len(labels) > 1:
        raise RecordError(f"run folders mix netlists: {'; '.join(sorted(labels))}")
    return labels.pop()


# a signoff run

def run_report(run):
    # run is the spec folder; report.json lies one level up
    path = Path(run).parent / "report.json"
    if not path.is_file():
        raise RecordError(f"missing file {path}: {run} is not the spec folder of a signoff run")
    try:
        report = json.loads(path.read_text())
        return report["name"], report["verdict"]
    except (ValueError, KeyError, TypeError) as exc:
        raise RecordError(f"{path}: unreadable report ({exc})") from None


def read_values(run):
    # signoff's values.csv as (row, corner, sample or None, value, unit)
    path = Path(run) / "values.csv"
    if not path.is_file():
        raise RecordError(f"missing file {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise RecordError(f"{path}: header is {rows[0] if rows else 'missing'}, not {','.join(VALUES_HEADER)}")
    out = []
    for line_number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(f"{path}:{line_number}: {len(fields)} fields, need {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        match = WHERE.match(where)
        if not name or not match:
            raise RecordError(f"{path}:{line_number}: unparsed row {','.join(fields)!r}")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{line_number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{line_number}: value {text!r} is not finite")
        sample = int(match.group(2)) if match.group(2) else None
        out.append((name, match.group(1), sample, value, unit))
    if not out:
        raise RecordError(f"{path}: no rows")
    return out


def read_step(run):
    # the step row's samples from values.csv, each checked against its own run log
    run = Path(run)
    if not run.is_dir():
        raise RecordError(f"no run folder {run}")
    samples = {}
    for name, corner, sample, value, unit in read_values(run):
        if name != "step":
            continue
        if sample is None:
            raise RecordError(f"{run}/values.csv: step at {corner} has no sample number")
        if unit != "dB":
            raise RecordError(f"{run}/values.csv: step in {unit!r}, not dB")
        per_corner = samples.setdefault(corner, {})
        if sample in per_corner:
            raise RecordError(f"{run}/values.csv: step at {corner} sample {sample} twice")
        per_corner[sample] = value
    if not samples:
        raise RecordError(f"{run}/values.csv: no step row")
    for corner, per_corner in samples.items():
        if sorted(per_corner) != list(range(1, len(per_corner) + 1)):
            raise RecordError(f"{run}/values.csv: step at {corner} has samples {sorted(per_corner)}, "
                              f"not 1 to {len(per_corner)}")
    counts = {corner: len(per_corner) for corner, per_corner in samples.items()}
    if len(set(counts.values())) != 1:
        raise RecordError(f"{run}/values.csv: corners have unequal sample counts {counts}")

    folders, nominal = [], {}
    for corner, per_corner in samples.items():
        for sample, value in per_corner.items():
            folder = run / "ac" / f"{corner}_sample_{sample}"
            logged = corner_table.figures(folder).get("step_db")
            if logged is None:
                raise RecordError(f"{folder}: no step_db in run.log")
            if abs(logged - value) > 1e-5 * abs(value):
                raise RecordError(f"{folder}: step_db {logged} in run.log, {value} in values.csv")
            folders.append(folder)
        folder = run / "ac" / corner
        logged = corner_table.figures(folder).get("step_db")
        if logged is None:
            raise RecordError(f"{folder}: no step_db in run.log")
        nominal[corner] = logged
        folders.append(folder)
    return {"corners": list(samples),
            "samples": {corner: np.array([per_corner[s] for s in sorted(per_corner)])
                        for corner, per_corner in samples.items()},
            "nominal": nominal,
            "netlist": run_label(folders)}


# compression records

def read_compression(path):
    # {range: (pin_dbm, vout_dbv, gain_db)} as arrays, read by compression.read_record
    try:
        points = compression.read_record(path)
    except rm.MeasError as exc:
        raise RecordError(str(exc)) from None
    return {gain_range: tuple(np.array(column) for column in zip(*rows)) for gain_range, rows in points.items()}


def p1db(pin, vout, gain, flat_db=0.1):
    # input and output 1 dB points against the gain at the lowest level, which must be small-signal
    if abs(gain[1] - gain[0]) > flat_db:
        raise RecordError(f"gain moves {gain[1] - gain[0]:+.3f} dB between the two lowest levels: "
                          "the sweep starts in compression")
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise RecordError(f"gain never falls 1 dB below {gain[0]:.3f} dB up to {pin[-1]} dBm")
    i = below[0]
    fraction = (gain[i - 1] - target) / (gain[i - 1] - gain[i])
    return (pin[i - 1] + fraction * (pin[i] - pin[i - 1]),
            vout[i - 1] + fraction * (vout[i] - vout[i - 1]))


def comment_line(path):
    return Path(path).read_text(errors="strict").splitlines()[0].lstrip("#").strip()


# plots

def save(fig, name, folder):
    fig.tight_layout()
    out = Path(folder) / name
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=PLOT_DPI)
    print(out)


def run_sweep(corner, out):
    subprocess.run(["signoff", "sim", "signoff/lna.toml", "sweep", "--corner", corner, "--samples", "0",
                    "--out", str(out)], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    folder = Path(out) / "spec" / "sweep" / corner
    if not folder.is_dir():
        raise RecordError(f"the sweep left no run folder {folder}")
    return folder


def plot_gain_s11(plt, folder, corner, label, out):
    fig, (ax_gain, ax_s11) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    for gain_range in RANGES:
        record = rm.read_wrdata(str(folder / f"sweep_{gain_range}.txt"), min_rows=10)
        freq_ghz = record.scale / 1e9
        vin, vout = record.complex("v(rfin)"), record.complex("v(rfout)")
        ax_gain.plot(freq_ghz, 20 * np.log10(np.abs(vout / vin)), label=f"{gain_range} range")
        ax_s11.plot(freq_ghz, 20 * np.log10(np.abs(2 * vin - 1)), label=f"{gain_range} range")
    for ax in (ax_gain, ax_s11):
        ax.axvspan(2.40, 2.48, color="0.9")
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=8)
    ax_gain.set_ylabel("gain v(rfout)/v(rfin), dB")
    ax_s11.set_ylabel("S11 (mixer load only), dB")
    ax_s11.axhline(-8, color="r", lw=0.8, ls="--")
    ax_s11.set_xlabel("frequency, GHz")
    fig.suptitle(f"Gain and S11, {label}, {corner}:\n"
                 f"signoff sim signoff/lna.toml sweep --corner {corner}", fontsize=9)
    save(fig, f"gain_s11_{corner}.png", out)


def plot_nf(plt, folder, corner, label, out):
    fig, ax = plt.subplots(figsize=PLOT_SIZE)
    for gain_range in RANGES:
        record = rm.read_wrdata(str(folder / f"noise_{gain_range}.txt"), min_rows=10)
        if record.scale_name != "frequency":
            raise RecordError(f"{record.path}: scale is {record.scale_name!r}, not frequency")
        nf_db = 10 * np.log10(rm.noise_factor(record.real("inoise_spectrum")))
        at = np.nonzero(np.abs(record.scale - 2.45e9) <= 1e-9 * 2.45e9)[0]
        if len(at) != 1:
            raise RecordError(f"{record.path}: {len(at)} rows at 2.45 GHz, need exactly one")
        ax.plot(record.scale / 1e9, nf_db, label=f"{gain_range} range, {nf_db[at[0]]:.2f} dB at 2.45 GHz")
        print(f"NF, {gain_range} range, 2.45 GHz: {nf_db[at[0]]:.3f} dB")
    ax.axvspan(2.40, 2.48, color="0.9")
    ax.axhline(5.0, color="r", lw=0.8, ls="--", label="nf_hi limit, 5.0 dB")
    ax.axhline(4.0, color="r", lw=0.8, ls=":", label="nf_hi stretch at tt, 4.0 dB")
    ax.set_xlabel("frequency, GHz")
    ax.set_ylabel("NF (290 K source), dB")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.suptitle(f"Noise figure, {label}, {corner}:\n"
                 f"signoff sim signoff/lna.toml sweep --corner {corner}", fontsize=9)
    save(fig, f"nf_{corner}.png", out)


def plot_step(plt, run, out):
    step = read_step(run)
    name, verdict = run_report(run)
    corners = step["corners"]
    count = len(step["samples"][corners[0]])
    fig, ax = plt.subplots(figsize=PLOT_SIZE)
    for i, corner in enumerate(corners):
        values = step["samples"][corner]
        spread = np.linspace(-0.25, 0.25, len(values))
        ax.plot(i + spread, values, "o", ms=3, color="C0", label="mismatch samples" if i == 0 else None)
        ax.plot([i - 0.32, i + 0.32], [step["nominal"][corner]] * 2, color="C1", lw=1.5,
                label="no mismatch" if i == 0 else None)
        ax.annotate(f"{values.min():.2f} to {values.max():.2f}", (i, values.max()),
                    xytext=(0, 8), textcoords="offset points", ha="center", fontsize=8)
        print(f"step at {corner}: {values.min():.3f} to {values.max():.3f} dB in {len(values)} samples, "
              f"{step['nominal'][corner]:.3f} dB without mismatch")
    ax.axhline(10, color="r", lw=0.8, ls="--", label="step limits, 10 and 14 dB")
    ax.axhline(14, color="r", lw=0.8, ls="--")
    ax.axhline(STEP_IDEAL_DB, color="0.5", lw=0.8, ls=":", label="20 log10(4) = 12.04 dB")
    ax.set_xticks(range(len(corners)), corners)
    ax.set_xlim(-0.6, len(corners) - 0.4)
    ax.set_ylim(9.5, 14.5)
    ax.set_ylabel("gain_hi - gain_lo at 2.45 GHz, dB")
    ax.grid(True, axis="y", lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.suptitle(f"Gain step: signoff run signoff/{name}.toml (verdict {verdict}), {step['netlist']}\n"
                 f"{', '.join(corners)}; {count} mismatch samples a corner; {Path(run)}", fontsize=9)
    save(fig, "step_corners.png", out)


def plot_compression(plt, records, out):
    sources = [("transistors", "lna_core extracted", Path(records) / "compression-extracted.csv", "-"),
               ("model", "", Path(records) / "compression-model.csv", "--")]
    read = [(source, netlist, path, style, read_compression(path)) for source, netlist, path, style in sources]
    fig, ax = plt.subplots(figsize=PLOT_SIZE)
    for source, netlist, path, style, data in read:
        for j, gain_range in enumerate(RANGES):
            pin, vout, gain = data[gain_range]
            pin_1db, vout_1db = p1db(pin, vout, gain)
            what = f"{source}, {netlist}" if netlist else source
            ax.plot(pin, vout, style, color=f"C{j}", label=f"{gain_range} range, {what}: P1dB {pin_1db:.1f} dBm")
            ax.plot([pin_1db], [vout_1db], "o" if style == "-" else "s", mfc="none", color=f"C{j}")
            print(f"P1dB, {gain_range} range, {source}: {pin_1db:.2f} dBm in, {vout_1db:.2f} dBV out")
    ax.set_xlabel("available input power, dBm")
    ax.set_ylabel("output fundamental v(rfout), dBV")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    made = "\n".join(textwrap.shorten(f"{source}: {comment_line(path)}", 110)
                     for source, _, path, _, _ in read)
    fig.suptitle(f"Compression, P1dB marked\n{made}", fontsize=8)
    save(fig, "compression.png", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots (make plots): gain, S11, NF, the gain step over corners and compression.")
    parser.add_argument("plots", nargs="*", help=f"which plots (default all): {', '.join(PLOTS)}")
    parser.add_argument("--corner", default="tt", help="corner of the sweep")
    parser.add_argument("--run", default="build/signoff/lna/spec", help="spec folder of the last whole signoff run")
    parser.add_argument("--records", default="doc/records", help="folder of the compression records")
    parser.add_argument("--sim-out", default="build/plots", help="signoff sim's --out for the sweep")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs")
    args = parser.parse_args(argv)
    which = args.plots or list(PLOTS)
    unknown = [name for name in which if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}; choose from {', '.join(PLOTS)}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        if "gain" in which or "nf" in which:
            folder = run_sweep(args.corner, ROOT / args.sim_out)
            label = netlist_label(folder)
            if "gain" in which:
                plot_gain_s11(plt, folder, args.corner, label, args.out)
            if "nf" in which:
                plot_nf(plt, folder, args.corner, label, args.out)
        if "step" in which:
            plot_step(plt, args.run, args.out)
        if "compression" in which:
            plot_compression(plt, args.records, args.out)
    except (RecordError, rm.MeasError, subprocess.CalledProcessError) as exc:
        print(f"plots: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
