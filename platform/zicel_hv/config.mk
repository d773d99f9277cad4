# zicel_hv: an OpenROAD-flow-scripts platform for the zicel 3.3 V cells on IHP SG13G2.
#   make -C $FLOW_HOME DESIGN_CONFIG=/abs/path/config.mk WORK_HOME=/abs/path/build/orfs
# with, in the design's config.mk:  export PLATFORM = zicel_hv
#                                   export PLATFORM_DIR = <this folder>
# The kit is used where it lies ($PDK_ROOT/ihp-sg13g2): tech LEF (read before the cell LEF),
# KLayout tech and layer map, OpenRCX rules. The cells' GDS come from `zicel gen all`
# ($ZICEL_BUILD/gds, default <repo>/build/gds); the cells' CDL (LVS) from `zicel orfs`.
ZICEL_HOME := $(abspath $(PLATFORM_DIR)/../..)
KIT := $(PDK_ROOT)/ihp-sg13g2
ifeq ($(wildcard $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef),)
  $(error zicel_hv: no $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef; export PDK_ROOT=<folder holding ihp-sg13g2>)
endif
export PROCESS = 130
export ZICEL_BUILD ?= $(ZICEL_HOME)/build

# --- libraries: the kit's tech LEF first, then the cells (they name its layers)
export TECH_LEF = $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(ZICEL_HOME)/lef/zicel_hv.lef
export TYP_LIB_FILES ?= $(ZICEL_HOME)/lib/zicel_hv_tt_3p30V_25C.lib
export SLOW_LIB_FILES ?= $(ZICEL_HOME)/lib/zicel_hv_ss_3p00V_125C.lib
export FAST_LIB_FILES ?= $(ZICEL_HOME)/lib/zicel_hv_ff_3p60V_m40C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
ZICEL_CELLS := $(shell sed -n 's/^MACRO //p' $(SC_LEF))
export GDS_FILES ?= $(foreach c,$(ZICEL_CELLS),$(ZICEL_BUILD)/gds/$(c).gds)
export CDL_FILE ?= $(ZICEL_BUILD)/flows/zicel_hv.cdl

# --- cells with a role in the flow (the physical-only cells are dont_use in the Liberty)
export DONT_USE_CELLS += TAP FILL_1 FILL_2 FILL_4
export FILL_CELLS ?= FILL_4 FILL_2 FILL_1
export TIEHI_CELL_AND_PORT = TIEHI H
export TIELO_CELL_AND_PORT = TIELO L
export MIN_BUF_CELL_AND_PORTS = BUF_2 A X
export ABC_DRIVER_CELL = BUF_2
export ABC_LOAD_IN_FF = 5.0

# --- floorplan: the library's own site, tracks, taps and power grid
export PLACE_SITE = zicel_hv_site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export CORE_MARGIN ?= 4.62
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PLACE_DENSITY ?= 0.60
# Self-timed blocks: the designer's netlist stays as drawn (the Liberty's C-elements carry
# forward arcs only, against a virtual clock): no buffer removal (floorplan repair, timing-
# driven placement), no port buffers.
export SKIP_BUFFER_REMOVAL ?= 1
export DONT_BUFFER_PORTS ?= 1
export GPL_TIMING_DRIVEN ?= 0

# --- route and RC (layer RC of the kit's metal stack: ORFS's ihp-sg13g2 numbers, by path)
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
# setRC.tcl (ORFS reads it from PLATFORM_DIR) sources ihp-sg13g2/setRC.tcl by path
export RCX_RULES = $(KIT)/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules

# --- GDS: the kit's KLayout technology and LEF/DEF layer map; metal fill (USE_FILL=1) rules
export KLAYOUT_TECH_FILE = $(KIT)/libs.tech/klayout/tech/sg13g2.lyt
export GDS_LAYER_MAP = $(KIT)/libs.tech/klayout/tech/sg13g2.map
export FILL_CONFIG = $(FLOW_HOME)/platforms/ihp-sg13g2/fill.json

# --- supplies (IR drop): the 3.3 V domain
export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
