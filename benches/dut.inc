* dut.inc: the device under test as every bench sees it (included by each deck).
* Nodes the deck must drive: vdd (supply), rfin (through the deck's 50 ohm source),
* en and range (through the deck's 1 kOhm drivers). Inner nets are probed as
* v(xdut.NET), v(xdut.xcore.NET).
.include ../cells/lna.spice
.include ../cells/mixer_gm.spice
* Bias reference: the radio's bias generator, a PMOS source from vdd: 100 uA in
* parallel with its output resistance (200 kOhm) and capacitance (1 pF). Supply
* ripple reaches ibias through the 1 pF (R1).
* Its reference node vbref is vdd through a 0 V source whose 16 MHz amplitude,
* rbias, is zero except in the ripple_bias variant (ripple on the bias source alone).
.param rbias=0
Vbref vbref vdd dc 0 sin(0 {rbias} 16e6)
Iref vbref ibias 100u
Rref vbref ibias 200k
Cref vbref ibias 1p
Xdut rfin rfout vdd 0 ibias en range lna
* The load: the mixer's RF transconductor on the same vdd, its current read apart
* through a 0 V probe.
Vmix vdd vddm 0
Xmix rfout vddm 0 mixer_gm
