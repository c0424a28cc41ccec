# The first Python 3.11 or newer that has ssl and venv (pyenv builds may lack ssl).
PYTHON3 ?= $(shell for p in python3.11 /usr/bin/python3.11 python3 /usr/bin/python3; do \
  $$p -c 'import ssl, sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' 2>/dev/null && { command -v $$p; break; }; done)
VENV := .venv
PYTHON := $(VENV)/bin/python
ORCANARY := $(VENV)/bin/orcanary
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = $(basename $(notdir $(wildcard build/gds/*.gds)))

.PHONY: all cells mag lef lib views test signoff check clean

all: cells mag lef lib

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

lib: cells
	rm -rf build/lib
	$(ORCANARY) liberty --gds build/gds --out build/lib

# Copies the rebuilt views over the committed ones after a change to a cell.
views: lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/

# CHECKS
test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/orcanary.toml

check: all
	status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	signoff run signoff/orcanary.toml || status=1; \
	exit $$status

clean:
	rm -rf build
