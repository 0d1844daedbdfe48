# Rule deck

The kit's DRC deck judges widths, spaces and enclosures, but it cannot tell whether a tie ring is closed. We therefore keep a rule deck of our own, `rules/evwell.lydrc`, in KLayout's Ruby DRC language. It runs on every built cell and on rows of abutted cells, beside the kit's deck that signoff runs.

| rule | value | reason |
|---|---|---|
| EV.RING | each ptap and ntap ring is one closed Activ loop around every NMOS or PMOS gate of its half, with no gap (0 µm) | A closed ring tied to its rail collects the charge of a strike and holds the substrate and well potential around every transistor of its half, for latch-up and single-event robustness. A gap lets the bias sag at the far side of the ring, and the kit's deck cannot see a missing loop. |

EV.NODE, the spacing of the drain diffusions of complementary storage nodes, comes with the flip-flop and is not written yet.

## EV.RING

The deck works on flat, merged shapes, so a row of abutted cells is judged as one layout and a ring side shared with a neighbour counts for both cells.

| shape | derived as |
|---|---|
| gate | Activ and GatPoly |
| tap Activ | Activ not GatPoly |
| ptap | tap Activ and pSD, not NWell |
| ntap | tap Activ and NWell, not pSD |
| NMOS gate | gate not NWell |
| PMOS gate | gate and NWell |

An NMOS gate passes when it lies inside a hole of a merged ptap polygon and does not touch that polygon. A PMOS gate is judged in the same way against ntap. In addition, one hole must hold every NMOS gate of a cell and reach the inner edges of the ring sides at both cell edges (0.15 µm inside the prBoundary), so that a small loop around some devices cannot stand in for the cell's ring. In a row, each placed cell is judged in this way by its own prBoundary. The layers are Activ 1/0, GatPoly 5/0, pSD 14/0, NWell 31/0 and prBoundary 189/4.

Poly over the ring forms a channel, so tap Activ under poly is not ring. pSD missing over part of a ptap side, or pSD over an ntap side, turns that part into the wrong diffusion and opens the ring in the same way. A layout with no ptap or no ntap at all fails, because every evwell cell has both and an empty set points to a wrong layer or an empty file. A cell with tap bands and no gates (a fill or tap cell) passes.

Two cases need care:

- Shapes are merged with KLayout's minimum coherence, so two ring pieces that touch at one corner stay apart and the ring counts as open. The default merge would join them and report a closed ring.
- A gate on the inner edge of a ring lies inside the hole, because the hole grows around it. The deck therefore also fails a gate that touches its ring.

EV.RING does not check the following:

- that a ring is tied to its rail or carries contacts, which lvs and the kit's LU.d and LU.d1 judge
- a gate that straddles the NWell edge, which is split there and each part judged against its own ring
- a cell nested deeper than one level under a row's top cell, which is named by its direct parent

## Running it

```
make rules                      # every cell of CELLS as built, and their rows
make rules CELLS=ev_inv_1       # one cell
```

`make rules` does not rebuild the cells, so `make cells` must run first. It calls `python -m evwell.rules`, which takes the cells of `[library] cells` in the signoff configuration when none is named. The driver runs the deck on `build/gds/<cell>.gds` of each cell, then on `build/rules/rows.gds`, in that order, and keeps each run's output in `build/rules/<name>.log`.

The rows contain every named cell unmirrored and mirrored about its vertical axis. The first row holds them in library order, the second in reverse order and the third with the mirrored cells first, so that neighbours meet in more than one order. The second row is flipped about the VDD rail that it shares with the first, and the third shares its VSS rail and lower ptap side with the second. Every cell is placed on the 0.48 µm site grid by its prBoundary width, and a cell whose prBoundary is not a whole number of sites wide and 5.46 µm tall stops the run.

The deck can also be run alone:

```
klayout -b -r rules/evwell.lydrc -rd input=FILE.gds [-rd top=CELL]
```

Without `top`, every top cell of the file is checked on its own. The deck prints one line per violation and one summary line per cell:

```
EV.RING ev_inv_1: PMOS gate at (0.860, 3.765) um is not inside a closed ntap ring
EV.RING ev_inv_1: 1 NMOS gates, 1 PMOS gates, 1 violations
```

In a row, the violation names the cell whose prBoundary holds the gate, its orientation and its lower left corner, for example `ev_inv_1 (m90, lower left at 1.920, 0.000)`.

| exit | deck | driver |
|---|---|---|
| 0 | no violation | every layout clean |
| 1 | at least one violation | at least one violation |
| 2 | no input, an unreadable file, an unknown top cell or any error | a missing cell GDS, no `klayout` on the path, a deck that stopped, or output without a summary line |

The driver also fails when the count in a summary line differs from the violation lines printed, or when the exit code disagrees with them. Nothing is skipped and no run has a time limit.

Each run of `klayout` costs about 3 s of start-up. The driver runs the decks in parallel, one worker per available core. On 2 cores (`taskset -c 0,1 make rules`, 2026-12-20), it took 17 s for the seven cells of release 0.1 and their rows.

## Tests

The test layouts in `tests/cases/rules/` are lists of boxes in µm, one `LAYER x1 y1 x2 y2` per line. `include` starts from another case and `cut` removes a box, so most cases are a closed ring with one change. The suite writes them into one GDS, one top cell each, and runs the deck once.

| case | expected |
|---|---|
| closed_ring | passes |
| gap_grid_step, a 0.005 µm gap in the upper ptap side | fails, NMOS gate |
| gap_act_b, a 0.21 µm gap in the upper ntap side | fails, PMOS gate |
| open_right, no right ring sides | fails alone, passes in a row with closed_ring on its right |
| missed_gate, a second NMOS beyond the ring | fails for that gate only |
| psd_missing, pSD left off part of the lower ptap side | fails, NMOS gate |
| psd_over_ntap, pSD over part of the lower ntap side | fails, PMOS gate |
| poly_crossing, poly across the upper ptap side | fails, NMOS gate and the gate on the ring |
| poly_on_edge, poly over the inner edge of the ring | fails, gate touches the ring |
| corner_touch, two ring sides meeting at one point | fails, NMOS gate |
| private_loop, the ptap ring cut and a small ptap loop around the NMOS | fails, no one ring between the edges |
| nested_loop, a closed ring with a small ptap loop inside | passes |
| edge_at_limit, ring sides drawn from the cell edges inwards, each hole exactly 0.15 µm in from both edges | passes |
| edge_past_left, the left ptap side one grid step wider inwards (hole at 0.155 µm) | fails, no one ring between the edges |
| edge_past_right, the right ntap side one grid step wider inwards | fails, no one ring between the edges |
| tap_band, solid bands and no gates | passes |
| no_ntap | fails, no ntap Activ |
| empty_cell, a boundary only | fails, no ptap and no ntap Activ |

The driver is tested with no `klayout` on the path, with a stand-in deck that prints no summary, with a missing cell GDS and with a garbled GDS, and each must fail. A last test runs `python -m evwell.rules` on the built library and its rows, which must pass.

The planted fault `ring_gap` cuts a 0.21 µm gap into the upper ntap side of ev_inv_1 under the PMOS source strap, where no contact sits. On the patched cell the kit's DRC, signoff's abutment check and LVS all pass, and only EV.RING fails it.
