# hive-columns build and test steps

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
# Use the system Python: a pyenv shim needs HOME.
PYTHON_BOOT ?= $(shell for p in /usr/bin/python3 python3; do command -v $$p >/dev/null 2>&1 && { echo $$p; break; }; done)
VENV := .venv
PY := $(VENV)/bin/python
STEP = $(PY) -m hvcol.steps run
CONFIG := signoff/hvcol.toml

TT_LIB := lib/hvcol_tt_3p30V_25C.lib

.PHONY: library test unit setup gds ruletest lef views extract characterise study-cases study-cases-runs study-coldrv study-coldrv-runs study-en-split study-kit second-checks block block-picture refresh-views signoff steps-reset report clean

# Time the set-up with the system Python: hvcol.steps needs only the standard library.
$(VENV)/.installed: pyproject.toml
	@test -n "$(PYTHON_BOOT)" || { echo "make: no python3 found"; exit 1; }
	rm -rf $(VENV)
	PYTHONPATH=. $(PYTHON_BOOT) -m hvcol.steps run setup 3 -- sh -c '$(PYTHON_BOOT) -m venv $(VENV) && \
	  $(VENV)/bin/pip install --no-cache-dir -q --disable-pip-version-check -e .'
	touch $@

setup: $(VENV)/.installed

steps-reset:
	@rm -f build/steps.tsv

# Every built cell goes through HR.RING, HR.NP, HR.CNT and the node spacing before signoff sees it.
gds: setup
	$(STEP) layout 1 -- sh -c 'rm -rf build/gds && $(PY) -m hvcol build && $(PY) -m hvcol.harden build/gds/*.gds && \
	  $(PY) -m hvcol.harden.spacing build/gds/*.gds'

# Verilog reads the committed tt Liberty, which rebuilt holds equal to a fresh one.
views: setup
	$(STEP) views 1 -- sh -c '$(PY) -m hvcol lef && $(PY) -m hvcol.verilog $(TT_LIB)'

lef: views

# One run of the kit's run_drc.py on every kit entry of the rule table.
ruletest: setup
	$(STEP) ruletest 3 -- $(PY) -m hvcol.ruletest

extract: gds
	$(STEP) extraction 2 -- signoff extract $(CONFIG)

# Step checks: each cell's least load, with the fastest input at tt and the slowest at ss.
characterise: extract
	$(STEP) characterise 12 -- sh -c '$(PY) -m hvcol.characterise && \
	  $(PY) -m hvcol.characterise --step-check HVINV_X1:tt:0,0 --step-check HVINV_X1:ss:4,0 \
	    --step-check HVTBUF_X4:tt:0,0 --step-check HVTBUF_X4:ss:4,0 \
	    --step-check HVCOLDRV_X4:tt:0,0 --step-check HVCOLDRV_X4:ss:4,0 \
	    --step-check HVTBUF_X8:tt:0,0 --step-check HVTBUF_X8:ss:4,0 \
	    --step-check HVCOLDRV_X8:tt:0,0 --step-check HVCOLDRV_X8:ss:4,0'

# The column slice through the flow on our own platform, then its master counts.
block: gds
	$(STEP) block 6 -- sh -c '$(MAKE) -C block flow && $(PY) -m hvcol.block'

# Render doc/block.png from the routed GDS, after a change to the block; commit it.
block-picture:
	klayout -zz -r block/render.py -rd gds=build/block/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd png=doc/block.png

# Copy freshly built views over the committed ones, after a change to a cell.
refresh-views: views characterise
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PY) -m hvcol.verilog $(TT_LIB) --out verilog

# Only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0 with signoff/pending open.
# A fault's build and command call `python`: put the venv's first.
signoff: gds views characterise block
	$(STEP) signoff 15 -- env PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

library: steps-reset setup gds ruletest views extract characterise study-cases study-coldrv second-checks study-kit block signoff report

unit: setup
	$(STEP) tests 3 -- $(PY) -m pytest -q tests

test: steps-reset setup unit gds ruletest views extract characterise study-cases study-coldrv second-checks study-kit block signoff report

report: setup
	@$(PY) -m hvcol.steps report

clean:
	rm -rf build

# plan-review probes
CORNER_tt := .lib cornerMOShv.lib mos_tt\n.param vdd=3.3\n.temp 25
CORNER_ss := .lib cornerMOShv.lib mos_ss\n.param vdd=3.0\n.temp 125
study-cases: extract
	$(STEP) study-cases 1 -- $(MAKE) --no-print-directory study-cases-runs

study-cases-runs:
	@for c in tt ss; do d=build/studies/$$c; mkdir -p $$d; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$d/; \
	  if [ $$c = tt ]; then printf '$(CORNER_tt)\n' > $$d/corner.inc; else printf '$(CORNER_ss)\n' > $$d/corner.inc; fi; \
	  for b in case1_source_lead threshold_inv; do \
	    (cd $$d && PDK=ihp-sg13g2 ngspice -b ../../../benches/studies/$$b.sp > $$b.log 2>&1) || { echo "$$b $$c: ngspice failed"; exit 1; }; \
	    grep -qE '^[A-Za-z0-9_]+ = -?[0-9]' $$d/$$b.log || { echo "$$b $$c: no figure"; exit 1; }; \
	    grep -E '^[A-Za-z0-9_]+ = ' $$d/$$b.log | sed "s/^/$$c $$b: /"; \
	  done; done

# Second checks of figures signoff does not re-simulate (architecture section 12)
second-checks: extract
	$(STEP) second-checks 1 -- sh -c '$(PY) -m hvcol.benches.shoot --second-check && $(PY) -m hvcol.benches.qcrit --second-check'

# HVCOLDRV_X4's VDD current on EN rising, split by share, on the extracted cells (doc/coldrv.md)
study-en-split: extract
	$(PY) -m hvcol.en_split

# HVCOLDRV and HVTBUF beside the kit's sg13g2_ebufn_4 and _8 (doc/studies/kit_comparison.md);
# `python -m hvcol.kit_compare --doc` also writes the page and its picture. It runs signoff's lvs
# check for the area figures, which empties build/signoff/hvcol: it must run before signoff.
study-kit: extract
	$(STEP) study-kit 2 -- $(PY) -m hvcol.kit_compare

# Driver design studies on the schematic (doc/coldrv.md), each driver at its rated load: the
# CDL becomes a simulation subcircuit by calling each device, which the kit models as a subcircuit.
DRIVER_LOADS := HVCOLDRV_X4:2p HVCOLDRV_X8:5p
study-coldrv: setup
	$(STEP) study-coldrv 3 -- $(MAKE) --no-print-directory study-coldrv-runs

study-coldrv-runs:
	@for c in tt ss; do for dl in $(DRIVER_LOADS); do cell=$${dl%%:*}; load=$${dl##*:}; \
	  d=build/studies/$$c/$$cell; mkdir -p $$d; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$d/; \
	  if [ $$c = tt ]; then printf '$(CORNER_tt)\n' > $$d/corner.inc; else printf '$(CORNER_ss)\n' > $$d/corner.inc; fi; \
	  printf '.param cload=%s\n' $$load > $$d/load.inc; \
	  sed -e 's/^M/XM/' -e '/^\*\.PININFO/d' -e "s/^\.SUBCKT $$cell /.SUBCKT DRIVER /" -e "s/^\.ENDS $$cell\$$/.ENDS DRIVER/" \
	    cdl/$$cell.cdl > $$d/coldrv_schematic.sp; \
	  grep -q '^\.SUBCKT DRIVER ' $$d/coldrv_schematic.sp || { echo "coldrv_design $$c $$cell: no subcircuit"; exit 1; }; \
	  (cd $$d && PDK=ihp-sg13g2 ngspice -b ../../../../benches/studies/coldrv_design.sp > coldrv_design.log 2>&1) || { echo "coldrv_design $$c $$cell: ngspice failed"; exit 1; }; \
	  if grep -qE '^[A-Za-z0-9_]+ = *$$' $$d/coldrv_design.log || ! grep -q '^z_fall_slew_ps = -\?[0-9]' $$d/coldrv_design.log; then \
	    echo "coldrv_design $$c $$cell: a figure is missing; see $$d/coldrv_design.log"; exit 1; fi; \
	  grep -E '^[A-Za-z0-9_]+ = ' $$d/coldrv_design.log | sed "s/^/$$c $$cell coldrv_design: /"; \
	  (cd $$d && PDK=ihp-sg13g2 ngspice -b ../../../../benches/studies/coldrv_handover.sp > coldrv_handover.log 2>&1) || { echo "coldrv_handover $$c $$cell: ngspice failed"; exit 1; }; \
	  test "$$(grep -cE '^handover .* gap -?[0-9.]+ ps, charge through both -?[0-9.eE+-]+ fC' $$d/coldrv_handover.log)" = 6 || \
	    { echo "coldrv_handover $$c $$cell: a case is missing; see $$d/coldrv_handover.log"; exit 1; }; \
	  grep -E '^handover ' $$d/coldrv_handover.log | sed "s/^/$$c $$cell coldrv_handover: /"; \
	done; done
