# Verilog specify blocks and datasheets from Liberty

.PHONY: verilog-built verilog datasheets-built datasheets

LIB_TYP := build/lib/oxtrel_typ_3p30V_25C.lib
LIB_SLOW := build/lib/oxtrel_slow_3p00V_125C.lib
MODEL_CELLS = $(foreach cell,$(ALL_CELLS),$(if $(wildcard verilog/$(cell).v),$(cell)))

# Rewrite the specify block of every committed model from the typical Liberty
verilog-built:
	@[ -f $(LIB_TYP) ] || { echo "verilog-built: $(LIB_TYP) is missing: run make liberty first"; exit 1; }
	@[ -n "$(MODEL_CELLS)" ] || { echo "verilog-built: no cell has a model in verilog/"; exit 1; }
	@rm -rf build/verilog
	$(PYTHON_EXE) scripts/specify.py --liberty $(LIB_TYP) --out build/verilog \
	  $(foreach cell,$(MODEL_CELLS),verilog/$(cell).v)

verilog: verilog-built
	cp $(foreach cell,$(MODEL_CELLS),build/verilog/$(cell).v) verilog/

# Write a datasheet of every cell from both corners and the built LEF
datasheets-built:
	@for file in $(LIB_TYP) $(LIB_SLOW); do \
	  [ -f $$file ] || { echo "datasheets-built: $$file is missing: run make liberty first"; exit 1; }; \
	done
	@for cell in $(ALL_CELLS); do \
	  [ -f build/lef/$$cell.lef ] || { echo "datasheets-built: build/lef/$$cell.lef is missing: run make cells first"; exit 1; }; \
	done
	@rm -rf build/doc/cells
	$(PYTHON_EXE) scripts/datasheet.py --corner typ=$(LIB_TYP) --corner slow=$(LIB_SLOW) \
	  --lef build/lef --out build/doc/cells $(ALL_CELLS)

datasheets: datasheets-built
	@mkdir -p doc/cells
	@rm -f doc/cells/*.md
	cp build/doc/cells/*.md doc/cells/
