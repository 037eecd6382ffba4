# Width variants of CPAL_BUF and their drawn sign-off

.PHONY: variants variants-signoff

VARIANTS_DIR := build/variants
VARIANTS_CONFIG := signoff/variants.toml
VARIANTS_CHECKS := drc,lvs

# Write every variant from a clean folder, then generate each at its own n5_w
variants: cells
	@rm -rf $(VARIANTS_DIR)
	@mkdir -p $(VARIANTS_DIR)/gds $(VARIANTS_DIR)/lef
	@$(PYTHON_EXE) scripts/variants.py --out $(VARIANTS_DIR) > $(VARIANTS_DIR)/list.txt
	@failed=""; \
	while read -r name value; do \
	  $(OXTREL) cell --rules $(RULES) $(VARIANTS_DIR)/$$name.cell -p n5_w=$$value \
	    --gds $(VARIANTS_DIR)/gds/$$name.gds --lef $(VARIANTS_DIR)/lef/$$name.lef \
	    || { echo "variants: $$name failed"; failed="$$failed $$name"; }; \
	done < $(VARIANTS_DIR)/list.txt; \
	if [ -n "$$failed" ]; then echo "variants: not generated:$$failed"; exit 1; fi

# Judge the variants' drc and lvs; only a partial verdict with exit 0 passes
variants-signoff: variants
	$(call partial_signoff,$(VARIANTS_CONFIG),$(VARIANTS_CHECKS),build/variants-signoff.out,variants-signoff)
