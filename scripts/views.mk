# Verilog specify blocks and datasheets from Liberty

.PHONY: verilog-built verilog datasheets-built datasheets

verilog-built:
	@echo "verilog: not built yet"; exit 1

verilog: verilog-built

datasheets-built:
	@echo "datasheets: not built yet"; exit 1

datasheets: datasheets-built
