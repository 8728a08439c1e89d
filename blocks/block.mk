# blocks/block.mk: place-and-route of a test block with our cells (included by the top
# Makefile).  make block TREE=spine, then block_check / block_sta / block_spec / block_drc /
# block_lvs (or block_signoff for all five).  See blocks/README.md.
BLOCK_MK_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
BLOCK_ROOT   := $(abspath $(BLOCK_MK_DIR)/..)

TREE        ?= spine
BLOCK_CORES ?= $(or $(MC_JOBS),$(shell nproc))
BLOCK_RUN   ?= $(BLOCK_ROOT)/run/block/$(TREE)
BLOCK_SEED  := $(shell awk '$$2=="MC(or_seed)"{print $$3}' $(BLOCK_ROOT)/tech/params.tcl)
BLOCK_CELLS := $(shell cat $(BLOCK_ROOT)/blocks/$(TREE)/cells.txt 2>/dev/null)
BLOCK_FLOW  ?= $(or $(FLOW_HOME),/opt/orfs/flow)

# the Liberty corners of the sign-off STA (SPEC(<corner>,our_lib) of the block's spec):
# block_views.sh gathers the tt Liberty the flow uses; the others are added beside it
BLOCK_SPEC      := $(BLOCK_ROOT)/blocks/$(TREE)/spec.tcl
BLOCK_LIBCORNERS = $(shell awk '$$1=="set" && $$2 ~ /^SPEC\(.*,our_lib\)$$/ {print $$3}' $(BLOCK_SPEC) 2>/dev/null)
BLOCK_LIBS_SIGNOFF = cd $(BLOCK_ROOT) && for c in $(BLOCK_CELLS); do for k in $(BLOCK_LIBCORNERS); do \
	  f=lib/$${c}_$$k.lib; test -f $(BLOCK_RUN)/views/$${c}_$$k.lib && continue; \
	  test -f $$f || { echo "error: block $(TREE) needs $$f (make release C=$$c)"; exit 1; }; \
	  cp $$f $(BLOCK_RUN)/views/ && echo "$$c lib_$$k=$$f (sign-off STA)" >> $(BLOCK_RUN)/views/SOURCES.txt; done; done

# every ORFS folder inside the run folder: one job per folder
BLOCK_ORFS = -C $(BLOCK_FLOW) \
  DESIGN_CONFIG=$(BLOCK_ROOT)/blocks/$(TREE)/config.mk \
  BLOCK_SRC=$(BLOCK_ROOT)/blocks/$(TREE) BLOCK_VIEWS=$(BLOCK_RUN)/views \
  ME_CELLS="$(BLOCK_CELLS)" BLOCK_SEED=$(BLOCK_SEED) \
  WORK_HOME=$(BLOCK_RUN) RESULTS_DIR=$(BLOCK_RUN)/results LOG_DIR=$(BLOCK_RUN)/logs \
  OBJECTS_DIR=$(BLOCK_RUN)/objects REPORTS_DIR=$(BLOCK_RUN)/reports \
  NUM_CORES=$(BLOCK_CORES)

.PHONY: block block_views block_check block_sta block_spec block_drc block_lvs block_signoff block_clean

# a fresh run every time: the ORFS make rules do not track our views
BLOCK_KIT = test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech || { echo "nokit: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

block:
	@$(BLOCK_KIT)
	@test -f $(BLOCK_ROOT)/blocks/$(TREE)/config.mk || { row=$$(cd $(BLOCK_ROOT) && $(call UNMET_ROW,TREE=$(TREE))); \
	  if [ -n "$$row" ]; then echo "error: make block TREE=$(TREE) is not built yet (UNMET.md row $$row)"; \
	  else echo "error: no block $(TREE) (no blocks/$(TREE)/config.mk; the blocks: $$(ls $(BLOCK_ROOT)/blocks | grep -v '[.]' | tr '\n' ' '))"; fi; exit 1; }
	@rm -rf $(BLOCK_RUN) && mkdir -p $(BLOCK_RUN)
	@PDK=ihp-sg13g2 $(BLOCK_ROOT)/scripts/block_views.sh $(TREE) $(BLOCK_RUN)
	@$(BLOCK_LIBS_SIGNOFF)
	@start=$$(date +%s); \
	PDK=ihp-sg13g2 $(MAKE) --no-print-directory $(BLOCK_ORFS) finish > $(BLOCK_RUN)/flow.log 2>&1; rc=$$?; \
	echo "flow: $$(( $$(date +%s) - start )) s, log $(BLOCK_RUN)/flow.log"; \
	if [ $$rc -ne 0 ] || [ ! -f $(BLOCK_RUN)/results/6_final.gds ]; then tail -30 $(BLOCK_RUN)/flow.log; echo "FAIL block $(TREE): flow"; exit 1; fi; \
	echo "PASS block $(TREE): flow finished ($(BLOCK_RUN)/results/6_final.gds)"

# run any ORFS target in the block's folder, e.g. make block_orfs T=gui_final
block_orfs:
	PDK=ihp-sg13g2 $(MAKE) $(BLOCK_ORFS) $(T)

# placement and power: our cells on the right rows, rails lined up, PDN connected
block_check:
	@$(BLOCK_KIT)
	@PDK=ihp-sg13g2 BLOCK_RUN=$(BLOCK_RUN) BLOCK_TREE=$(TREE) BLOCK_ROOT=$(BLOCK_ROOT) \
	  openroad -no_init -exit $(BLOCK_ROOT)/scripts/block_check.tcl > $(BLOCK_RUN)/check.log 2>&1; \
	  grep -E '^(PASS|FAIL|ERROR)' $(BLOCK_RUN)/check.log || echo "FAIL block_check $(TREE): see $(BLOCK_RUN)/check.log"; \
	  grep -q '^PASS' $(BLOCK_RUN)/check.log

block_sta:
	@$(BLOCK_KIT)
	@PDK=ihp-sg13g2 $(BLOCK_ROOT)/scripts/block_sta.sh $(BLOCK_RUN) $(TREE)

# what the flow and the sign-off STA really used against the block's spec (after block_sta)
block_spec:
	@$(BLOCK_KIT)
	@tclsh $(BLOCK_ROOT)/scripts/block_spec.tcl $(BLOCK_RUN) $(TREE)

block_drc:
	@$(BLOCK_KIT)
	@PDK=ihp-sg13g2 $(BLOCK_ROOT)/scripts/block_drc.sh $(BLOCK_RUN) $(TREE)

block_lvs:
	@$(BLOCK_KIT)
	@PDK=ihp-sg13g2 $(BLOCK_ROOT)/scripts/block_lvs.sh $(BLOCK_RUN) $(TREE)

block_signoff:
	@rc=0; for s in block_check block_sta block_spec block_drc block_lvs; do \
	  $(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) $$s TREE=$(TREE) || rc=1; done; exit $$rc

block_clean:
	rm -rf $(BLOCK_RUN)
