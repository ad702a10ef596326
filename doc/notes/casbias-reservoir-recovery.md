# The lna_casbias reservoir recovered too slowly after a range change

**Seen.** A scratch deck (func_tt) ran the first cut of cells/lna_casbias.spice with a
stand-in core at tt, 1.8 V and 27 C. In that cut the diode stack Dt on Db, fed by MP2
(about 47 uA), was the only source that recharged the 20 pF reservoir (vcas) after the
rising gate net (3 x 0.5 pF) took its charge. vcas dipped about 90 mV and settled to 5 mV
in 163 ns (limit 100 ns). cg_on, fed from vcas through 200 kOhm into 0.5 pF, dipped 25 mV
(limit 20 mV) and took 346 ns to settle.

**Cause.** The charge 3 Cu Vcas (about 2 pC) has to come from the stack's current source
(about 50 uA), which needs at least 40 ns of slew. The small-signal tail is slow as well.
With the middle node nb on only 2 pF, vcas and nb recover together with
tau ~ Cres (1/gm_Dt + 1/gm_Db), about 50 ns.

**Fix.** MP3 (4 x icas, about 90 uA) is switched onto vcas by SW3 only inside the
make-before-break window (wb = NAND(orh, orl)). The middle node nb holds 10 pF, Dt runs in
weak inversion (W = 96 um), Cres is 16 pF (10.7 times a driver's 1.5 pF) and Ron is
400 kOhm. In func_tt.sp at tt the gates then settle within 36 ns and the least cg_on reads
-7.6 mV. The case at ss_cold remained open (casbias-ss-cold-headroom.md).
