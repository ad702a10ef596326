# The model's fits broke on a circuit with twice M1's current

**Seen.** With the planted fault mirror_mb_one_pair, the model bench stopped at ss_hot
because the saturation fit missed the -4 dBm level (-4.12 dB against -3.09 dB). At
ss_cold the input fit put cpin at 1.33 pF and the series C at a value that gave g1 = 1.6 S.

**Cause.** The saturation fit alternated between vk, which it fitted to the low level,
and isat, which it fitted to the high level. When the cubic term alone compressed the
high level too far, isat ran to its bound. The input fit accepted any shunt capacitance
up to 1.5 pF with any positive series part.

**Fix.** vk is now chosen on a grid, with isat meeting the high level, to minimise the
miss at both levels, then refined. The input fit keeps cpin at or under 1 pF, lin
between 0.1 and 30 nH and cin between 50 fF and 10 pF. The faulted copy then fits at
every corner, and the fitted parameters of the product at the four corners are as
before.
