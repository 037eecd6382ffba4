# Block flow

The block flow places and routes structural netlists of library cells with OpenROAD-flow-scripts (ORFS). The rows are made of `HvCoreSite`, the cells are the project's own LEF, Liberty and GDS from `build/`, and only the technology LEF and the layer tables come from the kit. No kit cell is loaded, so none can reach a block. The first design, `rowcells`, is a chain of twelve INV_X1 between the ports A and Y. With the TAPs and fillers that the flow adds, it holds every row cell, and signoff's `routed` check judges it.

## Running it

Run `make cells` and put the Liberty files of both corners into `build/lib`, then run `make block`. The flow starts from nothing each time and uses as many cores as `nproc` reports. On 2 cores `make block` takes about a minute.

| output | contents |
|---|---|
| `build/block/rowcells/6_final.odb` | routed database, read by signoff |
| `build/block/rowcells/6_final.gds` | layout streamed with the cells' own GDS, read by signoff |
| `build/block/rowcells/6_final.def` | routed DEF, read by `check_rows.py` |
| `build/block/rowcells/6_final_cells.v` | netlist of every instance, taps and fillers included, read by `check_cells.py` |
| `build/block/rowcells/flow.log` | the whole ORFS run |

After the flow, `make block` runs two checks and fails if either does. `check_cells.py` reads the cells of `[library]` in `signoff/oxtrel.toml` and requires at least one instance of each, no kit cell (a name beginning `sg13g2_`) and no other cell. `check_rows.py` requires every row to start and end with the tap cell named there, to be filled without a gap or overlap, to be flipped against the row below, and to keep every point within the template's tap spacing (18 um) of a tie of its own row. Both fail on a missing or unreadable file.

To judge the block, run `signoff run signoff/oxtrel.toml --only routed`. The flow's own `make lvs` fails as installed, so use signoff's check.

## Platform

`make block` assembles the platform in `build/block/platform` at run time. It links every file of the kit's ORFS platform, lays the files of `block/platform` over them, and writes `template.mk` from the `[template]` table of the rules file with `block/template.py`. Nothing of the kit or of ORFS is kept in the repository.

| file | purpose |
|---|---|
| `config.mk` | own site, LEF, Liberty and GDS; every step that inserts cells turned off |
| `make_tracks.tcl` | horizontal layers at y = 0.42k, vertical layers at x = 0.24 + 0.48k |
| `tapcell.tcl` | TAP as end cap and tap cell, at the template's tap spacing |
| `pdn.tcl` | Metal1 rails on the shared row edges, joined to TopMetal1 straps |
| `resize.tcl` | stands in for buffer insertion |
| `cts.tcl` | stands in for clock-tree synthesis |
| `write_cells.tcl` | writes `6_final_cells.v` |

The rows alternate N and FS and share their rails. The tracks are laid from the die's origin, so the core must start on a multiple of 0.48 in x, and the floorplan moves a core whose lower edge is not a multiple of the row height (6.72). Filler placement uses FILL4 and FILL1 only, and since every row ends in a TAP, no row ends in a filler. Metal2 carries no supply, because the CPAL rows will take their phase stripes on it.

## Steps without buffers

Port buffering, tie and timing repair, antenna repair and timing-driven placement are turned off in `config.mk`. Antenna rules are therefore neither repaired nor judged on the block, and signoff's `routed` check leaves them out too. Resizing and clock-tree synthesis cannot be turned off in this ORFS, and both stop when the library has no buffer (RSZ-0022 and RSZ-0110). The platform therefore replaces them through the ORFS hooks `PRE_RESIZE_TCL` and `PRE_CTS_TCL`. The resize step counts slew and capacitance violations against Liberty and stops the flow if there is one, since nothing can mend it. The clock step stops the flow if a clock has a source, since no tree can be built, and accepts virtual clocks.

## Adding a design

Put `config.mk`, the netlist and an SDC into `block/NAME/` as in `block/rowcells/`, and add NAME to `BLOCK_DESIGNS` in `block/block.mk`. A netlist of library cells bypasses synthesis through `SYNTH_NETLIST_FILES`, so the block keeps exactly its instances. Size the core so that the free sites left beside the cells and TAPs are not a multiple of four, or FILL1 may be missing and `check_cells.py` fails.
