# The model's high range compressed 1.85 dB early once the gain rose

**Seen.** The cascode gates moved onto the reservoir (doc/notes/cascode-gate-ac-ground.md),
and the high-range gain rose by 1.4 dB. After that, `make model-sweep` recorded a model
P1dB of -11.73 dBm in the high range at tt. The transistors' record (`make compression`,
extracted core) gives -9.89 dBm, so the two were 1.85 dB apart, where 1 dB is allowed.
The low range was within 0.51 dB. Up to -13 dBm the model's gain stayed flat and then
fell at once. The transistors' gain fell by 0.4 dB at -13 dBm, by 1.0 dB at -10 dBm and
by 1.9 dB at -8 dBm.

**Cause.** The model had one bound: a conductance of 0.2 S beyond +-vhead about rfout's
DC level, with vhead = V(rfout) - V(x) - Vdsat of unit A (1.15 V at tt). That bound is
a wall where the circuit has none. Once the conducting units leave saturation they
still carry M1's current. x then follows rfout down, and rfout sees only M1's output
conductance. The current is lost only when M1 leaves saturation as well, another
V(x) - V(s) - Vdsat1 (0.40 V at tt) lower. Nothing bounds rfout above its DC level
either, yet the model clipped both sides.

**Fix** (model/lna.va, tools/model_bench.py, benches/model/gm.sp). The bounds now act
under the DC level only. At vhead the load gains gtri, M1's gds at the operating point
(3.7 mS at tt). At vhead2 = vhead + V(x) - V(s) - Vdsat1 (1.55 V at tt) glim holds the
swing. vhead, vhead2 and gtri all come from the gm block's operating point, so none of
them is fitted to a compression record. At tt the model's P1dB is -9.13 dBm in the high
range (+0.76 dB from the transistors) and -4.51 dBm in the low range (+0.51 dB), both
monotonic to P1dB + 10 dB. The same model with a one-sided wall at vhead alone read
-11.56 dBm.
