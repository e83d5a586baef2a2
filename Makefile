# =============================================================================
# Makefile             oneslope build, conversion and tests
# =============================================================================

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv logic convert test pytest logic-test signoff pending clean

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
# One conversion at tt and 27 C
# -----------------------------------------------------------------------------

convert: venv logic
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/oneslope.toml conversion --corner tt --at temp=27

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test: pytest logic-test signoff pending

pytest: venv
	$(PY) -m pytest -q tests

logic-test:
	$(MAKE) -C logic test

signoff: venv logic
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
