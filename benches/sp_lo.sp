TULVAG sp_lo bench: S11 (one-port, mixer load only) and mu (two-port), low range
.param rlevel=0
.include sp.inc
