TULVAG sp_hi bench: S11 (one-port, mixer load only) and mu (two-port), high range
.param rlevel={vdd}
.include sp.inc
