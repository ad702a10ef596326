TULVAG model block: single-tone compression of the input stage, rfout AC-shorted
* 2.45 GHz at -10 dBm (EMF peak 0.2 V), -4 dBm (0.39905 V) and 0 dBm (0.63246 V), high
* range; a 20 ns window from 80 ns (2.45 GHz is 49 cycles)
* the fit takes -10 dBm and the lower of -4 and 0 dBm that lies past the stage's 1 dB
* point: at ss_cold -4 dBm compressed only 0.28 dB more than -10 dBm and left isat
* undetermined (doc/notes/model-saturation-level.md)
.include dut.inc
.include fixture.inc
Vs src 0 dc 0 sin(0 0.2 2.45e9)
Rs src rfin 50
Vsh rfout nsh 0
Csh nsh vdd 1u
.control
set wr_singlescale
set wr_vecnames
tran 4p 100n 0 4p
linearize v(src) i(vsh)
wrdata compress_10.txt v(src) i(vsh)
alter @vs[sin] = [ 0 0.39905 2.45e9 ]
tran 4p 100n 0 4p
linearize v(src) i(vsh)
wrdata compress_4.txt v(src) i(vsh)
alter @vs[sin] = [ 0 0.63246 2.45e9 ]
tran 4p 100n 0 4p
linearize v(src) i(vsh)
wrdata compress_0.txt v(src) i(vsh)
.endc
.end
