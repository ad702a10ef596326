# IIP3 was refused at tt, then at ss_hot, because the window started before the circuit settled

**Seen.** In the iip3 bench on the schematic, in sign-off runs at every corner, with the
100 ns window starting 20 ns after the tones, tools/post_iip3.py refused the record at
tt. The lower IM3 product (4.1e-5 V) stood only 9 dB above the leakage floor that the
script reads in the empty bins (-68 dBc). With the window at 200 ns, tt passed but ss_hot
was refused (18.5 dB above a -78 dBc floor).

**Cause.** When the two tones start, the operating point moves a little (rectification in
M1 and in the mixer's input) and settles with the bias networks' time constants (tens to
hundreds of ns). A gain that still drifts inside the window spreads the tones into the
neighbouring 10 MHz bins, and that leakage is what the floor check reads. The refusal was
correct, because an IM3 figure under such a floor is not a measurement.

**Fix.** The bench waits 300 ns before its window (tran to 400 ns). At ss_hot the IIP3
read -1.527 and -1.524 dBm with the window at 300 and 400 ns (margins of 28 and 33 dB over
the floor), so 300 ns lies on the settled part. The floor check is unchanged.
