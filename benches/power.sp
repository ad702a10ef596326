TULVAG power bench: supply power at typical, high range, bias included
* p_mw = vdd (|LNA pin current| + |reference current|) in magnitudes, because ngspice
* gives a supply's current as negative; the LNA's pin current is Vdd's less the mixer's
* (Vmix) and less the whole bench reference's (Vbref, its diode and its output), the
* reference current is the probe's (Vref) into the ibias pin, both averaged over 20 ns
* with a -40 dBm carrier
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 6.3246m 2.45e9)
Rs src rfin 50
.control
set num_threads=1
tran 10p 40n 0 10p
let itot = -i(vdd)
let imix = i(vmix)
let isource = -i(vbref)
let iref = i(vref)
meas tran i_all_a avg itot from=20n to=40n
meas tran i_mix_a avg imix from=20n to=40n
meas tran i_source_a avg isource from=20n to=40n
meas tran i_ref_a avg iref from=20n to=40n
meas tran vdd_v avg v(vdd) from=20n to=40n
let i_lna_ma = 1000*(abs(i_all_a) - abs(i_mix_a) - abs(i_source_a))
let i_ref_ua = 1e6*abs(i_ref_a)
let i_mix_ma = 1000*abs(i_mix_a)
let p_mw = vdd_v*(i_lna_ma + i_ref_ua/1000)
print i_lna_ma i_ref_ua i_mix_ma p_mw
.endc
.end
