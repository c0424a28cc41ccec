# The first Python 3.11 or newer that has ssl and venv (pyenv builds may lack ssl).
PYTHON3 ?= $(shell for p in python3.11 /usr/bin/python3.11 python3 /usr/bin/python3; do \
  $$p -c 'import ssl, sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' 2>/dev/null && { command -v $$p; break; }; done)
VENV := .venv
PYTHON := $(VENV)/bin/python
ORCANARY := $(VENV)/bin/orcanary
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = $(basename $(notdir $(wildcard build/gds/*.gds)))
JOBS ?= $(shell nproc)

.PHONY: all cells mag lef extract char lib verilog datasheet budget compare platform block monitor margin views test signoff check clean

all: cells mag lef lib verilog datasheet budget

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	@test -n "$(PYTHON3)" || { echo "no Python 3.11 or newer with ssl and venv; install python3-venv"; exit 1; }
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# VIEWS
cells: $(VENV)/.installed
	rm -rf build/gds
	$(ORCANARY) cells --out build/gds

mag: cells
	rm -rf build/mag && mkdir -p build/mag
	for cell in $(CELLS); do \
	  (cd build/mag && CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) ../../cells/gds2mag.tcl > $$cell.log 2>&1) \
	  && test -s build/mag/$$cell.mag || { echo "magic could not read $$cell"; cat build/mag/$$cell.log; exit 1; }; \
	done

lef: cells
	rm -rf build/lef
	$(ORCANARY) lef --gds build/gds --out build/lef

# CHARACTERISATION
# Cells are simulated on the netlist that signoff extracts, which is also the one its arcs check simulates.
# The kit's nearest cells are extracted beside ours for orcanary compare.
extract: cells
	rm -rf build/extracted
	signoff extract signoff/orcanary.toml $(CELLS) $$($(ORCANARY) compare --kit-cells) -j $(JOBS)

char: extract
	rm -rf build/char
	$(ORCANARY) characterise --netlists build/extracted --out build/char --jobs $(JOBS)

lib: char
	rm -rf build/lib
	$(ORCANARY) liberty --gds build/gds --measured build/char --out build/lib

# errff_1's detection window at each corner, which the errff_window bench holds the cell to, and again with D
# driven by a ruler stage at the monitor row's period and corners.
datasheet: extract
	rm -rf build/datasheets build/window
	$(ORCANARY) datasheet --netlist build/extracted/errff_1.spice --work build/window --out build/datasheets/errff_1.csv --jobs $(JOBS)

# The monitor row's offset and period, from one row transient per corner against errff_1's ruler rows.
budget: datasheet
	rm -rf build/budget
	$(ORCANARY) monitor budget --datasheet build/datasheets/errff_1.csv --work build/budget --out build/datasheets/monitor_budget.csv

# Specify delays come from the typical corner's tables.
verilog: lib
	rm -rf build/verilog
	$(ORCANARY) verilog --liberty build/lib/orcanary__tt.lib --out build/verilog

# ROUTED BLOCK
# One monitor row through OpenROAD-flow-scripts, run in place with its work folder under build/block.
# The flow's own Makefile fails under a parallel make, so it runs with -j1 and uses its threads within each step.
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/orcanary/monitor_row/base
ORFS_ENV := WORK_HOME=$(CURDIR)/$(BLOCK) PLATFORM_DIR=$(CURDIR)/build/platform \
  ORCANARY_ROOT=$(CURDIR) ORCANARY_BLOCK=$(CURDIR)/$(BLOCK)
# The flow's sky130 extraction rules, read in place, are for the metal stack of the kit's technology LEF.
RCX_RULES := $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

platform: lef lib
	$(ORCANARY) platform --out build/platform

block: platform
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	$(ORCANARY) row flow/design/row.toml --out $(BLOCK)/monitor_row.v
	$(MAKE) -j1 --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/design/config.mk $(ORFS_ENV) finish \
	  > $(BLOCK)/flow.log 2>&1 || { tail -40 $(BLOCK)/flow.log; exit 1; }
	$(ORCANARY) row flow/design/row.toml --placed $(BLOCK_RESULTS)/6_final.def
	BLOCK=$(CURDIR)/$(BLOCK) BLOCK_RESULTS=$(CURDIR)/$(BLOCK_RESULTS) PLATFORM_DIR=$(CURDIR)/build/platform \
	  RCX_RULES=$(RCX_RULES) openroad -exit -no_init flow/design/report.tcl > $(BLOCK)/report.txt 2>&1 \
	  || { cat $(BLOCK)/report.txt; exit 1; }
	grep " = " $(BLOCK)/report.txt

# MONITOR MACRO
# The 8x4 macro placed by CP-SAT from the row description, with its schematic and LEF, the z3 check of its wires,
# and its Magic cell over the library's own leaf cells.
monitor: mag lef extract
	rm -rf build/monitor
	$(ORCANARY) monitor build --lef build/lef --gds build/gds --taps 8 --rows 4 --out build/monitor/monitor_8x4.gds
	$(ORCANARY) monitor check build/monitor/monitor_8x4.gds
	mkdir -p build/monitor/mag
	(cd build/monitor/mag && MACRO=monitor_8x4 LEAVES="dff_1 inv_1 dlyinv_2 errff_1 tap_1 fill_1" \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../../cells/macro2mag.tcl > magic.log 2>&1) \
	  && test -s build/monitor/mag/monitor_8x4.mag || { echo "magic could not read monitor_8x4"; cat build/monitor/mag/magic.log; exit 1; }
	signoff extract signoff/monitor.toml monitor_8x4

# WEEKLY READING
# Every row of the extracted macro at tt and ss at the timing budget's period, and the period at which one tap's
# ERR flips over mismatch samples at tt, into build/margin (report.csv, flagged.png, spread.png).
margin: monitor
	$(ORCANARY) margin --jobs $(JOBS)

# Every central cell beside its nearest sky130_fd_sc_hd cell, for doc/compare.rst.
compare: extract lef
	rm -rf build/compare
	$(ORCANARY) compare --out build/compare/compare.rst --jobs $(JOBS)

# Copies the rebuilt views over the committed ones after a change to a cell.
views: lef lib verilog datasheet budget compare monitor
	cp build/lef/*.lef lef/
	mkdir -p lef/monitor && cp build/monitor/monitor_8x4.lef lef/monitor/
	cp build/lib/*.lib lib/
	mkdir -p verilog && cp build/verilog/*.v verilog/
	mkdir -p doc/datasheets && cp build/datasheets/*.csv doc/datasheets/
	cp build/compare/compare.rst doc/compare.rst

# CHECKS
# The tests read the cells' views, the routed block and the extracted macro.
test: all block monitor
	$(PYTHON) -m pytest -q

signoff: all block compare monitor
	signoff run signoff/orcanary.toml
	signoff run signoff/monitor.toml

check: all block compare monitor
	status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	signoff run signoff/orcanary.toml || status=1; \
	signoff run signoff/monitor.toml || status=1; \
	exit $$status

clean:
	rm -rf build
