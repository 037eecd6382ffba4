# CPAL_BUF isolation and sizing study

This study sizes N5/N6 and N9/N10 of CPAL_BUF against the locked bootstrap row, finds where the energy of N9/N10 goes, and tries pull-downs on X and X_N against oxide stress. Every figure marked "extracted" comes from the chain bench (`benches/chain.sp`) on the Magic-extracted netlist written by `signoff extract`, at both locked corners (typ: tt, 3.3 V, 25 C; slow: ss, 3.0 V, 125 C), 100 MHz, 20 fF on each rail of the last stage. ngspice-45 ran with one thread, and at most three ngspice processes ran at once.

## Recommendation

The study first recommended N9 and N10 at 0.30 um with `n5_w` = 1.30 um. The generator cannot draw that cell over the whole range of `n5_w` (section 5), so the library takes the narrowest width tried that it can draw everywhere.

| item | choice | reason |
|---|---|---|
| N9, N10 width | 0.45 um (L 0.45) | the narrowest width tried that the generator draws in two tiers at every `n5_w`; 0.30 um would draw 5.6 fJ less per cycle (typ) |
| pull-downs on X and X_N | not kept | the bootstrap margin fails at both corners on the extracted cell, the cell grows from 16 to 29 sites, energy rises by about 60 %, and the stress moves onto the pull-downs themselves |
| n5_w default | 1.35 um with N9/N10 at 0.45 um | the least width on a 0.05 um grid that meets the bootstrap row at the slow corner (+13 mV) |

With N9/N10 at 0.45 um and n5_w = 1.35 the cell is 16 sites wide and gives (extracted):

| corner | x_margin_v | swing_frac | low_frac | pattern_errors | stress_v | energy_fj |
|---|---|---|---|---|---|---|
| typ | +0.356 | 1.000 | 0.021 | 0 | 3.843 | 120.4 |
| slow | +0.013 | 1.000 | 0.029 | 0 | 3.521 | 126.6 |

The stress row (`stress_v <= 3.6`) is still missed at typ (3.84 V on N9). None of the changes tried here cures it, as described in the section on pull-downs.

## How the runs were made

Every figure was made in a clone of the project after `make`, by the two scripts and two decks of `benches/probes/` below, before N9, N10 and `n5_w` took the values of the recommendation. The cell source and schematic now hold that recommendation, and the chain bench of every `signoff run` repeats its figures on the cell as drawn.

| file | what it does |
|---|---|
| `n5_w_sweep.sh N5_W ...` | Edits the cell source and schematic in place (N9/N10 width from `N9_W`, optional N11/N12 from `PULLDOWN_W` and `PULLDOWN_L`, N5/N6 width per point), generates the cell with `build/core/oxtrel cell ... -p n5_w=N5_W`, reads the width from the LEF SIZE, runs `signoff extract signoff/oxtrel.toml CPAL_BUF` and `signoff sim signoff/oxtrel.toml chain`, and writes one CSV row per corner to `build/probes/sweep_TAG.csv`. `SCHEMATIC=1` runs `signoff sim ... --schematic` instead of generating and extracting. The cell source and schematic are restored on exit, so only one sweep can run in a clone at a time. Each extracted netlist is kept as `build/probes/CPAL_BUF_TAG_n5_W.spice`. |
| `run_probe.sh DECK [typ\|slow]` | Runs a probe deck standalone in `build/probes/DECK[_TAG]/CORNER/`, with the kit's models and spiceinit from `$PDK_ROOT`, the corner's process, supply and temperature, and `CELL` (when given) copied in as `cell.spice`. |
| `cpal_energy.sp` | Schematic chain with every device terminal sensed, in four copies run together: without N9/N10, and with them at 0.3, 0.4 and 0.5 um. It prints the energy of each phase (net, drawn and returned), the energy that stage 1 hands to stage 2's inputs, the energy absorbed by each device of stages 1 and 2, and the charge moved through the pass pairs and through N9/N10. |
| `cpal_chain_split.sp` | The chain bench's circuit on any `CPAL_BUF` netlist (`CELL=...`). It prints VGD, VGS, VDS and VGB of every stage-2 device (N11/N12 included, which are meaningful only when the cell has them), the energy of each phase and of VDD, and the lowest X and X_N. Its energy total equals the chain bench's `energy_fj` on the same netlist (109.08 fJ typ at n5_w = 1.0), and its per-device maxima equal the bench's `nK_stress_v`. |

In every table of this study `swing_frac` is the peak of the high rail in each window, as the bench read it then. The bench now takes the least level that the high rail holds from the sampling instant to the end of PHI3's hold, which gives 0.9998 (typ) and 0.9997 (slow) on the library cell.

The first sweep (1.0 to 1.6) ran with an earlier version of `n5_w_sweep.sh` that had no N9 or pull-down options. The points 1.0 and 1.4 were run again with the final script and gave the same figures to the last digit.

## 1. Least n5_w with N9/N10 at 0.50 um

Run: `benches/probes/n5_w_sweep.sh 1.0 1.1 1.2 1.3 1.4 1.5 1.6` and `benches/probes/n5_w_sweep.sh 1.105 1.35 1.45` (extracted).

| n5_w (um) | sites | corner | X peak (V) | X_N peak (V) | x_margin_v | swing_frac | low_frac | pattern_errors | stress_v | energy_fj |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.00 | 12 | typ | 4.607 | 4.920 | +0.202 | 1.000 | 0.016 | 0 | 3.840 | 109.1 |
| 1.00 | 12 | slow | 3.944 | 4.309 | -0.169 | 1.000 | 0.024 | 0 | 3.520 | 117.5 |
| 1.10 | 23 | typ | 3.204 | 4.276 | -1.201 | 1.000 | 0.020 | 0 | 3.804 | 138.5 |
| 1.10 | 23 | slow | 2.656 | 3.535 | -1.457 | 1.000 | 0.030 | 0 | 3.454 | 160.9 |
| 1.105 | 16 | typ | 4.647 | 4.643 | +0.238 | 1.000 | 0.022 | 0 | 3.837 | 121.7 |
| 1.105 | 16 | slow | 3.979 | 3.986 | -0.134 | 1.000 | 0.031 | 0 | 3.515 | 132.9 |
| 1.20 | 16 | typ | 4.691 | 4.688 | +0.283 | 1.000 | 0.022 | 0 | 3.839 | 121.6 |
| 1.20 | 16 | slow | 4.033 | 4.043 | -0.080 | 1.000 | 0.030 | 0 | 3.517 | 130.8 |
| 1.30 | 16 | typ | 4.732 | 4.730 | +0.325 | 1.000 | 0.021 | 0 | 3.839 | 121.9 |
| 1.30 | 16 | slow | 4.082 | 4.095 | -0.031 | 1.000 | 0.029 | 0 | 3.515 | 129.1 |
| 1.35 | 16 | typ | 4.754 | 4.751 | +0.346 | 1.000 | 0.021 | 0 | 3.841 | 122.3 |
| 1.35 | 16 | slow | 4.108 | 4.119 | -0.005 | 1.000 | 0.029 | 0 | 3.519 | 128.5 |
| 1.40 | 16 | typ | 4.776 | 4.771 | +0.366 | 1.000 | 0.021 | 0 | 3.844 | 123.0 |
| 1.40 | 16 | slow | 4.133 | 4.142 | +0.020 | 1.000 | 0.029 | 0 | 3.523 | 128.1 |
| 1.45 | 16 | typ | 4.810 | 4.798 | +0.393 | 1.000 | 0.021 | 0 | 3.857 | 125.1 |
| 1.45 | 16 | slow | 4.173 | 4.173 | +0.060 | 1.000 | 0.029 | 0 | 3.541 | 128.8 |
| 1.50 | 16 | typ | 4.827 | 4.814 | +0.409 | 1.000 | 0.021 | 0 | 3.858 | 125.6 |
| 1.50 | 16 | slow | 4.190 | 4.189 | +0.076 | 1.000 | 0.029 | 0 | 3.542 | 128.5 |
| 1.60 | 16 | typ | 4.857 | 4.843 | +0.438 | 1.000 | 0.020 | 0 | 3.860 | 126.7 |
| 1.60 | 16 | slow | 4.221 | 4.218 | +0.105 | 1.000 | 0.028 | 0 | 3.544 | 127.9 |

With N9/N10 at 0.50 um the least passing width is 1.40 um (slow margin +0.020 V), and 1.35 um misses by 5 mV. Every other row holds at every point. The one-row arrangement at 1.10 um (23 sites) loses more than 1.2 V of margin, because X's wiring runs the length of the row, so the window 1.01 to 1.10 must never be used. In the 16-site arrangement X and X_N peak within 15 mV of each other, against 0.31 to 0.37 V apart in the 12-site cell.

## 2. Where the energy of N9/N10 goes

### Schematic, per stage and per device

Run: `benches/probes/run_probe.sh benches/probes/cpal_energy.sp typ` and `... slow` (schematic devices, n5_w = 1.0, all four variants in one deck). The energies are per cycle, averaged over cycles 8 to 12. "Without" has no N9/N10.

| figure (fJ or fC per cycle) | typ without | typ 0.3 | typ 0.4 | typ 0.5 | slow without | slow 0.3 | slow 0.4 | slow 0.5 |
|---|---|---|---|---|---|---|---|---|
| PHI1 (stage 1, drives stage 2) | 18.74 | 25.61 | 27.58 | 29.53 | 17.15 | 22.77 | 24.50 | 26.23 |
| PHI2 (stage 2, drives stage 3) | 18.98 | 25.89 | 27.85 | 29.79 | 17.42 | 23.08 | 24.81 | 26.54 |
| PHI3 (stage 3, 20 fF load) | 19.84 | 19.15 | 19.34 | 19.58 | 31.13 | 29.41 | 30.03 | 30.75 |
| three phases | 57.56 | 70.65 | 74.77 | 78.90 | 65.70 | 75.27 | 79.34 | 83.52 |
| PHI1 drawn | 78.67 | 82.98 | 85.20 | 87.38 | 66.05 | 69.66 | 71.57 | 73.46 |
| PHI1 returned | 59.93 | 57.37 | 57.62 | 57.85 | 48.90 | 46.89 | 47.07 | 47.23 |
| VDD, net | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | 0.00 | 0.00 | 0.00 |
| energy handed from stage 1 to stage 2's inputs | 12.00 | 17.84 | 19.50 | 21.14 | 9.53 | 14.34 | 15.70 | 17.05 |
| stage 2, N1 to N4 absorbed | 13.94 | 17.24 | 19.02 | 20.74 | 11.16 | 13.78 | 15.24 | 16.66 |
| stage 2, N9 and N10 absorbed | | 2.94 | 2.76 | 2.63 | | 2.48 | 2.34 | 2.24 |
| stage 1, N7 and N8 absorbed | 2.92 | 3.66 | 3.92 | 4.16 | 3.08 | 3.74 | 3.96 | 4.20 |
| stage 1, N5, N6, P1, P2 absorbed | 2.01 | 2.00 | 2.08 | 2.19 | 3.08 | 2.98 | 3.16 | 3.34 |
| charge through stage 2's pass pairs, in (and dumped) | 8.17 fC | 9.03 fC | 9.83 fC | 10.64 fC | 7.01 fC | 7.72 fC | 8.43 fC | 9.14 fC |
| of which through N9/N10 into X, X_N | | 7.27 fC | 7.45 fC | 7.61 fC | | 6.20 fC | 6.36 fC | 6.51 fC |
| stage 2 X peak, X lowest (V) | 4.90, -0.52 | 5.19, -0.48 | 5.13, -0.45 | 5.08, -0.43 | 4.30, -0.49 | 4.58, -0.44 | 4.52, -0.42 | 4.46, -0.40 |

The totals reproduce the figures quoted in the architecture (57.2, 70.3 and 78.5 fJ) to within 0.4 fJ. The energy that a device "absorbs" is the sum of terminal voltage times terminal current over whole cycles, which in steady state is the energy dissipated in it.

At typ the isolation at 0.5 um adds 10.8 fJ to each stage that drives another stage (PHI1 18.7 to 29.5 fJ) and nothing to the last stage (PHI3 19.8 to 19.6 fJ). That 10.8 fJ is spent as follows:

| where (typ, 0.5 um against none) | fJ per cycle |
|---|---|
| stage 2's input pairs N1 to N4 (charging XI through the diode-connected N1/N3, clearing it through N2/N4) | +6.80 |
| N9 and N10 themselves | +2.63 |
| stage 1's clamps N7/N8, which sink the charge that stage 2 dumps into the low input rail | +1.24 |
| stage 1's transmission gates N5, N6, P1, P2 | +0.18 |
| less the bootstrap energy that PHI2 feeds back into the input network through X | -0.28 |
| not assigned (numerical) | +0.22 |

PHI1 draws 8.7 fJ more and gets 2.1 fJ less back. The input pairs now move 10.6 fC a cycle against 8.2 fC (+30 %). X itself needs less (7.6 fC), because it no longer carries the pass devices' junctions, and XI holds the other 3.0 fC (the drains of N1 and N2, N9's source junction, and N9's channel, which holds charge while XI is low and N9 is fully on). That charge is never returned to the phase. It is dumped at each return to zero, when the other input rail rises and N2 (or N4) clears XI and, through N9, X into the input rail that stage 1 holds at VSS. The loss per unit charge in the pairs also rises (1.71 to 1.95 fJ/fC at typ), so their energy grows faster than the charge they move.

N9's gate coupling costs VDD nothing. The net VDD energy is below 0.01 fJ per cycle in every variant, so the charge that N9's gate takes from VDD while its channel forms is returned when it goes. N9's gate-drain overlap was not separated from its channel, because both sit between the same nodes and the deck senses terminals, not capacitances.

A narrower N9 helps because the XI charge scales with N9's width, while N9's own dissipation rises only slightly (2.63 to 2.94 fJ from 0.5 to 0.3 um).

### Extracted, per stage

Run: `CELL=build/probes/CPAL_BUF_TAG.spice TAG=TAG benches/probes/run_probe.sh benches/probes/cpal_chain_split.sp CORNER`, on the netlists that the sweeps kept. All points are 16 sites except the first.

| N9/N10 (um) | n5_w (um) | corner | PHI1 | PHI2 | PHI3 | total (fJ) |
|---|---|---|---|---|---|---|
| 0.50 | 1.00 (12 sites) | typ | 42.46 | 42.93 | 23.69 | 109.08 |
| 0.50 | 1.40 | typ | 50.77 | 51.27 | 20.94 | 122.98 |
| 0.40 | 1.40 | typ | 48.99 | 49.49 | 20.86 | 119.34 |
| 0.30 | 1.40 | typ | 47.10 | 47.60 | 20.80 | 115.50 |
| 0.30 | 1.30 | typ | 45.90 | 46.39 | 22.07 | 114.36 |
| 0.50 | 1.00 (12 sites) | slow | 38.89 | 39.52 | 39.05 | 117.46 |
| 0.50 | 1.40 | slow | 46.09 | 46.78 | 35.24 | 128.11 |
| 0.40 | 1.40 | slow | 44.52 | 45.20 | 34.99 | 124.71 |
| 0.30 | 1.40 | slow | 42.86 | 43.55 | 34.78 | 121.19 |
| 0.30 | 1.30 | slow | 42.13 | 42.80 | 37.10 | 122.03 |

On the extracted cell the pattern is the same as in the schematic. Going from 0.5 to 0.3 um saves 3.7 fJ on each driving stage (typ) and leaves the last stage unchanged.

### Sizing N9/N10 against the bootstrap margin

Runs: `N9_W=0.30 benches/probes/n5_w_sweep.sh 1.0 1.4`, `TAG=n9_0.30b N9_W=0.30 benches/probes/n5_w_sweep.sh 1.2 1.3 1.35`, `N9_W=0.30 benches/probes/n5_w_sweep.sh 1.25`, `N9_W=0.40 benches/probes/n5_w_sweep.sh 1.0 1.3 1.4` (extracted).

| N9/N10 (um) | n5_w (um) | sites | margin typ | margin slow | stress typ | stress slow | energy typ | energy slow |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 1.00 | 23 | -1.278 | -1.517 | 3.818 | 3.476 | 134.5 | 158.2 |
| 0.30 | 1.20 | 16 | +0.320 | -0.017 | 3.844 | 3.527 | 114.1 | 123.7 |
| 0.30 | 1.25 | 16 | +0.340 | +0.005 | 3.845 | 3.528 | 114.2 | 122.8 |
| 0.30 | 1.30 | 16 | +0.360 | +0.024 | 3.845 | 3.526 | 114.4 | 122.0 |
| 0.30 | 1.35 | 16 | +0.379 | +0.046 | 3.847 | 3.529 | 114.9 | 121.5 |
| 0.30 | 1.40 | 16 | +0.398 | +0.067 | 3.850 | 3.534 | 115.5 | 121.2 |
| 0.40 | 1.00 | 23 | -1.270 | -1.508 | 3.810 | 3.463 | 137.4 | 160.7 |
| 0.40 | 1.30 | 16 | +0.342 | -0.009 | 3.842 | 3.521 | 118.2 | 125.6 |
| 0.40 | 1.40 | 16 | +0.384 | +0.039 | 3.847 | 3.528 | 119.3 | 124.7 |
| 0.50 | 1.40 | 16 | +0.366 | +0.020 | 3.844 | 3.523 | 123.0 | 128.1 |

Every point kept swing_frac at 1.000, low_frac between 0.020 and 0.031, and no pattern error. A narrower N9 raises the margin (less capacitance on X) and lowers the energy, and the stress hardly depends on the width. At n5_w = 1.0, N9/N10 below 0.5 um push the generator into the 23-site one-row arrangement, which fails badly. That does not matter once n5_w is above 1.105, where every width gives 16 sites. 0.30 um is the recommended width. Narrower was not tried, because 0.26 um is the least width that the core contacts (see the next section).

## 3. Pull-downs on X and X_N

N11 (drain X, gate X_N, source VSS) and N12 (drain X_N, gate X, source VSS) were added to both the cell source and the schematic, with N9/N10 at 0.50 um.

Runs: `SCHEMATIC=1 benches/probes/n5_w_sweep.sh 1.0 1.4` (reference), `SCHEMATIC=1 PULLDOWN_W=W PULLDOWN_L=L benches/probes/n5_w_sweep.sh ...`, and the same without `SCHEMATIC` for the extracted points.

| pull-down W/L (um) | n5_w | netlist | corner | margin | swing_frac | low_frac | pattern_errors | stress_v (bench) | energy_fj |
|---|---|---|---|---|---|---|---|---|---|
| none | 1.4 | schematic | typ | +0.790 | 1.000 | 0.012 | 0 | 3.773 | 84.5 |
| none | 1.4 | schematic | slow | +0.462 | 1.000 | 0.017 | 0 | 3.439 | 82.9 |
| 0.30/0.45 | 1.0 | schematic | typ | -0.150 | 1.000 | 0.013 | 0 | 3.326 | 114.9 |
| 0.30/0.45 | 1.0 | schematic | slow | -0.549 | 1.000 | 0.018 | 0 | 3.033 | 121.7 |
| 0.30/0.45 | 1.4 | schematic | typ | +0.159 | 1.000 | 0.012 | 0 | 3.326 | 118.7 |
| 0.30/0.45 | 1.4 | schematic | slow | -0.234 | 1.000 | 0.017 | 0 | 3.034 | 116.7 |
| 0.30/0.90 | 1.4 | schematic | typ | -0.211 | 1.000 | 0.012 | 0 | 3.335 | 123.6 |
| 0.30/0.90 | 1.4 | schematic | slow | -0.609 | 1.000 | 0.017 | 0 | 3.047 | 124.4 |
| 0.26/0.45 | 1.4 | schematic | typ | +0.225 | 1.000 | 0.012 | 0 | 3.326 | 114.6 |
| 0.26/0.45 | 1.4 | schematic | slow | -0.143 | 1.000 | 0.017 | 0 | 3.035 | 112.5 |
| 0.15/0.45 | 1.4 | schematic | typ | +0.419 | 1.000 | 0.012 | 0 | 3.327 | 104.4 |
| 0.15/0.45 | 1.4 | schematic | slow | +0.095 | 1.000 | 0.017 | 0 | 3.035 | 102.2 |
| 0.30/0.45 | 1.4 | extracted, 29 sites | typ | -0.779 | 1.000 | 0.041 | 0 | 3.330 | 197.2 |
| 0.30/0.45 | 1.4 | extracted, 29 sites | slow | -1.085 | 1.000 | 0.043 | 0 | 3.049 | 212.9 |
| 0.26/0.45 | 1.4 | extracted, 29 sites | typ | -0.751 | 1.000 | 0.041 | 0 | 3.334 | 193.2 |
| 0.26/0.45 | 1.4 | extracted, 29 sites | slow | -1.062 | 1.000 | 0.043 | 0 | 3.054 | 209.1 |
| 0.26/0.45 | 2.0 | extracted, 29 sites | typ | -0.336 | 1.000 | 0.017 | 0 | 3.337 | 184.1 |
| 0.26/0.45 | 2.0 | extracted, 29 sites | slow | -0.744 | 1.000 | 0.024 | 0 | 3.052 | 188.8 |

The pull-downs do hold the rail that evaluates 0. On the extracted cell the lowest X is -0.03 V against -0.54 V without them, and N9's own stress falls to 3.33 V (typ). The bootstrap margin is lost, though. In the schematic it fails at slow for every drawable size, and a longer L is worse, because the pull-down's gate loads the other node and the pair fights while one node is still charged from the cycle before and the other is being precharged. Only W = 0.15 um holds in the schematic, and the core refuses it ("device N11 is too narrow for a contact in each finger"). 0.26 um is the least width it draws.

The core generates and routes the 14-device cell, but only in one row: 29 sites at L = 0.45 and 33 sites at L = 0.60 or 0.90, at every n5_w tried (1.0 to 2.0), against 12 or 16 without them. The long X and X_N wiring of that row takes the extracted margin to about -0.75 V (typ) and -1.06 V (slow) at 1.4 um, and it stays negative at 2.0 um.

The bench's `stress_v` also hides the cost, because it does not cover N11 and N12. `cpal_chain_split.sp` on the extracted 0.26/0.45 cell (n5_w = 1.4) shows N11 and N12 at VGD 3.85 V, VGS 3.84 V and VDS 3.65 V (typ) and 3.21 V at slow, as much as N9 had without them at typ, although X and X_N bootstrap poorly in that cell. The drain of N11 is X and its gate is X_N, so in a cell that bootstraps properly they see the full peak. On the recommended cell (without pull-downs) the same deck gives 5.01 V gate to drain and 4.77 V drain to source for where N11 would sit. The pull-downs move the stress from N9/N10 onto devices that see more of it, so they must not be kept.

### N9/N10 gate on VDD or on a tie

This was reasoned, not simulated. The gate of N9 carries no DC current, and the net energy from VDD is below 0.01 fJ per cycle in every run, so a tie device (TIEHI-like) would pass almost no current and would bias the gate at the same VDD. The precharge level, the margin and the stress (VDD less the undershoot of X, 3.84 V) would not change. A tie would only add a device, sites and wiring to the cell, and would matter only for ESD or rail transients at the gate, which no bench here models. Tying the gate lower (for example VDD - VTN through a diode-connected device) would cut N9's VGS by about VTN but would also clamp X's precharge near VDD - 2 VTN, which the margin cannot afford. That variant was not tried. Keeping the gates on the VDD rail inside the cell is therefore the right choice.

## 4. Stress per device for the recommended cell

Run: `CELL=build/probes/CPAL_BUF_n9_0.30b_n5_1.3.spice TAG=n9_0.30b_n5_1.3 benches/probes/run_probe.sh benches/probes/cpal_chain_split.sp typ` and `... slow`. This is N9/N10 at 0.30 um and n5_w = 1.30, extracted. The largest of VGD, VGS and VDS equals the bench's `nK_stress_v` for every device. VGB is listed apart because the bench does not count it.

| device | typ (V) | slow (V) | pair that sets it | when | VGB typ, slow (V) |
|---|---|---|---|---|---|
| N1 | 2.474 | 2.165 | VGD = VDS (gate and source on A, drain XI) | XI holds its precharge after A has returned to 0 | 3.30, 3.00 |
| N2 | 3.300 | 2.998 | VGS (A_N high, A low) | evaluation with A_N high | 3.30, 3.00 |
| N3 | 2.538 | 2.228 | VGD = VDS (XIN against A_N) | as N1 | 3.30, 3.00 |
| N4 | 3.300 | 2.998 | VGS (A high, A_N low) | evaluation with A high | 3.30, 3.00 |
| N9 | 3.845 | 3.526 | VGD, VGS 6 mV lower (VDD against X and XI) | X and XI float near 0 and couple to -0.55 V (typ) as PHI falls | 3.30, 3.00 |
| N10 | 3.835 | 3.511 | VGD (VDD against X_N) | as N9, X_N at -0.54 V | 3.30, 3.00 |
| N5 | 3.552 | 3.281 | VGS (PHI against X) | on the rail that evaluates 0, X sits below VSS while PHI is still high or falling | 4.77, 4.14 |
| N6 | 3.471 | 3.204 | VGS (PHI against X_N) | as N5 | 4.77, 4.14 |
| P1 | 3.301 | 3.001 | VGS, with VGD and VDS within 1 mV | the rails at 0 and PHI | 3.63, 3.34 |
| P2 | 3.301 | 3.001 | VDS, with VGD and VGS within 1 mV | as P1 | 3.66, 3.37 |
| N7 | 3.300 | 3.000 | VGS = VDS (Y_N, Y against VSS) | full swing of the outputs | 3.30, 3.00 |
| N8 | 3.300 | 3.000 | VGS = VDS | as N7 | 3.30, 3.00 |

Against the 3.3 V VGS rating and the 3.6 V stress row, N9, N10 (3.84 V) and N5 (3.55 V) exceed 3.3 V at typ, and only N9/N10 exceed 3.6 V. At slow every device is within 3.6 V, and N9/N10 (3.53 V) and N5 (3.28 V) are the highest. N5's and N6's gate-to-bulk voltage reaches the bootstrap peak (4.77 V typ), but the channel is inverted at that moment and shields the oxide from the bulk. Both the N9 and the N5 figures come from the same undershoot of the floating node, so a cure for it must keep X and X_N at 0 without a device that sees the bootstrapped node. The pull-down above fails that test.

## What was not done

- N5 stress and the per-device split for widths other than the recommended one were read from the bench's `nK_stress_v` only.
- No n5_w between 1.20 and 1.25 (N9/N10 at 0.30 um) was run, so the least width is known on a 0.05 um grid.
- N9/N10 narrower than 0.30 um, a lower gate bias for N9/N10, and a tie device were not simulated.
- The schematic energy split was run at n5_w = 1.0 only. The extracted split is by phase and not by device, because the extracted netlist has no terminal sensing.
- signoff's drawn checks (drc, lvs beyond what `signoff extract` does, pex, lef) were not run on the study's variants. They run on the recommended cell in every `signoff run`, and drc and lvs on the width variants of `signoff/variants.toml`.

## 5. The width of N9 and N10 that the generator draws

Each width of N9 and N10 was generated with `build/core/oxtrel cell` at every `n5_w` from 0.30 to 4.0 um in steps of 0.05 um, and at 2.33 and 2.335 um. The table gives the width in sites.

| N9, N10 (um) | 0.30 to 1.00 | 1.05 to 1.10 | 1.15 to 2.05 | 2.10 to 2.20 | 2.25 to 2.33 | 2.335 to 4.0 |
|---|---|---|---|---|---|---|
| 0.30 | 23 | 23 | 16 | 23 | not routed | 20 |
| 0.40 | 23 | 23 | 16 | 23 | not routed | 20 |
| 0.45 | 12 | 23 | 16 | 17 | 17 | 20 |
| 0.50 | 12 | 23 | 16 | 17 | 17 | 20 |

At 0.30 and 0.40 um the cell falls back to one row where it should have two tiers, and from 2.25 to 2.33 um no placement routes ("nets cannot be routed without overlap: Y Y_N PHI"). At 0.45 um, swept again in steps of 0.005 um, the cell is 12 sites up to 1.00 um, 23 from 1.005 to 1.10 um and at 2.085 um, 16 from 1.105 to 2.08 um, 17 from 2.09 to 2.33 um and 20 from 2.335 um, and every width generates.

Run: `N9_W=0.45 benches/probes/n5_w_sweep.sh 1.30 1.35 1.40` (extracted).

| n5_w (um) | sites | corner | x_margin_v | swing_frac | low_frac | pattern_errors | stress_v | energy_fj |
|---|---|---|---|---|---|---|---|---|
| 1.30 | 16 | typ | +0.335 | 1.000 | 0.021 | 0 | 3.840 | 119.9 |
| 1.30 | 16 | slow | -0.012 | 1.000 | 0.029 | 0 | 3.518 | 127.2 |
| 1.35 | 16 | typ | +0.356 | 1.000 | 0.021 | 0 | 3.843 | 120.4 |
| 1.35 | 16 | slow | +0.013 | 1.000 | 0.029 | 0 | 3.521 | 126.6 |
| 1.40 | 16 | typ | +0.376 | 1.000 | 0.021 | 0 | 3.846 | 121.1 |
| 1.40 | 16 | slow | +0.037 | 1.000 | 0.029 | 0 | 3.525 | 126.3 |

The figures at 1.35 um equal those of the chain bench on the library cell. Section 4's per-device figures were taken on the cell with N9 and N10 at 0.30 um. The CPAL_BUF datasheet gives them for the library cell, from the chain bench.
