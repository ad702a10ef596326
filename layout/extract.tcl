# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/extract.tcl
# run from build/layout/extract with a copy of lna_core.gds (make layout): the project's own extraction of lna_core,
# capacitance only, from the flattened cell; tools/merge_fingers.py then joins each device's fingers
# into one line, so that the transients stay short
crashbackups stop
drc off
gds read lna_core.gds
cellname rename lna_core lna_core_drawn
load lna_core_drawn
flatten lna_core
load lna_core
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o lna_core.flat.spice
quit -noprompt
