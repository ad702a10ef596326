# TULVAG: build, benches and tests. `make typical` runs the main job (every bench that
# a row reads, at the typical corner, results table in build/typical.md); `make test`
# passes the tests (pytest, then the whole sign-off run).
# Python packages live in a virtual environment of the project (build/venv, from
# requirements.txt), which every target that runs Python, and signoff's post scripts
# through PATH, uses; it sees the system's packages where their versions already match
VENV    := build/venv
PY      ?= $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
MAGIC   ?= magic
comma   := ,
space   := $(empty) $(empty)
CONFIG  := signoff/lna.toml
CORE    := signoff/lna_core.toml
BENCHES := ac sp_hi sp_lo noise iip3 iip3_hi ripple ripple_bias power func toggle enable stress model

.PHONY: all deps tables size layout layout-png typical test pytest signoff headroom crossings stress-levels variants plots datasheet corner-table compression model-sweep blocker touchstone clean $(BENCHES:%=bench-%)

all: typical

deps: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID tables from ngspice sweeps (build/gmid/, generated, not committed)
tables: deps
	$(PY) tools/gmid.py --corner tt --temp 27

# first-cut sizes of M1, Ls, Lg, Cex, the tank and the mirror ratio
size: deps
	$(PY) tools/size.py

# the drawn core: Magic draws it from the kit's generators, then the project's own
# extraction with merged fingers (build/layout, never committed)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/lna_core.gds build/layout/lna_core.merged.spice build/layout/lna_core.drawn.txt

build/layout/lna_core.gds: layout/lna_core.tcl layout/primitives.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s $@

build/layout/lna_core.merged.spice: build/layout/lna_core.gds layout/extract.tcl tools/merge_fingers.py tools/drawn_resistance.py
	rm -rf build/layout/extract && mkdir -p build/layout/extract
	cp build/layout/lna_core.gds build/layout/extract/
	cd build/layout/extract && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	grep -q '^.subckt lna_core ' build/layout/extract/lna_core.flat.spice
	python3 tools/merge_fingers.py build/layout/extract/lna_core.flat.spice $@ \
	  --drawn build/layout/extract/lna_core.ext --tech $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech \
	  --body build/layout/lna_core.gds

# M1's gate resistance and body resistance solved from the GDS; tests/test_drawn_resistance.py
# holds lna.spice's Rg to it
build/layout/lna_core.drawn.txt: build/layout/lna_core.gds tools/drawn_resistance.py
	python3 tools/drawn_resistance.py build/layout/lna_core.gds --tech $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech --out $@

# a PNG of the drawn core for the datasheet
layout-png: build/layout/lna_core.gds
	$${PYTHON_EXE:-python3} tools/layout_png.py build/layout/lna_core.gds doc/plots/lna_core_layout.png --width 900

# one bench at typical: make bench-ac
$(BENCHES:%=bench-%): bench-%: deps layout
	$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0

# the main job: every bench that a row of the configuration reads, at the typical corner,
# side by side on the machine's cores, one signoff sim and one ngspice thread a bench, each
# in its own run folder and printed as it ends (-O); then every row with its value, and a
# row without one fails the target
JOBS ?= $(shell nproc)
typical: deps layout
	rm -rf build/typical build/typical.md
	benches=$$($(PY) tools/results_table.py benches $(CONFIG)) || exit 1; \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory -k -O -j $(JOBS) $$(for b in $$benches; do echo build/typical/$$b.done; done); \
	  status=$$?; \
	  echo "typical: $$(( $$(date +%s) - start )) s of wall time at -j $(JOBS)"; \
	  $(PY) tools/results_table.py table $(CONFIG) \
	    $$(for b in $$benches; do echo build/typical/$$b/spec/values.csv build/typical/$$b.log; done) \
	    > build/typical.md; \
	  table=$$?; cat build/typical.md; \
	  test $$table -eq 0 && test $$status -eq 0

build/typical/%.done:
	@mkdir -p build/typical
	@$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0 --out build/typical/$* > build/typical/$*.log 2>&1; \
	  status=$$?; grep -v '^Not a sign-off' build/typical/$*.log; \
	  test $$status -eq 0 && touch $@

# design-review variant runs (R5 step sensitivity and R6 gate resistor at tt, X7 M1's body
# network at tt and ss_hot); results are recorded in doc/design_review.rst
variants: deps layout
	$(PY) tools/variants.py | tee build/variants.md

pytest: deps layout
	$(PY) -m pytest -q tests

signoff: deps layout
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

# saturation margins of M1 and the cascode units from device figures (schematic) at ss_cold
headroom: deps
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_cold --schematic --samples 0

# each block's shortest bench at the crossings of the ranges, func and toggle where
# the margin is least; outside CI, the table is recorded in doc/crossings.md
crossings: deps layout
	$(PY) tools/crossings.py

# the largest input of each range for which every stress peak stays within its row, by
# bisection at every locked corner and crossing, and the high range's peaks at -10 dBm at
# the hot fast crossings; outside CI, two runs at a time, the record is
# doc/records/stress-levels.md
STRESS_JOBS ?= 2
stress-levels: deps layout
	mkdir -p doc/records
	$(PY) tools/stress_levels.py -j $(STRESS_JOBS) --md doc/records/stress-levels.md

# the datasheet's curves: a gain, S11 and NF sweep at tt, the step from the last whole
# run, compression from doc/records; then the datasheet's tables from the same run
plots: deps layout-png
	$(PY) tools/plots.py --corner tt --run build/signoff/lna/spec --records doc/records

datasheet: deps
	$(PY) tools/datasheet_tables.py doc/datasheet.md --run build/signoff/lna/spec

# every figure of the last whole sign-off run, by bench and corner (doc/results-extracted.md)
corner-table: deps
	{ echo '<!-- Generated by tools/corner_table.py (make corner-table) from the last whole signoff run; do not edit. -->'; \
	  $(PY) tools/corner_table.py build/signoff/lna/spec "lna_core extracted from its layout with merged fingers, lna_casbias, mixer_gm and the parts of lna.spice as schematic"; } > doc/results-extracted.md

# single-tone compression at tt in both ranges, one run a level and range, three at a
# time; the records are doc/records/compression-extracted.csv and .md
COMPRESS_LEVELS := -40,-30,-20,-16,-14,-13,-12,-11,-10,-9,-8,-7,-6,-5,-4,-3,-2,-1,0,1,2,3,4,5,6,7,8
COMPRESS_RUN := $(SIGNOFF) sim $(CONFIG) compress --corner tt --samples 0 -j 3 --out build/compress --at high=1,0 --at pin=$(COMPRESS_LEVELS)
compression: deps layout
	mkdir -p doc/records
	start=$$(date +%s); $(COMPRESS_RUN) > build/compress.log 2>&1; status=$$?; \
	  wall=$$(( $$(date +%s) - start )); tail -3 build/compress.log; echo "compress: $$wall s of wall time"; \
	  $(PY) tools/compression.py build/compress/spec/compress --t0 500e-9 --t-early 400e-9 --wall-s $$wall \
	    --csv doc/records/compression-extracted.csv --md doc/records/compression-extracted.md \
	    --run "signoff sim signoff/lna.toml compress --corner tt" \
	    --netlists "lna_core extracted with merged fingers, other blocks schematic" && exit $$status

# the model's compression sweeps at tt (model bench) against the transistors' record;
# the records are doc/records/compression-model.csv and .md, whether met or not, and
# the fitted cards are model/lna_tt.inc
MODEL_RUN := build/model-sweep/spec/model/tt
model-sweep: deps layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/model-sweep
	mkdir -p doc/records
	cp $(MODEL_RUN)/compression-model.csv doc/records/compression-model.csv
	{ echo '* generated by tools/model_bench.py (make model-sweep): the model cards fitted to the extracted core at tt; do not edit'; \
	  grep '^\.model ' $(MODEL_RUN)/model.inc; } > model/lna_tt.inc
	$(PY) tools/model_record.py doc/records/compression-model.csv doc/records/compression-extracted.csv \
	  --md doc/records/compression-model.md \
	  --model-run "signoff sim signoff/lna.toml model --corner tt, Verilog-A model fitted to the extracted core" \
	  --transistor-run "make compression, lna_core extracted with merged fingers, other blocks schematic"

# the blocker case at tt and ss_cold: a -60 dBm wanted tone in the high range beside a
# -10 dBm blocker, run with and without the wanted tone; the records are
# doc/records/blocker-extracted-CORNER.md
BLOCKER_CORNERS := tt ss_cold
blocker: deps layout
	$(SIGNOFF) sim $(CONFIG) blocker --corner $(subst $(space),$(comma),$(BLOCKER_CORNERS)) --samples 0 -j 2 --out build/blocker
	mkdir -p doc/records
	for c in $(BLOCKER_CORNERS); do \
	  $(PY) tools/post_blocker.py --dir build/blocker/spec/blocker/$$c --on 200e-9 --off 600e-9 --fine-db 0.1 \
	    --probe 'v(xdut.xcb.vcas)' --probe 'v(xdut.cg_on)' --probe 'v(xdut.g)' --probe 'v(xdut.x)' --corner $$c --md doc/records/blocker-extracted-$$c.md \
	    --run "signoff sim signoff/lna.toml blocker --corner $$c" \
	    --netlists "lna_core extracted with merged fingers, other blocks schematic" || exit 1; \
	done

# Touchstone files of both ranges at tt, 0.1 to 30 GHz (build/touchstone, not committed), read back
# with scikit-rf
touchstone: deps layout
	$(SIGNOFF) sim $(CONFIG) sp_hi sp_lo --corner tt --samples 0 -j 2 --out build/touchstone/run
	cp build/touchstone/run/spec/sp_hi/tt/sp.s2p build/touchstone/lna_hi.s2p
	cp build/touchstone/run/spec/sp_lo/tt/sp.s2p build/touchstone/lna_lo.s2p
	$(PY) -c 'import sys, numpy, skrf; \
	  nets = [skrf.Network(f) for f in sys.argv[1:]]; \
	  bad = [n.name for n in nets if n.nports != 2 or len(n.f) != 599 or not numpy.all(numpy.isfinite(n.s))]; \
	  [print(f"{n.name}: {n.nports} ports, {len(n.f)} points, {n.f[0] / 1e9:g} to {n.f[-1] / 1e9:g} GHz") for n in nets]; \
	  sys.exit(f"not a 2-port of 599 finite points: {bad}" if bad else 0)' \
	  build/touchstone/lna_hi.s2p build/touchstone/lna_lo.s2p

clean:
	rm -rf build
