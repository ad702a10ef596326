TULVAG noise bench: high-range NF at 2.45 GHz from .noise
* the source resistor is noiseless (noisy=0), so the input-referred noise is the circuit's
* alone and F = 1 + inoise^2/(4 k 290 K 50 ohm) at any corner temperature
* sparse solver, because KLU breaks .noise in this ngspice
.options sparse
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(rfout) vs lin 1 2.45e9 2.45e9 1
setplot noise1
wrdata noise.txt all
.endc
.end
