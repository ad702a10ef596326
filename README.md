# TULVAG: a 2.45 GHz two-range LNA for a SKY130 low-IF Bluetooth receiver

TULVAG is the low-noise amplifier of a SKY130 low-IF Bluetooth radio: an inductively
source-degenerated cascode, matched to 50 ohm at 2.40 to 2.48 GHz, whose split cascode
gives two gain ranges 12 dB apart without touching the input device or the match. It
runs from the 1.8 V digital supply (1.62 to 1.98 V, -40 to 85 C) and drives the RF
transconductor of the radio's single-balanced current-switching mixer.

```
 rfin ─Cdc─ Lg ──┬──── Rg ───── g ─┐             vdd ──┬──────┬──────────
  (50 Ω)        Cex                │                   Ltank  Ctank
                 │            ┌── M1 ── x ── split cascode ──┴─ rfout ──── mixer_gm (load)
                 s ───────────┴── Ls ── vss   A: cg_on → out   B1..B3: cg_hi → out
 ibias ─ Rlvl ─ Mb(s)   Rf ─ g                                 C1..C3: cg_lo → vdd
   ├─ Rhold ─ Mb's gate (Chold to s)
           ├─ R1 ─ f(Cf) ─ Mc ─ icas ─┐
 en, range ────────────────────── lna_casbias: Vcas stack, reservoir, drivers → cg_on cg_hi cg_lo, enb
```

High range: units A and B1..B3 carry M1's current to rfout. Low range: A alone does, and
C1..C3 steer three quarters to vdd; four units conduct in both, so M1, x and the match
stay, and the step is 20 log10(4) = 12.04 dB. One block a file in `cells/`: `lna_input`
(M1), `lna_cascode`, `lna_mirror`, `lna_core` (the three, the drawn core), `lna_casbias`,
`mixer_gm` (the load), `lumped.spice` (`ind_q10`: Lg, Ls and Ltank as Q = 10 lumped
models) and the top `lna.spice` (the parts outside the core: the tank with its snubber,
the reference switch at the ibias pin, M1's gate resistance solved from the drawn gate,
1.38 ohm, the source strap's metal and the wire estimates of the core's ports). en opens
the reference path at the ibias pin with a transmission gate (a 512 um pfet on enb with
its own n-well and a 64 um nfet on en), so that the disabled amplifier takes no reference
current; a pfet alone dropped 165 mV at sf, 1.62 V, -40 C (doc/notes/reference-switch.md). In lna_casbias the conducting cascode gates
are held at RF by the 25 pF reservoir through their 512 um and 256 um switches, the off
switched net is parked on vpark, a level near V(x) that follows the nfet threshold, so
that no off unit stands more than a supply from gate to drain, and MPD takes back the
charge that MPON leaves on cg_on when a range change opens it. The snubber (100 ohm
behind 0.1 pF from rfout to vdd) gives the output its loss at 10 GHz
(doc/notes/cascode-gate-ac-ground.md).

The core is drawn by `layout/lna_core.tcl` with the kit's Magic generators. M1's 176
fingers and Mb's two pairs form one row of 180 fingers, with Mb at M1's quarter points on
M1's source strips (s); Mb's gate is held to s at RF by Rhold and Chold, because on s it
otherwise rectified M1's RF current (doc/notes/mirror-source-rectification.md). Mc sits
between dummies beside the row. Every finger of M1 is contacted at both ends, the lower
gate bar is fed at every drain column and the upper one by 20 metal4 bridges
(doc/notes/input-gate-resistance-drawn.md), and metalled substrate ties and a p-tap ring
surround the row. `make layout` solves M1's gate resistance (1.38 ohm) and its body's
resistance to vss (48.55 ohm) from the GDS (tools/drawn_resistance.py, a test fails when
lna.spice's Rg is more than 5 % off), and the merged extraction carries M1's bulk on its
own node through that resistance, so that every row sees the body as drawn
(doc/notes/body-network-against-taps.md). The script draws with the shared primitives of
`layout/primitives.tcl`, in um. The mirror's resistors, Chold and Cf lie below, and the seven cascode
units above in two rows of 77 finger pairs whose pattern is point-symmetric, so that the
seven units share one centroid. g enters at the bottom edge and out leaves at the top,
77 um apart. The cell is 146.0 x 77.6 um.

![the drawn core](doc/plots/lna_core_layout.png)

## Results

From the whole sign-off runs of `.ci/run` in a clean clone of 38d7f00 (2026-12-25), `signoff run
signoff/lna_core.toml` (DRC, LVS and the gain step of the drawn core) and `signoff run
signoff/lna.toml`, both SIGNOFF PASS. In both, lna_core is the **extracted** layout (the
project's own extraction with merged fingers and M1's body through its drawn 48.55 ohm,
which lna_core.toml holds to the schematic and to Magic's capacitance;
doc/notes/extraction-runtime.md), and lna_casbias, mixer_gm, the reference switch and the
other parts of lna.spice are schematic. signoff's own table marks these rows "met on the
schematic" because it does so while any listed cell has no layout, and lna_casbias and
mixer_gm have none; its run folders hold the extracted lna_core. Every figure by bench and
corner is in doc/results-extracted.md.

| row | limit | tt (extracted core) | worst corner (extracted core) |
|---|---|---|---|
| gain_hi: high-range gain at 2.45 GHz | >= 12 dB | 24.58 dB | 20.05 dB, ss_hot |
| step: gain step, 20 mismatch samples a corner | 10 to 14 dB | 11.99 to 12.21 dB | 11.79 dB ss_hot sample 8, 12.30 dB ff_cold sample 9 |
| step_core (lna_core.toml): through the extracted core, 20 samples a corner | 10 to 14 dB | 11.99 to 12.21 dB | 11.79 dB ss_hot sample 8, 12.30 dB ff_cold sample 9 |
| s11_hi / s11_lo (one-port, mixer load only) | <= -8 dB | -14.18 / -15.02 dB | -14.18 dB tt / -14.58 dB ss_hot |
| nf_hi (.noise, 290 K reference) | <= 5.0 dB | 2.53 dB | 3.22 dB, ss_hot |
| iip3_lo (2.43 and 2.47 GHz, low range, read at -36 dBm where IM3 rises 3.0 +- 0.1 dB/dB) | >= -12 dBm | +0.37 dBm | -0.87 dBm, ss_cold |
| sideband_hi (20 mV 16 MHz on vdd) | <= -45 dBc | -61.3 dBc | -60.3 dBc, ff_cold |
| power_tt (high range, bias included) | <= 12 mW | 8.47 mW | (tt only) |
| mu_hi / mu_lo, least over 0.1 to 10 GHz | > 1 | 1.0018 / 1.0024 | 1.0015 ff_cold / 1.0023 |
| function_tt, function: gain after enable and a range round trip | >= 12 dB | 24.53 dB | 19.81 dB, ss_hot |
| function_step_tt, function_step | 10 to 14 dB | 12.14 dB | 11.89 dB ss_hot, 12.21 dB ff_cold |
| model_gain: Verilog-A model against the transistors, high-range gain at 2.40, 2.45, 2.48 GHz | <= 1 dB | 0.009 dB | 0.020 dB, ss_hot |

The project's own rows, on the same run:

| rows | limit | tt | worst corner |
|---|---|---|---|
| k_hi / k_lo: Rollett's K, least over 0.1 to 30 GHz | >= 1 | 9.43 / 55.9 | 5.91 / 39.2, ff_cold |
| delta_hi / delta_lo: \|Delta\|, greatest over 0.1 to 30 GHz | < 1 | 0.9993 / 0.9993 | 0.9995 / 0.9994, ss_hot |
| iip3_hi: high-range IIP3, read at -36 dBm | >= -24 dBm | -2.15 dBm | -2.15 dBm, tt |
| settle_hilo / settle_lohi: gain within 0.1 dB after a range edge | <= 100 ns | 45.2 / 44.1 ns | 69.8 / 70.3 ns, ss_cold |
| cg_on_excursion / cg_on_excursion_toggle: unit A's gate either way from its settled level | -20 to 20 mV | +4.4 / -7.8 mV | +8.3 mV ss_cold / +9.2 mV ss_hot |
| toggle_gain: low-range gain after 20 range edges at 50 ns | -0.1 to 0.1 dB | -0.006 dB | -0.006 dB, ss_cold |
| sideband_bias_hi: ripple on the bias source alone | <= -45 dBc | -73.1 dBc | -70.5 dBc, ff_cold |
| model_p1db_lo: the model's low-range P1dB | >= -8 dBm | -2.98 dBm | -6.11 dBm, ss_hot |
| enable_settle: en rising to a gain within 0.1 dB | <= 2000 ns | 1341 ns | 1683 ns, ss_hot |
| startup_current_peak: M1's current over 20 ns after en against its settled value | <= 1.05 | 1.000 | 1.000 |
| disabled_current: the vdd pin with en low | <= 1000 nA | 5.1 nA | 9.8 nA, ss_hot |
| reference_off_current: the ibias pin with en low | <= 1000 nA | 0.55 nA | 4.9 nA, ss_hot |
| switch_drop: the reference switch at the ibias pin | <= 150 mV | 4.7 mV | 66.7 mV, ss_cold |
| stress_*: 24 rows, peak drain-source, gate-source and gate-drain voltage of M1 and of units A, B and C, high range at -22 dBm and low range at -10 dBm | <= 1.98 V | 1.65 V (gate-drain of B, low range) | 1.72 V, drain-source of A and B, high range, ff_cold |

Stretch rows: NF 2.53 dB at tt (4.0 dB), S11 at every corner -14.2 dB at worst (-10 dB).
M1's gate resistance as solved from the GDS is 1.38 ohm, and its share of the noise factor
is 0.029 at tt and 0.034 at ss_hot (noise bench). The compliance that the reference switch
leaves to the radio's source is at least 0.677 V (ac bench, ss_cold). mu's least value
lies at the sweep's end, where it equals 1/|S22| of the nearly lossless output, so the
rows k_* and delta_* read stability to 30 GHz (doc/notes/stability-mu-output-loss.md).
The crossings of the ranges are in doc/crossings.md, the largest inputs within the stress
rows in doc/records/stress-levels.md, and the blocker case in doc/records/. The
datasheet's gain and S11 curves, from `make plots` (extracted core, tt):

![gain and S11 at tt](doc/plots/gain_s11_tt.png)

## Model

`model/lna.va` is a continuous-time Verilog-A model of the amplifier, compiled by OpenVAF
and run in ngspice through OSDI. It has the IP's signal and supply pins (rfin, rfout, vdd,
vss) and one .model card a range. Its equations follow the circuit:

| part | equation | parameters, from which block simulation |
|---|---|---|
| input network | cpin from rfin to vss, then rin + j w lin + 1/(j w cin) in series | the one-port Zin at rfin with rfout loaded by mixer_gm, each range |
| input stage | u = g1 v + g3 v^3 / (1 + (v/vk)^2), i = u / (1 + (u/isat)^4)^(1/4), v = kgate V(cin) | g1 from the stage's short-circuit current (rfout AC-shorted), g3 from a two-tone at -27 dBm, vk and isat from single tones at -10 dBm and at the lower of -4 and 0 dBm that compresses the stage by 1 dB or more, all of the same block |
| split | i(rfout) = share i (1 + ksup (V(vdd) - vdd0)) | share is the measured low-to-high ratio of that current, ksup the AM of the stage current under 20 mV of 16 MHz ripple on vdd |
| output | gout, cout and lout with its series loss rlout, from rfout to vdd | the admittance of everything on rfout, rfin behind its 50 ohm source, each range |
| swing bounds | under rfout's DC level only: conductance gtri beyond vhead, then glim beyond vhead2 | vhead = V(rfout) - V(x) - Vdsat of unit A, vhead2 = vhead + V(x) - V(s) - Vdsat of M1, gtri = M1's gds, all from the stage block's operating point, each range |

The model bench (`[[bench]] model` in signoff/lna.toml, tools/model_bench.py) runs these
block simulations on the extracted core at each corner, fits the parameters, compiles the
model and compares its high-range gain with the transistors' (the row model_gain). It
also sweeps the model's single-tone compression in both ranges from -40 to +15 dBm and
prints each range's P1dB. `make model-sweep` records the tt sweep and its comparison with
the transistors' compression run (`make compression`) in doc/records/: the model's P1dB is
-8.66 dBm (high range) and -2.98 dBm (low range) against the transistors' -9.41 and
-3.64 dBm, within +0.75 and +0.66 dB.

What is not met is listed in `signoff/pending` (printed by CI). The design reviews'
findings and their answers are in doc/design_review.rst. Each design failure met so far
has a note in doc/notes/. The datasheet is doc/datasheet.md.

## Commands

- Main job, every bench that a row reads, at the typical corner, with the results table:
  `make typical`. It installs the Python packages of requirements.txt into build/venv,
  draws the core, runs one `signoff sim signoff/lna.toml ... --corner tt` over the
  benches side by side on the machine's cores (one thread an ngspice run, each bench
  printed as it ends), then writes build/typical.md with every row of the configuration,
  and fails on a row without a value. In a fresh clone of a762fd6 with an empty HOME on
  8 cores it took 4 min 10 s in all (233 s of simulation), with all 59 rows in the table.
- Tests: `make test` (pytest on the measurement code, the gm/ID tools and the finger
  merge, then `make layout` and the whole `signoff run` of signoff/lna_core.toml and of
  signoff/lna.toml). `.ci/run` installs what the project uses and calls it.

Other targets: `make layout` (the GDS and the merged extraction in build/layout),
`make tables` and `make size` (gm/ID tables and first-cut sizes from ngspice sweeps),
`make variants` (design-review variant runs R5, R6, X7 and Y3), `make headroom` (saturation margins
on the schematic), `make crossings` (the crossings of the ranges, outside CI),
`make stress-levels` (the largest input of each range within the stress rows at every
corner and crossing, doc/records/stress-levels.md, outside CI),
`make plots` and `make datasheet` (the datasheet's curves and tables from the last whole
run), `make compression` (the transistors' compression at tt), `make blocker` (a -60 dBm
wanted tone beside a -10 dBm blocker at tt and ss_cold,
doc/records/blocker-extracted-tt.md and -ss_cold.md),
`make model-sweep` (the model's sweeps at tt against it), `make touchstone` (S-parameters of both ranges at tt in
build/touchstone), `make corner-table`, `make bench-NAME` (one bench at tt).

## Tools the project needs

- `signoff`, the project's sign-off command (on the machine image; `signoff help`). It
  runs the benches at the typical, slow and fast corners with fixed-seed mismatch and
  holds every figure to the locked rows in signoff/lna.limits.toml and
  signoff/lna_core.limits.toml; for the drawn core it also runs Magic's and KLayout's DRC,
  netgen LVS and the extraction. The locked signoff/lna_casbias.limits.toml and
  signoff/lna_onchip.limits.toml belong to configurations not built yet, which
  signoff/pending lists. Its last line is the verdict, and **only SIGNOFF PASS
  is signed off**: SIGNOFF OPEN means that everything that failed is on
  signoff/pending.
- ngspice 45, Magic 8.3, OpenVAF (the model's compiler), the SKY130 kit under PDK_ROOT
  (sky130A), Python 3.11 with NumPy, scikit-rf, matplotlib and pytest (requirements.txt,
  installed by `make deps` into the project's virtual environment build/venv, which every
  make target and .ci/run use), the klayout module (requirements.txt, for the
  resistances solved from the GDS), make and patch. The layout PNG uses the klayout module of `$PYTHON_EXE`.

## Layout of the repository

`cells/` blocks; `layout/` the core's Magic script, the shared drawing primitives and the extraction script; `benches/` ngspice decks (dut.inc is what every bench sees);
`tools/` gm/ID tables and sizing (`gmid.py`, `size.py`), the layout's own figures
(`merge_fingers.py`, `drawn_resistance.py`, `layout_png.py`), measurement post-scripts
(`rfmeas.py`, `post_*.py`, `compression.py`), the model bench (`model_bench.py`,
`model_record.py`), runs outside CI (`crossings.py`, `stress_levels.py`, `variants.py`) and
reports (`results_table.py`, `corner_table.py`, `datasheet_tables.py`, `plots.py`); `tests/` pytest with `tests/cases/` (inputs the project writes) and
`tests/faults/` (planted faults, deliberate test bugs applied to a copy);
`signoff/` the configurations, the locked limits copies and `pending`; `doc/` review
table, results, crossings, design-failure notes and plots.
