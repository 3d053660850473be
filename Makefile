# -----------------------------------------------------------------------------
# Makefile : simulation, tests and sign-off of BUSNIP
# -----------------------------------------------------------------------------

CONFIG  := signoff/busnip.toml
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

.PHONY: all setup sim check test signoff trim-reach crossings clean

all: sim

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# -----------------------------------------------------------------------------
# Main job
# -----------------------------------------------------------------------------
# The whole filter on transistors at the typical corner.

sim: setup layout
	signoff sim $(CONFIG) filter tune phase power --corner tt --samples 0 -j $(JOBS) --out build/sim
	@cat build/sim/spec/table.md

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Each configuration is run whole. SIGNOFF FAIL or ERROR exits non-zero.
signoff:
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config -j $(JOBS) || exit 1; \
	    echo "$$config: $$(( $$(date +%s) - start )) s"; \
	done

check: test signoff

# -----------------------------------------------------------------------------
# Longer sweeps, not in CI
# -----------------------------------------------------------------------------
# Bandwidth at the ends and the centre of the trim range, at typical.

trim-reach: setup
	signoff sim $(CONFIG) filter --corner tt --at code=0,8,15 -j 3 --out build/trim
	@grep bandwidth_untrimmed build/trim/spec/values.csv

# Each block's shortest bench at the crossings of process, supply,
# temperature and passives that the sign-off corners leave out. A row that
# misses is reported in the table, and the target fails after printing it.
CROSSINGS := ss_cold_high ff_hot_low ss_hot_low ss_bcs_cold ff_wcs_hot

crossings: setup
	@mkdir -p build/crossings
	@rm -f build/crossings/table.md
	@status=0; \
	for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml phase capbank bias core --corner $$corner \
	        --samples 0 -j 3 --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
	    { echo "## $$corner"; echo; cat build/crossings/$$corner/spec/table.md || echo "no table, see build/crossings/$$corner.log"; echo; } \
	        >> build/crossings/table.md; \
	done; \
	cat build/crossings/table.md; \
	exit $$status

# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------
# layout writes build/gds/busnip_core.gds, prints each path's series wire
# resistance, extracts the core and merges its parallel fingers into
# build/extracted/busnip_core_merged.spice, which the rows simulate.
# layout-picture generates doc/layout.png from the GDS.

.PHONY: layout layout-picture

layout:
	$(PYTHON) layout/core.py
	$(PYTHON) layout/pathres.py
	signoff extract signoff/busnip_core.toml -D merged=
	$(PYTHON) layout/merge.py

layout-picture: layout
	klayout -zz -r layout/picture.py

clean:
	rm -rf build
