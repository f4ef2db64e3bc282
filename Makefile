# wade-gate build

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG = signoff/wg.toml
CELLS = wg_rxinv_1 wg_rxnor2_1 wg_dlrx2_1 wg_icgrx_1
JOBS ?= 2
VENV = .venv/installed
BLOCK = build/block
BLOCK_RESULTS = $(BLOCK)/flow/results/sky130hd/wg_latch_array/base
VDDL_PORTS ?= block/vddl_ports
KIT_LIB = $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LIB_SS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
LIB_CORNERS = tt_025C_1v80 ss_100C_1v60

# built views
GDS = $(CELLS:%=build/gds/%.gds)
MAG = $(CELLS:%=build/mag/%.mag)
LEF = $(CELLS:%=build/lef/%.lef) build/lef/wg_site.lef
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
LIBS = $(LIB_CORNERS:%=build/lib/wg__%.lib)
MODELS = $(CELLS:%=build/verilog/%.v)
COMMITTED = $(LEF:build/%=%) $(LIBS:build/%=%) $(MODELS:build/%=%)

# Python sources of each step, as far as its imports reach; the
# characteriser takes cell areas from the layout generators, which the
# GDS already depends on.
LAYOUT_SRC = $(addprefix wadegate/,__init__.py build.py devices.py gds.py geometry.py lef.py magic.py \
  output.py tech.py template.py) $(wildcard wadegate/cells/*.py)
CHAR_SRC = $(addprefix wadegate/,__init__.py ngspice.py output.py benches/__init__.py benches/cells.py) \
  $(addprefix wadegate/characterise/,__init__.py __main__.py arcs.py cells.py clock_gate.py corners.py latch.py \
  liberty.py load_index.py)
MODEL_SRC = $(addprefix wadegate/,__init__.py output.py characterise/__init__.py \
  characterise/liberty_read.py characterise/verilog.py)
SCHEMATICS = $(foreach cell,$(CELLS),cells/$(word 2,$(subst _, ,$(cell)))/$(cell).spice)

# A step that fails leaves none of its views behind newer than its inputs.
.DELETE_ON_ERROR:

.PHONY: all venv layout views extract lib verilog block route vddl-nets timing test test-sim signoff check tools flow-tools kit-latch kit-clock-gate clean

all: layout extract lib verilog block

# environment
venv: $(VENV)

$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

tools:
	@for tool in magic netgen ngspice klayout $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

# drawn views
layout: $(GDS)

$(GDS) $(MAG) $(LEF) &: $(LAYOUT_SRC) | $(VENV)
	$(PYTHON) -m wadegate.build --out build $(CELLS)

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(SCHEMATICS) $(CONFIG) signoff/wg.limits.toml | tools
	$(SIGNOFF) extract $(CONFIG)

# timing and power views
lib: $(LIBS)

$(LIBS) &: $(EXTRACTED) $(CHAR_SRC) $(CONFIG) signoff/wg.limits.toml | $(VENV)
	$(PYTHON) -m wadegate.characterise --jobs $(JOBS) $(CELLS)

verilog: $(MODELS)

$(MODELS) &: build/lib/wg__tt_025C_1v80.lib $(MODEL_SRC) | $(VENV)
	$(PYTHON) -m wadegate.characterise.verilog build/lib/wg__tt_025C_1v80.lib build/verilog $(CELLS)

# committed copies
views: $(COMMITTED)

lef/%: build/lef/%
	cp $< $@

lib/%: build/lib/%
	cp $< $@

verilog/%: build/verilog/%
	cp $< $@

# routed block
block: layout lib
	$(MAKE) route

# The flow alone, on the views already built. Its results are copied out only
# when every stage has passed.
route: flow-tools
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WG_HOME=$(CURDIR) WG_CELLS="$(CELLS)" WG_VDDL_PORTS=$(abspath $(VDDL_PORTS)) \
	  WORK_HOME=$(CURDIR)/$(BLOCK)/flow \
	  NUM_CORES=$(JOBS) >$(BLOCK)/flow.log 2>&1 \
	  || { tail -n 30 $(BLOCK)/flow.log; echo "block: the flow failed, see $(BLOCK)/flow.log" >&2; exit 1; }
	for view in odb gds v spef sdc; do \
	  cp $(BLOCK_RESULTS)/6_final.$$view $(BLOCK)/6_final.$$view.part && \
	  mv $(BLOCK)/6_final.$$view.part $(BLOCK)/6_final.$$view || exit 1; \
	done

flow-tools:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "missing flow: FLOW_HOME ($(FLOW_HOME)) holds no OpenROAD-flow-scripts Makefile" >&2; exit 1; }
	@for tool in openroad yosys klayout; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

vddl-nets: $(VENV)
	$(PYTHON) -m wadegate.block.vddl_nets --odb $(BLOCK)/6_final.odb --ports $(VDDL_PORTS) \
	  --liberty lib/wg__tt_025C_1v80.lib --liberty $(KIT_LIB)

# OpenSTA on the routed block at both Liberty corners
timing: $(VENV)
	$(PYTHON) -m wadegate.block.timing --netlist $(BLOCK)/6_final.v \
	  --spef $(BLOCK)/6_final.spef --sdc $(BLOCK)/6_final.sdc --top wg_latch_array \
	  --corner tt_025C_1v80 $(KIT_LIB) lib/wg__tt_025C_1v80.lib \
	  --corner ss_100C_1v60 $(KIT_LIB_SS) lib/wg__ss_100C_1v60.lib \
	  --report $(BLOCK)/timing.rpt

# The kit's dlxtp_1 under the project's setup and hold search, beside the kit
# Liberty's tables. It is a measurement and stays out of check.
kit-latch: $(VENV) tools
	$(SIGNOFF) extract signoff/kit_latch.toml sky130_fd_sc_hd__dlxtp_1
	$(PYTHON) -m wadegate.characterise.kit_latch --jobs $(JOBS)

# Energy per clock of the clock gate beside the kit's dlclkp_1, both extracted,
# in one tt run. It needs the extracted wg_icgrx_1 and stays out of check.
kit-clock-gate: $(VENV) tools
	$(SIGNOFF) extract signoff/kit_clock_gate.toml sky130_fd_sc_hd__dlclkp_1
	$(PYTHON) -m wadegate.characterise.kit_clock_gate $(if $(ICG_NETLIST),--netlist $(ICG_NETLIST))

# tests
test: $(VENV)
	$(PYTHON) -m pytest -q -m "not sim" tests

test-sim: extract
	$(PYTHON) -m pytest -q -m sim tests

# sign-off
signoff: extract lib verilog block
	$(SIGNOFF) run $(CONFIG)

check: test test-sim block vddl-nets timing signoff

clean:
	rm -rf build
