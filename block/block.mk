# Block of every row cell through OpenROAD-flow-scripts

.PHONY: block block-platform

KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
BLOCK_DIR := build/block
BLOCK_PLATFORM := $(BLOCK_DIR)/platform
BLOCK_DESIGNS := rowcells
BLOCK_LIBS := build/lib/oxtrel_typ_3p30V_25C.lib build/lib/oxtrel_slow_3p00V_125C.lib

# Kit platform folder with the project's files laid over it
block-platform:
	@[ -d $(KIT_PLATFORM) ] || { echo "block: $(KIT_PLATFORM) is missing: check FLOW_HOME"; exit 1; }
	@for lib in $(BLOCK_LIBS); do \
	  [ -s $$lib ] || { echo "block: $$lib is missing: run make liberty first"; exit 1; }; \
	done
	@rm -rf $(BLOCK_PLATFORM)
	@mkdir -p $(BLOCK_PLATFORM)
	@for entry in $(KIT_PLATFORM)/*; do ln -s $$entry $(BLOCK_PLATFORM)/; done
	@for entry in block/platform/*; do ln -sfn $(abspath $$entry) $(BLOCK_PLATFORM)/; done
	@$(PYTHON_EXE) block/template.py $(RULES) $(BLOCK_PLATFORM)/template.mk

# Place, route and stream each design, then check its cells and rows
block: cells block-platform
	@for design in $(BLOCK_DESIGNS); do \
	  results=$(abspath $(BLOCK_DIR))/$$design; \
	  rm -rf $$results; \
	  mkdir -p $$results/work; \
	  echo "block: $$design on $(JOBS) cores into $(BLOCK_DIR)/$$design"; \
	  ( cd $$results/work && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	      DESIGN_CONFIG=$(abspath block)/$$design/config.mk \
	      PLATFORM_DIR=$(abspath $(BLOCK_PLATFORM)) \
	      OXTREL_BUILD=$(abspath build) \
	      WORK_HOME=$$results/work \
	      RESULTS_DIR=$$results \
	      LOG_DIR=$$results/logs \
	      REPORTS_DIR=$$results/reports \
	      OBJECTS_DIR=$$results/objects \
	      NUM_CORES=$(JOBS) \
	      finish ) >$$results/flow.log 2>&1 || { \
	    tail -n 40 $$results/flow.log; \
	    echo "block: the flow failed on $$design, see $(BLOCK_DIR)/$$design/flow.log"; exit 1; }; \
	  $(PYTHON_EXE) block/check_cells.py $(SIGNOFF_CONFIG) $$results/6_final_cells.v || exit 1; \
	  $(PYTHON_EXE) block/check_rows.py $(RULES) $(SIGNOFF_CONFIG) $$results/6_final.def build/lef/*.lef || exit 1; \
	done
