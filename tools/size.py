#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

F0 = 2.45e9                  # carrier (Hz)
W0 = 2 * math.pi * F0
RS = 50.0                    # source resistance (ohm)
L1 = 0.15                    # M1 length (um), the kit's least: highest fT for the current
WF = 2.0                     # finger width (um) of M1, Mb, Mc: short fingers for a low gate resistance
I_M1_MAX = 4.8e-3            # M1's share of the power budget (A)
I_REF = 100e-6               # the radio's bias current into ibias
LG_MAX = 9.7e-9              # keeps Lg's loss share of F within 0.30
Q_IND = 10.0                 # every inductor's Q at 2.45 GHz (lumped.spice)
EPS_OX = 3.9 * 8.854e-12     # epsrox * eps0 (F/m)
TOXE = 4.148e-9              # nfet_01v8 toxe in the kit's models_fet.spice (all bins)


def interp(xs, ys, x):
    # xs increasing
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x} outside the table ({xs[0]} .. {xs[-1]})")
    for i in range(1, len(xs)):
        if xs[i] >= x:
            t = (x - xs[i - 1]) / (xs[i] - xs[i - 1])
            return ys[i - 1] + t * (ys[i] - ys[i - 1])
    return ys[-1]


def at_density(tab, id_w):
    # every column at a current density id_w (A/um), on the rising part of id_w(vgs)
    xs = tab["id_w"]
    keep = [i for i in range(len(xs)) if xs[i] > 0 and (i == 0 or xs[i] > xs[i - 1])]
    xs = [xs[i] for i in keep]
    return {k: interp(xs, [v[i] for i in keep], id_w)
            for k, v in tab.items() if not k.startswith("_")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="First sizing of TULVAG from the project's gm/ID tables (tools/gmid.py).")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vds", type=float, default=0.4, help="|Vds| of the tables (V)")
    parser.add_argument("--gain-db", type=float, default=23.0,
                        help="high-range gain target at tt for the tank (middle of 20..26 dB)")
    parser.add_argument("--cout-mix", type=float, default=60e-15,
                        help="estimate: mixer_gm's input through Cc seen at out (F)")
    parser.add_argument("--cout-wire", type=float, default=40e-15,
                        help="estimate: out wire and Ctank's bottom plate (F)")
    args = parser.parse_args(argv)

    try:
        tn = gmid.load_table(gmid.ensure_table("nfet_01v8", L1, args.corner, args.temp, args.vds))
        tc = gmid.load_table(gmid.ensure_table("nfet_01v8", 0.3, args.corner, args.temp, args.vds))
    except (gmid.KitError, RuntimeError) as e:
        print(f"size.py: error: {e}", file=sys.stderr)
        return 2

    print(f"# TULVAG first sizing from gm/ID tables: nfet_01v8, {args.corner}, {args.temp:g} C, "
          f"|Vds| = {args.vds} V (estimates)")

    # M1 width, power-constrained noise optimum W_opt = 1/(3 w L Cox Rs) (Shaeffer and Lee),
    # with Cox L from (a) the kit's oxide and the drawn L, (b) the table's total Cgg/W at
    # M1's own bias
    cox = EPS_OX / TOXE                                   # F/m^2
    w_kit = 1 / (3 * W0 * L1 * 1e-6 * cox * RS) * 1e6     # um
    print(f"Cox (kit, toxe {TOXE*1e9:.3f} nm)         = {cox*1e3:.3f} fF/um^2")
    print(f"W_opt (a) = 1/(3 w L Cox Rs)           = {w_kit:.1f} um")

    # (b) by bisection on W Cgg/W(I_M1/W) = 1/(3 w0 Rs), since the bias moves with W
    i_m1 = I_M1_MAX
    c_opt = 1 / (3 * W0 * RS)
    lo, hi = 20.0, 5000.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if mid * at_density(tn, i_m1 / mid)["cgg_w"] < c_opt:
            lo = mid
        else:
            hi = mid
    w_tab = 0.5 * (lo + hi)
    op = at_density(tn, i_m1 / w_tab)
    print(f"W_opt (b) = 1/(3 w Rs Cgg/W), Cgg = {c_opt*1e15:.0f} fF, Cgg/W = "
          f"{op['cgg_w']*1e15:.3f} fF/um at {i_m1*1e3:.1f} mA = {w_tab:.1f} um")
    nf1 = round(w_tab / WF)
    w1 = nf1 * WF
    print(f"M1: nf = round(W_opt(b)/{WF:g} um) = {nf1} fingers, W1 = {w1:g} um "
          f"(chosen: 176 x 2 um = 352 um)")

    # M1 current, mirror ratio N = nf1/nfb with Mb in whole 2 um fingers, N I_REF within budget
    nfb = math.ceil(nf1 * I_REF / I_M1_MAX)
    n_ratio = nf1 / nfb
    i_m1 = I_REF * n_ratio
    op = at_density(tn, i_m1 / w1)
    gm = op["gmid"] * i_m1
    cgs = op["cgs_w"] * w1
    cgg = op["cgg_w"] * w1
    cgd = op["cgd_w"] * w1
    print(f"Mb: nfb = ceil(nf1 I_REF / 4.8 mA) = {nfb} fingers, Wb = {nfb*WF:g} um; "
          f"N = nf1/nfb = {n_ratio:g}")
    print(f"I_M1 = N I_REF                          = {i_m1*1e3:.3f} mA (budget 4.8 mA)")
    print(f"id/W = {i_m1/w1*1e6:.2f} uA/um: Vgs = {op['vgs']:.3f} V, gm/ID = {op['gmid']:.2f} /V, "
          f"Vdsat = {op['vdsat']*1e3:.0f} mV")
    print(f"gm = gm/ID * I_M1                       = {gm*1e3:.2f} mS")
    print(f"Cgs (intrinsic + overlap)               = {cgs*1e15:.1f} fF; Cgg = {cgg*1e15:.1f} fF; "
          f"Cgd = {cgd*1e15:.1f} fF")
    print(f"fT = gm/(2 pi Cgg)                      = {op['ft']/1e9:.2f} GHz "
          f"(gm/(2 pi Cgs) = {gm/(2*math.pi*cgs)/1e9:.2f} GHz)")
    print(f"gm/gds (Vds {args.vds} V)                   = {op['gm_gds']:.1f}")

    # input match, Re(Zin) = gm Ls / Ct = Rs and w0^2 (Lg + Ls) Ct = 1 with Ct = Cgs + Cex;
    # where Lg would exceed LG_MAX, Cex grows until 1/(w0^2 Ct) - Rs Ct/gm = LG_MAX
    ls0 = RS * cgs / gm
    lsum0 = 1 / (W0**2 * cgs)
    print(f"Cex = 0: Ls = Rs Cgs/gm = {ls0*1e9:.3f} nH, Lg + Ls = 1/(w0^2 Cgs) = "
          f"{lsum0*1e9:.2f} nH, Lg = {(lsum0-ls0)*1e9:.2f} nH")
    if lsum0 - ls0 > LG_MAX:
        # qa Ct^2 + qb Ct - 1 = 0
        qa, qb = W0**2 * RS / gm, W0**2 * LG_MAX
        ct = (-qb + math.sqrt(qb * qb + 4 * qa)) / (2 * qa)
    else:
        ct = cgs
    cex = ct - cgs
    ls = RS * ct / gm
    lsum = 1 / (W0**2 * ct)
    lg = lsum - ls
    print(f"Ct = Cgs + Cex                          = {ct*1e15:.1f} fF (Cex = {cex*1e15:.1f} fF)")
    print(f"Ls = Rs Ct/gm (= Rs/wT, wT = gm/Ct)     = {ls*1e9:.3f} nH")
    print(f"Lg + Ls = 1/(w0^2 Ct)                   = {lsum*1e9:.3f} nH -> Lg = {lg*1e9:.3f} nH "
          f"(<= 9.7 nH, R10)")
    print(f"  (not included: Cgd {cgd*1e15:.0f} fF from g to x, about 2x by Miller with the "
          f"cascode, shifts the resonance down; retune Cex in the ac/sp benches)")
    gmeff = gm / (RS * W0 * ct)
    print(f"Gm at match = gm/(Rs w0 Ct)             = {gmeff*1e3:.1f} mS "
          f"(v(rfout)/v(rfin) = Gm Rp)")

    # mirror and cascode bias, Mb and Mc at M1's current density
    opb = at_density(tn, I_REF / (nfb * WF))
    print(f"Mb at {I_REF/(nfb*WF)*1e6:.2f} uA/um: Vgs = {opb['vgs']:.3f} V")
    print(f"Mc = 1 finger of 2 um: I_cas = I_REF/nfb = {I_REF/nfb*1e6:.1f} uA")

    # a plain diode Mb sits at Vds = Vgs and M1 at V(x): dI/I ~ (gm/ID)/(gm/gds) (Vgs - Vds1)
    err = op["gmid"] / op["gm_gds"] * (op["vgs"] - args.vds)
    print(f"mirror error, plain diode: (gm/ID)/(gm/gds) (Vgs - Vds1) = {err*100:.0f} % "
          f"at Vds1 = {args.vds} V (M1 low): match Mb's Vds to V(x)")

    # bias filters, poles at or below 1 MHz for supply ripple and time constants within
    # 0.3 us for the enable; M1's gate sees mostly the input DC block Cdc through Lg
    # (doc/notes/mirror-startup-cdc.md)
    r1, cf, rf, cdc = 100e3, 2e-12, 20e3, 10e-12
    print(f"filter, Mc: R1 = {r1/1e3:g} kOhm, Cf = {cf*1e12:g} pF: f_p = 1/(2 pi R1 Cf) = "
          f"{1/(2*math.pi*r1*cf)/1e3:.0f} kHz, tau = {r1*cf*1e6:.2f} us")
    print(f"filter, M1: Rf = {rf/1e3:g} kOhm into Cdc + Cgg = {(cdc+cgg)*1e12:.2f} pF: "
          f"f_p = {1/(2*math.pi*rf*(cdc+cgg))/1e3:.0f} kHz, tau = {rf*(cdc+cgg)*1e6:.2f} us")

    # cascode units of W1/4 at L = 0.3 um, I_M1/4 each, and a first tank
    wu = w1 / 4
    opc = at_density(tc, i_m1 / w1)
    gds_u = opc["gmid"] * i_m1 / 4 / opc["gm_gds"]

    # out carries the four conducting units' cbd and cgd (C1..C3 drain to vdd), mixer_gm's
    # input and the wire (estimates)
    cout_cas = 4 * wu * (opc["cbd_w"] + opc["cgd_w"])
    cout = cout_cas + args.cout_mix + args.cout_wire
    av = 10 ** (args.gain_db / 20)
    rp = av / gmeff                        # Rp = Av / Gm
    lt = rp / (Q_IND * W0)                 # Rp = Q w0 Lt (the inductor's loss alone)
    ctot = 1 / (W0**2 * lt)
    ctank = ctot - cout
    print(f"cascode unit {wu:g} um, L = 0.3: gds = {gds_u*1e6:.0f} uS; Cout estimate = "
          f"4 units (cbd + cgd) {cout_cas*1e15:.0f} fF + mixer {args.cout_mix*1e15:.0f} fF + "
          f"wire {args.cout_wire*1e15:.0f} fF = {cout*1e15:.0f} fF")
    print(f"tank for {args.gain_db:g} dB: Rp = Av/Gm = {rp:.0f} Ohm, Lt = Rp/(Q w0) = "
          f"{lt*1e9:.3f} nH, Ct = 1/(w0^2 Lt) = {ctot*1e12:.3f} pF -> Ctank = "
          f"{ctank*1e12:.3f} pF (estimate)")
    print(f"eps = unit gds * Rp (R5, <= 0.03)        = {gds_u*rp:.3f} "
          f"-> step ~ 12.04 + 6.5 eps = {12.04+6.5*gds_u*rp:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
