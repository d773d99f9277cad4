# muller8 through OpenROAD-flow-scripts on the zicel_hv platform (platform/zicel_hv):
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/blocks/muller8/config.mk WORK_HOME=$PWD/build/orfs
# (`zicel orfs muller8` runs this and signs the result off with the kit's DRC and LVS.)
HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM = zicel_hv
export PLATFORM_DIR = $(abspath $(HERE)/../../platform/zicel_hv)
export DESIGN_NAME = muller8
export DESIGN_NICKNAME = muller8
# A structural netlist of zicel cells, taken as the synthesised netlist: Yosys (ORFS's synthesis)
# cannot read the C-elements' statetable Liberty ("Can't resolve wire name IQ").
export VERILOG_FILES = $(HERE)/muller8.v
export SYNTH_NETLIST_FILES = $(HERE)/muller8.v
export SDC_FILE = $(HERE)/muller8.sdc
export CORE_UTILIZATION = 45
