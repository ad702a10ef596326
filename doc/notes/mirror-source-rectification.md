# Mb rectified M1's RF current on the source strap

**Seen.** After Mb's and Mc's sources went onto M1's source strap s (X6), the low-range
compression at tt grew: P1dB (`make compression`) went from -5.02 dBm to -7.83 dBm, and at
-5 dBm the low-range gain fell 1.68 dB from its -40 dBm value, against 0.98 dB before.

**Cause.** s carries M1's RF current through Ls. Mb's gate was ibias, an RF ground (the
bias source's 1 pF), so the whole RF voltage of s stood across Mb's gate and source. Mb
rectified it: its mean current rose at large inputs, the mirror loop lowered ibias's DC
level, and M1's gate, fed from ibias through Rf, followed it down.

**Fix.** Mb's gate on its own node nbg, fed from ibias through Rhold and held to s at RF
by Chold (12 x 12 um MIM, top plate nbg), both drawn in the core beside Rlvl. Rhold is
2.03 kOhm, not the 20 kOhm first tried (doc/notes/mirror-gate-hold-loop.md).

Low-range gain at -40 and -5 dBm: `signoff sim signoff/lna.toml compress --corner tt
--samples 0 --at high=0 --at pin=-40,-5`, gain from tools/compression.py, lna_core
extracted with merged fingers, other blocks schematic:

| netlist | -40 dBm | -5 dBm | fall |
|---|---|---|---|
| sources on s, gate on ibias (before this fix) | 5.665 dB | 3.986 dB | 1.68 dB |
| sources back on vss, merged netlist edited | 5.431 | 4.456 | 0.97 |
| gate on nbg, 20 kOhm and the MIM added to the merged netlist | 5.669 | 4.909 | 0.76 |
| drawn: gate on nbg, 20 kOhm in place of the drawn Rhold | 5.660 | 4.890 | 0.77 |
| drawn: gate on nbg, Rhold 2.03 kOhm | 5.659 | 4.879 | 0.78 |

The low-range sweep of `make compression`'s levels (the same command, high=0 only)
reads P1dB -4.12 dBm with the drawn fix, and its two windows agree within 0.007 dB,
where before the fix they differed by 0.118 dB at 1 dBm (not settled).

Sources back on vss also cure it, but leave M1's current 5 % low, the reason X6 moved
them. The model's low-range P1dB (`signoff sim signoff/lna.toml model`, extracted) reads
-3.38 / -6.62 / -2.30 / -1.19 dBm at tt / ss_hot / ss_cold / ff_cold, against -4.99 /
-7.29 / -3.91 / -4.04 dBm before the fix (limit -8 dBm).

The drawn node extracts 1.61 fF to g (Mb's poly between M1's gate bars; ibias-g fell
from 2.02 to 0.69 fF), 18.2 fF to s besides Chold, and nothing to out.
