* Known answer for post_noise.py: a matched 6 dB T pad (K = 10^(6/20)) in a 50 ohm system,
* run with the noise bench's settings: Sparse solver, the same .noise line, plot noise1 written
* with wrdata ... all. The test replaces @TEMP@ (C) and @NOISY@ (the source resistor's noisy flag).
* Noiseless source and load: inoise^2 = 4 k T 50 (K^2 - 1), so F = 1 + (K^2 - 1) T / 290 K
* = 1 + 2.981 T / 290 K (5.31 dB at -40 C, 6.11 dB at 27 C, 6.70 dB at 85 C).
* With a noisy source resistor F gains T / 290 K more: 1 + 3.981 T / 290 K.
Vsrc in 0 dc 0 ac 1
Rsrc in rfin 50 noisy=@NOISY@
* series arms 50 (K - 1) / (K + 1), shunt arm 2 * 50 K / (K^2 - 1)
R1 rfin mid 16.61394246
R2 mid 0 66.93104065
R3 mid rfout 16.61394246
Rload rfout 0 50 noisy=0
.temp @TEMP@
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
.end
