# ==============================================================================
# Makefile                  busq simulation, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
GDS     ?= build/gds/busq_core.gds
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim check test signoff pending gmid netlists layout extracted layout-png layout-rules trim-ends tap-sweep crossings held-trim source-coupling trimmed-startup model-corners model-mc plots clean

all: sim

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

sim: netlists extracted
	$(SIGNOFF) sim signoff/busq.toml select --corner typ
	$(SIGNOFF) sim signoff/busq.toml trim --corner typ

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

netlists:
	mkdir -p build/netlists
	$(PYTHON) tools/qset_netlist.py --out build/netlists/busq_qset.spice
	$(PYTHON) tools/qset_netlist.py --diff --out build/netlists/busq_fd_qset.spice

gmid:
	$(PYTHON) tools/gmid.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: test layout-rules signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists extracted
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout:
	$(PYTHON) tools/layout_core.py --out $(GDS)

# Magic's netlist first (merged cleared), then the merged one that every bench simulates.
extracted: layout
	rm -f build/extracted/busq_core.spice build/extracted/busq_core_merged.spice
	$(SIGNOFF) extract signoff/busq_core.toml busq_core -D merged=
	$(PYTHON) tools/merge_extracted.py

layout-png: layout
	$(PYTHON) tools/layout_png.py $(GDS)

layout-rules: layout
	$(PYTHON) tools/layout_rules.py $(GDS)

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

trim-ends: netlists extracted
	$(SIGNOFF) sim sweeps/records.toml trim_f0_bottom --corner typ
	$(SIGNOFF) sim sweeps/records.toml trim_f0_top --corner typ

tap-sweep: netlists
	$(PYTHON) tools/tap_sweep.py

# busq's sweep on the extracted core, then busq_fd's on its schematic. Each
# sweep goes on when the other fails, and the target fails after both.
crossings: netlists extracted
	@status=0; \
	$(PYTHON) tools/crossings.py || status=1; \
	$(PYTHON) tools/crossings.py --config sweeps/crossings_fd.toml --points reset,trimmed,top \
	    --out build/crossings_fd || status=1; \
	exit $$status

# Each run goes on when the other fails, and the target fails after both.
held-trim: netlists extracted
	@status=0; \
	$(SIGNOFF) sim sweeps/records.toml held_trim --corner typ --out build/records/held_trim || status=1; \
	$(SIGNOFF) sim sweeps/records.toml held_trim_cold --corner fast_hot --at temp=27 \
	    --out build/records/held_trim_cold || status=1; \
	exit $$status

source-coupling: netlists extracted
	@status=0; \
	$(SIGNOFF) sim sweeps/records.toml trim_source_dc --corner typ,slow_cold,fast_hot -j 3 \
	    --out build/records/source_corners || status=1; \
	$(SIGNOFF) sim sweeps/records.toml trim_source_dc trim_source_ac --corner slow_cold --at temp=85 -j 2 \
	    --out build/records/source_hot_slow || status=1; \
	exit $$status

trimmed-startup: netlists extracted
	$(PYTHON) tools/crossings.py --config sweeps/records.toml --benches trim,startup --out build/records/corners

# The model bench runs at the three corners side by side, each in its own run
# folder, and its corner file is kept. The model's trim search then runs
# 10,000 parts a corner from those files.
MODEL_CORNERS ?= typ slow_cold fast_hot

model-corners: netlists extracted
	mkdir -p build/model
	@pids=""; \
	for corner in $(MODEL_CORNERS); do \
	    rm -f build/model/$$corner.toml; \
	    $(SIGNOFF) sim signoff/busq.toml model --corner $$corner --samples 0 --out build/model/run_$$corner \
	        > build/model/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(MODEL_CORNERS); do \
	    tail -3 build/model/$$corner.log; \
	    grep -q "f0_err_pct=" build/model/$$corner.log || { echo "model bench at $$corner gave no figures"; status=1; }; \
	    cp build/model/run_$$corner/spec/model/$$corner/model_corner.toml build/model/$$corner.toml || status=1; \
	done; \
	exit $$status

model-mc: model-corners
	$(PYTHON) -m busq.model mc $(foreach corner,$(MODEL_CORNERS),--corner-file build/model/$(corner).toml) \
	    --parts 10000 --seed 1 --out build/model/mc.txt

# ------------------------------------------------------------------------------
# Datasheet figures outside CI (needs matplotlib)
# ------------------------------------------------------------------------------

plots: netlists extracted
	$(PYTHON) tools/plots.py --run

clean:
	rm -rf build
