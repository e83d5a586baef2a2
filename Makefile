# =============================================================================
# Makefile             oneslope build, conversion and tests
# =============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all kit FORCE venv logic layout extract pictures plots convert curvature curvature-check vref-zero steps conversions ripple-sweep crossings test pytest logic-test signoff pending clean

all: test

# -----------------------------------------------------------------------------
# Kit
# -----------------------------------------------------------------------------
# Every script and deck reaches the kit through PDK_ROOT alone. The plain
# decks in benches/ include build/kit.spice, written here, when they run on
# their own; the sign-off runs replace it with their corner's header.

KIT := $(PDK_ROOT)/sky130A

kit: build/kit.spice

build/kit.spice: FORCE
	@[ -n "$(PDK_ROOT)" ] || { echo "PDK_ROOT is not set; point it at the folder that holds sky130A"; exit 1; }
	@[ -d "$(KIT)/libs.tech/combined" ] || { echo "PDK_ROOT is $(PDK_ROOT), which holds no sky130A kit"; exit 1; }
	@mkdir -p build
	@printf '%s\n' "* kit.spice: written by the Makefile from PDK_ROOT" \
		".lib $(KIT)/libs.tech/combined/sky130.lib.spice tt" \
		".include $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > $@.new
	@cmp -s $@.new $@ && rm $@.new || mv $@.new $@

FORCE:

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

# -----------------------------------------------------------------------------
# Control logic builds
# -----------------------------------------------------------------------------
# The compiled RTL runs in the whole-circuit benches through d_cosim, and the
# gate-level netlist in the supply current bench.

logic: kit
	$(MAKE) -C logic cosim netlist

# -----------------------------------------------------------------------------
# Window core layout
# -----------------------------------------------------------------------------
# The GDS is built here and never committed. The extracted netlist feeds the
# resistor scaling test.

DRAWN := window_osc_core window_cmp

layout: kit
	$(PYTHON_EXE) layout/window_core.py build/layout

extract: layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

pictures: layout
	@for cell in $(DRAWN); do \
		$(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# The datasheet's curves, from the run folders of the last `make test`
plots: venv
	$(PY) doc/plots.py build/signoff/oneslope/spec doc

# -----------------------------------------------------------------------------
# One conversion at tt and 27 C
# -----------------------------------------------------------------------------

convert: venv logic layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/oneslope.toml conversion --corner tt --at temp=27

# -----------------------------------------------------------------------------
# Fixed second-order trim term
# -----------------------------------------------------------------------------
# The model's ring and window runs on the nominal dies of the three corners,
# and the term that makes their largest error smallest. The tt die's own
# curvature_fit is printed beside it.

curvature: venv layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" ONESLOPE_MODEL_RUNS=curve signoff sim signoff/oneslope.toml model \
		--samples 0 --out build/curvature | tee build/curvature.log
	$(PY) benches/common_term.py build/curvature/spec

# The same run, held against CURVATURE: fails when the term is stale.
curvature-check: venv layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PY) benches/curvature_check.py

# -----------------------------------------------------------------------------
# Conversions with VREF at 0 V, outside CI
# -----------------------------------------------------------------------------
# No ramp is measured, so the conversion bench's post step fails and the
# sign-off command exits non-zero. The outcome is read from the waveforms
# and recorded in runs/vref_zero.rst.

vref-zero: venv logic layout
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/oneslope.toml conversion --corner ss_cold \
		--at vref=0 --out build/vref_zero
	$(PY) benches/vref_zero.py build/vref_zero/spec/conversion

# -----------------------------------------------------------------------------
# Conversions at M = 8 from 27 to 37 C in 2 C steps, outside CI
# -----------------------------------------------------------------------------
# Recorded in runs/steps.rst.

steps: venv logic layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim runs/steps.toml steps -j 6 --out build/steps

# -----------------------------------------------------------------------------
# Conversions at M = 128, outside CI
# -----------------------------------------------------------------------------
# One at each corner's own temperature, one core each, several hours each.
# Recorded in runs/conversions.rst.

conversions: venv logic layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim runs/conversions.toml conversion_128 -j 3 \
		--out build/conversions

# -----------------------------------------------------------------------------
# Supply ripple at every phase, outside CI
# -----------------------------------------------------------------------------
# The ripple bench's sweep of the ripple phase against the trips, one core a
# run, a few CPU-hours. Recorded in runs/ripple.rst, whose worst delay the
# ripple bench runs in CI.

ripple-sweep: venv logic layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim runs/ripple.toml ripple_sweep --out build/ripple_sweep

# -----------------------------------------------------------------------------
# Crossing runs, outside CI
# -----------------------------------------------------------------------------
# Each block's shortest bench at the corners' crossings, recorded in
# runs/crossings.rst.

crossings: venv logic layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim runs/crossings.toml bias_startup rail_loop \
		window_loop window_tb window_vref conversion -j 3

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test: pytest logic-test signoff pending

pytest: venv extract
	$(PY) -m pytest -q tests

logic-test:
	$(MAKE) -C logic test

# The drawn blocks' configurations are short, so they run beside the whole
# IP's, two runs each, with their output kept in build/ and printed after
# it. The target fails if any of them fails.
CORES   := $(shell nproc)
DRAWN_CONFIGS := $(filter-out signoff/oneslope.toml,$(CONFIGS))

signoff: venv logic layout
	@mkdir -p build; failed=0; pids=""; \
	for config in $(DRAWN_CONFIGS); do \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run -j 2 $$config \
			> build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run signoff/oneslope.toml"; \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run -j $(CORES) signoff/oneslope.toml || failed=1; \
	set -- $$pids; \
	for config in $(DRAWN_CONFIGS); do \
		wait $$1 || failed=1; shift; \
		echo "== signoff run $$config"; \
		cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
