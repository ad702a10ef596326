#!/usr/bin/env python3
"""Datasheet plots (make plots): gain and one-port S11 against frequency in both ranges.

Runs `signoff sim signoff/lna.toml sweep --corner CORNER` (lna_core extracted), reads
sweep_hi.txt and sweep_lo.txt from its run folder and writes
doc/plots/gain_s11_CORNER.png. The plot's title names the run that made it.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas as rm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    subprocess.run(["signoff", "sim", "signoff/lna.toml", "sweep", "--corner", corner],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    run = ROOT / "build/signoff/lna.sim.sweep/spec/sweep" / corner
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for rng in ("hi", "lo"):
        rec = rm.read_wrdata(str(run / f"sweep_{rng}.txt"), min_rows=10)
        f = rec.scale / 1e9
        vin, vout = rec.complex("v(rfin)"), rec.complex("v(rfout)")
        ax1.plot(f, 20 * np.log10(np.abs(vout / vin)), label=f"{rng} range")
        ax2.plot(f, 20 * np.log10(np.abs(2 * vin - 1)), label=f"{rng} range")
    for ax in (ax1, ax2):
        ax.axvspan(2.40, 2.48, color="0.9")
        ax.grid(True, lw=0.3)
        ax.legend()
    ax1.set_ylabel("gain v(rfout)/v(rfin), dB")
    ax2.set_ylabel("S11 (mixer load only), dB")
    ax2.axhline(-8, color="r", lw=0.8, ls="--")
    ax2.set_xlabel("frequency, GHz")
    fig.suptitle(f"TULVAG, extracted core, {corner}: signoff sim signoff/lna.toml sweep --corner {corner}",
                 fontsize=9)
    fig.tight_layout()
    out = ROOT / "doc/plots" / f"gain_s11_{corner}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)
    print(out.relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
