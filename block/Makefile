# Column slice through OpenROAD-flow-scripts

SHELL := /bin/bash
HVCOL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_HOME ?= /opt/orfs/flow
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
PLATFORM := $(HVCOL_ROOT)/build/platform
WORK := $(HVCOL_ROOT)/build/block/work
RESULTS := $(WORK)/results/ihp-sg13g2/column_slice/base
export HVCOL_ROOT KIT_PLATFORM

# Our platform files and the kit's technology files that the flow reads from PLATFORM_DIR
OWN_FILES := config.mk make_tracks.tcl tapcell.tcl pdn.tcl
KIT_FILES := setRC.tcl sg13g2.lyt sg13g2.lyp sg13g2.map

.PHONY: all platform flow clean

all: flow

platform:
	@rm -rf $(PLATFORM) && mkdir -p $(PLATFORM)
	@for f in $(OWN_FILES); do ln -s $(HVCOL_ROOT)/block/platform/$$f $(PLATFORM)/$$f; done
	@for f in $(KIT_FILES); do test -e $(KIT_PLATFORM)/$$f || { echo "block: $(KIT_PLATFORM)/$$f missing"; exit 1; }; \
	  ln -s $(KIT_PLATFORM)/$$f $(PLATFORM)/$$f; done
	@echo "block: platform assembled in $(PLATFORM)"

# The flow's output goes to build/block/flow.log; the stage names show progress.
flow: platform
	rm -rf $(WORK) $(HVCOL_ROOT)/build/block/6_final.* && mkdir -p $(WORK)
	set -o pipefail; $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(HVCOL_ROOT)/block/config.mk \
	  WORK_HOME=$(WORK) FLOW_HOME=$(FLOW_HOME) 2>&1 | tee $(HVCOL_ROOT)/build/block/flow.log | \
	  grep --line-buffered -E '^Running |ERROR' || \
	  { echo "block: the flow failed; the end of build/block/flow.log:"; tail -20 $(HVCOL_ROOT)/build/block/flow.log; exit 1; }
	cp $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(HVCOL_ROOT)/build/block/
	cp $(WORK)/reports/ihp-sg13g2/column_slice/base/6_corner_paths.rpt $(HVCOL_ROOT)/build/block/
	cp $(WORK)/logs/ihp-sg13g2/column_slice/base/6_report.json $(HVCOL_ROOT)/build/block/
	@echo "block: build/block/6_final.odb and 6_final.gds written"

clean:
	rm -rf $(PLATFORM) $(HVCOL_ROOT)/build/block
