# =============================================================================
# Makefile             oneslope build, conversion and tests
# =============================================================================

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv convert test pytest logic-test signoff pending clean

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
# Tests
# -----------------------------------------------------------------------------

test: pytest logic-test signoff pending

pytest: venv
	$(PY) -m pytest -q tests

logic-test:
	$(MAKE) -C logic test

signoff: venv
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
