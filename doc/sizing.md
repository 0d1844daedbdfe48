# Sizing

Every cell is sized on its schematic before it is drawn, as the thesis prescribes (sections 3.4 to 3.8). `evwell/sizing.py` simulates the cell at the tt corner with ngspice and searches the device widths with scipy. The result is printed as CDL device lines for `cells/<cell>.cdl`, and the sizer never writes a CDL itself. The layout generator reads the sizes from the CDL, so a new sizing redraws the cell.

```
make size CELL=ev_inv_1     # or python -m evwell.sizing ev_inv_1 --seed 1 --budget 200
```

Sizing runs on demand and never in CI. Each evaluation is one ngspice process with one thread in its own folder under `build/sizing/<cell>/`.

## Bench

| item | gate cells | tie cells |
|---|---|---|
| corner | `mos_tt` of cornerMOSlv, 1.2 V, 25 °C | same |
| stimulus | ideal ramp, 60 ps from 20 to 80 %, rising at 1 ns and falling at 3 ns | output started at the wrong rail by `.ic` |
| load | a fixed capacitor of 10 fF per unit of drive and an identical copy of the cell | 10 fF |
| delay | input 50 % to output 50 %, each output edge | time for the output to reach 90 % (tiehi) or 10 % (tielo) of VDD |
| power | average current of the cell's own VDD and VNW source over one 4 ns period | leakage of a second copy on its own supply, left at its DC point |

VNW is tied to VDD. The kit cell of the same function and drive runs on the same bench first and sets the bounds.

The tie cells get their leakage from a second copy because the first copy's diode-connected gate node is pushed by the output step through the gate-drain capacitance and then settles for nanoseconds.

## Cost

The cost follows the statistical sizing paper's split of strong bounds, weak bounds and objectives (section 3):

- Strong: every output edge is no slower than the kit cell's slower edge on the same bench. A sizing that misses costs 100 plus the sum of log(delay / bound) over the edges that miss.
- Weak: the rise and fall delays of the output differ by at most 5 % of their mean. A sizing that misses costs 10 plus log(mismatch / 5 %). Tie cells have one edge and no weak bound.
- Objective: log(P / P_kit), where P_kit is the kit cell's power on the same bench.

A sizing that misses a strong bound therefore always loses to one that meets it, whatever the power.

## Search

Each device's total width is one variable, from one 0.15 µm finger up to its most fingers across the template's band (0.74 µm for the NMOS, 1.12 µm for the PMOS). The most fingers are the schematic's ng unless the cell's target allows more. A width is split into the fewest fingers that fit the band, and each finger is snapped to the 5 nm grid.

The search starts at the schematic's sizes. scipy's `dual_annealing` with a fixed seed and no local search takes 60 % of a fixed count of objective calls. A compass search on the grid then starts from the best sizing found, steps each width by 0.08 µm up and down, and halves the step down to 5 nm, until the count is used or the step is below the grid. Every distinct sizing on the grid is simulated once, so the ngspice runs are fewer than the calls. The result is the least costly sizing simulated, the first one on a tie. `tests/test_sizing.py` runs the search on a stand-in evaluator whose power grows with one width and falls with the other, in both orders, and the result must be the least power it returned.

## Results

All runs used seed 1 and the default budget (200 calls, 400 for ev_buf_2) on 2026-12-20. The five sizings ran at the same time on the 8-core machine while two layout runs shared it, so the times are wall-clock times under load.

| cell | kit cell | bound (ps) | kit: power, rise, fall | sized: power, rise, fall | runs | calls | time (s) |
|---|---|---|---|---|---|---|---|
| ev_inv_1 | sg13g2_inv_1 | 70.35 | 5.804 µW, 70.35 ps, 63.01 ps | 5.592 µW, 70.26 ps, 70.29 ps | 136 | 149 | 112 |
| ev_inv_4 | sg13g2_inv_4 | 67.30 | 21.52 µW, 67.30 ps, 60.47 ps | 20.92 µW, 67.19 ps, 67.22 ps | 142 | 169 | 113 |
| ev_buf_2 | sg13g2_buf_2 | 102.79 | 12.93 µW, 100.56 ps, 102.79 ps | 12.41 µW, 102.70 ps, 102.68 ps | 317 | 343 | 348 |
| ev_tiehi | sg13g2_tiehi | 69.82 | 58.0 pW, 69.82 ps | 28.6 pW, 69.78 ps | 133 | 149 | 80 |
| ev_tielo | sg13g2_tielo | 44.54 | 57.8 pW, 44.54 ps | 34.4 pW, 44.49 ps | 135 | 145 | 81 |

The sized devices, as written into the CDLs:

| cell | device | role | w (µm) | ng |
|---|---|---|---|---|
| ev_inv_1 | MN1 | pull-down | 0.60 | 1 |
| ev_inv_1 | MP1 | pull-up | 1.085 | 1 |
| ev_inv_4 | MN1 | pull-down | 2.42 | 4 |
| ev_inv_4 | MP1 | pull-up | 4.38 | 4 |
| ev_buf_2 | MN1, MP1 | first stage | 0.64, 0.99 | 1, 1 |
| ev_buf_2 | MN2, MP2 | output stage | 1.30, 1.91 | 2, 2 |
| ev_tiehi | MN1 | diode that holds n1 low | 0.525 | 1 |
| ev_tiehi | MP1 | output | 2.00 | 2 |
| ev_tielo | MP1 | diode that holds n1 high | 0.905 | 1 |
| ev_tielo | MN1 | output | 1.35 | 2 |

On this bench the kit cells' two edges differ by 2 to 11 %. The sizer narrows the faster side until both edges sit at the bound, which also saves 3 to 4 % of power.

The tie cells need a two-finger output device to recover as fast as the kit's. The kit's tie cells drive their output from a chain of four devices whose gates are all actively driven. Ours use one diode-connected device and one output device, so that every internal node already sits at the level towards which a particle strike pushes it. The diode node is weakly held, so the output device is wider than the kit's.

## ev_inv_1

ev_inv_1 was first drawn with sg13g2_inv_1's sizes (0.74 µm and 1.12 µm). Its sizing changed them to 0.60 µm and 1.085 µm, so the cell was redrawn from the new CDL. It keeps its 4 sites, and only the output pin's shapes in its LEF changed.

| run of `python -m evwell.sizing ev_inv_1`, seed 1, 200 calls | start | ngspice runs | objective calls | wall-clock time |
|---|---|---|---|---|
| first, beside four other sizings and two layout runs | 0.74 µm, 1.12 µm | 136 | 149 | 112 s |
| second, on the sized CDL with the machine otherwise idle | 0.60 µm, 1.085 µm | 134 | 141 | 99 s |

The second run kept the sizes, so the sizing is a fixed point of the search. Both runs stopped before their 200 calls, because the compass search ran out of step size. One ngspice run of the inverter bench takes about 0.55 s on its own, and the kit cell's reference run comes first.

## Checks of the sizer's figures

`tests/test_sizing.py` compares two figures with a second source at one point each:

| figure | second source | ratio |
|---|---|---|
| ev_inv_1 average power at its sized schematic | C·V²·f of the 10 fF load and the copy's input, plus the internal energy (crowbar and the cell's own capacitance) and leakage from the kit's typical Liberty for sg13g2_inv_1 at 60 ps and the same load, scaled by total device width | 1.056 (5.592 µW against 5.296 µW) |
| sg13g2_inv_1 rise and fall delay on the sizing bench | the kit's cell_rise and cell_fall tables at 60 ps and 12.87 fF, interpolated | 0.985 and 0.964 |
| sg13g2_tiehi leakage on the tie bench | cell_leakage_power of the kit's typical Liberty | 1.00 (58.03 pW against 58.07 pW) |
| sg13g2_tiehi recovery to 90 % on the tie bench | C·dV/I integrated from 0 to 90 % of VDD over a DC sweep of its output current | 1.12 (69.8 ps against 62.1 ps) |

The power and recovery tests fail outside 0.75 to 1.25, the leakage test outside 0.9 to 1.1, and the delay test outside 0.95 to 1.05, which catches a factor of 2 in power and swapped edges, whose tables differ by 8 to 12 % at this point. The kit's tables come from another characteriser on its extracted layout, and ours from a schematic. Our characteriser reads the extracted sg13g2_inv_1 3 to 5 % faster than the kit's Liberty at the median (`doc/characterisation.md`), which is about the difference left here. The ratios above are from the pytest run of 2026-12-20.

The same integral gives 40.7 ps for the sized ev_tiehi, whose bench recovery is 69.8 ps, 1.7 times longer. The output step kicks the diode-held node n1 through the output device's gate-drain capacitance, and the diode brings it back slowly, so the quasi-static integral does not hold for our tie cells. The kit cell drives every inner node, so its recovery is the one compared.
