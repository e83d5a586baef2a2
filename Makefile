# =============================================================================
# Makefile             oneslope build, conversion and tests
# =============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv logic layout extract pictures convert crossings test pytest logic-test signoff pending clean

all: test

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

logic:
	$(MAKE) -C logic cosim netlist

# -----------------------------------------------------------------------------
# Window core layout
# -----------------------------------------------------------------------------
# The GDS is built here and never committed. The extracted netlist feeds the
# resistor scaling test.

DRAWN := window_osc_core window_cmp

layout:
	$(PYTHON_EXE) layout/window_core.py build/layout

extract: layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

pictures: layout
	@for cell in $(DRAWN); do \
		$(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# -----------------------------------------------------------------------------
# One conversion at tt and 27 C
# -----------------------------------------------------------------------------

convert: venv logic
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/oneslope.toml conversion --corner tt --at temp=27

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

# The drawn blocks' configurations are short, so they run first.
CORES   := $(shell nproc)
ORDERED := $(filter-out signoff/oneslope.toml,$(CONFIGS)) $(filter signoff/oneslope.toml,$(CONFIGS))

signoff: venv logic layout
	@for config in $(ORDERED); do \
		echo "== signoff run $$config"; \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run -j $(CORES) $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
