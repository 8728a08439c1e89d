# ORFS design config for the spine block.  Called by blocks/block.mk, which sets
# BLOCK_SRC (this folder), BLOCK_VIEWS (run/block/<tree>/views: me_site.lef and the
# me_* cell views copied there) and ME_CELLS (names of our cells used).
export DESIGN_NAME     = spine
export DESIGN_NICKNAME = spine
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_SRC)/spine.v
# constraint.sdc sources spec.tcl (BLOCK_SRC reaches it through the environment)
export SDC_FILE      = $(BLOCK_SRC)/constraint.sdc

# synthesis (ABC) constraints from the block's spec too, not from the platform's defaults
# or from parsing the SDC: clock period (ps), driving cell, output load (fF)
block_spec = $(shell awk '$$1=="set" && $$2=="SPEC($(1))" {print $$3}' $(BLOCK_SRC)/spec.tcl)
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk 'BEGIN {print $(call block_spec,period) * 1000}')
override export ABC_DRIVER_CELL := $(call block_spec,driving_cell)
override export ABC_LOAD_IN_FF  := $(shell awk 'BEGIN {print $(call block_spec,load) * 1000}')

# our cells: site LEF first, then the cell LEF(s); typ Liberty (this platform builds
# LIB_FILES from TYP_LIB_FILES = kit typ + ADDITIONAL_TYP_LIBS); GDS for the merge.
export ADDITIONAL_LEFS     = $(BLOCK_VIEWS)/me_site.lef $(foreach c,$(ME_CELLS),$(BLOCK_VIEWS)/$(c).lef)
export ADDITIONAL_TYP_LIBS = $(foreach c,$(ME_CELLS),$(BLOCK_VIEWS)/$(c)_tt.lib)
export ADDITIONAL_GDS      = $(foreach c,$(ME_CELLS),$(BLOCK_VIEWS)/$(c).gds)
export ADDITIONAL_SITES    = me_site
# never let synthesis or the resizer pick our cells on their own
export DONT_USE_CELLS      = $(ME_CELLS)   # the platform appends its own list
# No instance dont_touch in P&R: it blocks global_connect (VDD/VSS) and CTS, which
# must drive the domino CLK pins.  Synthesis keeps the gates (Liberty black box);
# block_check verifies all of them survive with their names and connections.

# the platform PDN (TopMetal ring + 2.2 um straps at 13.6 + k*75.6) needs > 53.6 um of core
export DIE_AREA  = 0 0 100 96
export CORE_AREA = 17.5 17.5 82.5 78.5
export PLACE_DENSITY    = 0.50
export TNS_END_PERCENT  = 100
export OR_SEED          = $(BLOCK_SEED)

# fill cells only: decaps next to our cells break M1.b in the kit DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL   = 0
