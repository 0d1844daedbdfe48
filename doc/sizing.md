# Sizing

Every cell is sized on its schematic before it is drawn, as the thesis prescribes (sections 3.4 to 3.8). `evwell/sizing.py` simulates the cell with ngspice and searches the device widths with scipy. The result is printed as CDL device lines for `cells/<cell>.cdl`, and the sizer never writes a CDL itself. The layout generator reads the sizes from the CDL, so a new sizing redraws the cell.

```
make size CELL=ev_inv_1     # or python -m evwell.sizing ev_inv_1 --seed 1 --budget 200
```

Sizing runs on demand and never in CI. Each evaluation runs the bench and then, for a gate cell, four table decks side by side, each one ngspice process with one thread in its own folder under `build/sizing/<cell>/run_<n>/`.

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

## Table points

A gate cell is also timed at 16 points of its delay table, at tt and at ss, with the characteriser's ramp, loads, time step and thresholds (`doc/characterisation.md`):

| index | values |
|---|---|
| slews, positions 1, 5, 9 and 12 of the delay index | 18.6, 96.6, 951.9 and 2507.4 ps |
| loads at drive 1, the same positions | 1, 12.2, 64.8 and 300 fF; times the drive except the first |
| corners | tt (mos_tt, 1.2 V, 25 °C) and ss (mos_ss, 1.08 V, 125 °C), VNW = VDD |

The points hold the fastest and slowest input slew with the least and the largest load. The cell drives a plain capacitor, as in the characteriser, and one deck per corner and input edge runs the 16 points in a `.control` loop. Every stage node of a multi-stage cell is timed too. The chain of stages is traced back from the output through the gates of the devices on each net, so ev_buf_2 gives A to n1 and n1 to X.

At each point and corner the sizer takes the mismatch of the output, |d_rise − d_fall| over their mean, and for a multi-stage cell the skew of each stage, |d_rise − d_fall| of that stage over the same mean of the output's delays. A stage's own delay can be negative at a slow input edge, because the stage switches as its input passes the stage's threshold, before the 50 % point, so it is not used as the divisor. The figure that the cost uses is the median over the 16 points, for the output and for each stage at each corner.

The positions are taken from our own index, because the library's figure is the median over our 12 × 12 table, which is dense at small slews and loads. We compared the two in a one-off probe, the characteriser's decks on the schematic netlists, not kept as a study. For ev_inv_1 the median over the 16 points was within 0.1 points of the whole table's at both corners at its sizes, and within 1 point at the other sizes probed. For ev_buf_2 it read 1 to 2 points high at tt and within 0.7 points at ss at the sizings that match well, and 4 and 2 points high at its old sizing.

## Cost

The cost follows the statistical sizing paper's split of strong bounds, weak bounds and objectives (section 3):

- Strong: every output edge on the bench is no slower than the kit cell's slower edge on the same bench, and every input's capacitance is within 1.3 times the kit cell's (next section). A sizing that misses costs 100 plus the sum of log(figure / bound) over the figures that miss. Its table decks are not run, because they cannot change its cost.
- Weak: the rise and fall delays on the bench differ by at most 5 % of their mean, and every table median (output and stages, tt and ss) is at most 3 %. A sizing that misses costs 10 plus the sum of log(figure / bound) over the figures that miss, plus its power term. Tie cells have one edge and no weak bound.
- Objective: log(P / P_kit), where P_kit is the kit cell's power on the bench.

A sizing that misses a strong bound therefore always loses to one that meets it, whatever the power. Between two sizings that both miss a match, a factor in mismatch weighs as much as the same factor in power. Without the power term the widths could drift up unchecked, because matching hardly depends on a cell's scale. The table aim of 3 % sits below the library's 5 % to leave room for extraction. Inverters cannot reach it at tt and ss at once, so they stay in the weak tier.

## Input capacitance bound

A cell that matches its own edges by loading its driver moves the mismatch upstream, so every input is held within 1.3 times the capacitance of the same input of the kit cell of the same function and drive. The bound is defined on extracted cells, both measured by our characteriser, in every view that `make lib` builds. The sizer measures the schematic, so it adds the wiring that our template puts on an input:

(C_schematic + C_wiring) / C_kit,extracted ≤ 1.3, in each of the six views' corners

- C_schematic is the characteriser's pin capacitance deck (`characterise.capacitance_jobs`, the mean of the rising and falling ramp) on the sizing's schematic netlist, at tt and ss with VNW = VDD and with each trim. The six runs go beside the bench deck in every evaluation and add about a second.
- C_kit,extracted is the kit cell's `capacitance` in `build/kit/kit_tt.lib` or `kit_ss.lib` from `make kit-lib`, the view of the corner's process. The sizer stops when they are missing.
- C_wiring is `TEMPLATE_WIRING_FF` in `evwell/sizing.py`, the larger of the two cells' figures below in each view.

We measured the wiring with `python -m evwell.sizing --wiring ev_inv_1 ev_buf_2` on 2026-12-21, the extracted figure from the views of `make lib` less the schematic figure on the same deck. The committed constant is the last measurement, on the cells as committed:

| cell | first stage | tt | ss | tt, VDD − 0.3 V | tt, VDD + 0.3 V | ss, VDD − 0.3 V | ss, VDD + 0.3 V |
|---|---|---|---|---|---|---|---|
| ev_inv_1 | one finger each | 0.272 | 0.339 | 0.255 | 0.286 | 0.319 | 0.354 |
| ev_buf_2, as committed | NMOS one finger, PMOS two | 0.448 | 0.516 | 0.431 | 0.463 | 0.496 | 0.532 |
| ev_buf_2, second run below | NMOS one finger, PMOS two | 0.373 | 0.447 | 0.355 | 0.388 | 0.426 | 0.463 |
| ev_buf_2, first run below | one finger each | 0.273 | 0.341 | | | | |
| ev_buf_2, before the bound | two fingers each | 0.274 | 0.398 | | | | |

All figures are in fF. The wiring is 0.26 to 0.53 fF and grows with the first stage's fingers and the straps between them. It is less than the extracted capacitors alone suggest (0.46 fF from A to the rails and 0.40 fF from A to Y in ev_inv_1, which the Miller effect doubles). The schematic's devices take the kit model's default `pre_layout=1`, which lengthens the gate overlap and adds a fringe term as an estimate of the layout, while the extracted devices carry `pre_layout=0` beside the drawn capacitors. The difference of the two, on the same deck, is what the bound needs. Because the wiring depends on the drawing, a sizing that changes a stage's fingers must be measured again once drawn, and `make lib` holds the drawn cell to the bound in every view (`doc/characterisation.md`).

## Search

Each device's total width is one variable, from one 0.15 µm finger up to its most fingers across the template's band (0.74 µm for the NMOS, 1.12 µm for the PMOS). The most fingers are the schematic's ng unless the cell's target allows more. A width is split into the fewest fingers that fit the band, and each finger is snapped to the 5 nm grid.

The search starts at the schematic's sizes. scipy's `dual_annealing` with a fixed seed and no local search takes 60 % of a fixed count of objective calls. A compass search on the grid then starts from the best sizing found, steps each width by 0.08 µm up and down, and halves the step down to 5 nm, until the count is used or the step is below the grid. Every distinct sizing on the grid is simulated once, so the ngspice runs are fewer than the calls. The result is the least costly sizing simulated, the first one on a tie. `tests/test_sizing.py` runs the search on a stand-in evaluator whose power grows with one width and falls with the other, in both orders, and the result must be the least power it returned.

## Results

The gate cells were sized again on 2026-12-21 with the table points, seed 1 and the default budget (200 calls, 800 for ev_buf_2). The three sizings ran side by side on the 8-core machine. ev_buf_2 was then sized again under the input capacitance bound, alone on the same machine, and its row gives the last of those runs (below). The tie cells have no table and keep their sizing of 2026-12-20.

| cell | kit cell | bound (ps) | kit: power, rise, fall | sized: power, rise, fall | runs | calls | time (s) |
|---|---|---|---|---|---|---|---|
| ev_inv_1 | sg13g2_inv_1 | 70.35 | 5.804 µW, 70.35 ps, 63.01 ps | 5.592 µW, 70.26 ps, 70.29 ps | 134 | 141 | 126 |
| ev_inv_4 | sg13g2_inv_4 | 67.30 | 21.52 µW, 67.30 ps, 60.47 ps | 20.99 µW, 66.96 ps, 66.66 ps | 135 | 145 | 142 |
| ev_buf_2 | sg13g2_buf_2 | 102.79 | 12.93 µW, 100.56 ps, 102.79 ps | 12.12 µW, 101.67 ps, 102.44 ps | 512 | 529 | 663 |
| ev_tiehi | sg13g2_tiehi | 69.82 | 58.0 pW, 69.82 ps | 28.6 pW, 69.78 ps | 133 | 149 | 80 |
| ev_tielo | sg13g2_tielo | 44.54 | 57.8 pW, 44.54 ps | 34.4 pW, 44.49 ps | 135 | 145 | 81 |

The sizer printed these medians over the 16 table points, on the schematic. The stage figures are ev_buf_2's first stage (to n1) and second stage (to X).

| cell | kit cell, tt / ss | start, tt / ss | sized, tt / ss | sized stages, tt / ss |
|---|---|---|---|---|
| ev_inv_1 | 10.57 / 8.42 % | 3.01 / 4.29 % | 3.01 / 4.29 % | |
| ev_inv_4 | 10.72 / 9.33 % | 3.39 / 4.21 % | 3.63 / 3.62 % | |
| ev_buf_2 | 11.68 / 8.53 % | 3.28 / 3.00 % | 4.70 / 3.01 % | n1 2.87 / 2.69 %, X 2.16 / 3.09 % |

The library's own figure, read from the Liberty of every view, is in `doc/characterisation.md`.

- ev_inv_1 kept its sizes. No sizing that the search tried had a lower cost than the one it started from.
- ev_inv_4 moved by 40 nm in each device, trading 0.6 points at ss for 0.2 at tt.
- ev_buf_2 was sized again under the input bound (below). The first stage is about half as wide as before, one NMOS finger of 0.60 µm and two PMOS fingers of 1.13 µm in all, and the output stage is as before within 10 nm. Its input is at 0.92 to 0.93 of the bound in the six views with the wiring of that run, and at 0.94 to 0.95 with the committed wiring. The table medians are 4.70 % at tt and 3.01 % at ss, against 3.25 and 2.99 % without the bound. The cell draws 6.3 % less power than sg13g2_buf_2 on the bench.

The first stage of ev_buf_2 was allowed two fingers after a first run with one, in which both first-stage devices ended at their one-finger limit and the table median stayed at 8.3 % at tt. That run still took its points from the kit's grid. The budget was raised from 400 to 800 calls after a run of 400 calls stopped at a cost of 10.92, which another sizing evaluated in a one-off probe undercut at 10.65, both in the cost of that time, before the power term was added. The run of 800 calls then gave the two-finger sizing both with and without the power term in the weak tier. Under the input bound the target still allows two fingers in each first-stage device.

The sized devices, as written into the CDLs:

| cell | device | role | w (µm) | ng |
|---|---|---|---|---|
| ev_inv_1 | MN1 | pull-down | 0.60 | 1 |
| ev_inv_1 | MP1 | pull-up | 1.085 | 1 |
| ev_inv_4 | MN1 | pull-down | 2.46 | 4 |
| ev_inv_4 | MP1 | pull-up | 4.42 | 4 |
| ev_buf_2 | MN1, MP1 | first stage | 0.60, 1.13 | 1, 2 |
| ev_buf_2 | MN2, MP2 | output stage | 1.08, 1.92 | 2, 2 |
| ev_tiehi | MN1 | diode that holds n1 low | 0.525 | 1 |
| ev_tiehi | MP1 | output | 2.00 | 2 |
| ev_tielo | MP1 | diode that holds n1 high | 0.905 | 1 |
| ev_tielo | MN1 | output | 1.35 | 2 |

ev_inv_4 was redrawn in its 7 sites. ev_buf_2 grew to 8 sites with its two-finger first stage, and it keeps them under the bound, because the first stage's PMOS still takes two fingers.

### ev_buf_2 under the input bound

The search depends on its start, so ev_buf_2 took four runs of seed 1 and 800 calls on the 8-core machine, each started from the schematic that the run before left:

| run | start | bound checked in | wiring used (tt, ss) | runs | calls | time (s) | cost | medians, tt / ss | first stage (µm, fingers) |
|---|---|---|---|---|---|---|---|---|---|
| first | the sizing without the bound | tt, ss | 0.274, 0.398 | 536 | 553 | 488 | 12.94 | 9.52 / 7.16 % | 0.69 / 1, 1.03 / 1 |
| second | the first run's result | tt, ss | 0.273, 0.341 | 513 | 531 | 727 | 10.49 | 3.28 / 3.00 % | 0.72 / 1, 1.14 / 2 |
| third | the second's, PMOS cut to 1.12 µm, one finger allowed | tt, ss | 0.273, 0.341 | 497 | 521 | 505 | 11.96 | 7.84 / 5.12 % | 0.70 / 1, 1.06 / 1 |
| fourth, committed | the second run's result | all six views | 0.373, 0.447 | 512 | 529 | 663 | 10.42 | 4.70 / 3.01 % | 0.60 / 1, 1.13 / 2 |

Each run's wiring was the last measurement at its start. The second run's cell, once drawn, came to 1.303 times sg13g2_buf_2's input at ss with VNW = VDD − 0.3 V, because its two-finger PMOS adds wiring and the bound was then checked at VNW = VDD only. The sizer has since checked all six views, and the fourth run, with that cell's wiring, gives 1.22 to 1.23 times once drawn. The third run tried to keep the cell in 7 sites and gave up more match than the site is worth. The committed wiring is measured on the fourth run's drawing, and no run has been made with it.

The tie cells need a two-finger output device to recover as fast as the kit's. The kit's tie cells drive their output from a chain of four devices whose gates are all actively driven. Ours use one diode-connected device and one output device, so that every internal node already sits at the level towards which a particle strike pushes it. The diode node is weakly held, so the output device is wider than the kit's.

## ev_inv_1

ev_inv_1 was first drawn with sg13g2_inv_1's sizes (0.74 µm and 1.12 µm). Its sizing changed them to 0.60 µm and 1.085 µm, so the cell was redrawn from the new CDL. It keeps its 4 sites, and only the output pin's shapes in its LEF changed.

| run of `python -m evwell.sizing ev_inv_1`, seed 1, 200 calls | start | ngspice runs | objective calls | wall-clock time |
|---|---|---|---|---|
| first, beside four other sizings and two layout runs | 0.74 µm, 1.12 µm | 136 | 149 | 112 s |
| second, on the sized CDL with the machine otherwise idle | 0.60 µm, 1.085 µm | 134 | 141 | 99 s |
| third, with the table points, 2026-12-21 | 0.60 µm, 1.085 µm | 134 | 141 | 126 s |

The second and third runs kept the sizes, so the sizing is a fixed point of the search. Every run stopped before its 200 calls, because the compass search ran out of step size. One ngspice run of the inverter bench takes about 0.55 s on its own, and the four table decks about 2.5 s side by side. The kit cell's reference runs come first.

## ev_dff_qqn

The flip-flop is sized on a clocked bench of its own instead of the gate bench, with the kit's sg13g2_dfrbp_1 (RESET_B held at VDD, its schematic from the kit's SPICE netlist) on the same bench as its reference. The cost is still power, bounded by strong and weak terms as for the gates, and the search is the same. Unlike the gates, its bench netlist carries the wiring of its own drawn layout (see Layout loads).

### Clocked bench

| item | value |
|---|---|
| corner | `mos_tt`, 1.2 V, 25 °C for every figure, and ss (`mos_ss`, 1.08 V, 125 °C) for the capture and held-node check |
| clock | 100 ns period (the thesis's 10 MHz), high for half of it, rising at 25, 125 and 225 ns (50 % points) |
| D | low at the start, rises before the second clock edge and falls before the third, so Q and QN change at both. It moves 12.5 ns ahead of each edge at tt and 198 ps ahead at ss |
| edges | 60 ps from 20 to 80 % on CLK and D |
| load | 5 fF on Q and on QN |
| netlist | the schematic at the trial widths, each device with its drawn diffusion, and the wiring of `cells/ev_dff_qqn.wiring` on each net |
| delays | CLK 50 % to output 50 %: Q rise and QN fall at the second edge, Q fall and QN rise at the third |
| skew | t50(Q) − t50(QN), as a magnitude, at each of the two edges |
| power | the cell's own source, with VNW tied to it, averaged over the second and third cycles (100 to 300 ns) |
| capture | Q at D's level and QN at its complement, each within 10 % of VDD of its rail, 100 ps before the next clock ramp |
| held node | the largest excursion of MB (net6 in sg13g2_dfrbp_1) from the rail that it should hold, while CLK is high after each capturing edge, over VDD |
| time step | the characteriser's step rule, a 200 ps largest step with its tolerances |

The first clock edge only sets the state, so it is neither timed nor checked. One bench run takes about 5 s at tt and 6 s at ss, against 0.55 s for the inverter bench.

The ss check moves D ahead of each edge by exactly the kit flip-flop's lesser setup at ss on this bench, 198.0 ps for D falling (209.0 ps for D rising). A sizing that needs D earlier than that fails to capture there. The sizer measures the kit's setups again on every run and stops if the lesser one has moved from `CHECK_SETUP_NS` by more than the search's resolution of 1.4 ps.

At ss the held node's move also includes MB's late arrival. With D only 198 ps ahead of the edge, MB has not reached its rail when CLK rises, so the move there measures setup margin as well as loading from the slave. The kit's own net6 moves by 33.6 % of VDD on this check. At tt, where D comes 12.5 ns ahead, the move is the slave's pull alone.

### Layout loads

The first sizing (run 1 below) ran on the bare schematic. Drawn and extracted, that cell was 1.8 times slower than its schematic on the same bench (CLK to Q 341.6 and 350.4 ps at tt against 181.8 and 190.1 ps), and its held node moved by 36.2 % of VDD at ss. The clock inverter at least width drove 5.5 fF of CLKB wiring, most of it the GatPoly lines that run along the cell (`doc/template.md`), and the other shared nets carry 2.4 to 5.0 fF each. So the flip-flop's bench netlist now carries its layout:

- Each device's source and drain diffusion as Magic draws a single finger: 0.34 µm long, or a 0.30 µm contact square on a 0.07 µm neck below 0.30 µm of width (`sizing.diffusion`). The model's own pre-layout estimate is turned off (`pre_layout=0`), as in the extracted netlist.
- The capacitance of every net but the supplies, D and CLK from the last extraction, to VSS, with every coupling capacitor counted on both of its nets. `python -m evwell.sizing ev_dff_qqn --layout` writes it to `cells/ev_dff_qqn.wiring` from `build/extracted/ev_dff_qqn.spice`. D and CLK keep the template's wiring of the capacitance bound.
- Widths on a 0.01 µm grid, Magic's drawing grid, and each device no wider than its column of the layout holds (`dff.widest()`).

On run 1's widths this bench gave 319 to 347 ps, 1 to 7 % faster than the extracted cell. On the final widths, with the final drawing's wiring, it gives 190.6 to 218.4 ps against the extracted cell's 202.3 to 218.7 ps, from 5.8 % faster to 1.5 % slower (`tests/test_sizing_dff.py::test_layout_loads_against_the_extracted_cell`, 2026-12-21).

### Bounds and variables

- Strong: each of the four delays at tt is no slower than sg13g2_dfrbp_1's slowest on the same bench (205.80 ps, its Q rise). Every capture passes at tt and at ss. The held node moves by less than 20 % of VDD at tt and at ss. D and CLK are within 1.3 times sg13g2_dfrbp_1's extracted capacitance in each of the six views, with the template's wiring added as for the gates.
- Weak, at 5 %: Q rise against Q fall, QN rise against QN fall, and Q against QN at each clock edge (the skew over the mean of the two delays).
- Objective: log(P / P_kit), with P_kit = 0.5473 µW on the same bench.

The 32 devices give 18 variables. The eight keeper devices (MN6, MN7, MP6, MP7, MN13, MN14, MP13 and MP14) stay at 0.15 µm. MN9, MP9, MN11, MP11, MN16 and MP16 take the widths of MN8, MP8, MN10, MP10, MN15 and MP15, so that Q and QN stay alike, and each pair keeps to the narrower of its two columns. The columns allow 0.30 µm (NMOS) and 0.69 µm (PMOS) where a gate jogs to a head beside it, 0.45 µm for an NMOS below an outer line of another net, and up to the whole band, 0.74 and 1.12 µm, for the clock inverters and the outputs (`doc/template.md`). Every device keeps one finger and 0.13 µm. The sizer reads the CDL at run time and names the keepers only to hold them.

The input capacitance comes from the characteriser's pin capacitance deck, with CLK held low while D is measured and D held low while CLK is measured. sg13g2_dfrbp_1 is measured on the same deck on its extracted netlist from `signoff extract signoff/evwell.toml sg13g2_dfrbp_1`, with RESET_B at VDD, at tt and ss. It has no VNW, so each view takes the figure of its process corner. The extracted kit cell gives 2.055 fF on D and 3.320 fF on CLK at tt, and 1.999 and 3.202 fF at ss. The twelve runs of our netlist cost more than the two benches, so the sizer keeps each result by the widths of the devices that the pin gates (MN3 and MP3 for D, MN1 and MP1 for CLK). The deck's charge is the difference of those gates' charges between two settled states, and a probe that changed seven other devices moved it by less than 1e-5 of its value.

### Setup and hold

Setup and hold at ss are reported, and are not a bound of the sizer. A point passes when Q and QN both capture and both CLK-to-output delays stay within 10 % of their values at 12.5 ns of margin (design review C3). Each of the four searches (setup and hold, D rising and falling) runs once at that margin, then at both ends of its bracket, which must span the limit, and then halves the bracket nine times, 12 runs in all with a resolution of 1.4 ps.

| search | bracket | what the edge at 125 ns must capture |
|---|---|---|
| setup, D rising | −0.1 to 0.6 ns | D rises setup ahead of the edge, Q must rise |
| setup, D falling | −0.1 to 0.6 ns | D falls setup ahead of the edge, Q must fall |
| hold, D rising | −0.6 to 0.1 ns | D falls 12.5 ns ahead and rises hold after the edge, Q must fall |
| hold, D falling | −0.6 to 0.1 ns | D rises 12.5 ns ahead and falls hold after the edge, Q must rise |

The least passing setup and the least, most negative, passing hold are reported.

### Runs

Each run is `python -m evwell.sizing ev_dff_qqn --out build/sizing` with seed 1, on 2026-12-21 from this issue's working tree on top of e7d9981, at most four ngspice processes at once on the 8-core machine. The time includes the kit cell's reference runs and the setup and hold searches.

| run | netlist | start | calls, runs | time | result |
|---|---|---|---|---|---|
| 1 | bare schematic | the CDL of the time, the kit flip-flop's widths in the main devices | 170, 149 | 1819.5 s | every bound met on the schematic, missed once drawn |
| 2 | layout loads, run 1's drawing | run 1's widths | 170, 157 | 1486.7 s | slowest delay 228.4 ps, held node 27.2 % at ss |
| 3 | layout loads, run 1's drawing | run 2's widths, `--budget 250` | 250, 241 | 2410.5 s | slowest delay 214.4 ps, held node 24.9 % at ss |

Run 3's widths are the CDL's. Runs 2 and 3 read the wiring of run 1's drawing. Drawn at run 3's widths, the cell keeps its 47 sites, and its wiring grows by 5 % in all (4.5 % on CLKB, up to 30 % on MBB and MBD, whose PMOS grew to 0.69 µm). `cells/ev_dff_qqn.wiring` now holds that drawing's wiring, so a next run would start from it.

| figure | run 1, schematic | run 1, extracted | run 3, layout loads | run 3, extracted | sg13g2_dfrbp_1, schematic | sg13g2_dfrbp_1, extracted | bound |
|---|---|---|---|---|---|---|---|
| CLK to Q rise at tt | 181.76 ps | 341.62 ps | 203.78 ps | 218.67 ps | 205.80 ps | 187.07 ps | 205.80 ps |
| CLK to Q fall at tt | 190.09 ps | 350.39 ps | 206.86 ps | 209.59 ps | 186.49 ps | 186.60 ps | 205.80 ps |
| CLK to QN rise at tt | 187.19 ps | 328.63 ps | 214.40 ps | 215.30 ps | 160.65 ps | 163.00 ps | 205.80 ps |
| CLK to QN fall at tt | 190.41 ps | 342.85 ps | 186.74 ps | 202.34 ps | 178.77 ps | 161.69 ps | 205.80 ps |
| Q to QN skew at tt, edge where Q rises | 8.65 ps | 1.23 ps | 17.04 ps | 16.33 ps | 27.03 ps | 25.38 ps | |
| Q to QN skew at tt, edge where Q falls | 2.90 ps | 21.76 ps | 7.54 ps | 5.71 ps | 25.85 ps | 23.60 ps | |
| setup at ss, D rising | 111.9 ps | not run | 311.5 ps | 325.2 ps | 209.0 ps | not run | |
| setup at ss, D falling | 83.2 ps | not run | 207.6 ps | 226.8 ps | 198.0 ps | not run | |
| hold at ss, D rising | −9.4 ps | not run | +33.0 ps | +20.7 ps | −66.8 ps | not run | |
| hold at ss, D falling | +9.8 ps | no point passed | +16.6 ps | +23.4 ps | −29.9 ps | not run | |
| held node's largest move at tt | 6.5 % of VDD | 4.1 % | 3.3 % | 5.3 % | 8.7 % | 7.4 % | less than 20 % |
| held node's largest move at ss | 14.3 % of VDD | 36.2 % | 24.9 % | 28.9 % | 33.6 % | 42.9 % | less than 20 % |
| D capacitance at tt, with 0.448 fF of template wiring | 1.849 fF | | 1.346 fF (0.671 of the bound) | | | 2.055 fF | 2.672 fF |
| D capacitance at ss, with 0.516 fF of template wiring | 1.844 fF | | 1.285 fF (0.693 of the bound) | | | 1.999 fF | 2.599 fF |
| CLK capacitance at tt, with 0.448 fF of template wiring | 1.059 fF | | 2.289 fF (0.634 of the bound) | | | 3.320 fF | 4.316 fF |
| CLK capacitance at ss, with 0.516 fF of template wiring | 1.093 fF | | 2.187 fF (0.649 of the bound) | | | 3.202 fF | 4.163 fF |
| average power at tt | 0.3101 µW | 0.5785 µW | 0.6490 µW | 0.6800 µW | 0.5473 µW | 0.6061 µW | |

The extracted columns come from the sizer's own bench and searches run on `build/extracted/<cell>.spice` (`flop_figures` and `flop_constraints`) on 2026-12-21, and the extracted kit cell's from the same bench without the searches. Run 1's hold search for D falling on its extracted cell found no passing point at the bracket's end of +0.1 ns, so it stopped there.

The run 3 devices:

| devices | role | w (µm), NMOS / PMOS |
|---|---|---|
| MN1, MP1 | CLK to CLKB | 0.74 / 0.82 |
| MN2, MP2 | CLKB to CLKBB | 0.23 / 0.97 |
| MN3, MP3 | D's input inverter | 0.30 / 0.67 |
| MN4, MP4 | input transmission gate | 0.45 / 0.54 |
| MN5, MP5 | master's forward inverter | 0.15 / 0.15 |
| MN8, MP8 and MN9, MP9 | copies of the master | 0.15 / 0.69 |
| MN10, MP10 and MN11, MP11 | slave transmission gates | 0.64 / 0.98 |
| MN12, MP12 | slave inverter | 0.15 / 0.15 |
| MN15, MP15 and MN16, MP16 | outputs | 0.44 / 0.75 |
| MN6, MN7, MP6, MP7, MN13, MN14, MP13, MP14 | keepers | 0.15 |

- The extracted cell misses two strong bounds, and both are listed as misses in `signoff/pending`: its slowest delay, Q rise at 218.67 ps, is 6.3 % past the kit schematic's 205.80 ps (`miss:dff_extracted_delay`), and its held node moves by 28.9 % of VDD at ss (`miss:dff_extracted_held_node`). Against the extracted kit cell on the same bench, the four delays sum to 1.21 times the kit's and the power is 1.12 times.
- Six of the 18 variables end at their column's limit: MN1, MN3, MN4, MP8 (with MP9), MN10 (with MN11) and MP10 (with MP11). The D path to MB and the slave's transmission gates want more width than the columns hold, so the next gain is in the layout: shorter shared lines, or taller columns for these devices.
- Both holds at ss are positive, +20.7 and +23.4 ps on the extracted cell, where the kit's are −66.8 and −29.9 ps. A flip-flop driving another directly, with CLK to Q of 200 ps or more, meets them, but a path with clock skew of that order does not have the kit's margin. The setups at ss are 1.56 and 1.15 times the kit's.
- The Q-to-QN skew stays below the kit's at both edges, extracted as well (16.3 and 5.7 ps against 25.4 and 23.6 ps).

Not run: the characterisation over the delay index and the constraint grid, and the captures and held-node move at ff, sf, fs or a trimmed VNW. The constraints above are at 60 ps slews only.

## Checks of the sizer's figures

`tests/test_sizing.py` and `tests/test_sizing_dff.py` compare the sizer's figures with a second source at one point each:

| figure | second source | ratio |
|---|---|---|
| ev_inv_1 average power at its sized schematic | C·V²·f of the 10 fF load and the copy's input, plus the internal energy (crowbar and the cell's own capacitance) and leakage from the kit's typical Liberty for sg13g2_inv_1 at 60 ps and the same load, scaled by total device width | 1.056 (5.592 µW against 5.296 µW) |
| sg13g2_inv_1 rise and fall delay on the sizing bench | the kit's cell_rise and cell_fall tables at 60 ps and 12.87 fF, interpolated | 0.985 and 0.964 |
| ev_inv_1 delay at the first and last table points (18.6 ps and 1 fF, 2507.4 ps and 300 fF) at tt, both edges | the characteriser's table deck on the same schematic netlist | 1.000 (18.998 and 19.493 ps at the first point, 1952.2 and 1985.6 ps at the last) |
| sg13g2_tiehi leakage on the tie bench | cell_leakage_power of the kit's typical Liberty | 1.00 (58.03 pW against 58.07 pW) |
| sg13g2_tiehi recovery to 90 % on the tie bench | C·dV/I integrated from 0 to 90 % of VDD over a DC sweep of its output current | 1.12 (69.8 ps against 62.1 ps) |
| ev_dff_qqn CLK to Q rise and fall, and average power, on the clocked bench at tt at the CDL's widths with the layout loads | a short transient of the same netlist at the same slew and load (`tests/cases/sizing/dff_clk_to_q.sp`), whose charge over two cycles with the bench's edges is spread over two 100 ns periods | 1.000 (207.22 against 207.22 ps, 210.33 against 210.28 ps), 1.003 in power (0.6622 against 0.6601 µW) |
| sg13g2_dfrbp_1's setup and hold for D falling at ss (198.0 and −29.9 ps) | a plain transient of the kit's schematic 4 ps either side (`tests/cases/sizing/kit_setup_ss.sp`, `kit_hold_ss.sp`), against one with 1 ns of margin | passes 4 ps to the easy side and fails 4 ps to the other (QN's push-out 7.1 and 11.6 % for the setup, 8.7 and 12.1 % for the hold, against 10 %) |
| ev_dff_qqn's four CLK-to-output delays on the layout-loaded netlist | the extracted cell on the same bench | 0.942 to 1.015 (Q rise 207.22 against 218.67 ps, QN fall 190.60 against 202.34 ps) |

The power and recovery tests fail outside 0.75 to 1.25, the leakage test outside 0.9 to 1.1, the kit delay test outside 0.95 to 1.05, the table point test outside 0.995 to 1.005 and the flip-flop test outside 0.98 to 1.02. This catches a factor of 2 in power and swapped edges, whose tables differ by 8 to 12 % at the bench point and by 2.6 and 1.7 % at the two table points. The kit's tables come from another characteriser on its extracted layout, and ours from a schematic. Our characteriser reads the extracted sg13g2_inv_1 3 to 5 % faster than the kit's Liberty at the median (`doc/characterisation.md`), which is about the difference left here. The ratios above are from the pytest runs of 2026-12-20 and, for the table points and the flip-flop, 2026-12-21. The flip-flop's are at run 3's widths, with the wiring of their own drawing. The extracted cell test fails outside 0.85 to 1.15, which catches the bare schematic (47 % faster on run 1's widths) and a unit slip in the wiring.

The same integral gives 40.7 ps for the sized ev_tiehi, whose bench recovery is 69.8 ps, 1.7 times longer. The output step kicks the diode-held node n1 through the output device's gate-drain capacitance, and the diode brings it back slowly, so the quasi-static integral does not hold for our tie cells. The kit cell drives every inner node, so its recovery is the one compared.
