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

EXTRACT      = signoff extract signoff/huft.toml
CHARACTERIZE = $(PY) -m huft.characterize --extracted build/extracted --lef build/lef --out build/lib
VERILOG      = $(PY) -m huft.views.verilog --lib build/lib/huft__tt_025C_1v80.lib --out build/verilog
SELECT_PATH  = $(PY) -m huft.characterize.path --lib build/lib --extracted build/extracted
ACCESS       = $(PY) -m huft.views.access build/lef/huft__*.lef
RULES        = $(PY) -m huft.rules build/gds/huft__*.gds

.PHONY: all build gds lef extract lib verilog path views access rules test check clean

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

extract: build
	$(EXTRACT)

lib: extract
	$(CHARACTERIZE)

# behavioural models, timed from the tt Liberty
verilog: lib
	$(VERILOG)

# select arcs against a slice-like path, which signoff's arcs can't drive
path: lib
	$(SELECT_PATH)

# committed views, refreshed from the build
views: verilog
	cp build/lef/huft__*.lef lef/
	mkdir -p lib verilog
	cp build/lib/huft__*.lib lib/
	cp build/verilog/huft__*.v verilog/

access: build
	$(ACCESS)

# licon.9, which neither sign-off deck judges
rules: build
	$(RULES)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# tests/test_decap.py simulates the extracted decap netlists
test: extract
	$(PY) -m pytest -q

check:
	@mkdir -p build && rm -f $(TIMES)
	@$(call timed,test,$(MAKE) --no-print-directory test)
	@$(call timed,generate,$(MAKE) --no-print-directory build)
	@$(call timed,extract,$(EXTRACT))
	@$(call timed,characterize,$(CHARACTERIZE))
	@$(call timed,verilog,$(VERILOG))
	@$(call timed,path,$(SELECT_PATH))
	@$(call timed,access,$(ACCESS))
	@$(call timed,rules,$(RULES))
	@$(call timed,signoff,signoff run signoff/huft.toml)

clean:
	rm -rf build
