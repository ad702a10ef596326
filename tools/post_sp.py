#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as rm  # noqa: E402

S11_FLOOR_DB = -300.0  # |S11| below 1e-15 is under double precision of 2 v - 1: printed as the floor


def _skrf():
    import skrf  # imported here so that a bench without scikit-rf fails with the reason
    return skrf


def twoport(path, fmin=0.1e9, fmax=10e9, fmax_k=30e9, f21=2.45e9):
    skrf = _skrf()
    if not os.path.isfile(path):
        raise rm.MeasError(f"missing file {path}")
    try:
        network = skrf.Network(path)
    except Exception as exc:  # scikit-rf raises many types on a bad file
        raise rm.MeasError(f"{path}: scikit-rf can't read it: {exc}") from None
    if network.nports != 2:
        raise rm.MeasError(f"{path}: {network.nports} ports, need 2")
    f = network.f
    s = network.s
    if len(f) < 2:
        raise rm.MeasError(f"{path}: {len(f)} frequency point(s)")
    if not np.all(np.isfinite(s)):
        raise rm.MeasError(f"{path}: non-finite S-parameters")
    tol = 1e-6
    ftop = max(fmax, fmax_k)
    if f[0] > fmin * (1 + tol) or f[-1] < ftop * (1 - tol):
        raise rm.MeasError(f"{path}: sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover "
                           f"{fmin:.4g} to {ftop:.4g} Hz")

    # least mu, over its own band
    band = (f >= fmin * (1 - tol)) & (f <= fmax * (1 + tol))
    mu = rm.mu_factor(s[band])
    i = int(np.argmin(mu))

    # s21 at a point of the sweep
    k = np.flatnonzero(np.abs(f - f21) <= 1e-6 * f21)
    if len(k) != 1:
        raise rm.MeasError(f"{path}: no sweep point at {f21 / 1e9:g} GHz for s21_db "
                           "(use a linear sweep with it on the grid, e.g. lin 599 0.1e9 30e9)")
    with np.errstate(divide="ignore"):
        s21_db = network.s_db[k[0], 1, 0]

    # s11 with port 2's 50 ohm across rfout, printed beside the one-port s11_db to show
    # what that load hides; no row reads it
    rx = (f >= 2.40e9 * (1 - tol)) & (f <= 2.48e9 * (1 + tol))
    if not np.any(rx):
        raise rm.MeasError(f"{path}: no sweep point between 2.40 and 2.48 GHz")
    with np.errstate(divide="ignore"):
        s11_2port_db = max(float(np.max(network.s_db[rx, 0, 0])), S11_FLOOR_DB)

    # rollett's K and |Delta| over the wider band; a unilateral two-port has no finite K
    wide = (f >= fmin * (1 - tol)) & (f <= fmax_k * (1 + tol))
    k, dmag = rm.rollett_k(s[wide])
    d = int(np.argmax(dmag))
    figures = [("mu_min", mu[i]), ("mu_fmin_ghz", f[band][i] / 1e9), ("s21_db", s21_db),
               ("s11_2port_db", s11_2port_db), ("delta_max", float(dmag[d])),
               ("delta_fmax_ghz", f[wide][d] / 1e9)]
    if np.all(np.isinf(k)):
        figures.append(("unilateral", 1.0))
    else:
        j = int(np.argmin(k))
        figures += [("k_min", k[j]), ("k_fmin_ghz", f[wide][j] / 1e9)]
    return figures


def oneport(path, emf=1.0, flo=2.40e9, fhi=2.48e9, node="v(rfin)"):
    skrf = _skrf()
    record = rm.read_record(path, "frequency", min_rows=2)
    f = record.scale
    v = record.complex(node)
    tol = 1e-6
    if f[0] > flo * (1 + tol) or f[-1] < fhi * (1 - tol):
        raise rm.MeasError(f"{path}: sweep {f[0]:.6g} to {f[-1]:.6g} Hz does not cover "
                           f"{flo:.6g} to {fhi:.6g} Hz")

    # worst s11 in the band, from the EMF behind 50 ohm into rfin
    band = (f >= flo * (1 - tol)) & (f <= fhi * (1 + tol))
    s11 = 2.0 * v[band] / emf - 1.0
    network = skrf.Network(frequency=skrf.Frequency.from_f(f[band], unit="hz"),
                           s=s11.reshape(-1, 1, 1), z0=50)
    with np.errstate(divide="ignore"):
        s_db = np.maximum(network.s_db[:, 0, 0], S11_FLOOR_DB)
    i = int(np.argmax(s_db))
    return [("s11_db", s_db[i]), ("s11_fworst_ghz", f[band][i] / 1e9)]


def measure(argv=None):
    parser = rm.run_parser("S-parameter figures from an sp bench: sp.s2p (two-port) and s11.txt (one-port).")
    parser.add_argument("--s2p", default="sp.s2p")
    parser.add_argument("--s11", default="s11.txt")
    parser.add_argument("--only", choices=["twoport", "oneport"], help="read one file only")
    parser.add_argument("--emf", type=float, default=1.0, help="AC EMF of the one-port source, V")
    parser.add_argument("--mu-to", type=float, default=10e9, help="top of the band where mu is read, Hz")
    parser.add_argument("--k-to", type=float, default=30e9, help="top of the band where K and |Delta| are read, Hz")
    args = parser.parse_args(argv)
    folder = rm.run_dir(args.dir)
    figures = []
    if args.only in (None, "oneport"):
        figures += oneport(rm.data_path(folder, args.s11), emf=args.emf)
    if args.only in (None, "twoport"):
        figures += twoport(rm.data_path(folder, args.s2p), fmax=args.mu_to, fmax_k=args.k_to)
    return figures


def main(argv=None):
    return rm.run_main(measure, argv, "post_sp")


if __name__ == "__main__":
    sys.exit(main())
