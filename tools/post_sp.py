#!/usr/bin/env python3
"""S-parameter figures from an sp bench: sp.s2p (two-port) and s11.txt (one-port).

(a) sp.s2p, written by wrs2p after .sp from 0.1 to 10 GHz (the deck needs
    .csparam Rbase=50), read with scikit-rf: mu_min, the least mu-factor over 0.1 to
    10 GHz, its frequency mu_fmin_ghz, and s21_db at 2.45 GHz (a point of the sweep);
    beside mu, Rollett's least K (k_min, k_fmin_ghz) and the largest |Delta| (delta_max).
    A unilateral two-port (S12 S21 = 0 everywhere) has no finite K: it prints
    unilateral = 1 in place of k_min.
(b) s11.txt, an .ac sweep over 2.40 to 2.48 GHz with a 1 V AC EMF behind 50 ohm into
    rfin, rfout loaded by the mixer only; columns frequency and complex v(rfin):
    S11 = 2 v(rfin) / EMF - 1, built into a scikit-rf one-port; s11_db is the worst
    (highest) over 2.40 to 2.48 GHz and s11_fworst_ghz its frequency.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402

S11_FLOOR_DB = -300.0  # |S11| below 1e-15 is under double precision of 2 v - 1: printed as the floor


def _skrf():
    import skrf  # imported here so that a bench without scikit-rf fails with the reason
    return skrf


def twoport(path, fmin=0.1e9, fmax=10e9, f21=2.45e9):
    skrf = _skrf()
    if not os.path.isfile(path):
        raise rm.MeasError(f"missing file {path}")
    try:
        ntw = skrf.Network(path)
    except Exception as exc:  # scikit-rf raises many types on a bad file
        raise rm.MeasError(f"{path}: scikit-rf can't read it: {exc}") from None
    if ntw.nports != 2:
        raise rm.MeasError(f"{path}: {ntw.nports} ports, need 2")
    f = ntw.f
    s = ntw.s
    if len(f) < 2:
        raise rm.MeasError(f"{path}: {len(f)} frequency point(s)")
    if not np.all(np.isfinite(s)):
        raise rm.MeasError(f"{path}: non-finite S-parameters")
    tol = 1e-6
    if f[0] > fmin * (1 + tol) or f[-1] < fmax * (1 - tol):
        raise rm.MeasError(f"{path}: sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover "
                           f"{fmin:.4g} to {fmax:.4g} Hz")
    band = (f >= fmin * (1 - tol)) & (f <= fmax * (1 + tol))
    mu = rm.mu_factor(s[band])
    i = int(np.argmin(mu))
    k = np.flatnonzero(np.abs(f - f21) <= 1e-6 * f21)
    if len(k) != 1:
        raise rm.MeasError(f"{path}: no sweep point at {f21 / 1e9:g} GHz for s21_db "
                           "(use a linear sweep with it on the grid, e.g. lin 991 0.1e9 10e9)")
    with np.errstate(divide="ignore"):
        s21_db = ntw.s_db[k[0], 1, 0]
    # S11 with port 2's 50 ohm across rfout, worst over 2.40 to 2.48 GHz: printed beside
    # the one-port s11_db (the row's figure) to show what port 2's load hides (second
    # review, case 2). Informative only.
    rx = (f >= 2.40e9 * (1 - tol)) & (f <= 2.48e9 * (1 + tol))
    if not np.any(rx):
        raise rm.MeasError(f"{path}: no sweep point between 2.40 and 2.48 GHz")
    with np.errstate(divide="ignore"):
        s11_2port_db = max(float(np.max(ntw.s_db[rx, 0, 0])), S11_FLOOR_DB)
    k, dmag = rm.rollett_k(s[band])
    figs = [("mu_min", mu[i]), ("mu_fmin_ghz", f[band][i] / 1e9), ("s21_db", s21_db),
            ("s11_2port_db", s11_2port_db), ("delta_max", float(np.max(dmag)))]
    if np.all(np.isinf(k)):
        figs.append(("unilateral", 1.0))
    else:
        j = int(np.argmin(k))
        figs += [("k_min", k[j]), ("k_fmin_ghz", f[band][j] / 1e9)]
    return figs


def oneport(path, emf=1.0, flo=2.40e9, fhi=2.48e9, node="v(rfin)"):
    skrf = _skrf()
    rec = rm.read_wrdata(path, min_rows=2)
    if rec.scale_name != "frequency":
        raise rm.MeasError(f"{path}: scale is {rec.scale_name!r}, not frequency")
    f = rec.scale
    v = rec.complex(node)
    tol = 1e-6
    if f[0] > flo * (1 + tol) or f[-1] < fhi * (1 - tol):
        raise rm.MeasError(f"{path}: sweep {f[0]:.6g} to {f[-1]:.6g} Hz does not cover "
                           f"{flo:.6g} to {fhi:.6g} Hz")
    band = (f >= flo * (1 - tol)) & (f <= fhi * (1 + tol))
    s11 = 2.0 * v[band] / emf - 1.0
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(f[band], unit="hz"),
                       s=s11.reshape(-1, 1, 1), z0=50)
    with np.errstate(divide="ignore"):
        s_db = np.maximum(ntw.s_db[:, 0, 0], S11_FLOOR_DB)
    i = int(np.argmax(s_db))
    return [("s11_db", s_db[i]), ("s11_fworst_ghz", f[band][i] / 1e9)]


def measure(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--s2p", default="sp.s2p")
    ap.add_argument("--s11", default="s11.txt")
    ap.add_argument("--only", choices=["twoport", "oneport"], help="read one file only")
    ap.add_argument("--emf", type=float, default=1.0, help="AC EMF of the one-port source, V")
    a = ap.parse_args(argv)
    d = rm.run_dir(a.dir)
    figs = []
    if a.only in (None, "oneport"):
        figs += oneport(rm.data_path(d, a.s11), emf=a.emf)
    if a.only in (None, "twoport"):
        figs += twoport(rm.data_path(d, a.s2p))
    return figs


def main(argv=None):
    return rm.run_main(measure, argv, "post_sp")


if __name__ == "__main__":
    sys.exit(main())
