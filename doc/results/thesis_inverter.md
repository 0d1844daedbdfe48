# Thesis inverter bench

We measure the extracted ev_inv_1 with the thesis's own inverter bench, beside sg13g2_inv_1 in the same run. The deck is `benches/thesis_inv.sp`, and signoff runs it at every corner as the `[[bench]]` thesis_inv, with `evwell/thesis.py` as its post script.

## Bench

The arrangement follows the thesis, annex III:

- The input is a pulse from 0 to VDD with a 100 ns period, 25 ns delay, 3 ns edges and 47 ns width.
- The cell under test drives a copy of itself, which drives 10 fF (the thesis, figure 3.6). The copy sits on the common supply.
- The cell under test has its own VDD and VNW sources, with VNW = VDD, so its power is the sum of V·I of its own two sources. sg13g2_inv_1 has its own VDD source in the same way.
- The transient runs to 1 µs, and the DC analysis sweeps the input from 0 to VDD in 1 mV steps.

The figures are taken with the thesis's definitions (annex III, table III.4), normalised to the VDD of the run (section 3.5):

| figure | definition |
|---|---|
| voh, vol | highest and lowest output of the DC sweep, over VDD |
| vil, vih | first and second input level at which the DC gain passes −1, over VDD |
| vth | input level at which the output equals the input, over VDD |
| trise_ns, tfall_ns | output 10 % to 90 %, on the edge that the second input edge of each kind causes |
| delay_rise_ns | second falling input edge at 50 % to the output's next rise through 90 % |
| delay_fall_ns | second rising input edge at 50 % to the output's next fall through 10 % |
| pavg_nw | average power of the cell's own sources over the whole 1 µs |
| pavg_vs_kit | pavg_nw over sg13g2_inv_1's, on the thesis pulse |
| delay_vs_kit | sum of both delays over sg13g2_inv_1's, from a second pulse with 50 ps edges on which each cell drives 10 fF |

The thesis pulse alone hides a slow cell, because with 3 ns edges most of the delay is the input's own crossing time, and the copy load shrinks with the cell (design review C2). delay_vs_kit is therefore taken from the fast pulse in the same run. The gain curve is differentiated by finite differences between sweep points, and levels and times are found by linear interpolation. A file that is missing, a column that is not the expected one, an unreadable line, or a level that is not crossed stops the post script, and signoff then reports the row as not measured.

The transient uses ngspice's variable step with `trtol=1` and `reltol=1e-4`, and at most 50 ps. A run of the same deck at tt with a fixed 2 ps step, on 2026-12-21 through `thesis.simulate`, agreed within 0.9 % on every time and within 0.1 % on power and delay_vs_kit, at 25 times the cost.

## Results

From `signoff run signoff/evwell.toml` on 2026-12-21 at commit 7828bf0, on the netlists of `signoff extract` (report in `build/signoff/evwell/`, the kit cell's figures from the post script's output in the same run). tt is mos_tt at 1.2 V and 25 °C, ss is mos_ss at 1.08 V and 125 °C. The thesis's figures are from its table 4.6, for its own inverter on the thesis's process.

| figure | limit (thesis table 4.2) | ev_inv_1 tt | sg13g2_inv_1 tt | ev_inv_1 ss | sg13g2_inv_1 ss | thesis, schematic | thesis, after layout |
|---|---|---|---|---|---|---|---|
| voh | 0.95 to 1 | 1.000 | 1.000 | 1.000 | 1.000 | 1 | 1 |
| vol | at most 0.05 | 6.8e-8 | 5.7e-8 | 7.5e-7 | 6.1e-7 | 12.52e-9 | 12.56e-9 |
| vil | 0.40 to 0.55 | 0.452 | 0.441 | 0.452 | 0.441 | 0.4618 | 0.4618 |
| vih | 0.45 to 0.60 | 0.574 | 0.565 | 0.575 | 0.566 | 0.5276 | 0.5276 |
| vth | 0.40 to 0.60 | 0.513 | 0.505 | 0.514 | 0.505 | 0.4884 | 0.4884 |
| trise_ns | at most 45 | 0.392 | 0.354 | 0.462 | 0.424 | 1.274 | 2.305 |
| tfall_ns | at most 45 | 0.380 | 0.341 | 0.457 | 0.404 | 0.815 | 1.264 |
| delay_rise_ns | at most 45 | 0.323 | 0.300 | 0.437 | 0.403 | 2.562 | 4.018 |
| delay_fall_ns | at most 45 | 0.392 | 0.308 | 0.516 | 0.407 | 1.975 | 2.747 |
| pavg_nw | none | 194.7 | 203.0 | 108.7 | 106.2 | 378.5 | 518.5 |

| ratio | bound | stretch goal | tt | ss |
|---|---|---|---|---|
| delay_vs_kit | at most 2.0 | at most 1.25 | 1.152 | 1.168 |
| pavg_vs_kit | at most 2.0 | at most 1.25 | 0.959 | 1.024 |

At 50 ps edges the delay sums were 191.0 ps against 165.8 ps at tt and 291.6 ps against 249.7 ps at ss. Every binding row passes at both corners, and so do both stretch goals.

- ev_inv_1 meets every limit of the thesis's table 4.2 with a wide margin. The time bounds were set for a 10 MHz library and sit about a hundred times above either cell.
- Its switching levels sit about 0.01 of VDD above the kit inverter's, as expected from its PMOS to NMOS width ratio of 1.81 against the kit's 1.51. Both cells centre Vth near VDD/2, where the thesis's inverter sat at 0.49.
- Its falling delay is 27 % longer than the kit cell's at both corners on the thesis pulse, and its rising delay 8 to 9 % longer. With 50 ps edges the sum is 15 to 17 % longer. The NMOS is 0.60 µm against the kit's 0.74 µm, and the ring template adds wiring capacitance (`doc/characterisation.md` shows the same gap on our own characteriser).
- Its power on the thesis pulse is within 4 % of the kit cell's, 4 % below at tt and 2 % above at ss. At the bench's 1.8 ns slew about three quarters of it is the cell's internal energy. Our tt Liberty gives 14.5 fJ a cycle at that slew against 4.2 fJ at 18.6 ps, so most of it is crowbar charge.

## Checks of the figures

`tests/test_thesis.py` runs the deck at tt outside signoff through `evwell/thesis.py`, with the same extracted netlists:

- The bench's power, 194.7 nW, is held against C·V²·f of the copy's pin capacitance, plus the mean leakage, plus the rise and fall energy of `lib/evwell_tt.lib` at the bench's 1.8 ns slew and that load. The hand value is 197.4 nW, of which the energy tables give 144.9 nW and the load's C·V²·f 52.4 nW. The test allows 10 %.
- Each thesis delay is held against our Liberty's 50 % delay plus two thirds of its 20 % to 80 % slew at the same slew and load, within 15 %. The bench sits at 0.89 of that value rising and 0.94 falling, and each edge must lie nearer its own hand value than the other edge's.
- delay_vs_kit is held against the same sum taken from `lib/evwell_tt.lib` and from sg13g2_inv_1 on our characteriser (`make kit-lib`) at 30 ps and 10 fF. That ratio is 1.153 against the bench's 1.152, and the test allows 3 %.
- ngspice's own `meas` statements, added to a copy of the deck, read the same second edges and the average power, and `evwell/thesis.py` must agree within 0.5 %.
- The plan's delay model, the input ramp from 50 % to the level at which the DC sweep puts the output at 90 %, plus an RC lag taken from our fastest-slew delay, gives 0.097 ns against the bench's 0.323 ns. At 3 ns edges the output is current-limited near the switching point, so the quasi-static picture does not hold. The test stays in and is listed as `miss:thesis_delay_ramp_rc`.
- Case C2: the deck with a stacked least-width inverter in place of ev_inv_1 (`tests/cases/thesis/slow_ev_inv_1.spice`) gives delay_vs_kit = 5.62, which fails the bound of 2.0. On the thesis pulse alone the same cell would score 1.37.

The post script's own tests use synthetic sweeps and pulse trains with known answers: a gain just short of and just past −1, the second input edge against the first, an output that stops just short of 90 %, an output that passes its level before the input reaches 50 % (a negative delay, as the thesis's definition gives), both edge senses, and missing, reordered and garbled files.

## Not run

- The bench ran at tt and ss only. The other three model sections are in `doc/results/corner_map.md`.
- VNW = VDD throughout. The delay at a trimmed VNW belongs to the vnw_sweep bench of release 0.2.
- The thesis's figures come from another process at another supply, so they are printed for scale and are not compared.
