# snelltune: build the leaf netlists from xschem, run the main job and the tests.
CELLS     := gm cmfb tdac bias
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
PY        ?= python3

.PHONY: all deps netlists tune test clean offset-split
all: netlists layout

netlists: $(NETLISTS)

# One xschem run a cell; HOME may be empty in CI, so make its .xschem first.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "netlist of $* not written"; exit 1; }

# The drawn cells (Magic, batch), into build/layout/.
include layout/layout.mk

# The Python packages that the measurement code, the layout scripts and their tests import.
deps:
	$(PY) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib klayout

clean:
	rm -rf build

# The main job: the filter at typical, its AC response and best code (tune bench).
tune: deps netlists layout
	signoff sim signoff/snelltune.toml tune --corner tt

# The tests: pytest (measurement code, layout rules), then every sign-off configuration, whole.
test: deps netlists layout
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory layout-rules
	signoff run signoff/snelltune.toml
	signoff run signoff/cmfb.toml
	signoff run signoff/gm.toml
	signoff run signoff/bq_hq.toml

# The CM loops at codes 0 and 63 as well as the best code, outside CI (the row cmfb_pm is at the
# best code; the edges triple the cmloop bench): one signoff run at the three corners.
.PHONY: cmloop-edges
cmloop-edges: deps netlists layout
	signoff sim benches/crossings.toml cmloop_edges --corner tt,ss_cold,ff_hot --out build/cmloop_edges

# The crossings, outside CI: each block's shortest bench and the tune bench (the whole filter) at
# the four crossings of the specification's ranges (benches/crossings.toml), one signoff run a
# bench and crossing, as many side by side as the machine has cores (CROSS_JOBS; one ngspice
# thread a run). Each run's console log is build/crossings/BENCH.CROSSING.out, its folder
# build/crossings/BENCH.CROSSING/; benches/crossings.py then writes the summary doc/crossings.md.
CROSS_CORNERS := ss_cold_3v6 ff_hot_3v0 ss_rc_bcs ff_rc_wcs
CROSS_BENCHES := tune gm_cell cmfb_cell tdac_cell bq_hq_ac
CROSS_JOBS    ?= $(shell nproc)
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b).$(c).out))

.PHONY: crossings
crossings: deps netlists layout
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j$(CROSS_JOBS) $(CROSS_RUNS)
	$(PY) benches/crossings.py build/crossings benches/crossings.toml doc/crossings.md \
	  $(CROSS_BENCHES) -- $(CROSS_CORNERS)

# One run: BENCH.CROSSING; its exit status is the log's last line (a missed row is a result here).
build/crossings/%.out:
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  -j 1 --out build/crossings/$* >$@.log 2>&1; echo "exit $$?" >>$@.log; mv $@.log $@

# The offset split by device group (outside CI, about 12 minutes on 8 cores): the offset bench at
# tt, 30 samples, with mismatch on in one group at a time. Prints one sigma a group.
offset-split: deps netlists
	$(PY) snelltune/offset_split.py

# Records too long for CI, from the model (snelltune/model_records.py: THD and IM3 against
# amplitude, the response at every code, two large tones out of band), and the datasheet's curves
# (doc/plots.py), both from a finished sign-off run: RUN is its spec folder, which holds the model
# bench's model.json at each corner and the tune bench's responses at tt. The CSV records go to
# build/model/; the summary to doc/model_records.md, the curves to doc/*.png.
RUN ?= build/signoff/snelltune/spec
.PHONY: records plots
records:
	$(PY) snelltune/model_records.py $(RUN) build/model doc/model_records.md

plots: records
	$(PY) doc/plots.py $(RUN) doc --thd build/model/thd_amplitude.csv
