# poisebank build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/poisebank.toml
CORNER ?= tt

STIMULI := benches/checkerboard_stim.sp benches/critical_path_stim.sp benches/power_stim.sp \
           benches/reset_access_stim.sp benches/leakage_ic.sp benches/sense_column.sp
GENERATED := spice/tg8t_array.spice spice/poisebank_core.spice $(STIMULI)

.PHONY: all netlists seq lock test pytest signoff checkerboard reset-check bench clean

all: checkerboard

netlists: $(GENERATED) seq

spice/tg8t_array.spice: spice/gen_tg8t_array.py
	$(PYTHON) $<

spice/poisebank_core.spice: spice/gen_poisebank_core.py
	$(PYTHON) $<

$(STIMULI) &: benches/gen_stimulus.py poisebank/schedule.py spice/gen_tg8t_array.py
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

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config; done

test: netlists pytest signoff

clean:
	rm -rf build
