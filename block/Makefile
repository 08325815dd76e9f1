# Places and routes amvel_bridge with OpenROAD-flow-scripts on a copy of the kit's platform.
# The flow stops after the final GDS; its own lvs target is not used. A change to any input
# starts the flow again from synthesis, because the flow's own targets do not see the hooks.

AMVEL_ROOT  := $(abspath ..)
WORK_HOME   ?= $(AMVEL_ROOT)/build/block
PLATFORM_COPY := $(WORK_HOME)/platform/ihp-sg13g2
FLOW_VARIANT ?= base
DESIGN_CONFIG ?= $(AMVEL_ROOT)/block/config.mk
RESULTS := $(WORK_HOME)/results/ihp-sg13g2/amvel_bridge/$(FLOW_VARIANT)

# the flow's own Makefile is not safe to run in parallel, and make check runs the block beside
# other jobs, so the flow gets one job slot of its own
ORFS = $(MAKE) -j1 --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(DESIGN_CONFIG) \
  AMVEL_ROOT=$(AMVEL_ROOT) PLATFORM_DIR=$(PLATFORM_COPY) WORK_HOME=$(WORK_HOME) FLOW_VARIANT=$(FLOW_VARIANT)

.PHONY: all platform domains timing kit clean

all: $(RESULTS)/6_final.gds domains timing

platform: $(PLATFORM_COPY)/config.mk

$(PLATFORM_COPY)/config.mk:
	@test -d "$${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2" || { echo "no ihp-sg13g2 platform under FLOW_HOME" >&2; exit 1; }
	mkdir -p $(dir $(PLATFORM_COPY))
	rm -rf $(PLATFORM_COPY)
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(PLATFORM_COPY)

$(RESULTS)/6_final.gds: $(PLATFORM_COPY)/config.mk $(filter-out netlist.tcl sta.tcl timing.tcl,$(wildcard *.tcl)) $(wildcard *.v *.sdc config*.mk) \
    $(wildcard ../lef/*.lef ../lib/*.lib ../build/gds/*.gds)
	rm -rf $(foreach d,results logs objects reports,$(WORK_HOME)/$d/ihp-sg13g2/amvel_bridge/$(FLOW_VARIANT))
	$(ORFS) finish

KIT_LIB := $(PLATFORM_COPY)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
AMVEL_LIB := $(AMVEL_ROOT)/lib/amvel_sg13g2_typ.lib

$(RESULTS)/6_final_pwr.v: $(RESULTS)/6_final.gds netlist.tcl
	AMVEL_LIBERTY="$(KIT_LIB) $(AMVEL_LIB)" AMVEL_ODB=$(RESULTS)/6_final.odb AMVEL_NETLIST=$@ \
	  openroad -exit -no_splash netlist.tcl > $(RESULTS)/6_final_pwr.log 2>&1 || { cat $(RESULTS)/6_final_pwr.log; exit 1; }

# every pin in the domain of its driver, and the crossings counted against the interface cells
domains: $(RESULTS)/6_final_pwr.v amvel_bridge.ports
	python3 $(AMVEL_ROOT)/tools/domains/domains.py --netlist $< --top amvel_bridge \
	  --liberty $(KIT_LIB) --liberty $(AMVEL_LIB) --ports amvel_bridge.ports --power-pin VDD --ground-volts 0 \
	  --supply VDD=1.2 --supply VDDH=3.3 --supply VSS=0
	cd $(AMVEL_ROOT) && AMVEL_NETLIST=$< python3 -m pytest -q tests/routed

# Worst setup and hold slack on the flow's OpenRCX parasitics at every corner of the library.
# The kit ships Liberty for its cells at typ, slow and fast only, so its slow one stands in at
# both skewed corners.
TIMING_CORNERS := typ slow fast skew_sf skew_fs
KIT_LIB_typ     := sg13g2_stdcell_typ_1p20V_25C.lib
KIT_LIB_slow    := sg13g2_stdcell_slow_1p08V_125C.lib
KIT_LIB_fast    := sg13g2_stdcell_fast_1p32V_m40C.lib
KIT_LIB_skew_sf := sg13g2_stdcell_slow_1p08V_125C.lib
KIT_LIB_skew_fs := sg13g2_stdcell_slow_1p08V_125C.lib

timing: $(TIMING_CORNERS:%=$(RESULTS)/timing_%.rpt)

$(RESULTS)/timing_%.rpt: $(RESULTS)/6_final.gds sta.tcl timing.tcl $(AMVEL_ROOT)/lib/amvel_sg13g2_%.lib
	AMVEL_LIBERTY="$(PLATFORM_COPY)/lib/$(KIT_LIB_$*) $(AMVEL_ROOT)/lib/amvel_sg13g2_$*.lib" \
	  AMVEL_ODB=$(RESULTS)/6_final.odb AMVEL_SDC=$(RESULTS)/6_final.sdc AMVEL_SPEF=$(RESULTS)/6_final.spef \
	  openroad -exit -no_splash sta.tcl > $@.log 2>&1 || { cat $@.log; exit 1; }
	mv $@.log $@
	@echo "$*: $$(grep -h _slack_ns $@ | tr '\n' ' ')"

# the same logic with kit cells in place of the interface cells, for comparison only
kit:
	$(MAKE) FLOW_VARIANT=kit DESIGN_CONFIG=$(AMVEL_ROOT)/block/config_kit.mk \
	  $(WORK_HOME)/results/ihp-sg13g2/amvel_bridge/kit/6_final.gds timing

clean:
	rm -rf $(WORK_HOME)
