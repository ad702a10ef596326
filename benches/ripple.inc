* ripple.inc: body of the ripple benches. A 2.448 GHz carrier at -40 dBm available
* (EMF peak sqrt(8*50*1e-7) = 6.32 mV), high range; the deck sets rsup (peak 16 MHz
* ripple on vdd) and rbias (on the bias source alone). 400 ns for the bias filter
* (time constant <= 0.3 us) to settle, then a 250 ns window (4 periods of 16 MHz;
* 2.448 GHz and its sidebands are multiples of 16 MHz). tools/post_ripple.py gives
* sideband_dbc (the worse of fc +- 16 MHz) and the 16 MHz amplitude at g, f, x, cg_on.
* The control sections are the decks' own.
.include dut.inc
Vdd vdd 0 dc {vdd} sin({vdd} {rsup} 16e6)
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 6.3246m 2.448e9)
Rs src rfin 50
