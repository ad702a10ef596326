# After a blocker the gain comes back within 0.5 dB at once but within 0.1 dB only after 73 to 108 ns

**Seen.** `make blocker` (extracted core, the other blocks schematic) runs the -10 dBm
blocker at 2.40 GHz beside a -60 dBm wanted tone at tt and at ss_cold. After the blocker
the wanted gain is within 0.5 dB of its undisturbed value in 1.3 ns at tt and 2.2 ns at
ss_cold, at the 4.1 ns sliding DFT's resolution. It is within 0.1 dB only after 108.5 ns at
tt and 73.2 ns at ss_cold, and it still reads 0.08 dB high 100 to 200 ns after the blocker
(doc/records/blocker-extracted-tt.md and -ss_cold.md).

**Cause.** Two bias nets are pumped by the blocker and return slowly. vcas, and cg_on with
it through MPON, rises 11.8 mV at tt and 12.9 mV at ss_cold, because the units' gates take
charge from the reservoir under the large swing at x. MP2 is a fixed source, so the only
way back is the diode stack DT and Db: vcas is back within half of its shift 44 ns (tt) and
46 ns (ss_cold) after the blocker, and still 1.3 to 1.4 mV high at the record's end. M1's
gate g rises 2.6 mV (tt) and 1.9 mV (ss_cold) and returns through Rf against Cdc, whose
time constant is 0.21 us, so it is still 1.2 to 1.4 mV high at the record's end. x itself
drops 15 mV under the blocker and is back within a few ns. The gain rides on vcas and g
together; the 0.5 dB recovery is the tank ringing out, which the difference of the two runs
removes (doc/notes/meas-blocker-recovery.md).

**Fix.** None in the circuit. A sink on vcas would not be cheap: a faster return needs more
current in the stack (its gm sets the time constant against the 25 pF reservoir), while
lna_casbias already draws 97 to 107 uA against its 0.1 mA budget, and g's 0.21 us return
through Rf would remain. Both recoveries are stated in the datasheet.
