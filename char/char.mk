# Extraction and characterisation

.PHONY: extract liberty lib

# Magic netlists of every cell, as signoff extracts them
extract: cells
	signoff extract $(SIGNOFF_CONFIG) $(ALL_CELLS)

liberty: extract
	@echo "liberty: the characteriser is not built yet"; exit 1

lib: liberty
