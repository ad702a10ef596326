# casbias: reservoir recovered too slowly after a range change

What was run: a scratch deck (func_tt) (stand-in core, tt, 1.8 V, 27 C), first cut of
cells/lna_casbias.spice: the diode stack Dt on Db fed by MP2 (~47 uA) was the only source that
recharged the 20 pF reservoir (vcas) after the rising gate net (3 x 0.5 pF) took its charge.

Failure: vcas dipped ~90 mV and settled to 5 mV in 163 ns (limit 100 ns); cg_on, fed from vcas
through 200 kOhm into 0.5 pF, dipped 25 mV (limit 20 mV) and took 346 ns to settle.

Cause: the charge 3 Cu Vcas (~2 pC) has to come from the stack's current source (~50 uA, 40 ns of
slew at least), and the small-signal tail is slow: with the middle node nb on only 2 pF, vcas and nb
recover together with tau ~ Cres (1/gm_Dt + 1/gm_Db) ~ 50 ns.

Fix: MP3 (4 x icas, ~90 uA) is switched onto vcas by SW3 only inside the make-before-break window
(wb = NAND(orh, orl)), the middle node nb holds 10 pF, Dt runs in weak inversion (W = 96 um),
Cres = 16 pF (10.7 x a driver's 1.5 pF), Ron = 400 kOhm. Result at tt (func_tt.sp): gates settle
within 36 ns, least cg_on -7.6 mV. Still open at ss_cold: see casbias-ss-cold-headroom.md.
