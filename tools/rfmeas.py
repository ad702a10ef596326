import argparse
import math
import os
import re
import sys

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K, exact since the 2019 SI
T0_NOISE = 290.0            # K, the noise figure's standard temperature, never the simulation's


class MeasError(Exception):
    """A figure can't be measured; the message says why."""


def run_dir(arg_dir):
    folder = arg_dir if arg_dir else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasError("no run folder: pass --dir or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasError(f"run folder {folder!r} does not exist")
    return folder


def data_path(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasError(f"missing file {path}")
    return path


def run_parser(description, data_file=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    if data_file:
        parser.add_argument("--file", default=data_file)
    return parser


class Record:
    """One wrdata file: the scale and each vector by name (float or complex arrays)."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def names(self):
        return list(self.vectors)

    def find(self, name):
        # case-insensitive; a bare node name also matches v(node)
        key = name.strip().lower()
        for candidate in (key, f"v({key})"):
            if candidate in self.vectors:
                return self.vectors[candidate]
        if key.startswith("v(") and key.endswith(")") and key[2:-1] in self.vectors:
            return self.vectors[key[2:-1]]
        raise MeasError(f"{self.path}: no vector {name!r}; header has {', '.join(self.vectors)}")

    def real(self, name):
        v = self.find(name)
        if np.iscomplexobj(v):
            raise MeasError(f"{self.path}: vector {name!r} is complex, a real one is needed")
        return v

    def complex(self, name):
        v = self.find(name)
        if not np.iscomplexobj(v):
            raise MeasError(f"{self.path}: vector {name!r} was written as real (one column); "
                            "an .ac vector must have real and imaginary columns")
        return v


def read_wrdata(path, min_rows=1):
    """A file written by wrdata with wr_singlescale and wr_vecnames set."""
    if not os.path.isfile(path):
        raise MeasError(f"missing file {path}")
    with open(path, "r", encoding="ascii", errors="strict") as fh:
        lines = fh.read().splitlines()

    # a blank line inside the data starts a second block (a sweep or an appended run),
    # which is not read; trailing blank lines are normal
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasError(f"{path}: empty file")

    # header
    header = lines[0].split()
    if len(header) < 2:
        raise MeasError(f"{path}: header line has {len(header)} name(s); need a scale and a vector")
    for token in header:
        try:
            float(token)
            raise MeasError(f"{path}: first line is numbers, not vector names (set wr_vecnames)")
        except ValueError:
            pass

    # rows
    columns = len(header)
    rows = []
    for i, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasError(f"{path}:{i}: {len(tokens)} fields where the header has {columns}: {line[:80]!r}")
        try:
            values = [float(t) for t in tokens]
        except ValueError:
            raise MeasError(f"{path}:{i}: unparsed line {line[:80]!r}") from None
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasError(f"{path}: {len(rows)} data row(s), need at least {min_rows}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        r, c = np.argwhere(~np.isfinite(data))[0]
        raise MeasError(f"{path}:{r + 2}: non-finite value in column {header[c]!r}")

    # vectors
    names = [h.lower() for h in header]
    scale_name = names[0]
    scale = data[:, 0]
    vectors = {}
    j = 1
    while j < columns:
        name = names[j]
        if j + 1 < columns and names[j + 1] == name:
            # ngspice 45 names a complex vector twice: real column, then imaginary
            vec = data[:, j] + 1j * data[:, j + 1]
            j += 2
        else:
            vec = data[:, j]
            j += 1
        if name == scale_name:
            # wrdata ... all writes the scale again as a vector
            if not np.allclose(np.real(vec), scale, rtol=1e-7, atol=0):
                raise MeasError(f"{path}: column {name!r} repeats the scale's name with other values")
            continue
        if name in vectors:
            raise MeasError(f"{path}: vector {name!r} appears more than once")
        vectors[name] = vec
    if not vectors:
        raise MeasError(f"{path}: no vectors besides the scale {scale_name!r}")
    return Record(path, scale_name, scale, vectors)


def read_record(path, scale_name, min_rows=1):
    record = read_wrdata(path, min_rows=min_rows)
    if record.scale_name != scale_name:
        raise MeasError(f"{record.path}: scale is {record.scale_name!r}, not {scale_name}")
    return record


def read_transient(folder, name):
    return read_record(data_path(run_dir(folder), name), "time", min_rows=2)


def sanitise(name):
    """A vector or element name as a figure-name fragment: v(x1.cg_on) -> x1_cg_on."""
    n = name.strip().lower()
    m = re.fullmatch(r"v\((.*)\)", n)
    if m:
        n = m.group(1)
    n = re.sub(r"[^a-z0-9]+", "_", n).strip("_")
    if not n:
        raise MeasError(f"name {name!r} has no usable characters")
    return n


def emit(figures):
    # every value is checked before the first line prints, so a bad one prints nothing
    for name, val in figures:
        if not re.fullmatch(r"[a-z0-9_]+", name):
            raise MeasError(f"figure name {name!r} is not of [a-z0-9_]")
        if val is None or not np.isfinite(val):
            raise MeasError(f"figure {name} is {val}")
    for name, val in figures:
        print(f"{name} = {float(val):.6g}")


def run_main(fn, argv=None, prog=None):
    prog = prog or os.path.basename(sys.argv[0] or "post")
    try:
        figures = fn(argv)
        emit(figures)
    except MeasError as exc:
        print(f"{prog}: error: {exc}", file=sys.stderr)
        return 2
    return 0


def noise_factor(inoise_v_rthz, rs=50.0):
    # the deck's source resistor is noiseless (noisy=0), so inoise is the circuit's alone
    return 1.0 + inoise_v_rthz ** 2 / (4.0 * K_BOLTZMANN * T0_NOISE * rs)


_PART_UNDERSCORE = {"thermal", "1overf", "shot", "flicker"}


def noise_elements(names):
    """Per-device total noise vectors of a noise1 plot: {vector name: element name}."""
    # ngspice 45 with a points-per-summary argument on .noise writes one total per device
    # and its parts, for example
    #   onoise_rb, onoise_rb_thermal                    top-level resistor
    #   onoise_r.xa.rg, onoise_r.xa.rg_thermal          resistor in a subcircuit
    #   onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8, ...id BSIM4 inside the kit's wrapper
    # a part is another vector's name followed by '.' and one token, or by '_' and a part name
    candidates = [n for n in names if n.startswith("onoise") and n != "onoise_spectrum"]
    known = set(candidates)
    totals = {}
    for n in candidates:
        part = False
        i = n.rfind(".")
        if i > len("onoise") and n[:i] in known:
            part = True
        i = n.rfind("_")
        if i > len("onoise") and n[i + 1:] in _PART_UNDERSCORE and n[:i] in known:
            part = True
        if part:
            continue

        instance = n[len("onoise") + 1:]
        tokens = instance.split(".")
        if len(tokens) > 1 and len(tokens[0]) == 1:
            kind, path = tokens[0], tokens[1:]    # flattened subcircuit element: type.path...
        else:
            kind, path = instance[:1], tokens

        # drop the kit's inner instances: a MOS wrapper's model, a poly resistor's rbody, rhead, x0
        if kind == "m" and len(path) > 1 and path[-1].startswith("m"):
            path = path[:-1]
        if kind == "r" and len(path) > 1 and path[-1] in ("rbody", "rhead"):
            path = path[:-1]
            if len(path) > 1 and re.fullmatch(r"x\d+", path[-1]):
                path = path[:-1]
        totals[n] = ".".join(path)
    return totals


def noise_shares(record, row, rs=50.0):
    """Each element's share of F from one row of a noise1 record; the shares add up to F - 1."""
    inoise = record.real("inoise_spectrum")[row]
    onoise = record.real("onoise_spectrum")[row]
    if not (inoise > 0 and onoise > 0):
        raise MeasError(f"{record.path}: inoise {inoise} or onoise {onoise} is not positive")
    totals = noise_elements(record.names())
    if not totals:
        raise MeasError(f"{record.path}: no per-device noise vectors; the deck's .noise line needs a "
                        "points-per-summary argument (… 2.45e9 2.45e9 1) and wrdata … all in plot noise1")

    gain2 = (onoise / inoise) ** 2          # |H|^2 from the source to the output
    groups = {}
    for vec, element in totals.items():
        groups[element] = groups.get(element, 0.0) + record.real(vec)[row] ** 2
    total2 = sum(groups.values())
    if abs(total2 / onoise ** 2 - 1.0) > 0.01:
        raise MeasError(f"{record.path}: per-device noise adds to {math.sqrt(total2):.4g} V/rtHz, "
                        f"onoise_spectrum is {onoise:.4g}: the vectors were not all read")
    den = gain2 * 4.0 * K_BOLTZMANN * T0_NOISE * rs
    return {e: v / den for e, v in groups.items()}


def check_uniform_window(t, t0, tw, fmax, path):
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{path}: time goes backwards (two runs in one file?)")
    tol = tw * 1e-6
    if t[0] > t0 + tol:
        raise MeasError(f"{path}: record starts at {t[0]:.6g} s, after the window start {t0:.6g} s")
    if t[-1] < t0 + tw - tol:
        raise MeasError(f"{path}: record ends at {t[-1]:.6g} s, before the window end {t0 + tw:.6g} s "
                        "(short record)")
    inside = (t >= t0 - tol) & (t <= t0 + tw + tol)
    if np.count_nonzero(inside) < 2:
        raise MeasError(f"{path}: fewer than two points in the window")

    # the steps that straddle the window's ends count too
    lo = max(np.argmax(inside) - 1, 0)
    hi = min(len(t) - 1, len(t) - 1 - np.argmax(inside[::-1]) + 1)
    hmax = np.max(np.diff(t[lo:hi + 1]))
    if hmax > 1.0 / (20.0 * fmax):
        raise MeasError(f"{path}: a time step of {hmax:.3g} s in the window is coarser than "
                        f"1/(20 f) = {1.0 / (20.0 * fmax):.3g} s; set the transient's maximum step")


def dft_tones(t, x, freqs, t0, tw, path="record", dt=1e-12, exact=True):
    """Complex peak amplitudes of x at freqs over [t0, t0 + tw), resampled every dt."""
    # with f * tw an integer a steady tone reads its amplitude exactly, and DC and the
    # other bins add nothing
    freqs = [float(f) for f in freqs]
    if tw <= 0:
        raise MeasError(f"window length {tw} s is not positive")
    for f in freqs:
        cycles = f * tw
        if exact and abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasError(f"{f:.6g} Hz is not on a bin of a {tw:.6g} s window ({cycles:.6f} cycles)")
    check_uniform_window(t, t0, tw, max(freqs), path)

    n = int(round(tw / dt))
    if n < 16:
        raise MeasError(f"window of {tw} s holds fewer than 16 samples of {dt} s")
    tn = t0 + np.arange(n) * (tw / n)
    xn = np.interp(tn, t, x)
    phase = 2.0 * np.pi * (tn - t0)
    return [2.0 / n * np.sum(xn * np.exp(-1j * f * phase)) for f in freqs]


def dbm_available(amp, rs=50.0):
    # a port matched to the source sees half its EMF: P = amp^2 / (2 rs)
    return 10.0 * math.log10(amp ** 2 / (2.0 * rs) / 1e-3)


def amp_from_dbm(p_dbm, rs=50.0):
    return math.sqrt(2.0 * rs * 1e-3 * 10.0 ** (p_dbm / 10.0))


def db20(x):
    x = abs(x)
    if not x > 0:
        raise MeasError(f"amplitude {x} has no dB value")
    return 20.0 * math.log10(x)


def dbv_rms(amp):
    return db20(amp / math.sqrt(2.0))


def iip3_two_tone(t, vout, f1, f2, t0, pin_dbm, tw=100e-9, path="record", margin_db=20.0):
    """IIP3 of each side, the worse side and the floor: ({side: (iip3, fund, im3)}, side, floor)."""
    fl, fu = 2 * f1 - f2, 2 * f2 - f1
    df = f2 - f1

    # measurement floor on the empty bins from 2 f1 - f2 to 2 f2 - f1, where no product
    # of any order falls (they all sit on f1 + k (f2 - f1))
    kb = [k for k in range(int(math.ceil(fl * tw - 1e-6)), int(math.floor(fu * tw + 1e-6)) + 1)]
    empty = [k / tw for k in kb if abs((k / tw - f1) / df - round((k / tw - f1) / df)) > 1e-6]
    if not empty:
        raise MeasError(f"no empty bin between {fl:.6g} and {fu:.6g} Hz in a {tw:.6g} s window: "
                        "the floor can't be read; lengthen the window")
    amps = [abs(a) for a in dft_tones(t, vout, [f1, f2, fl, fu] + empty, t0, tw, path)]
    a1, a2, al, au = amps[:4]
    floor = max(amps[4:])

    # an IM3 tone near the floor is refused, never read as a large IIP3
    out = {}
    for side, fund, im3 in (("lower", a1, al), ("upper", a2, au)):
        if not im3 > floor * 10 ** (margin_db / 20):
            raise MeasError(f"{path}: {side} IM3 ({im3:.3g} V) is within {margin_db:g} dB of the "
                            f"measurement floor ({floor:.3g} V, {db20(floor / fund):.1f} dBc): "
                            "no third-order product to measure")
        out[side] = (pin_dbm + (db20(fund) - db20(im3)) / 2.0, fund, im3)
    worse = min(out, key=lambda s: out[s][0])
    return out, worse, floor


def sideband_dbc(t, v, fc, fm, t0, tw, path="record"):
    """The worse sideband at fc -+ fm in dBc, then the lower and the upper one."""
    c, lo, hi = (abs(a) for a in dft_tones(t, v, [fc, fc - fm, fc + fm], t0, tw, path))
    lo_dbc = db20(lo) - db20(c) if lo > 0 else -math.inf
    hi_dbc = db20(hi) - db20(c) if hi > 0 else -math.inf
    return max(lo_dbc, hi_dbc), lo_dbc, hi_dbc


def mu_factor(s):
    # edwards-sinsky mu; s has shape (N, 2, 2)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def rollett_k(s):
    # K is infinite where S12 S21 = 0 (a unilateral two-port); returns K and |Delta|
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    num = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    den = 2.0 * np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(den > 0, num / np.where(den > 0, den, 1.0), np.inf)
    return k, np.abs(delta)
