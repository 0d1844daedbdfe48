# evwell

evwell is a radiation-tolerant, body-biased standard-cell library for IHP SG13G2. Every cell keeps its NMOS inside a closed ptap ring tied to VSS and its PMOS inside a closed ntap ring tied to VNW, an NWell bias on its own Metal2 track. A block can therefore trim the PMOS body voltage without touching VDD. VNW must stay within VDD − 0.3 V and VDD + 0.3 V at all times, power-up included.

The library is built from source. Each cell is sized on its schematic first (`doc/sizing.md`), the flip-flop ev_dff_qqn with the wiring of its own drawn layout. A Python generator then reads the cell's CDL, has Magic draw the transistors, and draws the template, rings and wiring in KLayout's database. The LEF abstract is written from the same drawing. Liberty comes from our own ngspice runs on the extracted cells, at tt and ss with VNW = VDD and with VNW trimmed to VDD − 0.3 V and VDD + 0.3 V. Each view holds at its own model section, supply and temperature only. No view is characterised on mos_ss below 125 °C or on mos_ff, mos_sf or mos_fs, so a block that runs there is not covered until the full corner set is characterised. A block whose VNW moves at run time is analysed in all three views of its corner, with setup at the slowest and hold at the fastest.

The flip-flop ev_dff_qqn is drawn, extracted and checked by signoff, but has no Liberty yet: the sequential characteriser comes later, and until then the cell is left out of every view and of the routed block, with its rows in `signoff/pending`.

## Set-up

```
make          # builds the library: GDS and LEF, extracted netlists, six Liberty views, the routed block, our rule deck
make test     # runs the tests
```

`make` creates a Python 3.11 virtual environment in `.venv` with the packages of `requirements.txt` (klayout, numpy, scipy, liberty-parser, jinja2, pytest, pytest-xdist), all served as named. Each step of the build depends on the files that it reads, so a second `make` redoes only what changed, and runs the rule deck again. The steps can also be run alone:

| target | does | reads |
|---|---|---|
| `make cells` | GDS and LEF of every cell under `build/` | CDL schematics, generator |
| `make extract` | `signoff extract`, netlists under `build/extracted/` | GDS |
| `make lib` | Liberty in `build/lib/` at tt and ss, each at VNW = VDD and VDD ∓ 0.3 V, then a check of all six views, of their edge matching and of every input's capacitance against 1.3 times the kit cell's, both against the `match:` rows of `signoff/pending` (`doc/characterisation.md`) | extracted netlists, Verilog models, committed LEF, `evwell/delay_index.toml`, the kit cells on our characteriser |
| `make block` | the routed block, ORFS on our copy of the kit's platform, under `build/block/` (`doc/block.md`) | GDS, LEF, Liberty, `block/` |
| `make rules` | our own rule deck on the cells and their rows (`doc/rules.md`) | GDS |
| `make kit-lib` | the kit's sg13g2_inv_1, sg13g2_inv_4 and sg13g2_buf_2 on our characteriser, in `build/kit/` | the kit cells' netlists from `signoff extract` |
| `make kit-table` | prints the comparison with the kit of `doc/characterisation.md` | committed and kit-cell Liberty, the kit's Liberty |
| `make size CELL=ev_inv_1` | sizes one cell and prints its CDL device lines; not part of CI | schematic benches at tt and ss, the kit cells on our characteriser; for ev_dff_qqn also `cells/ev_dff_qqn.wiring`, which `python -m evwell.sizing ev_dff_qqn --layout` writes from the extracted cell |
| `make index-study` | chooses the delay index from ev_inv_1 and ev_inv_4 at ss, into `evwell/delay_index.toml` and `doc/results/delay_index.md`; not part of CI | extracted netlists |
| `make step-study` | chooses the time step rule of the characteriser's decks from ev_inv_1 and ev_buf_2 at tt and ss, into `evwell/step_rule.toml` and `doc/results/step_study.md`; not part of CI | extracted netlists |
| `make vnw-table` | prints the delays at the three VNW values of `doc/characterisation.md` | committed Liberty |
| `make corner-map` | the thesis inverter bench at the five model sections, into `doc/results/corner_map.md`; not part of CI | extracted ev_inv_1 and sg13g2_inv_1 |
| `make datasheets` | `doc/cells/<cell>.md` and a layout picture of every cell; not part of CI | committed LEF and Liberty, kit cells on our characteriser, GDS, the last signoff report |

`make test` builds everything that the tests read first, the kit cells on our characteriser and the routed block included, and then runs pytest with one worker on each core that `nproc` reports (pytest-xdist). Every test keeps its run folders under its own temporary path. The kit cells never go into `build/lib/`, where signoff's `[[rebuilt]]` check would find a Liberty file with no committed copy.

## Tools

| tool | used for |
|---|---|
| Magic, with the kit's `ihp-sg13g2.magicrc` | transistors from the tech's device generators |
| KLayout Python module | the template, wiring, pins and LEF |
| ngspice | sizing, benches and characterisation |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys and OpenROAD | the routed block, on a copy of the kit's ihp-sg13g2 platform |
| `signoff` | the project's sign-off |
| ihp-sg13g2 under `$PDK_ROOT` | rules, device generators, models |

`signoff run signoff/evwell.toml` judges what `make` has built, and `signoff run signoff/evwell_vnw.toml` judges the four trimmed Liberty views at their own bias. `make signoff` runs both after the build. The last line of each is its verdict, and only SIGNOFF PASS is signed off. Items that still fail are listed in `signoff/pending`, one row each with its reason.

## Benches and studies

signoff runs our own benches at tt and ss on the extracted netlists and holds their figures against the locked rows of `signoff/evwell.limits.toml`. `evwell/thesis.py` reads what each deck writes and prints the figures.

| bench or study | what it measures | results |
|---|---|---|
| thesis_inv (`benches/thesis_inv.sp`) | the thesis's inverter bench on ev_inv_1 beside sg13g2_inv_1: levels, edges, delays and power, and the delay against the kit at 50 ps edges | `doc/results/thesis_inverter.md` |
| body_bias (`benches/body_bias.sp`) | the thesis's inverted body-bias trial at VDD = 0.5 V, with VNW = VDD and VNW = 0, a study outside the VNW window | `doc/results/body_bias.md` |
| tap_bias, fill (`benches/rows/`) | leakage and VNW capacitance of the cells without logic | signoff's spec table |
| corner map (`make corner-map`) | the thesis bench at mos_tt, mos_ss, mos_ff, mos_sf and mos_fs | `doc/results/corner_map.md` |

## CI

`.ci/run` installs what it needs, runs `make` and `make test`, then `signoff run signoff/evwell.toml` and `signoff run signoff/evwell_vnw.toml` whole, and prints `signoff/pending`. It fails when either configuration fails. The clean-clone run of 05d2c4b on 2026-12-21, held to 2 cores with `taskset -c 0,1` and with an empty HOME, took 22 min 49 s with nothing else running on the machine. The six views took 279.5 s on two workers (558.9 s of ngspice), the kit cells 87.6 s, and pytest 9 min 14 s on two workers (803 passed, 10 xfailed). pytest took 2 min 29 s longer than in the run of 12564ed, for 110 more tests, most of them the flip-flop's. It ended SIGNOFF OPEN for `signoff/evwell.toml`, with the flip-flop's liberty, arcs, routed and spec items open as `signoff/pending` lists them, and SIGNOFF PASS for `signoff/evwell_vnw.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| `evwell/` | template, CDL reader, sizing, Magic device runner, layout, LEF writer, characteriser, own checks |
| `evwell/cells/` | one module per cell family |
| `cells/` | CDL schematics and functional Verilog models |
| `block/` | the routed block: Verilog, SDC, ORFS `config.mk`, the VNW grid script and the platform overlay in `platform/` |
| `lef/` | committed LEF, compared with the rebuilt files by signoff |
| `lib/` | committed Liberty, six views, compared with the rebuilt files by signoff |
| `rules/` | our own KLayout rule deck |
| `signoff/` | configuration, the locked limits and the pending list |
| `benches/` | ngspice decks: `rows/` for the cells without logic, `review/` for the plan review's cases |
| `doc/` | template, sizing, rule, characterisation and block notes, design review table, results |
| `tests/` | pytest; `cases/` for inputs we write, `fixtures/` for files taken from elsewhere, `faults/` for planted faults, `mutants/` for deliberate test bugs that the suite must catch |

After a change to the layout, `make lef` copies the rebuilt LEF into `lef/`. After `make lib`, `cp build/lib/*.lib lib/` updates the committed Liberty.

## Cells

| cell | function | ports | size |
|---|---|---|---|
| ev_inv_1 | Y = !A | A Y VDD VNW VSS | 4 sites, 1.92 × 5.46 µm |
| ev_inv_4 | Y = !A, four times the drive | A Y VDD VNW VSS | 7 sites, 3.36 × 5.46 µm |
| ev_buf_2 | X = A | A X VDD VNW VSS | 8 sites, 3.84 × 5.46 µm |
| ev_tiehi | L_HI = 1 | L_HI VDD VNW VSS | 5 sites, 2.40 × 5.46 µm |
| ev_tielo | L_LO = 0 | L_LO VDD VNW VSS | 5 sites, 2.40 × 5.46 µm |
| ev_tap_bias | well tap, Metal2 via landing for the VNW grid | VDD VNW VSS | 2 sites, 0.96 × 5.46 µm |
| ev_fill_1 | filler | VDD VNW VSS | 1 site, 0.48 × 5.46 µm |
