# Characteriser

`make liberty` writes one Liberty file per corner of the locked specification into `build/lib/`; `make lib` also copies them to the committed `lib/`, which the sign-off compares with a fresh build. `make lib CELLS="INV_X1"` simulates only the cells named and keeps every other cell's group as it is in `lib/`; a name that is not a cell under `cells/` is an error, and so is a committed file whose header (templates, corners) differs from the one written now.

| file | what it does |
|---|---|
| `__main__.py` | the command, `$PYTHON_EXE -m char liberty`: reads everything, runs the sessions in a process pool of at most `nproc` workers, writes the files |
| `config.py` | reads `templates.toml`, the corners of `signoff/oxtrel.limits.toml` through the sign-off configuration, the cell sources and the LEF sizes |
| `logic.py` | the cell sources' functions: parse, evaluate, arcs with their side states, unateness |
| `ngspice.py` | the kit's models and start-up as signoff's decks have them, one run, its errors and printed values |
| `static.py` | static cells: the trials of one session, its deck, and the tables from what ngspice printed |
| `liberty.py` | the Liberty text, and the cell groups of a committed file |
| `templates.toml` | thresholds and the 5 x 5 index of transitions and loads |

## What is measured

Each static cell at each corner is one ngspice session (one thread) in `build/char/CELL/CORNER/`, on the netlist that `signoff extract` wrote (`build/extracted/CELL.spice`, resistors under 0.05 ohm raised as signoff raises them). The models, temperature, options and the input's straight ramp are those of signoff's arcs decks. Every trial starts from the operating point and moves one input, the others held at a side state, with every output loaded by the table's load to ground.

- **Delay and slew**: from the input's crossing of 50 % to the output's, and between the output's 20 % and 80 % crossings. An arc with several side states takes, at each point of the grid, the state whose delay is largest, with that state's slew and energy.
- **Energy** (`internal_power`, under the output, related to the input): what the supplies deliver, less their standing current at the end of the trial, less C times VDD squared of the load where the output rises. A fall can be negative: the output's coupling to VDD gives charge back.
- **Pin capacitance**: the charge that the input's source delivers over the swing, at the first point of the grid, for a rise and a fall.
- **Leakage**: the supplies' DC power in each input state, at gmin 1e-15; `cell_leakage_power` is the largest.

A session that dies, prints an ngspice error, leaves out any figure or leaves an output short of its rail fails the whole run, naming the cell and corner; no file is written then.

TAP and the fillers (no signal pin) get their area and VDD and VSS pg_pins only. Cells of any other kind with signal pins are refused until the characteriser learns them.
