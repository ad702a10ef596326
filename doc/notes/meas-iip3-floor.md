# A linear record read an IIP3 of +31.7 dBm in post_iip3.py

**Seen.** `tests/test_rfmeas.py::test_iip3_linear_record_is_not_a_pass` feeds a synthetic
two-tone record through a known gain with no cubic term, on a seeded uneven time grid of
1 to 3 ps steps, read over 100 ns from 25 ns. The first cut of the script printed
iip3_dbm = 31.65 (im3_out_dbv = -154.3, fund_out_dbv = -31.0), a pass of any IIP3 row,
from a record with no third-order product at all.

**Cause.** np.interp across uneven steps leaves a broadband floor near -120 dBc under the
fundamentals (an error of about (1/8) h^2 x'' on each step, spread over all bins), and
the DFT read that floor as IM3. The same floor moved a -72 dBc IM3 tone by about 0.02 dB
in the +6 dBm case.

**Fix.** The floor is read on the empty bins between 2f1 - f2 and 2f2 - f1, where no
product of any order falls. For the bench's tones these are 2.40, 2.41, 2.42, 2.44, 2.45,
2.46, 2.48, 2.49 and 2.50 GHz. An IM3 tone less than 20 dB over the floor is refused with
the reason, and im3_margin_db is printed. The linear case now exits non-zero, and the
cubic cases read within 0.02 dB. A B-source cubic through ngspice's own transient
(`tests/cases/cubic_iip3.cir`, TMAX 2 ps) reads -0.009 dBm for 0 dBm, with a margin of
129 dB.

The bench must keep the transient's maximum step at 2 ps or less. The scripts refuse
steps coarser than 1/(20 f) in the window, and the floor grows as the step squared.
