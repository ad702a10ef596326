# The main job ran its benches one after another and dropped rows

**Seen.** In a fresh clone on 8 cores, `make typical` took 19 min 58 s, and its table
(build/typical.md) held 28 rows with no stress, enable or model row, while the target
passed.

**Cause.** The target called `signoff sim` once a bench through `make -k`, so one ngspice
run used one core at a time. tools/results_table.py read ten benches from a list of its
own, so the benches and rows added since (stress, enable, model) never reached the table,
and it said nothing about rows without a value.

**Fix.** The benches come from the configuration: every bench that a row of
signoff/lna.toml or its include reads (`tools/results_table.py benches`). make runs one
`signoff sim` a bench at tt, each in its own run folder, side by side on the machine's
cores (`-j $(nproc)`, one ngspice thread a run), and prints each bench's lines as it ends
(`-O`). A first cut ran all of them in one `signoff sim -j`, which printed the benches only
in the order they were asked for, so a short bench behind iip3 waited for it. The table
lists every row of the configuration with its value, limit, unit, signoff's netlist word
and verdict, from the runs' values.csv files and logs together. A row with mismatch
samples, which `--samples 0` leaves out of values.csv, shows its bench's printed figure
marked nominal, and a row without a value fails the target by name. A garbled values.csv
or log fails it too, and so does a row that two runs both give.
