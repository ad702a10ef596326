# Measurement: noise figure and each element's share (post_noise.py)

What was run: `tests/cases/pad6db_noise.cir` (matched 6 dB T pad, noiseless source and load)
through ngspice 45 at -40, 27 and 85 C, read by `tools/post_noise.py`; the kit probe deck of
an nfet_01v8, a res_high_po_0p35 and a plain resistor in a subcircuit (a scratch deck).

## Findings
- `noisy=0` on a resistor is honoured: the ngspice manual's resistor line has `<noisy=0|1>`
  (https://nmg.gitlab.io/ngspice-manual/circuitelementsandmodels/elementarydevices/resistors.html),
  thermal noise 4kT/R at the instance temperature. Test `test_nf_noisy_zero_is_honoured`: the
  pad reads F = 1 + 2.981 T/290 K with `noisy=0`, 1 + 3.981 T/290 K with `noisy=1`, and the
  source resistor has no noise vector of its own with `noisy=0`.
- Per-device noise needs the fifth argument of `.noise` (points per summary). Without it plot
  noise1 holds only `inoise_spectrum` and `onoise_spectrum`. With it, noise1 holds one density
  (V/rtHz) per device and its parts: `onoise_rb`, `onoise_rb_thermal`, `onoise_rb_1overf`
  (top-level R); `onoise_r.xa.rg_est` (R in a subcircuit); `onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8`
  with `.id`, `.rg`, `.igs`, ... (BSIM4 in the kit's wrapper); `onoise_r.xa.xr1.x0.rbody`,
  `.rhead` (the kit's poly resistor). Device totals add in squares to `onoise_spectrum`.
- No noise2 plot is made for a one-point sweep; the current plot after `run` is noise1.
- The kit's res_high_po makes noise (rbody and rhead vectors present, non-zero).

## Lines the noise deck needs
    Rsrc <src> rfin 50 noisy=0
    .options sparse
    .noise v(rfout) Vsrc lin 1 2.45e9 2.45e9 1
    .control
    set num_threads=1
    run
    setplot noise1
    set wr_singlescale
    set wr_vecnames
    wrdata noise.txt all
    .endc
post: `python3 tools/post_noise.py` (prints nf_db, noise_factor, share_<element>; the shares add
up to F - 1; the ten largest and every element whose own name holds `rg`). A deck without the
points-per-summary argument is refused unless `--no-shares`.

## Design failure: the plan's pad test could only pass with a wrong formula
Cause: the plan (its Benches section, and finding R4 of its design review) said that a 6 dB pad reads 6.00 ± 0.05 dB at
two temperatures. The pad's own resistors sit at the simulation temperature, so its noise factor is
1 + (L - 1) T/290 K: 5.31 dB at -40 C, 6.11 dB at 27 C, 6.70 dB at 85 C; 6.00 dB holds only at 290 K.
Fix: the test expects 10 log10(1 + 2.981 T/290 K) at -40, 27 and 85 C (all three pass within
0.05 dB). The plan and the review have since been corrected to 5.31, 6.11 and 6.70 dB.
