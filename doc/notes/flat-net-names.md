# The ripple benches lost the mirror's filter node after extraction

**Seen.** With the extracted core the ripple decks stopped on "no such vector
v(xdut.xcore.xmir.f)". signoff's flat netlist names that node xmir_f, and the project's
own extraction named it a_3800_100#.

**Cause.** An extracted cell is flat. Only nets with a label keep a name, and signoff
writes the schematic's hierarchical names with an underscore.

**Fix.** The top cell labels the filter node and Mb's drain xmir_f and xmir_nb on small
metal1 patches over their tracks (layout/lna_core.tcl), and the ripple decks probe
v(xdut.xcore.xmir_f). Both extractions then carry the name, and LVS is unchanged. The
ripple benches now run on extracted netlists only, as every row does.
