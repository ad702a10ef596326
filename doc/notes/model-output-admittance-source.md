# The output admittance with rfin shorted put the model's gain 0.4 to 0.5 dB low

**Seen.** The first model bench measured the admittance on rfout with rfin held by a
1 mohm source. The product of the short-circuit current per volt of EMF and that
impedance read 16.41, 16.70 and 16.38 dB at 2.40, 2.45 and 2.48 GHz (tt, extracted
core), while the whole circuit read 16.50, 17.09 and 16.88 dB of v(rfout) per volt of
EMF.

**Cause.** Part of rfout's admittance comes back through the cascode and M1's gate. With
rfin shorted that path sees no source resistance, so the measured admittance is not the
one that the amplifier drives in use.

**Fix.** The yout block keeps rfin's 50 ohm source with the EMF at AC ground. The same
product then equals the whole circuit's figure to 0.001 dB at all three frequencies.
