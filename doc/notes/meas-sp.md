# Measurement: S-parameters, mu and S11 (post_sp.py)

What was run: `tests/cases/tee_sp.cir` (.sp, wrs2p) and `tests/cases/s11_load.cir` (.ac) in
ngspice 45; Touchstone cases written by `tests/cases/make_cases.py`.

## Design failure: wrs2p wrote nothing
Seen: `Error: No Rbase vector given` and no sp.s2p after a plain `.sp` run.
Cause: wrs2p takes its reference resistance from a vector Rbase that .sp does not make.
Fix: the deck carries `.csparam Rbase=50` (as in ngspice's examples/sp). With it, wrs2p writes
`# Hz S RI R 50`, 7 significant digits, and scikit-rf reads it (the tee reads mu = 5/3 by hand).

## What the sp decks need
- `.csparam Rbase=50`, `.sp lin 199 0.1e9 10e9` (or any linear sweep that has 2.45 GHz as a point:
  s21_db is read there and a sweep without it is refused), `wrs2p sp.s2p`.
- One-port S11: 1 V AC EMF behind 50 ohm into rfin, rfout loaded by the mixer only,
  `.ac lin 81 2.40e9 2.48e9`, `wrdata s11.txt v(rfin)` (complex: ngspice writes the name twice,
  real then imaginary). S11 = 2 v(rfin) - 1; |S11| under 1e-15 (a perfect 50 ohm) prints -300 dB,
  the floor of double precision, not -inf.
- mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|), least over 0.1 to 10 GHz, on the
  sweep's points only: a narrow dip between points is not seen, so keep the step at 50 MHz or less.
