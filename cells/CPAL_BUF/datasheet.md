## Circuit

CPAL_BUF is a complementary pass-transistor adiabatic buffer, Y = A and Y_N = !A, powered by its phase pin PHI. Its inputs are a dual-rail return-to-zero pair, and its outputs return to 0 while PHI is low. The circuit follows Complementary Pass-Transistor Adiabatic Logic Circuit Using Three-Phase Power Supply, section 2 and Fig. 1, with N9 and N10 added to keep the bootstrapped nodes off the pass network.

| device | W / L (um) | drain, gate, source | role |
| --- | --- | --- | --- |
| N1, N2 | 0.50 / 0.45 | XI; A, A_N; A | precharge and clear XI from A |
| N3, N4 | 0.50 / 0.45 | XIN; A_N, A; A_N | precharge and clear XIN from A_N |
| N9, N10 | 0.45 / 0.45 | X, X_N; VDD; XI, XIN | isolate X and X_N from the pass network |
| N5, N6 | `n5_w` / 0.45 | Y, Y_N; X, X_N; PHI | bootstrapped transmission gates |
| P1, P2 | 1.50 / 0.40 | Y, Y_N; Y_N, Y; PHI | cross-coupled pull-ups from PHI |
| N7, N8 | 0.50 / 0.45 | Y, Y_N; Y_N, Y; VSS | cross-coupled clamps |

`n5_w` ranges from 0.30 to 4.0 um, and its default is 1.35 um. The nets X, X_N, XI and XIN are labelled in the layout, so benches can probe them. VDD biases the NWell and the gates of N9 and N10, and VSS takes the clamps and the substrate. Keep VDD up whenever a phase is, because a phase above VDD forward-biases the sources of P1 and P2 into the NWell.

The default `n5_w` is the least width on a 0.05 um grid that meets the bootstrap row of the chain bench at the slow corner, with N9 and N10 at 0.45 um. At 1.30 um the slow margin is -12 mV, at 1.35 um +13 mV and at 1.40 um +37 mV. The cell is 12 sites wide up to 1.00 um, 16 sites from 1.105 to 2.08 um, 17 from 2.09 to 2.33 um and 20 from 2.335 um. Between 1.005 and 1.10 um, and at 2.085 um, the generator falls back to one row (23 sites), where X's wiring runs the length of the cell. At 1.10 um this costs more than 1.2 V of margin, so these widths must not be used. The sweeps that set this are in the CPAL_BUF isolation and sizing study, sections 1, 2 and 5.

## Chain bench

The figures below come from `signoff sim signoff/oxtrel.toml chain` on the netlist that `signoff extract` writes for this layout (16 sites, N9 and N10 at 0.45 um, `n5_w` = 1.35 um). Three CPAL_BUF in a chain on PHI1, PHI2 and PHI3 carry a '1010' pattern at 100 MHz (six slots of 1.667 ns), with 20 fF on each rail of the last stage. The same bench runs in every `signoff run`, and `tests/test_chain_bench.py` holds the figures of this page to a fresh run of it at both corners.

| figure | typ (tt, 3.3 V, 25 C) | slow (ss, 3.0 V, 125 C) | locked row |
| --- | --- | --- | --- |
| `vtn_v`, N5's threshold with its source at VDD (V) | 1.105 | 1.113 | |
| peak of stage 2's X and X_N (V) | 4.767, 4.761 | 4.126, 4.132 | |
| `x_margin_v` (V) | +0.356 | +0.013 | at least 0; stretch row 0.2 missed at slow |
| `swing_frac` | 1.000 | 1.000 | at least 0.95 |
| `low_frac` | 0.021 | 0.029 | within 0.05 |
| `pattern_errors` | 0 | 0 | 0 |
| `stress_v` (V) | 3.843 | 3.521 | stretch row 3.6 missed at typ |
| `energy_fj`, three phases per cycle (fJ) | 120.4 | 126.6 | |

## Oxide stress

The process specification rates the gate of an HV nMOS at VGS of at most 3.3 V at 27 C for a gate length of at least 0.6 um, and of an HV pMOS for at least 0.5 um (SG13G2 Process Specification, sections 2.4 and 2.5). CPAL_BUF draws the least lengths, 0.45 and 0.40 um, for which that section gives no gate rating. The drain-source breakdown is at least 5.3 V at 0.45 um (nMOS) and 0.4 um (pMOS). The table gives, for each device of the chain's stage 2, the largest of |VGS| and |VGD| and the largest |VDS| over the last nine of 13 cycles, from the same run as above.

| device | gate, typ (V) | gate, slow (V) | VDS, typ (V) | VDS, slow (V) | gate against 3.3 V |
| --- | --- | --- | --- | --- | --- |
| N1 | 2.485 | 2.176 | 2.485 | 2.176 | under |
| N2 | 3.300 | 2.998 | 2.485 | 2.176 | at |
| N3 | 2.543 | 2.234 | 2.543 | 2.234 | under |
| N4 | 3.300 | 2.998 | 2.543 | 2.234 | at |
| N9 | 3.843 | 3.521 | 2.413 | 2.075 | over by 0.54 V |
| N10 | 3.829 | 3.501 | 2.319 | 2.003 | over by 0.53 V |
| N5 | 3.539 | 3.269 | 3.300 | 3.000 | over by 0.24 V |
| N6 | 3.465 | 3.197 | 3.301 | 3.001 | over by 0.17 V |
| P1, P2 | 3.301 | 3.001 | 3.301 | 3.001 | at |
| N7, N8 | 3.300 | 3.000 | 3.300 | 3.000 | at |

Every VDS stays under 5.3 V. The bench does not count the gate-to-bulk voltage. That of N5 and N6 reaches the bootstrap peak (4.77 V typ, 4.14 V slow) while their channels are inverted, and that of P1 and P2 reaches 3.66 V (typ), as the study's per-device run gives (section 4). N9 and N10 carry the largest gate stress. On the rail that evaluates 0, X floats near 0 once both inputs have returned to 0, and it is coupled to about -0.55 V when PHI falls, while the gate of N9 sits at VDD. The same undershoot puts N5's gate 0.24 V past the supply against PHI. Without N9 and N10, N2 and N4 would see about 5.0 V from gate to drain, so the isolation moves the stress from the pass network to two devices and lowers it by about 1.2 V. A small pull-down on X gated by X_N, and on X_N gated by X, was tried to hold that rail at VSS. It broke the bootstrap margin at both corners on the extracted cell (-0.75 V and -1.06 V at `n5_w` = 1.4 um), made the cell 29 sites wide and moved the stress onto the pull-downs, so it was not kept. The stress row of the specification (3.6 V) therefore stays unmet at the typical corner.

A longer gate is not a cure for N9 and N10, because their gate-to-drain voltage does not depend on L. A rated variant (L = 0.6 um for the nMOS, 0.5 um for the pMOS) is a build of the other devices only.

## Gates of N9 and N10

N9 and N10 take their gates from the VDD rail inside the cell. A gate draws no current once its channel has formed, so a tie device would hold the gate at the same potential and change neither the bootstrap nor the stress. The rail tie needs no extra device and no extra site, and VDD delivers less than 0.01 fJ per cycle to the chain (schematic run of the study, section 2). A tie device would matter only if the gate bias were moved off VDD, which was not tried.

## Energy of the isolation

In the schematic chain at 100 MHz (typ), the three phases deliver 57.6 fJ per cycle without N9 and N10, 78.9 fJ with them at 0.5 um and 70.7 fJ at 0.3 um. The extra is drawn only by stages that drive another stage. With N9 and N10 at 0.5 um it is 10.8 fJ per such stage, of which the receiving stage's input pairs N1 to N4 take 6.8 fJ, N9 and N10 take 2.6 fJ, and the driving stage's clamps take 1.2 fJ. The input pairs move 30 % more charge, because XI and XIN hold charge beside X and X_N, and that charge is dumped into the low input rail at each return to zero. The charge held on XI grows with the width of N9, so a narrower N9 draws less. On the extracted cell at `n5_w` = 1.40 um the chain draws 123.0, 121.1, 119.3 and 115.5 fJ (typ) with N9 and N10 at 0.5, 0.45, 0.4 and 0.3 um, and the slow margin rises from +0.020 to +0.067 V as they narrow. Below 0.45 um the generator cannot keep the cell in two tiers at every `n5_w`: at 0.30 and 0.40 um it falls back to one row up to 1.10 um and from 2.10 to 2.20 um, and fails to route from 2.25 to 2.33 um. N9 and N10 are therefore 0.45 um, the narrowest width tried that the generator draws over the whole range, which gives up 5.6 fJ (typ) against 0.30 um.

## Liberty description

The Liberty describes CPAL_BUF as a flip-flop clocked on PHI whose outputs return to zero: `ff (IQ, IQN)` takes `next_state : "A"` on PHI's rise, Y is `IQ & PHI` and Y_N is `IQN & PHI`. Each output has a `rising_edge` arc from PHI's rise and a `falling_edge` arc from PHI's fall, characterised with the pair held through PHI's pulse after two slots of precharge, as signoff's arcs check simulates them. The Verilog model samples the pair on PHI's rise, gives x on both outputs for a pair that is not complementary or that moves inside the setup and hold window, and holds its value while the pair returns to 0/0 during PHI's hold.

Setup and hold are found by function, not by a push-out of the delay. Setup is the least lead of the input rail's 50 % rise before PHI's 50 % rise at which a chain of a CPAL_BUF driving stage, this cell and a CPAL_BUF load stage with 20 fF per rail still meets the chain bench's swing, low-rail and pattern rows, plus a guard of 0.1 ns. Eight runs of a short deck (one cycle to settle, two judged cycles of both senses) bisect the shift of the driving phase, and an eight-cycle chain confirms the result. Hold is the least time that the pair stays high after PHI's rise before it returns to 0/0. The search stops where the pair returns just after PHI's rise, because the model samples the pair at the rise, and the cell held at every hold it tried. The hold given is therefore the least tried (27 ps typ, 57 ps slow) plus the guard, not a bound found in the cell. The cell itself holds even when the pair returns before PHI's rise, since X keeps its charge.

PHI's internal power gives the energy that PHI delivers per cycle with the table's least load (2 fF) on each output, split into its rise and hold (`rise_power`) and its fall and rest (`fall_power`). What a greater load costs grows faster than the load, because the charging loss goes with its square, so it is the `rise_power` of each output's internal power related to PHI, indexed by PHI's transition and the load and counted on the output that rises. Each PHI transition of the table is run at the rate whose six slots it fills, so the point at 1.0 ns is 100 MHz. A stage that drives a CPAL pair draws more than one that drives a capacitor, because the pair keeps the charge of X and XI when it returns to 0. That energy is the input pins' internal power, per pulse of the rail. The capacitance of A and A_N is the charge that one rail draws as it rises and gives back as it falls, with the pair in '1010', where the other rail's pulse empties X every cycle. A rail that pulses in two cycles running finds X still charged and draws only about 2.3 fF, so the figure in Liberty is the greater one.

The delay tables let the pair settle two slots (3.3 ns) before PHI's ramp, close to the 3 ns that signoff's arcs check gives it. In operation at 100 MHz the pair settles one slot before PHI, and at the slow corner the outputs then rise and fall 8 to 9 % later than the tables give (Y 114 ps against 105 ps at 20 fF). Once the pair has returned to 0/0, X floats, and Y falls later still: 61.6 ps (typ) and 166.0 ps (slow) in a '1010' chain, against 48.1 and 104.9 ps in the tables. Y_N falls 51.1 and 116.2 ps against 48.4 and 103.7 ps. The falling edge times only the return to zero, against which the next stage's hold has about 3 ns of room, and the rising edge's extra 9 ps at slow is well inside the 2.5 ns of setup slack at 100 MHz. These figures come from `tests/test_cpal_sims.py`, which keeps them as listed misses.

signoff's arcs check simulates the pair swapping, which the return-to-zero protocol never does. Its hold trials and the fall capacitance of A and A_N stand open in `signoff/pending` for that reason, and it leaves PHI's and the pair's energy unsimulated. The project's own second simulations (`tests/test_cpal_sims.py`) hold these figures to the chain instead.

## Clock rate of the chain

The rate that Liberty implies (the table Clock rate above) counts only setup and the PHI-to-output delay. The chain bench fails first on its low rail: run with `benches/probes/chain_rate.py` on this layout, which sweeps the bench's period and bisects between the last pass and the first failure, it keeps full swing on both rails and the pattern up to 425 MHz at typ (fails at 431 MHz, `low_frac` 0.0501) and 237.5 MHz at slow (fails at 244 MHz, `low_frac` 0.0500), against 551 and 396 MHz from Liberty. The clock-rate study, which is to judge this rate with an independent bench, is not built yet.
