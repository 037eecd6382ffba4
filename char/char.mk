# Extraction and characterisation
# Included by the Makefile after SIGNOFF_CONFIG, ALL_CELLS, CELLS, PYTHON_EXE and JOBS.

.PHONY: extract liberty lib

# Magic netlists of every cell, as signoff extracts them
extract: cells
	signoff extract $(SIGNOFF_CONFIG) $(ALL_CELLS)

# One Liberty file per corner of the locked specification, into build/lib/.
# Each static cell of CELLS (default: every cell) is simulated again in ngspice,
# one session per cell and corner, up to JOBS at a time, each in
# build/char/CELL/CORNER/. Every cell not named in CELLS keeps its group as it
# is in the committed lib/ (so `make lib CELLS="INV_X1"` re-simulates INV_X1
# alone); naming a cell that does not exist is an error.
liberty: extract
	@rm -f build/lib/*.lib
	$(PYTHON_EXE) -m char liberty --config $(SIGNOFF_CONFIG) --all "$(ALL_CELLS)" \
	  --cells "$(CELLS)" --keep lib --out build/lib --work build/char -j $(JOBS)

# Refresh the committed Liberty files from build/lib/ (CELLS as for liberty)
lib: liberty
	@mkdir -p lib
	@rm -f lib/*.lib
	cp build/lib/*.lib lib/
