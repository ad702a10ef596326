TULVAG iip3_hi bench: high-range two-tone IIP3, tones at 2.43 and 2.47 GHz
.param rlevel={vdd}
.include iip3.inc
