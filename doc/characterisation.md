# Characterisation

`make lib` writes six Liberty views to `build/lib/` with `evwell/characterise.py`: `evwell_tt.lib` and `evwell_ss.lib` at VNW = VDD, and `evwell_tt_vnw_low.lib`, `evwell_tt_vnw_high.lib`, `evwell_ss_vnw_low.lib` and `evwell_ss_vnw_high.lib` at VNW = VDD − 0.3 V and VDD + 0.3 V. The committed copies in `lib/` are compared with them by signoff's `[[rebuilt]]` check. signoff's logic, liberty and arcs checks simulate the two main views again in `signoff/evwell.toml`, and the four trimmed views, each at its own bias, in `signoff/evwell_vnw.toml`.

## Method

We simulate the netlists that `signoff extract` writes to `build/extracted/`, the same ones that signoff simulates, with the kit's `cornerMOSlv.lib` section of each corner. VDD, VNW and every input have a source of their own.

| view | section | VDD | VNW | temperature |
|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 1.20 V | 25 °C |
| tt_vnw_low | mos_tt | 1.20 V | 0.90 V | 25 °C |
| tt_vnw_high | mos_tt | 1.20 V | 1.50 V | 25 °C |
| ss | mos_ss | 1.08 V | 1.08 V | 125 °C |
| ss_vnw_low | mos_ss | 1.08 V | 0.78 V | 125 °C |
| ss_vnw_high | mos_ss | 1.08 V | 1.38 V | 125 °C |

Each view holds at its own model section, supply and temperature only. No view is characterised on mos_ss below 125 °C or on mos_ff, mos_sf or mos_fs, so a block that runs there is not covered until the full corner set is characterised.

The trimmed corners and their trims are locked in `signoff/evwell_vnw.limits.toml`, and the characteriser reads them from there. A trim outside the window of ±0.3 V stops it.

The conventions are the kit's, so our tables can be read beside `sg13g2_stdcell`:

- Delay is taken between the 50 % points of input and output. Slew is the output's 20 % to 80 % time.
- The input is a straight ramp whose 20 % to 80 % time is the index slew, so the full ramp takes the slew divided by 0.6.
- The loads scale with the drive as in the kit, for example 1 fF to 300 fF for ev_inv_1 and 1 fF to 1.2 pF for ev_inv_4.
- Units are ns, pF, pW and pJ.

Each arc and output edge is one ngspice process in its own folder under `build/char/<corner>/<cell>/`, and gives the delay, slew and energy tables of that edge. Its `.control` block runs the points one after another with `alterparam` and `reset`, and echoes one line for each point. A failed measure, an ngspice error, a missing or unreadable point line, or a slew of zero or less stops the cell with an error, and no Liberty is written. A pool of workers, one for each core that the process may use, runs the processes of all six views together.

ngspice 45 sets OpenMP to its own `num_threads` variable, which defaults to 2, and ignores `OMP_NUM_THREADS`. With eight processes on eight cores the tables then ran more than 100 times slower. Every run folder's `.spiceinit` therefore ends with `set num_threads=1`.

The other figures are:

- Leakage: an operating point for every input vector. It is the power drawn from every source, VDD, VNW and the input drivers, each at its own voltage. Gate leakage from a high input is about a quarter of ev_inv_1's leakage at tt. The output must lie within 10 % of its rail in each state, or the cell stops. `cell_leakage_power` is the largest state, where the kit gives the mean of its states.
- Pin capacitance: the charge that the input source delivers over one rising and one falling ramp at 96.6 ps, with the second load on the output, divided by VDD.
- Internal energy: the energy from VDD and VNW over the whole run, each source's charge times its own voltage, less leakage over the run, and less C·VDD² of the load on a rising output.
- Tie cells get their function and leakage. The tap and the filler get area and leakage only, with `dont_use` and `dont_touch`, and the filler is `is_filler_cell` like the kit's.

VNW's current must be counted at VNW's voltage. At a trimmed bias VDD and VNW carry currents of opposite sign (design review D5), so counting both at VDD's voltage would give a leakage several times off.

The internal energy of an edge can be negative. As the input rises, the charge of the PMOS gate's overlap and body capacitance flows back into VDD and VNW, and at a fast slew that outweighs the crowbar charge. ev_inv_1's falling output reaches −0.62 fJ at tt (96.6 ps, 1 fF), and sg13g2_inv_1 on our characteriser gives −0.60 fJ at the same point. The kit's own typical Liberty has 8 of its 526 output power tables with negative values. No more charge can come back than the input delivers, so an energy below −C_in·VDD·V of the related pin, with V the higher of VDD and VNW, less the leakage resolution over the run, stops the cell.

The Liberty text is rendered from `evwell/templates/liberty.lib.j2`. liberty-parser reads it back, and each cell's area and every delay and slew table must read back as written before the file is moved into place. Each output's `max_capacitance` must equal the last load of every one of its delay tables. The header of every view states its VNW, the window VDD − 0.3 V to VDD + 0.3 V and the rule for a block whose VNW moves (below). After writing, `make lib` runs `python -m evwell.characterise --check` on all six views, which fails on a view that is missing, cannot be read, states another VNW, or lacks a cell.

`tests/test_characterise.py` holds point 1 1 (96.6 ps, 23.4 fF) of ev_inv_1's rise_power and fall_power, from a small-grid run on its schematic netlist, against a plain transient of the same cell. That second run integrates the VDD and VNW current of each edge over 15 ns, takes off the leakage of the states before and after the edge and, on the rising output only, C·VDD². Both edges agree within 0.01 fJ, and the test allows 0.05 fJ, where swapping the edges would move each by 33.7 fJ.

The Verilog models carry a specify path delay for each arc, taken from the tt table at 96.6 ps and the second load. An SDF written from Liberty replaces them, and `tests/test_characterise.py` keeps them equal to the committed tt table.

## Time step

Each point of a table is one transient, and the largest time step that ngspice may take sets most of its cost. `evwell/step_rule.toml` holds the rule that every table deck of the characteriser and every table deck of the sizer use. It is written by `make step-study` and is the rule of the run of 2026-12-21:

- The transient runs with `reltol` 1e-5, `trtol` 1 and `chgtol` 1e-17, and its largest step is 200 ps. The truncation-error control then sets the step wherever a node moves, and the largest step only bounds it where nothing does.
- The input ramp is drawn with nine breakpoints inside it, so that ngspice takes a time point at each and at least ten along the ramp. The ramp keeps its straight shape.
- The pin capacitance run keeps the least step of the rule, 1 ps, with the same tolerances and ramp. The study judged the tables only, and at the tables' 200 ps this run read the pin capacitance of ev_inv_1 at ss 5.1 % high (3.717 against 3.535 fF).

The earlier rule allowed 1 ps for each ns of input ramp and load tail, between 1 and 5 ps, with ngspice's own tolerances. It was never studied (design review E4).

### Study

`make step-study` (`evwell/studies/step.py`) characterises every point of the rising and falling tables of ev_inv_1 and ev_buf_2 at tt and ss with each candidate rule, and again at a quarter of that rule's step. A rule passes when every delay and slew lies within 0.5 % or 0.2 ps, and every internal energy within 1 % or 0.01 fJ, both of its own quarter-step run and of the earlier rule's quarter-step run. The second reference keeps a rule whose quarter step changes nothing from passing against itself alone. Of the passing rules the study takes the one of fewest Newton iterations, a count that does not depend on what else the machine runs. The table below is from `doc/results/step_study.md`, the run of 2026-12-21 on the 8-core machine with 8 workers (442 s), which gives the worst point of each figure as well.

| rule | Newton iterations | ngspice time | points past, delay / slew / energy |
|---|---|---|---|
| earlier rule | 4,104,895 | 170.9 s | 0 / 0 / 2 |
| earlier rule, twice the step | 2,126,653 | 116.5 s | 0 / 2 / 38 |
| four times the step, `reltol` 1e-5, `trtol` 1 | 1,225,755 | 66.7 s | 0 / 37 / 6 |
| ten times the step, `reltol` 1e-5, `trtol` 1 | 631,138 | 38.7 s | 0 / 119 / 33 |
| a tenth of the expected output slew | 737,799 | 44.9 s | 101 / 0 / 301 |
| the same, `reltol` 1e-5, `trtol` 1 | 889,913 | 46.9 s | 0 / 0 / 140 |
| the same, ramp in ten pieces, at most 20 ps | 1,263,615 | 59.6 s | 0 / 0 / 7 |
| a tenth of the expected output slew, `reltol` 1e-5, `trtol` 1, `chgtol` 1e-17 | 1,411,446 | 66.7 s | 0 / 0 / 2 |
| the same, ramp in ten pieces | 1,561,129 | 75.0 s | 0 / 0 / 2 |
| a fifth of the expected output slew, the same | 1,330,988 | 56.9 s | 0 / 0 / 0 |
| half of the expected output slew, the same | 1,213,567 | 59.9 s | 0 / 0 / 0 |
| the expected output slew, the same | 1,181,697 | 54.5 s | 0 / 0 / 0 |
| 200 ps, the same tolerances and ramp (chosen) | 1,145,969 | 58.4 s | 0 / 0 / 0 |
| a tenth of the expected output slew, `reltol` 1e-4, `trtol` 1, `chgtol` 1e-17, ramp in ten pieces | 1,103,943 | 61.5 s | 0 / 0 / 18 |

The expected output slew of a point is the slew measured at the earlier points of the same process whose input slew and load are no larger, because a slower input or a larger load gives no faster output edge. A point with no such point before it takes the least step. The earlier rule misses the energy of ev_buf_2's rising output at two points, the worst by 56 aJ on 5.375 fJ at 57.6 ps and 600 fF. Twice its step misses slews where the output edge is far faster than the input ramp (0.42 ps on a 78.2 ps slew at the slowest input), and a uniform factor with tighter `reltol` and `trtol` still misses there. A step that follows the output edge fixes the slews, but the energies need `chgtol`. At ngspice's own `chgtol` of 10 fC the truncation-error control lets pass charge errors far larger than the 0.01 fJ that a falling output's internal energy of a few hundredths of a fJ allows. With `reltol` 1e-5, `trtol` 1 and `chgtol` 1e-17 every candidate from a fifth of the expected slew up to a fixed 200 ps passed, within 5 % of one another in iterations, because the tolerances and not the largest step then set the step at every point. A tenth of the expected slew with the same tolerances missed two energies of ev_buf_2's rising output at the fastest slew and 600 fF, the worst by 61 aJ on 4.68 fJ at ss, where the coarser rules held them. Each rule is held against its own quarter step, so a finer rule is not always nearer its reference.

Four times the chosen step moves no delay, slew or energy of the study's eight tables by more than half of the criterion (a run of 2026-12-21 outside the study), for the same reason.

### Second simulation and test bugs

`tests/test_step_study.py` holds ev_buf_2's slowest point (2.5074 ns, 1 fF) at tt, characterised by the characteriser with the committed rule, against a plain ngspice transient of the same netlist at a fixed 1.25 ps step, a quarter of the earlier rule's step there, with ngspice's own tolerances. The characteriser gives 241.62 ps and 60.64 ps for the rising delay and slew, against 241.66 and 60.56 ps, and 234.90 and 60.04 ps falling, against 234.96 and 60.03 ps. The test allows 0.5 % or 0.2 ps. At that point four times the step gives the same delay and slew, so a second test holds the step that the deck echoes for that point to the committed rule, and `tests/mutants/step_four_times.patch`, which takes four times the rule's step everywhere, is caught by it. The pin capacitance of ev_inv_1 at ss, characterised afresh, is held against a plain transient at a fixed 0.25 ps within 1 % (3.535 fF both), and `tests/mutants/capacitance_table_step.patch`, which gives that run the tables' 200 ps, is caught.

The study's own tests run the criterion just under and just past each limit, pick the worst point and the worst table with the values in both orders, fail a point past either reference, and fail a missing table, point or figure, a garbled figure, a garbled ngspice line and a missing or garbled iteration count. The rule file is refused when it is missing, garbled, or has an unknown key, a value that is not a positive number or a least step above its largest.

### Effect on the views

The six views of the committed `lib/` at the chosen rule against those at the earlier rule (8a90db9), point by point: every delay and slew moved by at most 0.4 % (3.8 ps on ev_inv_4's 2.12 ns rising slew at ss with VNW = VDD + 0.3 V), every internal energy by at most 0.15 fJ (ev_inv_4's rising output at tt with VNW = VDD − 0.3 V, 15.60 against 15.75 fJ) and every pin capacitance by at most 0.015 %.

## Delay index

Every view uses one index, the kit's seven slews and seven loads plus points between them. signoff's arcs check in `signoff/evwell_vnw.toml` simulates a point between the grid points of every delay and slew table and allows 5 % or 2 ps, and such a miss cannot be pending (design review V2). On the kit's 7 × 7 grid, the rising delay of ev_inv_4 at 1.885 ns and 12.2 fF (drive-1 loads) interpolates 15.9 % low, because the delay grows with the square root of the load where the input ramp is slow.

`make index-study` (`evwell/studies/index.py`) chose the index once, from ev_inv_1 and ev_inv_4 at ss, with the characteriser's own decks on their extracted netlists. It interpolates each delay and slew table linearly halfway between every two index points, along either axis and both, and compares the result with a fresh run. Where a probe misses by more than 3 %, a point goes in halfway along that interval, and the study runs again, at most four times. `doc/results/delay_index.md` gives each round. The run of 2026-12-21 on the 8-core machine took 2,116 runs and 81 s, and ended after four rounds with no probe missing.

| axis | index |
|---|---|
| slew (ns) | 0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.885, 2.5074 |
| load of a drive-1 cell (pF) | 0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |

| index | points | largest interpolation error of ev_inv_1 and ev_inv_4 at ss |
|---|---|---|
| the kit's 7 × 7 | 49 | 15.9 %, ev_inv_4 rising delay at 1.885 ns and 12.2 fF (382.4 against 454.8 ps) |
| ours, 12 × 12 | 144 | 2.7 %, ev_inv_4 rising delay at 0.4851 ns and 9.4 fF (215.8 against 221.7 ps) |

The new points lie at both ends of the slews and at the light end of the loads, where the curves bend. `evwell/delay_index.toml` holds the index, and the characteriser refuses an index that lacks a point of the kit's grid, so that our tables can always be compared with the kit's point by point.

## Views at a trimmed VNW

A user may trim VNW anywhere in its window, and a trim of +0.3 V raises the PMOS threshold and slows every rising output (design review C1). We therefore characterise every cell in full at VNW = VDD − 0.3 V and VDD + 0.3 V at both corners, on the same index and with the same decks, only VNW's source set apart. The tables are not derated from the VNW = VDD view.

A block whose VNW moves at run time must be analysed in all three views of its corner as separate analysis corners, with setup taken at the slowest view and hold at the fastest (design review V3). A trim of −0.3 V shortens every rising edge, and a hold failure cannot be mended with a slower clock. The header of every view and every datasheet state this rule.

The table is the output of `make vnw-table` (`evwell/studies/vnw_views.py`) on the committed `lib/` of 2a8173a (2026-12-21), at input slew 96.6 ps and the second kit load (23.4 fF for ev_inv_1, 46.8 fF for ev_buf_2).

| corner | cell | delay | VNW = VDD − 0.3 V | VNW = VDD | VNW = VDD + 0.3 V | change at − 0.3 V | change at + 0.3 V |
|---|---|---|---|---|---|---|---|
| tt | ev_inv_1 | cell_rise | 109.4 ps | 119.9 ps | 129.9 ps | -8.8% | +8.3% |
| tt | ev_inv_1 | cell_fall | 120.3 ps | 120.3 ps | 120.3 ps | +0.0% | +0.0% |
| tt | ev_buf_2 | cell_rise | 152.5 ps | 162.0 ps | 171.5 ps | -5.9% | +5.8% |
| tt | ev_buf_2 | cell_fall | 152.7 ps | 159.9 ps | 166.0 ps | -4.5% | +3.8% |
| ss | ev_inv_1 | cell_rise | 148.6 ps | 166.5 ps | 184.1 ps | -10.8% | +10.5% |
| ss | ev_inv_1 | cell_fall | 173.7 ps | 173.5 ps | 173.5 ps | +0.1% | -0.0% |
| ss | ev_buf_2 | cell_rise | 217.2 ps | 235.0 ps | 252.9 ps | -7.6% | +7.6% |
| ss | ev_buf_2 | cell_fall | 229.6 ps | 239.1 ps | 247.8 ps | -3.9% | +3.7% |

The PMOS drives ev_inv_1's rising output, so its rise delay moves by 8 to 11 % and its fall delay not at all. ev_buf_2's second stage rises when its first stage falls, so both of its edges move, by 4 to 8 %. At ss the rise of ev_inv_1 moves by +10.5 %, as the review deck gave (+10 %).

`tests/test_vnw_views.py` holds ev_inv_1's rising delay at ss with VNW = VDD + 0.3 V, from the built Liberty, against a plain ngspice transient of the same netlist at the same slew and load. At 96.6 ps and 23.4 fF the view gives 184.07 ps and the transient 184.08 ps, and at VNW = VDD 166.53 ps both. The test allows 5 % and asks that the trimmed view be the slower one in the Liberty and in the transient alike. A characteriser that swapped the trim's sign would write 148.6 ps, 19 % off, and `tests/mutants/vnw_trim_swapped.patch` shows that the test catches it.

## Edge matching

Our users choose the library for matched rise and fall edges, so each cell has a matching figure read from its Liberty. For every output and related pin with both edges it is the median over the whole delay table of |cell_rise − cell_fall| over their mean. The limit is 5 % in every view. `evwell/matching.py` computes it, and `make lib` runs it on the six built views and holds the result against `signoff/pending`. A cell past the limit stays in the library and must have a `match:<cell>:edge_match` row that gives its worst figure and view, and the row of a cell within the limit must go. The project's row test does the same on the committed views. On the 8-core machine it took 2.2 s for the six views on 2026-12-21.

The figures at VNW = VDD, before and after the sizing of 2026-12-21 (`doc/sizing.md`), beside the kit cell of the same function on our characteriser:

| cell | before, tt | before, ss | after, tt | after, ss | kit cell | kit cell, tt | kit cell, ss |
|---|---|---|---|---|---|---|---|
| ev_inv_1 | 2.63 % | 4.49 % | 2.63 % | 4.49 % | sg13g2_inv_1 | 9.33 % | 7.71 % |
| ev_inv_4 | 3.39 % | 3.80 % | 3.90 % | 3.26 % | sg13g2_inv_4 | 9.18 % | 7.82 % |
| ev_buf_2 | 8.50 % | 6.60 % | 3.22 % | 2.94 % | sg13g2_buf_2 | 7.62 % | 5.94 % |

"Before" is `python -m evwell.matching` on the committed `lib/` of cdcdc3a, "after" on that of 7b4e3bb, and the kit cells are the `make kit-lib` run of 2026-12-21. ev_inv_1 kept its sizes, so its views did not change. ev_buf_2 was the one cell past the limit at VNW = VDD, and it now matches better than ev_inv_1.

The trimmed views of 7b4e3bb, and ev_buf_2's of 2a8173a, sized under the input bound (next section):

| cell | tt, VDD − 0.3 V | tt, VDD + 0.3 V | ss, VDD − 0.3 V | ss, VDD + 0.3 V |
|---|---|---|---|---|
| ev_inv_1 | 11.84 % | 6.64 % | 17.20 % | 6.08 % |
| ev_inv_4 | 11.62 % | 7.91 % | 15.49 % | 7.40 % |
| ev_buf_2 | 6.44 % | 4.50 % | 10.83 % | 3.72 % |

Every gate cell misses the limit in every trimmed view, worst at ss with VNW = VDD − 0.3 V, so all three have a `match:` row. A trim of 0.3 V moves the PMOS drive by 8 to 11 % (previous section), which is what it is for, and the sizer matches the edges at VNW = VDD. The VNW that matches best at each corner is left to the trim study of the plan, which is not built yet.

`tests/test_matching.py` holds one figure against a hand computation from two table values, runs tables just past and just under 5 %, names the worst view with the views in both orders, and fails a table with a missing edge, a ragged table, a timing group without its related pin or given twice, a garbled or missing Liberty and a view given twice. The row agreement is tested in both directions, on cases and on a copy of the committed views. `tests/mutants/matching_best_view.patch` and `matching_limit_eased.patch` are caught.

## Input capacitance

A cell that matches its edges by loading its input moves the mismatch into the stage that drives it, so every input of every view is held within 1.3 times the same input of the kit cell of the same function and drive, both extracted and both on our characteriser. `evwell/capacitance.py` does this in `make lib` on the six built views. A trimmed view is held to the kit cell's view of its process corner (`build/kit/kit_tt.lib` or `kit_ss.lib`), because the kit cell has no VNW of its own. A cell past the bound stays in the library with a `match:<cell>:input_capacitance` row that gives its worst ratio and view, and the row of a cell within the bound must go. The project's row test does the same on the committed views. A cell with inputs and no kit twin, a twin or pin missing from the kit's view, an input without a capacitance and a garbled or missing view each stop the check.

The worst input of each cell over the six views of 2a8173a, from its `make lib`:

| cell | kit cell | worst view | ours (fF) | kit cell (fF) | ratio |
|---|---|---|---|---|---|
| ev_inv_1 | sg13g2_inv_1 | ss, VNW = VDD − 0.3 V | 3.552 | 2.977 | 1.19 |
| ev_inv_4 | sg13g2_inv_4 | ss, VNW = VDD − 0.3 V | 11.395 | 11.743 | 0.97 |
| ev_buf_2 | sg13g2_buf_2 | ss, VNW = VDD − 0.3 V | 3.617 | 2.931 | 1.23 |

ev_buf_2 had matched its edges over its table by growing its first stage, and it was sized again under the bound (`doc/sizing.md`). Before is the committed `lib/` of d8fc246 and after that of 2a8173a, with sg13g2_buf_2 from `make kit-lib` on the same day:

| figure | ev_buf_2 before | ev_buf_2 after | sg13g2_buf_2 on our characteriser |
|---|---|---|---|
| input capacitance at tt | 5.955 fF, 1.96 times | 3.709 fF, 1.22 times | 3.035 fF |
| input capacitance at ss | 5.753 fF, 1.96 times | 3.600 fF, 1.23 times | 2.931 fF |
| area | 20.97 µm² (8 sites), 2.31 times | 20.97 µm² (8 sites), 2.31 times | 9.072 µm² |
| edge matching at tt | 3.21 % | 4.01 % | 7.61 % |
| edge matching at ss | 2.95 % | 2.61 % | 5.94 % |
| edge matching, worst view | 13.34 % (ss, VDD − 0.3 V) | 10.83 % (ss, VDD − 0.3 V) | |

The first stage is about half as wide as before (0.60 and 1.13 µm against 1.30 and 1.84 µm), and the output stage is unchanged within 10 nm. The cell still matches its edges within the limit at VNW = VDD, and now also in both views at VDD + 0.3 V. It misses in the two views at VDD − 0.3 V (6.44 and 10.83 %), and its `match:ev_buf_2:edge_match` row gives the worse. The area did not shrink, because the first stage's PMOS of 1.13 µm takes two fingers. In a one-off evaluation on the sizer's bench, one finger of 1.12 µm missed the delay bound (104.36 ps against 102.79 ps) and raised the input's estimate from 0.94 to 0.98 of its bound, so the two fingers and the eighth site stay.

`tests/test_capacitance.py` holds one ratio against a hand division, runs inputs just past and just under 1.3 times, names the worst input with two unequal pins in both orders and both file orders, names the worst view with the views in both orders, and fails each missing or garbled input above. It also checks the rows in both directions, on cases and on the committed views. `tests/mutants/capacitance_best_input.patch` and `capacitance_bound_eased.patch` are caught.

## Runs and time

Each cell with an arc takes four processes a view: one table for each output edge with 144 points, the leakage states and the pin capacitance, 291 runs in all. The six views are 96 processes and 5,262 runs, which one `make lib` runs in one pool.

| run | machine | ngspice time | wall time |
|---|---|---|---|
| `make lib` at 7b4e3bb, 2026-12-21 | this project's 8-core machine, 8 workers | 1,166.7 s | 158.2 s |
| `make lib` in `.ci/run` on a clean clone of 566f4c7, 2026-12-21 | the same machine held to 2 cores with `taskset -c 0,1`, 2 workers | 1,105.4 s | 552.7 s |
| `make lib` in `.ci/run` on a clean clone of 803ab2b, 2026-12-21, before ev_inv_4 and ev_buf_2 were sized again | the same, 2 workers | 1,136.1 s | 568.1 s |
| `make lib` at 8a90db9, the earlier step rule, 2026-12-21 | the same machine held to 2 cores with `taskset -c 0,1`, 2 workers, beside the next run | 818.2 s | 409.2 s |
| `make lib` at 91fb907, the chosen step rule, 2026-12-21 | the same machine held to 2 cores with `taskset -c 2,3`, 2 workers, beside the run above | 307.9 s | 154.0 s |
| `make lib` in `.ci/run` on a clean clone of aa7e89f, 2026-12-21, the chosen step rule | the same machine held to 2 cores with `taskset -c 0,1`, 2 workers, other work on the remaining cores | 381.3 s | 190.7 s |
| `make lib` in `.ci/run` on a clean clone of 8d7f16d, 2026-12-21, ev_buf_2 sized under the input bound | the same machine held to 2 cores with `taskset -c 0,1`, 2 workers, the rest of the machine idle | 578.0 s | 289.1 s |

| cell | ngspice time a view, 2 workers (566f4c7) | 8 workers (7b4e3bb) | 2 workers, chosen step rule (91fb907) |
|---|---|---|---|
| ev_inv_1 | 25 to 28 s | 27 to 31 s | 5.2 to 8.8 s |
| ev_inv_4 | 73 to 82 s | 76 to 85 s | 15.4 to 27.5 s |
| ev_buf_2 | 74 to 85 s | 77 to 88 s | 18.7 to 29.2 s |
| ev_tiehi, ev_tielo, ev_tap_bias, ev_fill_1 | 0.1 to 0.3 s each | 0.1 to 0.3 s each | 0.1 to 0.3 s each |

The two runs of 8a90db9 and 91fb907 ran side by side in one session, each on two cores of its own, so that both saw the same load on the machine. At the chosen step rule the six views take 0.38 of the ngspice time of the earlier rule, where the plan's budget assumed 0.4 (2.5 times today's speed). The whole views gain less than the study's two cells (0.34 of the time and 0.28 of the iterations), because the pin capacitance runs keep the least step. An earlier run of 8a90db9 in the same session, with other work on the remaining cores, took 938.0 s. On the 8-core machine `make lib` at 91fb907 took 352.5 s of ngspice and 45.9 s with 8 workers, and `make kit-lib` 83.0 s and 11.6 s, against 360.8 s and 61.0 s before.

In the run of 8d7f16d `make kit-lib`, whose cells and decks did not change, took 78.5 s of wall time on 2 workers against 41.8 s in the clean-clone run of ec247d1, so the machine itself ran slower during that run, and its `make lib` time does not compare with the rows above. ev_buf_2 now costs about as much as ev_inv_4, about 10 s a view more than before its second sizing. In the run of 803ab2b the four trimmed views took 750 s of the 1,136 s of ngspice on 2 cores, about 6 min 15 s of wall time, inside the budget of 8 min that they may add. The two main views took about 3 min 10 s, against 78 s on the kit's 7 × 7 grid. Two earlier 2-core runs on an 11 × 12 index took 493 and 557 s for all six views.

## Against the kit

A comparison with the kit must put both cells through the same extraction and characteriser. The kit's Liberty came from another characteriser on another extraction, and it differs from ours on the same kit cell by as much as our cells differ from the kit's. `make kit-lib` therefore runs the kit's sg13g2_inv_1, sg13g2_inv_4 and sg13g2_buf_2 through `evwell/characterise.py` on their netlists from `signoff extract`, into `build/kit/kit_tt.lib` and `build/kit/kit_ss.lib`. The decks are ours, with the kit cell's own ports. The kit cell ties its NWell to VDD inside, so it has no VNW source and its supply charge is that of VDD alone. Function, pin directions and area come from the kit's Liberty and LEF. A cell that the kit does not have stops the run.

The kit cells are characterised on our own index, which holds the kit's grid, so that every point of the kit's tables has one of ours. On 2026-12-21 `make kit-lib` took 24 processes and 1,746 runs, 360.8 s of ngspice and 61.0 s on 8 workers. `tests/test_kit_cells.py` holds one point of such a run, sg13g2_inv_1 at tt, 96.6 ps and 23.4 fF, against a plain ngspice pulse on the same netlist at a fixed 0.5 ps step. Both delays agree within 0.01 % (115.45 ps rising, 103.02 ps falling), and the test allows 5 %, which still catches swapped edges, 12 % apart at that point.

### Our cells against the kit cells

The table is the output of `make kit-table` on 2026-12-21, on the committed `lib/` of 2a8173a and on a `make kit-lib` run of the same day at the chosen step rule. It is the same as on the kit's 7 × 7 grid, because the kit's points are the same simulations. Every figure is taken at input slew 96.6 ps and the second load of each table (23.4 fF for the size-1 cells, 46.8 fF for ev_buf_2, 93.6 fF for ev_inv_4). Leakage is the mean of the states in every column, because the kit's `cell_leakage_power` is a mean and ours is the largest state. The last column is our cell over the kit cell on our characteriser.

| corner | figure | ours | kit cell, our characteriser | kit's Liberty | ours over kit cell, our characteriser |
|---|---|---|---|---|---|
| tt | **ev_inv_1** against sg13g2_inv_1 | | | | |
| tt | cell_rise | 119.9 ps | 115.5 ps | 127.4 ps | 1.04 |
| tt | cell_fall | 120.3 ps | 103 ps | 117.8 ps | 1.17 |
| tt | rise_transition | 106.3 ps | 102 ps | 110.2 ps | 1.04 |
| tt | fall_transition | 96.34 ps | 76.82 ps | 88.91 ps | 1.25 |
| tt | input capacitance | 3.642 fF | 3.095 fF | 2.867 fF | 1.18 |
| tt | rise plus fall internal energy | 4.464 fJ | 3.544 fJ | 3.464 fJ | 1.26 |
| tt | leakage, mean of the states | 52 pW | 58 pW | 63 pW | 0.90 |
| tt | area | 10.48 µm² | 5.443 µm² | 5.443 µm² | 1.93 |
| tt | **ev_inv_4** against sg13g2_inv_4 | | | | |
| tt | cell_rise | 115.3 ps | 114.7 ps | 126.8 ps | 1.00 |
| tt | cell_fall | 114.5 ps | 102.4 ps | 117.7 ps | 1.12 |
| tt | rise_transition | 101.8 ps | 100.7 ps | 109.6 ps | 1.01 |
| tt | fall_transition | 90.65 ps | 75.88 ps | 88.91 ps | 1.19 |
| tt | input capacitance | 11.76 fF | 12.22 fF | 11.22 fF | 0.96 |
| tt | rise plus fall internal energy | 12.42 fJ | 12.3 fJ | 12.18 fJ | 1.01 |
| tt | leakage, mean of the states | 213.2 pW | 232 pW | 251.9 pW | 0.92 |
| tt | area | 18.35 µm² | 10.89 µm² | 10.89 µm² | 1.69 |
| tt | **ev_buf_2** against sg13g2_buf_2 | | | | |
| tt | cell_rise | 162 ps | 153.5 ps | 164.7 ps | 1.06 |
| tt | cell_fall | 159.9 ps | 149 ps | 160.1 ps | 1.07 |
| tt | rise_transition | 117.5 ps | 103.1 ps | 104.5 ps | 1.14 |
| tt | fall_transition | 107.2 ps | 81.18 ps | 82.59 ps | 1.32 |
| tt | input capacitance | 3.709 fF | 3.035 fF | 2.619 fF | 1.22 |
| tt | rise plus fall internal energy | 16.93 fJ | 19.94 fJ | 20.23 fJ | 0.85 |
| tt | leakage, mean of the states | 148.5 pW | 166.8 pW | 181.5 pW | 0.89 |
| tt | area | 20.97 µm² | 9.072 µm² | 9.072 µm² | 2.31 |
| ss | **ev_inv_1** against sg13g2_inv_1 | | | | |
| ss | cell_rise | 166.5 ps | 159.5 ps | 172.2 ps | 1.04 |
| ss | cell_fall | 173.5 ps | 143.9 ps | 162.2 ps | 1.21 |
| ss | rise_transition | 163.6 ps | 156.5 ps | 159.3 ps | 1.04 |
| ss | fall_transition | 160.2 ps | 124.7 ps | 131.6 ps | 1.28 |
| ss | input capacitance | 3.536 fF | 2.977 fF | 2.703 fF | 1.19 |
| ss | rise plus fall internal energy | 3.787 fJ | 3.008 fJ | 2.973 fJ | 1.26 |
| ss | leakage, mean of the states | 280.9 pW | 303.5 pW | 306.5 pW | 0.93 |
| ss | area | 10.48 µm² | 5.443 µm² | 5.443 µm² | 1.93 |
| ss | **ev_inv_4** against sg13g2_inv_4 | | | | |
| ss | cell_rise | 159 ps | 158.2 ps | 171.1 ps | 1.01 |
| ss | cell_fall | 163.4 ps | 142.7 ps | 161.6 ps | 1.14 |
| ss | rise_transition | 155.9 ps | 154.1 ps | 157.9 ps | 1.01 |
| ss | fall_transition | 149.7 ps | 122.8 ps | 131.1 ps | 1.22 |
| ss | input capacitance | 11.33 fF | 11.74 fF | 10.55 fF | 0.96 |
| ss | rise plus fall internal energy | 10.41 fJ | 10.36 fJ | 10.32 fJ | 1.01 |
| ss | leakage, mean of the states | 1149 pW | 1214 pW | 1226 pW | 0.95 |
| ss | area | 18.35 µm² | 10.89 µm² | 10.89 µm² | 1.69 |
| ss | **ev_buf_2** against sg13g2_buf_2 | | | | |
| ss | cell_rise | 235 ps | 221.8 ps | 238 ps | 1.06 |
| ss | cell_fall | 239.1 ps | 217.6 ps | 231.7 ps | 1.10 |
| ss | rise_transition | 182 ps | 159.8 ps | 160.8 ps | 1.14 |
| ss | fall_transition | 178.5 ps | 133.5 ps | 134 ps | 1.34 |
| ss | input capacitance | 3.6 fF | 2.931 fF | 2.453 fF | 1.23 |
| ss | rise plus fall internal energy | 13.67 fJ | 16.15 fJ | 16.21 fJ | 0.85 |
| ss | leakage, mean of the states | 781.1 pW | 873.3 pW | 882.3 pW | 0.89 |
| ss | area | 20.97 µm² | 9.072 µm² | 9.072 µm² | 2.31 |

On the same characteriser our inverters are slower than the kit's, which the earlier comparison with the kit's Liberty hid:

- The inverters rise 0 to 4 % slower than the kit's and fall 12 to 21 % slower. The kit's inverters fall 11 % faster than they rise at tt, and our sizing met the slower edge with both, so our edges lie within 1 % of each other at tt and 4 % at ss.
- ev_buf_2, sized under the input bound, is 6 to 10 % slower than sg13g2_buf_2 at this point, with 14 to 34 % slower output edges, 15 % less internal energy and 11 % less leakage. Its input capacitance is 1.22 times the kit cell's at tt and 1.23 times at ss, and its area 2.31 times.
- ev_inv_1 loads its input with 18 to 19 % more capacitance than the kit's, and ev_inv_4 with 4 % less. The inverters leak 5 to 10 % less.
- The area is 1.69 to 2.31 times the kit's, mostly from the rings and the VNW track (`doc/template.md`).

### Our characteriser against the kit's Liberty

Each whole table of a kit cell on our characteriser, divided point by point by the same table of the kit's Liberty at the kit's own 49 points, from the same `make kit-table` run:

| corner | kit cell | table | median | least | greatest |
|---|---|---|---|---|---|
| tt | sg13g2_inv_1 | cell_rise | 0.966 | 0.906 | 1.062 |
| tt | sg13g2_inv_1 | cell_fall | 0.954 | 0.874 | 1.085 |
| tt | sg13g2_inv_1 | rise_transition | 0.968 | 0.868 | 1.085 |
| tt | sg13g2_inv_1 | fall_transition | 0.956 | 0.814 | 1.120 |
| tt | sg13g2_inv_4 | cell_rise | 0.963 | 0.904 | 1.066 |
| tt | sg13g2_inv_4 | cell_fall | 0.947 | 0.870 | 1.085 |
| tt | sg13g2_inv_4 | rise_transition | 0.965 | 0.864 | 1.095 |
| tt | sg13g2_inv_4 | fall_transition | 0.946 | 0.809 | 1.130 |
| tt | sg13g2_buf_2 | cell_rise | 0.983 | 0.911 | 1.027 |
| tt | sg13g2_buf_2 | cell_fall | 0.975 | 0.916 | 0.985 |
| tt | sg13g2_buf_2 | rise_transition | 0.988 | 0.851 | 1.009 |
| tt | sg13g2_buf_2 | fall_transition | 0.988 | 0.893 | 1.025 |
| ss | sg13g2_inv_1 | cell_rise | 0.969 | 0.904 | 1.053 |
| ss | sg13g2_inv_1 | cell_fall | 0.951 | 0.878 | 1.051 |
| ss | sg13g2_inv_1 | rise_transition | 0.987 | 0.859 | 1.035 |
| ss | sg13g2_inv_1 | fall_transition | 0.964 | 0.805 | 1.053 |
| ss | sg13g2_inv_4 | cell_rise | 0.967 | 0.903 | 1.066 |
| ss | sg13g2_inv_4 | cell_fall | 0.948 | 0.876 | 1.056 |
| ss | sg13g2_inv_4 | rise_transition | 0.990 | 0.858 | 1.036 |
| ss | sg13g2_inv_4 | fall_transition | 0.968 | 0.802 | 1.057 |
| ss | sg13g2_buf_2 | cell_rise | 0.982 | 0.894 | 1.020 |
| ss | sg13g2_buf_2 | cell_fall | 0.978 | 0.912 | 0.997 |
| ss | sg13g2_buf_2 | rise_transition | 0.991 | 0.847 | 1.042 |
| ss | sg13g2_buf_2 | fall_transition | 0.993 | 0.901 | 1.053 |

Our characteriser reads the kit cells 1 to 5 % faster at the median, up to 20 % faster at single points, and up to 13 % slower at the largest input slew with the least load. In the inverters the largest differences lie along the diagonal of each table, where the input and output slews are alike and the shape of the input edge counts most. Ours is a straight ramp, the waveform that signoff's arcs check also uses, and the kit's Liberty does not state its own. A comparison of our cells with the kit's Liberty therefore mixes this difference into the result, and we no longer make one.

## Not covered yet

- The step study judged the delay, slew and energy tables of ev_inv_1 and ev_buf_2. ev_inv_4, the kit cells and the trimmed views take its rule unstudied, and the pin capacitance run keeps the least step. The flip-flop's part of the study, with its slow-clock and light-load points, comes with its Liberty.
- The index was chosen on two inverters at ss. ev_buf_2 and the other views share it. signoff's between-point check runs only in `signoff/evwell_vnw.toml` (kind models), so it holds the trimmed views to the index, and the two main views, which `signoff/evwell.toml` judges as kind cells, are checked at grid points only.
- The reference check of `signoff/evwell_vnw.toml` has no kit table to compare with, because no kit cell has a separate NWell, and signoff notes it as not applicable.
- The characteriser takes one side state per arc. A pin that reaches an output in more than one side state, as in the mux, stops it with an error until the 0.2 cells need it.
- Tie cells have no timing arc, as in the kit.
- Every gate cell misses the edge matching limit in its trimmed views and is listed with its worst view. No view matches at a trim chosen per corner yet.
