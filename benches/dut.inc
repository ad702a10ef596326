* device under test, its bias reference and its load
.include ../cells/lna.spice
.include ../cells/mixer_gm.spice

* bias reference, the radio's PMOS source from vdd: 100 uA with its 200 kOhm and 1 pF,
* through which supply ripple reaches ibias
* vbref is vdd through a 0 V source whose 16 MHz amplitude rbias is zero except in the
* ripple_bias bench
.param rbias=0
Vbref vbref vdd dc 0 sin(0 {rbias} 16e6)
Iref vbref ibias 100u
Rref vbref ibias 200k
Cref vbref ibias 1p
Xdut rfin rfout vdd 0 ibias en range lna

* load, mixer_gm on the same vdd with its current read through a 0 V probe
Vmix vdd vddm 0
Xmix rfout vddm 0 mixer_gm
