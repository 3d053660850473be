# -----------------------------------------------------------------------------
# Makefile : simulation, tests and sign-off of BUSNIP
# -----------------------------------------------------------------------------

CONFIG  := signoff/busnip.toml
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

.PHONY: all setup sim check test signoff trim-reach clean

all: sim

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# -----------------------------------------------------------------------------
# Main job
# -----------------------------------------------------------------------------
# The whole filter on transistors at the typical corner.

sim: setup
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

clean:
	rm -rf build
