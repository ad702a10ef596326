# TULVAG: build, benches and tests. `make typical` runs the main job (every bench
# at the typical corner, results table in build/typical.md); `make test` passes the
# tests (pytest, then the whole sign-off run).
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lna.toml
BENCHES := ac sp_hi sp_lo noise iip3 ripple ripple_bias power func

.PHONY: all tables size typical test pytest signoff variants plots clean $(BENCHES:%=bench-%)

all: typical

# gm/ID tables from ngspice sweeps (build/gmid/, generated, not committed)
tables:
	$(PY) tools/gmid.py --corner tt --temp 27

# first-cut sizes of M1, Ls, Lg, Cex, the tank and the mirror ratio
size:
	$(PY) tools/size.py

# one bench at typical: make bench-ac
$(BENCHES:%=bench-%): bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0

# the main job: every bench at the typical corner, then the results table
typical:
	$(MAKE) -k $(BENCHES:%=bench-%)
	$(PY) tools/results_table.py build/signoff > build/typical.md
	cat build/typical.md

# design-review variant runs at tt (R5 step sensitivity, R6 gate resistor); results
# are recorded in docs/review.md
variants:
	$(PY) tools/variants.py | tee build/variants.md

pytest:
	$(PY) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

plots:
	$(PY) tools/plots.py

clean:
	rm -rf build
