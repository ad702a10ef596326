# TULVAG: a 2.45 GHz two-range LNA for a SKY130 low-IF Bluetooth receiver

TULVAG is the low-noise amplifier of a SKY130 low-IF Bluetooth radio: an inductively
source-degenerated cascode, matched to 50 ohm at 2.40 to 2.48 GHz, whose split cascode
gives two gain ranges 12 dB apart without touching the input device or the match. It
runs from the 1.8 V digital supply (1.62 to 1.98 V, -40 to 85 C) and drives the RF
transconductor of the radio's single-balanced current-switching mixer.

```
 rfin ─Cdc─ Lg ──┬── g ─Rg(est)─┐                vdd ──┬──────┬──────────
  (50 Ω)        Cex              │                     Ltank  Ctank
                 │          ┌── M1 ── x ── split cascode ──┴─ rfout ──── mixer_gm (load)
                 s ─────────┴── Ls ── vss     A: cg_on → out   B1..B3: cg_hi → out
 ibias ─ Rlvl ─ Mb      Rf ─ g                                 C1..C3: cg_lo → vdd
           ├─ R1 ─ f(Cf) ─ Mc ─ icas ─┐
 en, range ────────────────────── lna_casbias: Vcas stack, reservoir, drivers → cg_on cg_hi cg_lo, enb
```

High range: units A and B1..B3 carry M1's current to rfout. Low range: A alone does, and
C1..C3 steer three quarters to vdd; four units conduct in both, so M1, x and the match
stay, and the step is 20 log10(4) = 12.04 dB. One block a file in `cells/`: `lna_input`
(M1 with its estimated gate resistor), `lna_cascode`, `lna_mirror`, `lna_core` (the
three, the part to be drawn), `lna_casbias`, `mixer_gm` (the load), `lumped.spice`
(`ind_q10`: Lg, Ls and Ltank as Q = 10 lumped models) and the top `lna.spice`.

## Results at typical

From the whole sign-off run `signoff run signoff/lna.toml` of 2026-12-23, corner tt
(1.8 V, 27 C), on the **schematic** netlists (estimated wire loads and MIM bottom
plates; no layout is drawn yet, so nothing here is extracted). The worst corner of
the same run is beside it; every figure by bench and corner is in
doc/results-schematic.md.

| row | limit | tt (schematic) | worst corner (schematic) |
|---|---|---|---|
| gain_hi: high-range gain at 2.45 GHz | >= 12 dB | 24.46 dB | 21.80 dB, ss_hot |
| step: gain step, 20 mismatch samples a corner | 10 to 14 dB | 11.87 to 12.00 dB | 11.30 dB, ss_cold sample 18 |
| s11_hi / s11_lo (one-port, mixer load only) | <= -8 dB | -21.24 / -19.36 dB | -19.19 / -18.76 dB, ff_cold |
| nf_hi (.noise, 290 K reference) | <= 5.0 dB | 2.14 dB | 2.67 dB, ss_hot |
| iip3_lo (2.43 and 2.47 GHz, low range) | >= -12 dBm | -0.57 dBm | -1.53 dBm, ss_hot |
| sideband_hi (20 mV 16 MHz on vdd) | <= -45 dBc | -62.4 dBc | -61.6 dBc, ff_cold |
| power_tt (high range, bias included) | <= 12 mW | 8.70 mW | (tt only) |
| mu_hi / mu_lo, least over 0.1 to 10 GHz | > 1 | 1.0013 / 1.0011 | 1.0011 ss_cold / 1.0009 ss_hot |
| function_tt, function: gain after enable and a range round trip | >= 12 dB | 24.49 dB | 21.61 dB, ss_hot |
| function_step_tt, function_step | 10 to 14 dB | 11.87 dB | 11.38 dB, ss_hot |
| model_gain | <= 1 dB | not built (issue 3) | pending |

Without mismatch the ac bench reads a step of 11.93 dB at tt.
The datasheet's main curves, from `make plots` (schematic, tt):

![gain and S11 at tt](doc/plots/gain_s11_tt.png)

What is not met or not built yet is listed in `signoff/pending` (printed by CI): the
Verilog-A model and its row, the drawn core, the planted layout and model faults and the
datasheet. The design review's findings and their answers are in doc/review.md; each
design failure met so far has a note in doc/notes/.

## Commands

- Main job, every bench at the typical corner with the results table:
  `make typical` (runs `signoff sim signoff/lna.toml BENCH --corner tt` for each bench,
  then writes build/typical.md).
- Tests: `make test` (pytest on the measurement code and the gm/ID tools, then the whole
  `signoff run signoff/lna.toml`). `.ci/run` installs what the project uses and calls it.

Other targets: `make tables` and `make size` (gm/ID tables and first-cut sizes from
ngspice sweeps), `make variants` (design-review variant runs R5, R6), `make plots`,
`make corner-table`, `make bench-NAME` (one bench at tt).

## Tools the project needs

- `signoff`, the project's sign-off command (on the machine image; `signoff help`). It
  runs the benches at the typical, slow and fast corners with fixed-seed mismatch and
  holds every figure to the locked rows in signoff/lna.limits.toml. Its last line is the
  verdict, and **only SIGNOFF PASS is signed off**: SIGNOFF OPEN means that everything
  that failed is on signoff/pending, which is where this project stands today.
- ngspice 45, the SKY130 kit under PDK_ROOT (sky130A), Python 3.11 with NumPy,
  scikit-rf, matplotlib and pytest (requirements.txt, installed by .ci/run), make and patch.

## Layout of the repository

`cells/` blocks; `benches/` ngspice decks (dut.inc is what every bench sees);
`tools/` gm/ID tables, sizing, measurement post-scripts (`rfmeas.py` and `post_*.py`)
and report scripts; `tests/` pytest with `tests/cases/` (inputs the project writes) and
`tests/faults/` (planted faults, deliberate test bugs applied to a copy);
`signoff/` the configuration, the locked limits copy and `pending`; `doc/` review
table, results, design-failure notes and plots.
