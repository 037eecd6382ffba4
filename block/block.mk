# Block of every row cell through OpenROAD-flow-scripts

.PHONY: block

block: cells
	@echo "block: the block flow is not built yet"; exit 1
