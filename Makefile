# poisebank build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/poisebank.toml
CORNER ?= tt

STIMULI := benches/checkerboard_stim.sp benches/critical_path_stim.sp benches/power_stim.sp \
           benches/reset_access_stim.sp benches/leakage_ic.sp benches/sense_column.sp \
           benches/wl_skew_stim.sp
GENERATED := spice/tg8t_array.spice spice/poisebank_core.spice benches/power_core.sp $(STIMULI)

.PHONY: all netlists seq lock test pytest signoff results checkerboard reset-check bench clean

all: checkerboard

# the Python packages that the scripts import, installed once a checkout
DEPS := build/python.stamp
$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(@D) && touch $@

netlists: $(DEPS) $(GENERATED) seq build/layout/tg8t_array.gds

spice/tg8t_array.spice: spice/gen_tg8t_array.py | $(DEPS)
	$(PYTHON) $<

spice/poisebank_core.spice benches/power_core.sp &: spice/gen_poisebank_core.py | $(DEPS)
	$(PYTHON) $<

$(STIMULI) &: benches/gen_stimulus.py poisebank/schedule.py poisebank/checkerboard.py poisebank/stretches.py \
              spice/gen_tg8t_array.py build/seq/poisebank_seq.spice | $(DEPS)
	$(PYTHON) benches/gen_stimulus.py

seq: build/seq/poisebank_seq.spice

build/seq/poisebank_seq.spice: rtl/poisebank_seq.sv synth/poisebank_seq.sh
	bash synth/poisebank_seq.sh

# the locked limits are copied, never edited
lock:
	rsync -rl --exclude pending ../shared/lock/ .

checkerboard: netlists
	$(SIGNOFF) sim $(CONFIG) checkerboard --corner $(CORNER)

reset-check: netlists
	$(SIGNOFF) sim $(CONFIG) reset_access --corner $(CORNER)

# one bench at one corner while designing: make bench BENCH=sense CORNER=ss_cold
bench: netlists
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the tests read the synthesised sequencer
pytest: $(DEPS) seq
	$(PYTHON) -m pytest -q tests

# each mutant of the measurement code against the whole pytest suite, outside CI; doc/mutants.rst records it
.PHONY: mutants
mutants: $(DEPS) seq
	$(PYTHON) tests/mutants/run.py --jobs $(or $(JOBS),4) --record doc/mutants.rst

# each configuration's table is kept in build/tables, since every run empties its own folder
signoff: netlists
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build/tables
	@set -e; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "== $$config"; \
	    $(SIGNOFF) run $$config; cp build/signoff/$$name/spec/table.md build/tables/$$name.md; \
	done

# doc/results.md: the tables of the last whole run, with its revision
results:
	$(PYTHON) doc/gen_results.py build/tables doc/results.md

test: netlists pytest signoff

clean:
	rm -rf build

# cell sizing candidates under mismatch, through signoff
.PHONY: sizing ncurve-plot butterfly-plot
sizing:
	$(SIGNOFF) sim $(CONFIG) cell_sizing --corner ss_cold --samples 200 --at temp=-40,85 -j 2 --out build/signoff/sizing

# N-curve at every corner, plotted at tt and the worst corners
ncurve-plot:
	$(SIGNOFF) sim $(CONFIG) ncurve --corner tt,ss_cold,sf_cold,fs_hot,ff_hot -j 2 --out build/signoff/ncurve_plot
	$(PYTHON) -m poisebank.ncurve_plot build/signoff/ncurve_plot doc/ncurve.png

# read butterfly of the nominal cell at both temperature ends, plotted at ss_cold and the weakest corner
butterfly-plot:
	$(SIGNOFF) sim $(CONFIG) read_snm --corner tt,ss_cold,sf_cold,fs_hot,ff_hot --samples 0 --at temp=-40,85 -j 2 \
	    --out build/signoff/butterfly_plot
	$(PYTHON) -m poisebank.butterfly_plot build/signoff/butterfly_plot doc/butterfly.png

# March C- on the whole macro at tt and ss_cold, outside CI; doc/march.rst records the run,
# failures too, so a failing run still writes its record before make stops
.PHONY: march
march: netlists
	$(SIGNOFF) sim $(CONFIG) march --corner tt,ss_cold -j 2 --out build/signoff/march; status=$$?; \
	    $(PYTHON) doc/gen_march.py build/signoff/march doc/march.rst && exit $$status

# the drawn bitcell and array, and their pictures in doc/ (KLayout's Python)
.PHONY: layout layout-plots
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
layout: build/layout/tg8t_array.gds

build/layout/tg8t_array.gds build/layout/tg8t_cell.gds &: layout/tg8t_array.py
	$(KLAYOUT_PYTHON) layout/tg8t_array.py

layout-plots: build/layout/tg8t_array.gds
	$(KLAYOUT_PYTHON) layout/plots.py

# each block's shortest bench, nominal, at the crossings of the ranges that the sign-off corners
# leave out; outside CI, its figures are recorded in doc/crossings.rst
CROSSINGS := ss_hot_low,ff_hot_low,fs_hot_low,ss_cold_high,sf_hot,fs_cold,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := read_snm hold_snm write_margin ncurve node_current decoder_path wl_skew leakage sense critical_path
.PHONY: crossings
crossings: netlists
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    -j $(or $(JOBS),2) --out build/signoff/crossings

# the sequencer's stock OpenROAD flow as its command bench; the flow's work stays in build/signoff/flow
.PHONY: flow logic logic-reset
flow: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) flow --out build/signoff/flow -j 1

# the logic bench under Verilator and the reset test under Icarus, each in a folder of its own
logic: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) logic --out build/signoff/logic

logic-reset: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) logic_reset --out build/signoff/logic_reset

# doc/datasheet.md and its access plot, from the values of the last whole run of poisebank.toml
.PHONY: datasheet
datasheet: $(DEPS)
	$(PYTHON) doc/gen_datasheet.py build/signoff/poisebank/spec/values.csv "the whole run of revision $$(git rev-parse --short HEAD)"
