# ORFS config for rf16x8 with the read port in kit cells only (comparison with config.mk).
# Netlist: PYTHONPATH=. .venv/bin/python block/gen_netlist.py --kit-mux
# Run (from the repository root):
#          make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/config_kit.mk \
#              WORK_HOME=$PWD/build/block_kit NUM_CORES=$(nproc)
CIDRA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK_DIR  := $(CIDRA_ROOT)/block

export DESIGN_NAME     = rf16x8
export DESIGN_NICKNAME = rf16x8
export PLATFORM        = ihp-sg13g2

# hand netlist, no synthesis; no CIDRA cells, so no ADDITIONAL_* and no dont_touch hooks
export SYNTH_NETLIST_FILES = $(CIDRA_ROOT)/build/block_kit/rf16x8_kit.v
export VERILOG_FILES       = $(CIDRA_ROOT)/build/block_kit/rf16x8_kit.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# same utilisation and density as config.mk (the die follows from the cell area)
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# the platform's own tap step (TAPCELL_TCL left at its default)

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
export TNS_END_PERCENT = 100
