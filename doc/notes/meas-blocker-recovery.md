# A sliding DFT of one run read the blocker's tail as a recovery of 11 to 15 ns

**Seen.** In the blocker bench at tt (extracted core), sliding DFTs at 2.45 GHz of rfout
in the run with both tones read up to 60.6 dB of "gain" while the blocker was on. After
the blocker stopped, they came back within 0.5 dB of the undisturbed 17.90 dB in 10.6,
11.3 and 14.5 ns with Hann windows of 10, 20 and 49 cycles. The review reported 21 ns.

**Cause.** At rfout the -10 dBm blocker 50 MHz away is 50 dB above the -60 dBm wanted tone.
A window short enough to time a recovery has the blocker in its main lobe. When the
blocker stops, the tank (Q about 10, time constant 2Q/w = 1.3 ns) rings it out. It takes
about 11 ns to fall from 1.4 V to under 0.5 dB of the wanted tone's 5 mV. The reading
times that ringing and the window, not the amplifier's gain.

**Fix.** The deck runs again without the wanted tone, and tools/post_blocker.py reads the
difference of the two outputs. The blocker and its ringing cancel in it, and the blocker
is left 84 dB down. The gain during the blocker is read over 100 ns, whole cycles of both
tones, so that their products (on 50 MHz steps) fall on other bins: 15.62 dB, 2.28 dB of
compression. A 10-cycle sliding DFT of the difference is back within 0.5 dB 1.6 ns after
the blocker, under half of its own 4.1 ns span. The gain returns as soon as the blocker
stops, 0.03 dB above its undisturbed value, and then drifts 0.015 dB lower over the next
180 ns.
