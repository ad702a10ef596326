# IIP3 at -30 dBm fell to the measurement floor at the slow corners

**Seen.** In the whole sign-off run on the extracted core with the repaired lna_casbias
(2026-12-24), post_iip3 refused the -30 dBm record at ss_hot and ss_cold. The upper IM3
tone stood less than the required 20 dB above the floor read on the empty bins
(-79.4 and -80.1 dBc). At tt and ff_cold the margin was 21.2 and 25.3 dB.

**Cause.** The amplifier became more linear (IIP3 +0.6 dBm at tt against -0.6 dBm on the
schematic), so its IM3 tone at -30 dBm fell by 3.7 dB, while the floor, the residue of
the start-up after the tones begin, stayed where it was.

**Fix.** The tones sit at -27 dBm each, and the window starts at 400 ns instead of
300 ns. A 700 ns run at ss_hot and ss_cold at -27 dBm showed the floor falling by about
3 dB every 100 ns. At ss_hot the margin was 17.8, 25.7, 28.7 and 31.7 dB for windows from
300, 400, 500 and 600 ns, with the IIP3 reading within 0.02 dB from 400 ns on. The slope
is read against a second run at -24 dBm, which is 24 dB under the IIP3 and far from
compression. The row is unchanged, and the level and the window belong to the bench.
