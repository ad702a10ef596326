# IIP3 at -30 dBm fell to the measurement floor at the slow corners

**Seen.** In the whole sign-off run on the extracted core with the repaired lna_casbias
(2026-12-24), post_iip3 refused the -30 dBm record at ss_hot and ss_cold: the upper IM3
tone stood under 20 dB above the floor read on the empty bins (-79.4 and -80.1 dBc),
under the 20 dB that it asks for. At tt and ff_cold the margin was 21.2 and 25.3 dB.

**Cause.** The amplifier became more linear (IIP3 +0.6 dBm at tt against -0.6 dBm on the
schematic), so its IM3 tone at -30 dBm fell 3.7 dB, while the floor, the residue of the
start-up after the tones begin, stayed where it was.

**Fix.** The tones sit at -27 dBm each and the window starts at 400 ns, not 300 ns. A
700 ns run at ss_hot and ss_cold at -27 dBm showed the floor falling about 3 dB every
100 ns: the margin was 17.8, 25.7, 28.7 and 31.7 dB (ss_hot) for windows from 300, 400,
500 and 600 ns, with the IIP3 reading within 0.02 dB from 400 ns on. The slope is read
against a second run at -24 dBm (24 dB under the IIP3, far from compression). The row is
unchanged; the level and the window are the bench's.
