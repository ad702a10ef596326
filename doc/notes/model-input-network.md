# A series RLC did not hold rfin's voltage over the band

**Seen.** Zin from the one-port block (tt, extracted core, high range) rises from
38.3 + j3.7 ohm at 2.40 GHz to 44.0 + j9.3 ohm at 2.48 GHz. A series RLC with Zin's
value and reactance slope at 2.45 GHz put the model's v(rfin) 0.43 dB high at 2.40 GHz,
and its high-range gain, which divides by v(rfin), 0.34 dB low there. A least-squares
series RLC over 2.36 to 2.55 GHz did not converge to a resonance.

**Cause.** The real part of Zin rises by 15 % over the band. A constant series R cannot
follow it, and most of the rise is the shunt capacitance at rfin (Cdc's bottom plate,
300 fF) transforming the series branch.

**Fix.** The model's input network is a shunt capacitance cpin at rfin followed by the
series R, L and C, fitted once per range: cpin is the value on a 5 fF grid up to 1 pF
that puts v(rfin) closest to the record over 2.40 to 2.48 GHz, the series part a
least-squares fit to what remains. The fit reads 300 to 625 fF for cpin and holds
v(rfin) within 0.02 dB. The high-range gain error fell to 0.08 dB at tt.
