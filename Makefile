# onilck: build, benches, tests and sign-off. Every target runs from the project's root.
# ngspice runs use build/spiceinit/.spiceinit (the kit's device models, one thread a run).

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
VENV := build/venv
PY := $(VENV)/bin/python
SPICE := SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b
BLOCKS := $(patsubst benches/blocks/%.sp,%,$(wildcard benches/blocks/*.sp))
CORNER ?= typical

.PHONY: all venv spiceinit cosim layout extracted layout-png test loop model logic tuning temperature signoff check pending clean datasheet-table $(addprefix bench-,$(BLOCKS))

all: venv spiceinit cosim layout extracted

# The drawn bank_inj and inj_pair (the kit's KLayout Python, $$PYTHON_EXE, which has the klayout
# module).
layout: build/layout/bank_inj.gds build/layout/inj_pair.gds
build/layout/bank_inj.gds: layout/bank_inj.py
	@test -n "$$PYTHON_EXE" || { echo "make layout: PYTHON_EXE is not set (the kit's KLayout Python)"; exit 1; }
	@test -n "$$PDK_ROOT" || { echo "make layout: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	$$PYTHON_EXE layout/bank_inj.py $@
build/layout/inj_pair.gds: layout/inj_pair.py circuits/inj_pair.sp
	@test -n "$$PYTHON_EXE" || { echo "make layout: PYTHON_EXE is not set (the kit's KLayout Python)"; exit 1; }
	@test -n "$$PDK_ROOT" || { echo "make layout: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	$$PYTHON_EXE layout/inj_pair.py $@

# Their extraction by signoff (Magic, capacitance only: extracted_view= sets aside the view made
# here), then one device with m = N for each set of
# identical fingers: the netlists the loop's benches simulate.
extracted: build/layout/bank_inj_merged.spice build/layout/inj_pair_merged.spice
build/layout/bank_inj_merged.spice: build/layout/bank_inj.gds circuits/bank_inj.sp layout/merge_fingers.py
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff extract -D extracted_view= signoff/bank_inj.toml bank_inj
	python3 layout/merge_fingers.py build/extracted/bank_inj.spice circuits/bank_inj.sp $@
build/layout/inj_pair_merged.spice: build/layout/inj_pair.gds circuits/inj_pair.sp layout/merge_fingers.py
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff extract -D extracted_view= signoff/inj_pair.toml inj_pair
	python3 layout/merge_fingers.py build/extracted/inj_pair.spice circuits/inj_pair.sp $@

# The layouts' pictures (docs/bank_inj_layout.png, docs/inj_pair_layout.png) from the built GDS.
layout-png: build/layout/bank_inj.gds build/layout/inj_pair.gds
	@test -n "$$PYTHON_EXE" || { echo "make layout-png: PYTHON_EXE is not set"; exit 1; }
	$$PYTHON_EXE layout/plot_layout.py build/layout/bank_inj.gds docs/bank_inj_layout.png
	$$PYTHON_EXE layout/plot_layout.py build/layout/inj_pair.gds docs/inj_pair_layout.png

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

spiceinit: build/spiceinit/.spiceinit
build/spiceinit/.spiceinit: tools/spiceinit.sh
	bash tools/spiceinit.sh

# The drift-tracking logic compiled for ngspice's d_cosim (Icarus).
cosim: spiceinit
	bash benches/cosim/build.sh

# One block bench at the typical corner: make bench-NAME (benches/blocks/NAME.sp).
$(addprefix bench-,$(BLOCKS)): bench-%: spiceinit
	mkdir -p build/blocks
	$(SPICE) benches/blocks/$*.sp > build/blocks/$*.log 2>&1 || { tail -20 build/blocks/$*.log; exit 1; }
	grep -E '^[a-z_0-9]+ += ' build/blocks/$*.log || true

# The tank's tuning over every bank code at both DAC ends.
tuning: all
	PATH=$(VENV)/bin:$$PATH $(PY) benches/tuning.py --corner $(CORNER)

# The model bench at one corner: the blocks measured there, then the model with the project's logic.
model: all
	PATH=$(VENV)/bin:$$PATH $(PY) benches/model.py --corner $(CORNER)

# The main job: the model bench continued into the whole transistor loop at the corner (typical by
# default), printing its lock, spur, power and agreement figures.
loop: all
	PATH=$(VENV)/bin:$$PATH $(PY) benches/model.py --loop --corner $(CORNER)

# The loop bench's relock run, once at a corner (typical by default), outside CI and check: the model
# bench's calibration and the loop bench's presets, then one transistor loop deck with a reference
# loss of 8 cycles and a return at the model's worst phase at the same zero (onilck/looprelock.py),
# printing relock_transistor_cycles beside the model's. At typical on the work-in-progress kick: 27 min
# wall and 33 core-minutes, the 50-cycle deck 18 min of it (the note "The loop bench's relock run: its first run, on the work-in-progress kick").
.PHONY: loop-relock
loop-relock: all
	PATH=$(VENV)/bin:$$PATH $(PY) benches/model.py --loop-relock --corner $(CORNER)

# inj_pair's schematic beside its extraction at one corner (benches/pair_views.py): the kick's and the
# switch's pull as the model bench measures them, both views at the extraction's codes, side by side
# (2 ngspice a view), in one table (build/run/CORNER-views/table.txt). Fails while the extraction is not
# built. PAIR_VIEWS_FLAGS="--same-views" tests the command itself (both columns the schematic): with
# --processes 1, 298 s wall and 596 core-seconds at typical on ce43e32 (docs/model.md). Not part of check.
PAIR_VIEWS_FLAGS ?=
.PHONY: pair-views
pair-views: all
	PATH=$(VENV)/bin:$$PATH $(PY) benches/pair_views.py --corner $(CORNER) $(PAIR_VIEWS_FLAGS)

# The free-running frequency at 0, 27 and 100 C at fixed codes (the typical corner's devices and
# supply): the drift the tracker must follow after calibration (the logic bench's ramp cases).
temperature: all
	PATH=$(VENV)/bin:$$PATH $(PY) tools/temperature_drift.py

# The model bench's pull decks over supply and temperature at typical process (tools/pull_sweep.py:
# vdd 1.14 / 1.2 / 1.26 V x 0 / 27 / 60 / 100 C, and the points PULL_SWEEP_FLAGS adds): each point's
# outcome, failures too, and its pull curve's figures in build/run/pullsweep-grid/results.json
# (notes/model-pull-scan-range.md). About 7 core-minutes a point (26 min wall for the 12 at 3 jobs);
# not part of check.
PULL_SWEEP_JOBS ?= 3
.PHONY: pull-sweep
pull-sweep: all
	PATH=$(VENV)/bin:$$PATH $(PY) tools/pull_sweep.py --name grid --jobs $(PULL_SWEEP_JOBS) $(PULL_SWEEP_FLAGS)

# The logic's self-checking bench around the model (cocotb, Icarus).
logic: all
	PATH=$(VENV)/bin:$$PATH $(PY) benches/logic.py

# The lock transient plot from the last loop run (docs/lock_transient.png).
docs/lock_transient.png: docs/plot_lock.py
	$(PY) docs/plot_lock.py $(RAW) --vdd 1.2 --out $@ --run "$(RUN)"

# The phase noise by source from a model bench's run folder (its noise.json and model_params.json):
# make docs/phase_noise.png MODEL_RUN=FOLDER RUN="the run's name".
docs/phase_noise.png: docs/plot_noise.py
	$(PY) docs/plot_noise.py $(MODEL_RUN) --out $@ --run "$(RUN)"

# The block diagram (docs/block_diagram.png), drawn by its generator.
docs/block_diagram.png: docs/plot_blocks.py
	$(PY) docs/plot_blocks.py --out $@

# The tuning curves from a tuning and a model bench run folder at each corner (the final sign-off
# run's by default, under build/signoff/onilck/spec/): make docs/tuning_curves.png RUN="the run's name"
# [TUNING_TYPICAL=FOLDER MODEL_TYPICAL=FOLDER TUNING_SLOW=... MODEL_SLOW=... TUNING_FAST=... MODEL_FAST=...]
SIGNOFF_SPEC := build/signoff/onilck/spec
TUNING_TYPICAL ?= $(SIGNOFF_SPEC)/tuning/typical
TUNING_SLOW ?= $(SIGNOFF_SPEC)/tuning/slow
TUNING_FAST ?= $(SIGNOFF_SPEC)/tuning/fast
MODEL_TYPICAL ?= $(SIGNOFF_SPEC)/model/typical
MODEL_SLOW ?= $(SIGNOFF_SPEC)/model/slow
MODEL_FAST ?= $(SIGNOFF_SPEC)/model/fast
docs/tuning_curves.png: docs/plot_tuning.py
	$(PY) docs/plot_tuning.py --run "$(RUN)" --out $@ \
	  --corner typical $(TUNING_TYPICAL) $(MODEL_TYPICAL) \
	  --corner slow $(TUNING_SLOW) $(MODEL_SLOW) \
	  --corner fast $(TUNING_FAST) $(MODEL_FAST)

# The datasheet's results table from the last `make signoff` (build/signoff/onilck and
# build/signoff/bank_inj): make datasheet-table RUN="the sign-off run of commit ... (its command)".
datasheet-table:
	$(PY) docs/datasheet_table.py --run "$(RUN)"

test: all
	$(PY) -m pytest -q tests

# Sign-off, whole, on each configuration in signoff/ (the limits files are included, not run).
signoff: all
	status=0; for cfg in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$cfg || status=1; done; exit $$status

pending:
	@echo "signoff/pending (open items):"; cat signoff/pending

# The test command: build, the project's own tests, then sign-off, then the open items.
check: all test
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build/run build/blocks build/cosim build/signoff
