# A layout script rerun on its own output drew every shape twice

**Seen.** On its second run, the M1 and mirror part of layout/lna_core.tcl, drawn
standalone, gave DRC errors at places whose geometry the script had already moved.

**Cause.** The driver starts with `load lna_core_in`, which reads the .mag that the last
run wrote, so the new drawing was painted over the old one and the generator's devices
were placed a second time beside the old instances.

**Fix.** The driver deletes lna_core_in.mag and the generated device cells in its output
folder before loading, so each run draws the cell from nothing.
