# amvel_bridge with kit cells in place of the interface cells: the same floorplan, grid and flow,
# with nothing placed by floorplan.tcl and no VDDH
include $(AMVEL_ROOT)/block/config.mk

export VERILOG_FILES = $(BLOCK_DIR)/amvel_bridge_kit.v $(BLOCK_DIR)/amvel_bridge_bank.v
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/floorplan_kit.tcl
export POST_PDN_TCL =
export POST_DETAIL_PLACE_TCL =
