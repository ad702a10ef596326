# Noise figure and element shares in post_noise.py

`tests/cases/pad6db_noise.cir` (a matched 6 dB T pad with noiseless source and load) was
run through ngspice 45 at -40, 27 and 85 C and read by `tools/post_noise.py`. A scratch
probe deck of an nfet_01v8, a res_high_po_0p35 and a plain resistor in a subcircuit
showed the vector names.

## Behaviour of ngspice 45
- `noisy=0` on a resistor is honoured. The ngspice manual's resistor line has
  `<noisy=0|1>`
  (https://nmg.gitlab.io/ngspice-manual/circuitelementsandmodels/elementarydevices/resistors.html),
  with thermal noise 4kT/R at the instance temperature. In `test_nf_noisy_zero_is_honoured`
  the pad reads F = 1 + 2.981 T/290 K with `noisy=0` and 1 + 3.981 T/290 K with
  `noisy=1`, and with `noisy=0` the source resistor has no noise vector of its own.
- Per-device noise needs the fifth argument of `.noise` (points per summary). Without it,
  plot noise1 holds only `inoise_spectrum` and `onoise_spectrum`. With it, noise1 holds
  one density (V/rtHz) per device and its parts, for example `onoise_rb`,
  `onoise_rb_thermal` and `onoise_rb_1overf` for a top-level R, `onoise_r.xa.rg_est` for
  an R in a subcircuit, `onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8` with `.id`, `.rg`,
  `.igs` and further parts for BSIM4 in the kit's wrapper, and `onoise_r.xa.xr1.x0.rbody`
  and `.rhead` for the kit's poly resistor. The device totals add in squares to
  `onoise_spectrum`.
- No noise2 plot is made for a one-point sweep, and the current plot after `run` is
  noise1.
- The kit's res_high_po makes noise (its rbody and rhead vectors are present and
  non-zero).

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

The deck's post-script is `python3 tools/post_noise.py`. It prints nf_db, noise_factor and
share_<element> for the ten largest elements and for every element whose own name holds
`rg`, and the shares add up to F - 1. A deck without the points-per-summary argument is
refused unless `--no-shares` is given.

## The first pad test could only pass with a wrong formula
**Cause.** The plan's Benches section and finding R4 of its design review expected a
6 dB pad to read 6.00 ± 0.05 dB at two temperatures. The pad's own resistors sit at the
simulation temperature, so its noise factor is 1 + (L - 1) T/290 K, which gives 5.31 dB
at -40 C, 6.11 dB at 27 C and 6.70 dB at 85 C. 6.00 dB holds only at 290 K.

**Fix.** The test expects 10 log10(1 + 2.981 T/290 K) at -40, 27 and 85 C, and all three
pass within 0.05 dB. The plan and the review were corrected to 5.31, 6.11 and 6.70 dB.
