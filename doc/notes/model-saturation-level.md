# The model's saturation fit found no isat at ss_cold

**Seen.** After the core's repairs (Mb and Mc on M1's source strap, the merge held to the
drawn diffusion), the model bench stopped at ss_cold with "saturation fit put isat = 10 A
at the edge of its range". The stage's single-tone gain there fell only 0.28 dB from
-10 to -4 dBm (0.74 dB at tt, 1.32 dB at ss_hot, 0.39 dB at ff_cold).

**Cause.** vk and isat were fitted to -10 and -4 dBm at every corner. Where -4 dBm
stays under the stage's 1 dB point, the two levels do not fix the knee, and the fit
runs isat to its bound. A compression run of the block at ss_cold put the knee between
-4 dBm (0.28 dB) and 0 dBm (1.66 dB).

**Fix.** The block also runs 0 dBm, and the fit takes -10 dBm with the lower of -4 and
0 dBm whose gain lies 1 dB or more under the small-signal value; where neither does, the
bench fails. The fit now holds at the four corners (`signoff sim signoff/lna.toml model`,
2026-12-24): model_p1db_lo -4.96 dBm at tt, -7.34 dBm at ss_hot, -3.97 dBm at ss_cold and
-4.11 dBm at ff_cold, model_gain 0.012 dB at worst. A fit to -10 and 0 dBm at every corner
was tried first: it fitted the product, but the planted fault mirror_mb_one_pair then
missed the fit's -10 dBm level at ss_hot by 0.06 dB and stopped the bench. With the rule
above the fault reads -8.42 dBm at tt and -9.30 dBm at ss_hot, and is caught.
