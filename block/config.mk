# ORFS config for the rf16x8 register-file read-port prototype (CIDRA + kit cells).
CIDRA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK_DIR  := $(CIDRA_ROOT)/block

export DESIGN_NAME     = rf16x8
export DESIGN_NICKNAME = rf16x8
export PLATFORM        = ihp-sg13g2

# hand netlist, no synthesis (block/gen_netlist.py writes it)
export SYNTH_NETLIST_FILES = $(CIDRA_ROOT)/build/block/rf16x8.v
export VERILOG_FILES       = $(CIDRA_ROOT)/build/block/rf16x8.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

export ADDITIONAL_LEFS      = $(CIDRA_ROOT)/lib/cidra.lef
export ADDITIONAL_GDS       = $(CIDRA_ROOT)/build/gds/cidra.gds
export ADDITIONAL_TYP_LIBS  = $(CIDRA_ROOT)/lib/cidra_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(CIDRA_ROOT)/lib/cidra_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(CIDRA_ROOT)/lib/cidra_fast_1p32V_m40C.lib

# core >= 100 um for the PDN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/pre_floorplan.tcl
export PRE_CTS_TCL       = $(BLOCK_DIR)/pre_cts.tcl
export TAPCELL_TCL       = $(BLOCK_DIR)/tapcell.tcl
export CIDRA_TAP_PITCH  := $(shell cd $(CIDRA_ROOT) && PYTHONPATH=. .venv/bin/python -c "from cidra.tech import tech; print(tech().tap_pitch)")

# post-route fillers: the kit's fill cells only (no decaps with inner Metal1)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
export TNS_END_PERCENT = 100
