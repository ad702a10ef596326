# The input stage's current is not bounded by M1's bias current

**Seen.** With rfout AC-shorted (tt, extracted core, high range), the stage's
fundamental current per volt of EMF fell 0.14, 0.20, 0.83 and 3.19 dB at -15, -10, -5
and 0 dBm against -40 dBm. At -10 dBm its amplitude was 9.7 mA while M1's bias current
is 4.5 mA. A tanh whose saturation follows from the two-tone g3 alone compressed
4.8 dB early (P1dB -9.1 dBm against -4.3 dBm), and a bound of the signal current at
-4.5 mA compressed the model by 1 dB at -7.5 dBm in both ranges.

**Cause.** M1 runs into class AB at these levels, so its average current rises with the
signal and the fundamental keeps growing after the current's troughs reach zero. The
two-tone IM3 at -27 dBm (-55.1 dBc, stage IIP3 +0.5 dBm) is stronger than the mild
single-tone compression up to -10 dBm suggests, and then the stage saturates with a
sharp knee.

**Fix.** The model's stage is u = g1 v + g3 v^3 / (1 + (v/vk)^2) followed by
i = u / (1 + (u/isat)^4)^(1/4). g1 comes from the small-signal block and g3 from the
two-tone, and the limiter adds no third-order term. vk and isat are fitted to
single-tone levels at -10 and -4 dBm. Fitted that way at tt, the form holds all four
levels above within 0.05 dB. A tanh limiter left -10 dBm 0.2 dB off.
