# OpenROAD-flow-scripts design configuration of amvel_bridge; block/Makefile passes AMVEL_ROOT,
# PLATFORM_DIR (a copy of the kit's platform outside FLOW_HOME) and WORK_HOME

export DESIGN_NAME = amvel_bridge
export PLATFORM    = ihp-sg13g2

export BLOCK_DIR     = $(AMVEL_ROOT)/block
export VERILOG_FILES ?= $(BLOCK_DIR)/amvel_bridge.v $(BLOCK_DIR)/amvel_bridge_bank.v
export SDC_FILE      = $(BLOCK_DIR)/amvel_bridge.sdc

export AMVEL_CELLS = amvel_lsconv_1 amvel_lsgate_1 amvel_lsmux2_1

export ADDITIONAL_LEFS      = $(AMVEL_ROOT)/lef/amvel_sites.lef $(AMVEL_CELLS:%=$(AMVEL_ROOT)/lef/%.lef)
export ADDITIONAL_TYP_LIBS  = $(AMVEL_ROOT)/lib/amvel_sg13g2_typ.lib
export ADDITIONAL_SLOW_LIBS = $(AMVEL_ROOT)/lib/amvel_sg13g2_slow.lib
export ADDITIONAL_FAST_LIBS = $(AMVEL_ROOT)/lib/amvel_sg13g2_fast.lib
export ADDITIONAL_LIBS      = $(ADDITIONAL_TYP_LIBS)
export ADDITIONAL_GDS       = $(AMVEL_CELLS:%=$(AMVEL_ROOT)/build/gds/%.gds)
export ADDITIONAL_SITES     = AmvelCoreDbl

# the interface cells are placed by floorplan.tcl and never chosen by synthesis or repair
export DONT_USE_CELLS += $(AMVEL_CELLS)

# the core is whole double-height row pairs, and on the Metal2 and site grids
export DIE_AREA  = 0 0 191.04 124.74
export CORE_AREA = 20.16 18.9 170.88 102.06

export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

export POST_FLOORPLAN_TCL     = $(BLOCK_DIR)/floorplan.tcl
export PDN_TCL                = $(BLOCK_DIR)/pdn.tcl
export POST_PDN_TCL           = $(BLOCK_DIR)/pdn_check.tcl
export POST_DETAIL_PLACE_TCL  = $(BLOCK_DIR)/vddh.tcl
