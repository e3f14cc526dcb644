# ----------------------------------------------------------------------------
# Makefile  Builds, tests and signs off the HUFT library
# ----------------------------------------------------------------------------
SHELL  := /bin/bash
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
TIMES  := build/stage-times

# runs a command and appends its name and seconds to $(TIMES)
timed = ( $(2) ); status=$$?; mkdir -p build; echo "$(1) $$SECONDS" >> $(TIMES); exit $$status

EXTRACT      = signoff extract signoff/huft.toml
CHARACTERIZE = $(PY) -m huft.characterize --extracted build/extracted --lef build/lef --out build/lib
VERILOG      = $(PY) -m huft.views.verilog --lib build/lib/huft__tt_025C_1v80.lib --out build/verilog
SELECT_PATH  = $(PY) -m huft.characterize.path --lib build/lib --extracted build/extracted
CLOCK_CAP    = mkdir -p build && signoff sim signoff/huft.toml clk_cap --corner tt \
                  > build/clk_cap_tt.txt || { cat build/clk_cap_tt.txt; exit 1; }; \
               $(PY) -m huft.characterize.clockcap --figures build/clk_cap_tt.txt \
                  --lib build/lib/huft__tt_025C_1v80.lib
ACCESS       = $(PY) -m huft.views.access build/lef/huft__*.lef
RULES        = $(PY) -m huft.rules build/gds/huft__*.gds
PLATFORM     = $(PY) -m huft.flow.platform --out build/platform/huft12t

# rowmix, placed and routed by OpenROAD flow scripts on the huft12t platform
ROWMIX       = build/flow/rowmix
ROWMIX_FINAL = $(ROWMIX)/results/huft12t/rowmix/base
CORES       ?= $(shell nproc)
ROWMIX_NET   = $(PY) -m huft.blocks.rowmix --out build/blocks/rowmix
ROWMIX_FLOW  = rm -rf $(ROWMIX) && mkdir -p $(ROWMIX) \
               && env -u MAKEFLAGS -u MAKELEVEL $(MAKE) --no-print-directory \
                  -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/rowmix/config.mk \
                  WORK_HOME=$(CURDIR)/$(ROWMIX) NUM_CORES=$(CORES) > $(ROWMIX).log 2>&1 \
               || { tail -40 $(ROWMIX).log; exit 1; }; \
               cp $(ROWMIX_FINAL)/6_final.odb $(ROWMIX_FINAL)/6_final.gds $(ROWMIX)/ \
               && echo "flow rowmix: $$SECONDS s on $(CORES) cores (budget 300 s on 8)"
ANTENNA      = ANTENNA_ODB=$(ROWMIX)/6_final.odb ANTENNA_REPORT=$(ROWMIX)/antenna.rpt \
               ANTENNA_NET=far_in openroad -no_init -exit flow/antenna.tcl > $(ROWMIX)/antenna.log 2>&1 \
               || { tail -20 $(ROWMIX)/antenna.log; exit 1; }; \
               $(PY) -m huft.flow.antenna --report $(ROWMIX)/antenna.rpt \
                  --netlist build/blocks/rowmix/rowmix.v --block rowmix --long-net far_in
PINS         = $(PY) -m huft.flow.pins $(ROWMIX)/logs/huft12t/rowmix/base/5_2_route.log \
                  --block rowmix
KEPT         = $(PY) -m huft.flow.kept --netlist build/blocks/rowmix/rowmix.v \
                  --def $(ROWMIX_FINAL)/6_final.def --block rowmix
TAPS         = $(PY) -m huft.flow.taps --def $(ROWMIX_FINAL)/6_final.def --gds build/gds

.PHONY: all build gds lef extract lib verilog path clockcap views access rules platform rowmix \
        test check clean

all: views rowmix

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

# dff_1's CLK capacitance in the tt Liberty against the clk_cap bench
clockcap: lib
	@$(CLOCK_CAP)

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
# Platform and blocks
# ----------------------------------------------------------------------------
platform: lib
	$(PLATFORM)

# the flow, then the antenna, pin access, netlist and tap checks that sign-off
# does not make
rowmix: platform
	$(ROWMIX_NET)
	@$(ROWMIX_FLOW)
	@$(ANTENNA)
	$(PINS)
	$(KEPT)
	$(TAPS)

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
	@$(call timed,clockcap,$(CLOCK_CAP))
	@$(call timed,access,$(ACCESS))
	@$(call timed,rules,$(RULES))
	@$(call timed,platform,$(PLATFORM) && $(ROWMIX_NET))
	@$(call timed,flow,$(ROWMIX_FLOW))
	@$(call timed,antenna,$(ANTENNA))
	@$(call timed,pins,$(PINS))
	@$(call timed,kept,$(KEPT))
	@$(call timed,taps,$(TAPS))
	@$(call timed,signoff,signoff run signoff/huft.toml)

clean:
	rm -rf build
