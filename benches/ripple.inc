* a 2.448 GHz carrier at -40 dBm available (EMF peak sqrt(8*50*1e-7) = 6.32 mV) in the high
* range; the deck sets rsup (16 MHz peak ripple on vdd) and rbias (on the bias source alone)
* the decks wait 400 ns for the bias filter (time constant within 0.3 us) to settle, then
* read 250 ns, 4 periods of 16 MHz, on which 2.448 GHz and its sidebands are exact bins
.include dut.inc
Vdd vdd 0 dc {vdd} sin({vdd} {rsup} 16e6)
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 6.3246m 2.448e9)
Rs src rfin 50
