# ----------------------------------------------------------------------------
# Makefile  Builds, tests and signs off the HUFT library
# ----------------------------------------------------------------------------
SHELL  := /bin/bash
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
TIMES  := build/stage-times

# runs a command and appends its name and seconds to $(TIMES)
timed = $(2); status=$$?; mkdir -p build; echo "$(1) $$SECONDS" >> $(TIMES); exit $$status

.PHONY: all build gds lef views access rules extract test check clean

all: views

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------
gds: $(VENV)/installed
	rm -rf build/gds
	$(PY) -m huft.build --out build/gds

lef: gds
	rm -rf build/lef
	$(PY) -m huft.views.lef --gds build/gds --out build/lef

build: lef

# committed views, refreshed from the build
views: build
	cp build/lef/huft__*.lef lef/

access: build
	$(PY) -m huft.views.access build/lef/huft__*.lef

# licon.9, which neither sign-off deck judges
rules: build
	$(PY) -m huft.rules build/gds/huft__*.gds

# netlists that tests/test_decap.py simulates, as sign-off extracts them
DECAPS := huft__decap_4 huft__decap_8
extract: $(VENV)/installed
	$(PY) -m huft.build --out build/gds $(DECAPS)
	signoff extract signoff/huft.toml $(DECAPS)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test: extract
	$(PY) -m pytest -q

check:
	@mkdir -p build && rm -f $(TIMES)
	@$(call timed,test,$(MAKE) --no-print-directory test)
	@$(call timed,generate,$(MAKE) --no-print-directory build)
	@$(call timed,access,$(MAKE) --no-print-directory access)
	@$(call timed,rules,$(MAKE) --no-print-directory rules)
	@$(call timed,signoff,signoff run signoff/huft.toml)

clean:
	rm -rf build
