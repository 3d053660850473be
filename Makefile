# -----------------------------------------------------------------------------
# Makefile : simulation, tests and sign-off of BUSNIP
# -----------------------------------------------------------------------------

CONFIG  := signoff/busnip.toml
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

.PHONY: all setup sim check test signoff sweeps plots crossings montecarlo clean

all: sim

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# -----------------------------------------------------------------------------
# Main job
# -----------------------------------------------------------------------------
# The whole filter on transistors at the typical corner.

sim: setup layout
	signoff sim $(CONFIG) filter model tune phase power --corner tt --samples 0 -j $(JOBS) --out build/sim
	@cat build/sim/spec/table.md

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml %.leaves.toml,$(wildcard signoff/*.toml))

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
# Every trim code on the extracted core against the model at typical, the
# whole compression and blocker curves and the model's inputs at every
# corner, and the ports at typical. The runs stay in build/datasheet, from
# which plots writes the datasheet's plots.
SWEEPS  := build/datasheet
CORNERS := tt ss_cold ff_hot
CODES   := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

sweeps: setup layout
	signoff sim benches/sweeps.toml codes --corner tt --at code=$(CODES) -j $(JOBS) --out $(SWEEPS)/codes
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) p1db blocker --corner $$corner --at curve=1 -j $(JOBS) --out $(SWEEPS)/curves_$$corner || exit 1; \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(SWEEPS)/model_$$corner || exit 1; \
	done
	signoff sim $(CONFIG) ports --corner tt --samples 0 --out $(SWEEPS)/ports

# The trim over the tuning range (doc/trim_centres.png) is drawn from the
# filter bench's folders of the last sign-off run under build/signoff/busnip.
plots:
	$(PYTHON) doc/plots.py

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

# Fixed-seed mismatch samples of the phase bench at each corner (about 40 CPU
# minutes), then each width's and gap's mean and sigma against the
# three-sigma goal in build/montecarlo/table.md. signoff sim exits non-zero
# when one sample misses a locked row, which the table must still report, so
# its status is only printed. The script fails on a missing or broken run.
MONTECARLO := build/montecarlo
SAMPLES    := 64

comma := ,
empty :=
space := $(empty) $(empty)

montecarlo: setup layout
	@signoff sim $(CONFIG) phase --corner $(subst $(space),$(comma),$(strip $(CORNERS))) --samples $(SAMPLES) \
	    -j $(JOBS) --out $(MONTECARLO) || echo "signoff sim exited with $$?, see the rows above"
	$(PYTHON) benches/montecarlo.py $(MONTECARLO)/spec/phase --corners $(subst $(space),$(comma),$(strip $(CORNERS))) \
	    --samples $(SAMPLES) --table $(MONTECARLO)/table.md

# -----------------------------------------------------------------------------
# Drawn blocks
# -----------------------------------------------------------------------------
# layout writes build/gds/busnip_core.gds, prints each path's series wire
# resistance, extracts the core and merges its parallel fingers into
# build/extracted/busnip_core_merged.spice, which the rows simulate. It then
# draws the VX divider and Cc (busnip_bias.gds, busnip_cc.gds) and extracts
# both with Magic. The phase generator is drawn, extracted and merged like
# the core. The macro script then places the four leaves, draws the top
# wires, writes build/gds/busnip.gds and build/lef/busnip.lef and prints the
# top wire loads. The top level is compared without its wire loads and
# without Rpath, which the drawn macro holds as wire, and its extraction is
# merged like the core's. latchup.py then stops the target if any part of
# N+ active in a drawn GDS lies over 20 um from a substrate tie.
# layout-picture generates doc/layout.png from the macro's GDS.

.PHONY: layout layout-picture

layout:
	$(PYTHON) layout/core.py
	$(PYTHON) layout/pathres.py
	signoff extract signoff/busnip_core.toml -D merged=
	$(PYTHON) layout/merge.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/cc.py
	signoff extract signoff/busnip_bias.toml -D divider= -D coupling=
	$(PYTHON) layout/phasegen.py
	signoff extract signoff/busnip_phasegen.toml -D merged=
	$(PYTHON) layout/merge.py build/extracted/busnip_phasegen.spice build/extracted/busnip_phasegen_merged.spice
	$(PYTHON) layout/macro.py
	@mkdir -p build/schematic
	grep -v -e cparasitic -e Rparasitic ip/busnip.spice | sed 's/\bVXC\b/VX/' > build/schematic/busnip.spice
	signoff extract signoff/busnip_macro.toml -D merged=
	$(PYTHON) layout/merge.py build/extracted/busnip.spice build/extracted/busnip_merged.spice
	$(PYTHON) layout/latchup.py build/gds/busnip_core.gds build/gds/busnip_bias.gds build/gds/busnip_cc.gds \
	    build/gds/busnip_phasegen.gds build/gds/busnip.gds

layout-picture: layout
	klayout -zz -r layout/picture.py

clean:
	rm -rf build
