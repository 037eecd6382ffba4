# Block of every row cell

export DESIGN_NAME = rowcells
export PLATFORM = ihp-sg13g2

# Read the structural netlist in place of synthesis
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/rowcells.v
export SDC_FILE = $(DESIGN_DIR)/rowcells.sdc

# Size the core to three rows of 41 sites
# Rows start a whole row height from the die's origin, so the core's lower
# edge must be a multiple of 6.72 or the floorplan moves it. Beside the 12
# inverters and 8 TAPs, 63 sites are left, not a multiple of four, so at least
# one gap takes a FILL1.
export DIE_AREA = 0 0 24.48 33.6
export CORE_AREA = 2.4 6.72 22.08 26.88
export PLACE_DENSITY = 0.60
