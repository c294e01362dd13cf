# ==============================================================================
# Makefile                  busq simulation, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
GDS     ?= build/gds/busq_core.gds
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim check test signoff pending gmid netlists layout-rules trim-ends tap-sweep crossings clean

all: sim

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

sim: netlists
	$(SIGNOFF) sim signoff/busq.toml select --corner typ
	$(SIGNOFF) sim signoff/busq.toml trim --corner typ

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

netlists:
	mkdir -p build/netlists
	$(PYTHON) tools/qset_netlist.py --out build/netlists/busq_qset.spice

gmid:
	$(PYTHON) tools/gmid.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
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

layout-rules:
	$(PYTHON) tools/layout_rules.py $(GDS)

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

trim-ends: netlists
	$(SIGNOFF) sim sweeps/records.toml trim_f0_bottom --corner typ
	$(SIGNOFF) sim sweeps/records.toml trim_f0_top --corner typ

tap-sweep: netlists
	$(PYTHON) tools/tap_sweep.py

crossings: netlists
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
