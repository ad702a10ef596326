# S-parameters, mu and S11 in post_sp.py

`tests/cases/tee_sp.cir` (.sp and wrs2p) and `tests/cases/s11_load.cir` (.ac) were run in
ngspice 45, beside Touchstone cases written by `tests/cases/make_cases.py`.

## wrs2p wrote nothing
**Seen.** A plain `.sp` run printed `Error: No Rbase vector given` and left no sp.s2p.

**Cause.** wrs2p takes its reference resistance from a vector Rbase that .sp does not
make.

**Fix.** The deck carries `.csparam Rbase=50`, as ngspice's examples/sp does. With it,
wrs2p writes `# Hz S RI R 50` with 7 significant digits, and scikit-rf reads the file
(the tee reads mu = 5/3, as computed by hand).

## What the sp decks need
- `.csparam Rbase=50`, `wrs2p sp.s2p` and `.sp lin 599 0.1e9 30e9`, or any linear sweep
  to 30 GHz that has 2.45 GHz as a point, because s21_db is read there and a sweep without
  it, or one that stops short of 30 GHz, is refused.
- For the one-port S11, a 1 V AC EMF behind 50 ohm into rfin, rfout loaded by the mixer
  only, `.ac lin 81 2.40e9 2.48e9` and `wrdata s11.txt v(rfin)`. ngspice writes the name of
  the complex vector twice, real column first. S11 = 2 v(rfin) - 1, and an |S11| under
  1e-15 (a perfect 50 ohm) prints as -300 dB, the floor of double precision, instead of
  -inf.
- mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) is the least over 0.1 to
  10 GHz on the sweep's points only. A narrow dip between points is not seen, so the step
  must stay at 50 MHz or less.
- Rollett's K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|) is the least, and
  |Delta| = |S11 S22 - S12 S21| the greatest, over 0.1 to 30 GHz. A unilateral two-port
  (S12 S21 = 0) has no finite K and prints `unilateral = 1` without k_min, so a K row fails
  on it.
