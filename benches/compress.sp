TULVAG compress bench: single-tone compression at 2.45 GHz, one level and range a run
* pin is the power available from the 50 ohm source (dBm), EMF peak sqrt(8*50*P);
* high = 1 drives the range pin to vdd (high range), 0 to ground (low range).
* make compression sweeps both: --at pin=... --at high=1,0.
* reltol 1e-4: at the default 1e-3 the large-signal gain moved with the time step
* (0.12 dB between 2 and 1 ps at -10 dBm, high range) and drifted; at 1e-4 the 5 ps and
* 2 ps runs and a 1e-5 run agree within 0.002 dB.
* 500 ns of start-up: at +8 dBm the bias settles with about 200 ns, and the low range's
* gain still moves 0.021 dB from the 400 ns to the 500 ns window (0.008 dB in the high
* range). Windows of 100 ns hold 245 cycles of 2.45 GHz, an exact bin.
.param pin=-40
.param high=1
.param emf={sqrt(8*50*1e-3*pow(10,pin/10))}
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {high*vdd}
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 {emf} 2.45e9)
Rs src rfin 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
tran 5p 600n 399n 5p
wrdata compress.txt v(src) v(rfout) v(range) v(vdd)
.endc
.end
