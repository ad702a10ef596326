TULVAG iip3 bench: low-range two-tone IIP3, tones at 2.43 and 2.47 GHz
.param rlevel=0
.include iip3.inc
