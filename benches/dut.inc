* device under test, its bias reference and its load
.include ../cells/lna.spice
.include ../cells/mixer_gm.spice

* bias reference, the radio's pfet mirror from vbref: its diode fed by an ideal 100 uA,
* its output still 97 uA at 0.5 V of compliance. L = 1 um gives the output the 200 kOhm
* that the plan models (207 kOhm at tt, 177 to 218 kOhm over the corners, at 16 MHz and
* the pin's level); W = 640 um for its area, so that the mismatch draws move the current
* by 0.74 uA rms (ac, tt, 20 samples). Its own 0.24 pF toward vbref and Cref make the 1 pF
* through which supply ripple reaches ibias (2 uA at 16 MHz under 20 mV). Opened, its
* output rises to vbref and passes only leakage
* vbref is vdd through a 0 V source whose 16 MHz amplitude rbias is zero except in the
* ripple_bias bench
.param rbias=0
Vbref vbref vdd dc 0 sin(0 {rbias} 16e6)
Iref ref_gate 0 100u
XMref_diode ref_gate ref_gate vbref vbref sky130_fd_pr__pfet_01v8 L=1.0 W=640 nf=64
+ ad={32*10*0.29} as={33*10*0.29} pd={32*2*(10+0.29)} ps={33*2*(10+0.29)}
XMref_out ref_out ref_gate vbref vbref sky130_fd_pr__pfet_01v8 L=1.0 W=640 nf=64
+ ad={32*10*0.29} as={33*10*0.29} pd={32*2*(10+0.29)} ps={33*2*(10+0.29)}
Cref vbref ref_out 0.76p
* probe: the reference current into the ibias pin
Vref ref_out ibias 0
Xdut rfin rfout vdd 0 ibias en range lna

* load, mixer_gm on the same vdd with its current read through a 0 V probe
Vmix vdd vddm 0
Xmix rfout vddm 0 mixer_gm
