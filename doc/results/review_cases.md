# Review cases C1 to C3

Every evwell cell brings its PMOS body out on its own pin, VNW, which a user may trim anywhere between VDD − 0.3 V and VDD + 0.3 V. The plan characterizes timing at VNW = VDD only, grades the inverter against sg13g2_inv_1 on the thesis bench, and finds setup and hold by bisection on capture. A second reading of the plan raised one case against each of these choices. We ran one short ngspice deck per case on SG13G2 to see whether it holds.

The decks are in `benches/review/`. They use schematic netlists (ev_inv_1 from `cells/ev_inv_1.cdl`, the kit cells from the kit's standard-cell netlist) and the kit's PSP models, with no layout parasitics.

The figures below were taken when ev_inv_1 still had sg13g2_inv_1's sizes (0.74 µm and 1.12 µm). The sizing step has since changed it to 0.60 µm and 1.085 µm (`doc/sizing.md`), and the case 1 deck follows the CDL. The tests below still pass on the sized cell, but the tables were not run again.

## Run

| item | value |
|---|---|
| command | `python3 benches/review/run.py` |
| date | Sun Dec 20 15:27:56 UTC 2026 |
| simulator | ngspice 45, one thread, OSDI PSP 103 from the kit's `.spiceinit` |
| models | `cornerMOSlv.lib`, `mos_tt` or `mos_ss` |
| output | one folder per deck under `build/review/` (this run used `--out` to put them in scratch space) |

Each deck runs in its own folder beside a copy of the kit's `.spiceinit`. The figures are deterministic, since no deck uses statistical models or random parameters.

Some points that are not obvious from the decks:

- ngspice expands `$PDK_ROOT` in `.lib` and `.include` lines, so the decks name the models relative to it.
- The kit's `.spiceinit` builds its OSDI paths from `$PDK`, and a shell set up for another kit points it elsewhere. run.py therefore sets `PDK=ihp-sg13g2` for every ngspice process.
- The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits, so the M instances of `cells/ev_inv_1.cdl` cannot be simulated as they stand. run.py writes a copy with X instances beside the case 1 deck.

## C1: VNW trim at ss

The claim is that at ss, VNW = VDD + 0.3 V raises the PMOS threshold by about 60 mV and slows the rising output by about 10 %, and that VDD − 0.3 V speeds it up.

We drove ev_inv_1 with an ideal ramp and measured 50 % to 50 % delays with two loads: 10 fF, and a copy of ev_inv_1 that drives 10 fF (FO1). The copy's VNW follows the trim. The threshold is the PSP value of the PMOS with A low (VSG = VDD, VSD near zero).

| condition | value |
|---|---|
| corner | ss (`mos_ss`), 1.08 V, 125 °C |
| input | 50 ps from 20 % to 80 % (83 ps full ramp) |
| VNW | VDD − 0.3 V, VDD, VDD + 0.3 V |

| VNW − VDD | PMOS Vth (mV) | rise, 10 fF (ps) | fall, 10 fF (ps) | rise, FO1 (ps) | fall, FO1 (ps) |
|---|---|---|---|---|---|
| −0.3 V | 386.8 (−52.5) | 72.3 (−10.4 %) | 73.6 (+0.2 %) | 43.3 (−8.8 %) | 44.9 (+0.7 %) |
| 0 | 439.3 | 80.8 | 73.5 | 47.5 | 44.6 |
| +0.3 V | 484.7 (+45.4) | 89.0 (+10.2 %) | 73.4 (−0.1 %) | 51.3 (+8.1 %) | 44.5 (−0.3 %) |

Changes are given against VNW = VDD. The falling output moves by less than 1 %, so only the rising arc depends on the trim.

**Conclusion.** The case holds on SG13G2 for delay (rise +8 to +10 % at VDD + 0.3 V, −9 to −10 % at VDD − 0.3 V), but the threshold rises by 45 mV, not 60 mV.

## C2: thesis bench with 3 ns edges

The claim is that with the thesis bench's 3 ns edges, a cell five times slower than sg13g2_inv_1 in fast-edge terms still scores about 1.4 on delay_vs_kit and passes the limit of 2.0.

We built two weak inverters beside sg13g2_inv_1 and ran all three in one deck:

| cell | NMOS | PMOS |
|---|---|---|
| sg13g2_inv_1 | 0.74 µm | 1.12 µm |
| slow_inv_1 | 0.15 µm | 0.15 µm |
| stack_inv_1 | two 0.15 µm in series | two 0.15 µm in series |

Every device has l = 0.13 µm. A width of 0.15 µm is the least the kit allows and one fifth of the kit NMOS, but it is about one seventh of the kit PMOS. slow_inv_1 turned out only three times slower than the kit cell with fast edges, so we added stack_inv_1 to reach about five.

The delay sum is rise (input 50 % to output 90 %) plus fall (input 50 % to output 10 %), and the ratio divides a cell's sum by the kit cell's sum from the same run. The thesis bench is the first row: 3 ns edges, with the cell driving a copy of itself that drives 10 fF. The second asked ratio is the last row: 50 ps edges, with every cell driving the same 10 fF.

| condition | value |
|---|---|
| corner | tt (`mos_tt`), 1.2 V, 25 °C |
| input | pulse 0 to 1.2 V, 100 ns period, 3 ns or 50 ps edges (0 to 100 %) |

| edges | load | sg13g2_inv_1 sum (ps) | slow_inv_1 sum (ps) | ratio | stack_inv_1 sum (ps) | ratio |
|---|---|---|---|---|---|---|
| 3 ns | copy of itself, then 10 fF (thesis bench) | 641.1 | 442.8 | 0.69 | 833.4 | 1.30 |
| 3 ns | 10 fF | 912.0 | 1684.3 | 1.85 | 2425.9 | 2.66 |
| 50 ps | copy of itself, then 10 fF | 84.6 | 65.3 | 0.77 | 146.0 | 1.73 |
| 50 ps | 10 fF | 165.6 | 505.8 | 3.06 | 933.6 | 5.64 |

Both parts of the bench hide a weak cell. When the load is a copy of the cell, the load shrinks with the cell, so slow_inv_1 scores below 1 even with fast edges and stack_inv_1 already passes at 1.73. With 3 ns edges every sum grows by several hundred picoseconds, which brings stack_inv_1 from 5.64 down to 2.66 even with a fixed load. The thesis bench has both, and stack_inv_1 ends at 1.30.

**Conclusion.** The case holds on SG13G2, since stack_inv_1, 5.6 times slower than sg13g2_inv_1 with 50 ps edges and equal loads, scores 1.30 on the thesis bench and passes (slow_inv_1, 3.1 times slower, scores 0.69).

The thesis bench (`benches/thesis_inv.sp`) now takes delay_vs_kit from a second pulse with 50 ps edges and 10 fF on each cell. `tests/test_thesis.py` runs that deck with stack_inv_1 in place of ev_inv_1 (`tests/cases/thesis/slow_ev_inv_1.spice`, extracted sg13g2_inv_1 beside it), and it scores 5.62, above the bound of 2.0. The case has therefore moved to our own bench, and this deck's C2 check is gone from `tests/test_review_cases.py`.

## C3: setup by bisection on capture

The claim is that setup found by bisection on "Q captures D" converges where CLK-to-Q is pushed out, perhaps to twice its normal value.

sg13g2_dfrbp_1 is held out of reset (RESET_B high). A first CLK edge at 1 ns loads Q = 0, and the edge under test follows at 3 ns with a 2 ns period. D rises a setup time before the edge under test, measured from 50 % to 50 %. The flop captures if Q is above 50 % at 5 ns, one period after the edge, and CLK-to-Q runs from CLK at 50 % to the last rising crossing of Q at 50 %. The bisection takes 12 steps from −0.5 ns (fails) to 1 ns (captures), so its last step is 0.37 ps. A second bisection of 12 steps, between the least setup that captures and 1 ns, finds where CLK-to-Q is 10 % above its 1 ns value.

| condition | value |
|---|---|
| corner | tt (`mos_tt`), 1.2 V, 25 °C |
| CLK and D | 50 ps from 20 % to 80 %, D rising |
| load | 5 fF on Q, Q_N open |

| point | setup (ps) | CLK-to-Q (ps) | against 1 ns setup |
|---|---|---|---|
| generous setup | 1000.0 | 208.4 | 1.00 |
| CLK-to-Q 10 % above generous | 117.0 | 229.1 | 1.10 |
| least setup that captures (fails at 94.4 ps) | 94.7 | 477.6 | 2.29 |

The capturing steps of the first bisection show CLK-to-Q growing as the setup closes in on the failing point: 239.3 ps at 109.4 ps, 299.4 ps at 97.7 ps and 477.6 ps at 94.7 ps. The push-out at the converged point therefore depends on the step count and the search range.

**Conclusion.** The case holds on SG13G2, since bisection on capture converges at 94.7 ps with CLK-to-Q at 2.3 times its normal value, 22 ps below the 117.0 ps setup at which CLK-to-Q is 10 % late.

## Checks of the figures

`tests/test_review_cases.py` runs the three decks again on every test run and holds one figure of each kind against a second source:

- ev_inv_1's rise and fall delays at VNW = VDD (ss, 10 fF) against sg13g2_inv_1's table in the kit's slow Liberty, within 25 %. The sized ev_inv_1 is within 19 % of sg13g2_inv_1's device widths.
- The rise-delay change at VNW = VDD ± 0.3 V against the alpha-power law with α = 1.3 and the thresholds that the deck prints, within a factor of 1.5 and with the same sign. The law gives +10.0 % and −9.7 %.
- The kit inverter's delay sum with 50 ps edges and 10 fF against its Liberty delay plus two thirds of its 20 to 80 % transition, within 40 %.
- sg13g2_dfrbp_1's CLK-to-Q at 1 ns setup against the kit's typical Liberty, within 25 %.

## Not run

- C1 was run at ss only, and C2 and C3 at tt only.
- Every deck uses schematic netlists. The extracted ev_inv_1 netlist was not simulated.
- C3 covers setup with D rising. Setup with D falling and hold were not run.
- C1 measured delay only. The VNW current at VDD − 0.3 V and the output slews were not recorded.
