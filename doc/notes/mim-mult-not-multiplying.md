# `mult` does not multiply a MIM, so Cdc and Ctank were an eighth and a half of their values

**Seen.** In the first tuning runs of sp_hi at tt on the schematic, the input match and
the tank both resonated above 2.6 GHz whatever Lg, Cex and Ltank were set to, and the
high-range gain read 9.3 dB.

**Cause.** The top level wrote Cdc as `sky130_fd_pr__cap_mim_m3_1 W=25 L=25 mult=8` and
Ctank with `mult=2`. In the kit's model `mult` only scales the mismatch term, and the
capacitor itself is `c = carea` of one W x L unit. Cdc was 1.25 pF instead of 10 pF
(-j52 ohm in series with the input) and Ctank 1.86 pF instead of 3.7 pF.

**Fix.** The instances use the instance multiplier `m=`, which ngspice applies to every
element of the subcircuit and which LVS reads as the count, with `m=8` and `m=2`. In a
plain ngspice check a 10 x 10 um MIM with m=4 read 824 fF against 206 fF for one.
