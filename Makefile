# merit-carry: cells, checks, characterisation, blocks.  See README.md.
# The kit is ihp-sg13g2 whatever the machine's default PDK (the environment's PDK is
# overridden here); a PDK named on the command line that is not it stops every target.
override PDK_ASKED := $(PDK)
export PDK := ihp-sg13g2
ifneq ($(origin PDK),file)
ifneq ($(PDK_ASKED),ihp-sg13g2)
$(error nokit: PDK=$(PDK_ASKED) is not a kit of this project (only ihp-sg13g2 under PDK_ROOT))
endif
endif
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= $(shell command -v /opt/eda/bin/python3 || command -v python3)

C       ?=
CORNERS ?= tt,ss
CELLS   := $(shell awk '!/^#/ && NF {print $$1}' cells/LIST)

.PHONY: setup cell check libcheck char func release report lib test clean help die corners

help:
	@echo "make setup             check the tools and the kit"
	@echo "make cell C=<cell>     views of one cell from cells/<cell>.mag into run/<cell>/"
	@echo "make check C=<cell>    kit DRC (cell + abutment array) and netgen LVS"
	@echo "make libcheck          one kit DRC run for every cell of cells/LIST and its abutment arrays, then LVS per cell"
	@echo "make char C=<cell>     tclsh char/run.tcl <cell> -corners $(CORNERS)"
	@echo "make func C=<cell>     tclsh func/run.tcl <cell> -corners $(CORNERS): the extraction against the paper's equations"
	@echo "make release C=<cell>  copy the LEF, Liberty and Verilog of run/<cell>/ into lef/ lib/ verilog/"
	@echo "make report C=<cell>   reports/<cell>.md and .png (area, devices, DRC/LVS, delay, leakage)"
	@echo "make lib               cell for every cell, libcheck, then char for every cell in cells/LIST"
	@echo "make die | corners     not built yet: one line naming the UNMET.md row"
	@echo "make block TREE=spine  the test block through OpenROAD-flow-scripts"
	@echo "make test              the test suite (what .ci/run runs)"

setup:
	@tclsh scripts/setup.tcl

cell:
	@tclsh scripts/cell.tcl $(C)

check:
	@tclsh scripts/check.tcl $(C)

libcheck:
	@tclsh scripts/check.tcl -lib

char:
	@tclsh char/run.tcl $(C) -corners $(CORNERS)

func:
	@tclsh func/run.tcl $(C) -corners $(CORNERS)

release:
	@tclsh scripts/release.tcl $(C)

report:
	@tclsh scripts/report.tcl $(C)

lib:
	@set -e; for c in $(CELLS); do $(MAKE) --no-print-directory cell C=$$c; done; \
	$(MAKE) --no-print-directory libcheck; \
	for c in $(CELLS); do $(MAKE) --no-print-directory char C=$$c; done

test:
	@tclsh tests/run.tcl

clean:
	rm -rf run

# not built yet: one line naming the figure's row in UNMET.md
UNMET_ROW = awk -F'|' -v c="$(1)" 'index($$0, c) {gsub(/ /, "", $$2); print $$2; exit}' UNMET.md
die corners:
	@echo "error: make $@ is not built yet (UNMET.md row $$($(call UNMET_ROW,make $@)))"; exit 1

include blocks/block.mk
