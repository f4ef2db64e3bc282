# wg_latch_array on sky130hd

# WG_HOME and WG_CELLS come from the project's make block.
ifeq ($(and $(WG_HOME),$(WG_CELLS)),)
$(error WG_HOME and WG_CELLS are not set: build the block with the project's make block)
endif
export WG_HOME

export DESIGN_NAME = wg_latch_array
export DESIGN_NICKNAME = wg_latch_array
export PLATFORM = sky130hd

export VERILOG_FILES = $(WG_HOME)/block/wg_latch_array.v
export SDC_FILE = $(WG_HOME)/block/constraint.sdc

# wade-gate views, as built; the site comes before the cells that sit on it
export ADDITIONAL_SITES = wgdbl
export ADDITIONAL_LEFS = $(WG_HOME)/build/lef/wg_site.lef $(foreach cell,$(WG_CELLS),$(WG_HOME)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(WG_CELLS),$(WG_HOME)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(WG_HOME)/build/lib/wg__tt_025C_1v80.lib
$(foreach view,$(ADDITIONAL_LEFS) $(ADDITIONAL_GDS) $(ADDITIONAL_LIBS),\
  $(if $(wildcard $(view)),,$(error missing view $(view): run make layout and make lib)))

# Port buffers would put a kit buffer on every VDDL input, and synthesis must
# never map logic onto a receiver.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS += $(WG_CELLS)
export PRE_FLOORPLAN_TCL = $(WG_HOME)/block/dont_touch.tcl
export PRE_CTS_TCL = $(WG_HOME)/block/cts_pre.tcl
export POST_CTS_TCL = $(WG_HOME)/block/cts_post.tcl

# Fix the detailed router's seed.
export OR_SEED = 1

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.30
