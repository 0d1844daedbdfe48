# Cell template

Every evwell cell is a whole number of 0.48 µm sites wide and 13 Metal1 tracks (5.46 µm) tall. The NMOS sit in a closed ptap ring tied to VSS and the PMOS in a closed ntap ring tied to VNW, which runs on its own Metal2 track. `evwell/template.py` holds every number below and derives the stack from the kit's rule values, so a rule change moves the bands and, if needed, the height.

| item | value | note |
|---|---|---|
| site | `evwell_site`, 0.48 × 5.46 µm | our own LEF site, rows never abut kit cells |
| height | 13 tracks of 0.42 µm, 5.46 µm | fixed by the stack below |
| VDD, VSS rails | Metal1, 0.44 µm, centred on the top and bottom edges | abutted rows share one rail |
| VNW track | Metal2, 0.30 µm, 2.46 to 2.76 µm | pin of use POWER with SHAPE ABUTMENT, continuous across the cell |
| ring Activ | 0.30 µm wide | one Cont with Cnt.c on each side |
| ring Metal1 | 0.26 µm over each contact row | Cont with the M1.c1 endcap |
| ring contacts | every side, 0.36 µm pitch, a reserved slot every 4.80 µm, the lower ptap side on the site grid | see below |
| NWell | 2.22 µm up to 0.24 µm past the top edge, 0.39 µm past each side | NW.e around the ntap ring |
| pSD | ptap ring plus 0.03 µm (pSD.c1), and the PMOS devices' own pSD | |
| boundary | prBoundary 189/4 on the cell outline | |
| pins | signals on Metal1 (8/2, text 8/25), VNW on Metal2 (10/2, text 10/25) | |

## Vertical stack

The bands are derived from the bottom edge upwards. Each band sits at the least distance that the rules in the last column allow.

| band | bottom (µm) | top (µm) | set by |
|---|---|---|---|
| VSS rail, Metal1 | −0.22 | 0.22 | rail width |
| lower ptap side, contacted to VSS | −0.15 | 0.15 | shared with the row below |
| NMOS Activ (0.74 µm band) | 0.48 | 1.22 | pSD.c1 + pSD.j from the ring |
| NMOS gate pad, Metal1 | 1.36 | 1.52 | Cnt.e, the device generator's pad |
| upper ptap side | 1.68 | 1.98 | ring Metal1 at M1.b from the pad, Gat.d from the pad's poly |
| NWell lower edge | 2.22 | | NW.f |
| lower ntap side, under the VNW track | 2.46 | 2.76 | NW.e |
| PMOS gate pad, Metal1 | 2.92 | 3.08 | M1.b from the ring Metal1 |
| PMOS Activ (1.12 µm band) | 3.22 | 4.34 | Cnt.e |
| upper ntap side | 4.67 | 4.97 | pSD.i of the PMOS gate + pSD.d1 |
| VDD rail, Metal1 | 5.24 | 5.68 | M1.b from the ring Metal1 (4.95 µm) |

The VDD rail must start at least 0.18 µm above the upper ntap side's Metal1, which ends at 4.95 µm, so the rail centre lies at 5.35 µm or higher. Twelve tracks (5.04 µm) are too low and 13 tracks (5.46 µm) leave 0.11 µm of slack. The upper ntap side cannot move under the VDD rail, because every ring side carries contacts and a contact there would short VNW to VDD.

A device is placed with its Activ top on the NMOS band top, or its Activ bottom on the PMOS band bottom, so that its gate pad lands on the pad band. Narrower devices leave room for a horizontal Metal1 track below the NMOS or above the PMOS.

## Horizontal rules

The vertical ring sides straddle the left and right cell edges, with their contacts centred on the edge, and merge with the neighbour's. Inside the cell:

| keep-out from a cell edge | µm | rule |
|---|---|---|
| NMOS Activ | 0.36 | pSD.d from the ring's pSD |
| PMOS Activ | 0.36 | Act.b from the ring |
| NMOS gate | 0.48 | pSD.j |
| signal Metal1 | 0.31 | M1.b from the ring's Metal1 |

A contact of a horizontal ring side sits on the edge or at least 0.17 µm from it, and a Via1 at least 0.205 µm from it, so that it clears the neighbour's cuts. No Via1 is placed on an edge, because it would leave the Metal2 track of a cell at the end of a row.

## Ring contacts

Gates cannot cross between the halves, because poly over the ring's Activ would form a transistor. Every input therefore has a pad in each half, joined in Metal1, and that Metal1 crosses the upper ptap side and the lower ntap side where they carry no contact. A source strap to VDD crosses the upper ntap side in the same way.

The kit's LU.d and LU.d1 allow 6.00 µm of tie Activ beyond a contact. The generator keeps a contact at both cell edges and at every 4.80 µm in between, and refuses a Metal1 crossing that would take one of these slots. No point of a ring is then more than 2.40 µm along the ring from a contact, whatever the crossings.

The lower ptap side lies under the VSS rail and is shared with the row below, whose cells sit at other offsets. Its contacts are therefore placed on every site boundary, 0.48 µm apart, so that two cells' contacts either coincide or clear each other by Cnt.b. At any other pitch they overlap in part and merge into bars, which the kit's deck judges by the ContBar rules.

`evwell/rings.py` measures the distance inside the tie Activ from every point to the nearest contact. The test suite draws a 13.44 µm (28-site) template with crossings at every site outside the slots and finds no point beyond 6.00 µm. The same width drawn without slots and with one long crossing fails the measurement, as does a straight bar 6.01 µm long.

We drew the same 28-site template once with `python -m evwell.studies.wide_ring` and ran the kit's KLayout deck with the maximal rules on it (`run_drc.py --path=build/study/ev_wide_ring.gds --topcell=ev_wide_ring --mp=2 --no_density`, 2026-12-20). It found no violation, LU.d and LU.d1 included. The same run with the density rules on reports only the density rules (M1.j to M5.j, TM1.c, TM2.c, AFil.g, GFil.g), as any lone cell without fill does, and signoff runs those only on cells marked `density = true`. The kit's own LU.d verdict on a real wide cell comes from signoff's drc on the flip-flop, which passes it.

## Fingered devices

A device with one finger keeps the gate pad that Magic draws on its gate, as in ev_inv_1. Magic draws such a pad on every finger of a fingered device, 0.51 µm apart, and the pads leave no room for a drain strap to pass between them. A gate net that drives a device with more than one finger therefore gets no pads from Magic (topc 0, botc 0), and the generator draws the gate connection itself:

- A GatPoly bar over the pad band joins every gate of the device, 0.07 µm (Gat.d) clear of its Activ.
- The bar is contacted once, above the first source, where the pad keeps 0.25 µm from the first drain.
- Every drain rises (NMOS) or falls (PMOS) into the pad band, and a Metal1 bar along the band joins them.
- One output strap crosses the middle at the first drain, and the input strap crosses it above the first source.

The NMOS and PMOS of a stage are placed with their first gates at the same x, so their terminals line up whatever their finger counts. Sources run straight to their rail, and the PMOS sources cross the upper ntap side as in ev_inv_1. The middle track between the ring sides stays free.

A buffer places its second stage to the right of the first, at the least spacing that Act.b, M1.b and Gat.b allow. The internal net runs along both pad bands from the first stage's output strap to the second stage's gate contact, so the second stage needs no input strap of its own. The stages keep separate Activ. A shared source would put the first stage's gate between its drain and the second stage, and the internal net could then reach the second stage's gates only across the input strap. The sites are the least whole number that holds the stages with the edge keep-outs above, and the stages are centred in the spare width. ev_inv_1 keeps its gate at 0.86 µm.

Magic cuts the corners of each PMOS's pSD, so two PMOS side by side leave a notch narrower than pSD.b. The template closes every pSD notch under 0.31 µm.

## Tie cells

ev_tiehi and ev_tielo never tie a gate to a rail. A diode-connected device holds the inner node n1 at its own rail, and the other device, gated by n1, drives the output to the opposite rail. `evwell/cells/tie.py` places both devices on one vertical axis, joins the holding device's drains to its gate pad on the pad band, and runs n1 up or down the axis in Metal1 across the upper ptap side and the lower ntap side. The output pin is the driver's drain strap, drawn over the whole height of the device band.

The tie cells keep Magic's gate pads on every finger (`BARE = ()` in `tie.py`), unlike the fingered inverters. A bar on the pad band joins the pads, and a two-finger driver's single drain sits between its fingers and leaves on the far side of the device, so no strap has to pass between the pads.

A single-finger device needs four sites, because Magic draws its Activ 0.81 µm wide and three sites leave 0.72 µm inside the 0.36 µm keep-outs at each edge. The sized output devices have two fingers (`doc/sizing.md`), which takes a fifth site.

The generator reads every width and finger count from the CDL and takes the least number of sites that holds what it draws. It refuses the following:

- a finger wider than its band (0.74 µm NMOS, 1.12 µm PMOS), narrower than 0.15 µm, or off the 0.005 µm grid
- `m` other than 1
- more than two fingers on the output device, because a second drain would have no free channel to join in
- any other topology, including a gate on a rail

## Filler and well tap

ev_fill_1 and ev_tap_bias have no devices. They continue the rails, the VNW track, NWell, pSD and both tap bands, so a row stays closed wherever the placer leaves a gap. `evwell/cells/bias.py` draws both on the template.

- The tap bands are solid Activ across the cell. Two contacted ring sides in one site would leave a 0.18 µm notch of Activ where Act.b asks for 0.21 µm (design review R4), and a solid band has no notch beside a filler or any other cell.
- ev_fill_1 is one site wide. Its contacts are those of the template, on both edges and on the horizontal sides.
- ev_tap_bias is two sites wide. It adds a contact column on the inner site boundary in both bands, joined to VSS or to the ntap Metal1 and the VNW track, so the ties are contacted along the whole width.
- ev_tap_bias widens the VNW track to a 0.70 µm Metal2 square at its middle. The square holds a 2 × 2 Via2 array with the 0.05 µm Metal2 endcap (V2.c1) on every side, for the via stack of the block's VNW strap. It is part of the VNW pin. The cell draws no Via2 and nothing on Metal3 or above.

Neither cell has logic, so signoff runs a stated bench in place of logic and arcs (`benches/rows/`). Each bench steps VNW from one edge of its window to the other and measures the largest DC current of any supply and the capacitance on VNW. Magic extracts no well junction, so the bench sees the wiring between the supplies only. signoff's original check leaves out cells without devices, and `tests/test_cells_bias.py` compares the two cells with every kit cell in Activ, GatPoly and Metal1 instead.

## Flip-flop

ev_dff_qqn (`evwell/cells/dff.py`) keeps the 13-track stack. Its 32 devices are single fingers in 16 columns, one NMOS below one PMOS, in signal order from CLK's inverter at the left to Q's driver at the right. Every device has Activ of its own, so that the drains of each storage node can be placed apart from those of its complement. Magic draws every device bare, and the generator joins the gates itself.

Gates cannot cross the rings, so the nets that many gates share run along the cell on GatPoly lines, and a gate reaches its line straight up or down:

| line | y (µm) | nets, left to right |
|---|---|---|
| N outer, below the NMOS | 0.22 to 0.41 | CLKBB to the transmission gates, then CLKB to the slave's keeper |
| N inner, on the NMOS pad band | 1.48 to 1.61 | CLKB, MB, S |
| middle, between the two ring sides | 2.05 to 2.39 | M, SB |
| P inner, on the PMOS pad band | 2.83 to 2.96 | CLKBB |
| P outer, above the PMOS | 4.41 to 4.60 | CLKB, then S |

- A gate whose net is on no line beside it jogs sideways on a short poly run between its Activ and the inner line, to a contact head in the gap beside its column. The clock input and Q's driver take a contact head over the gate, as in ev_inv_1.
- Each gap between columns holds at most one vertical Metal1 wall, which joins a net's terminals, heads and lines in both halves. Facing terminals of one net are bridged across the gap instead.
- CLKB reaches the N outer line through a transfer wall from the P outer line, where the CLKBB part of that line ends.
- The middle line is GatPoly on field oxide. Its Metal1 walls cross the upper ptap side and the lower ntap side between the contacts, which the template places only where no wall crosses.
- A Metal1 notch narrower than M1.b, left where a wide terminal meets a head of its own net, is filled (`close_notches`).
- The NMOS of a column sits at the top of its band, at the middle (0.77 µm) where an outer line of another net passes below, or lower where an inner line passes above. Each column's widest device is what `dff.widest()` gives, and the sizer searches within it.

The drains of M and MB, and of S and SB, are at least 1.50 µm (`NODE_SPACE`) apart in each half, the spacing that our rule table will hold them to, and the generator places them 0.05 µm further. It refuses a layout that would bring them closer.

Every ring side carries contacts at both cell edges and at least every 4.80 µm outside the wall crossings, and `evwell/rings.py` finds no point of tie Activ beyond LU.d's 6.00 µm (`tests/test_cells_dff.py`).

The cell is 47 sites wide (22.56 × 5.46 µm, 123.18 µm²), 2.34 times sg13g2_dfrbp_1 (13.92 × 3.78 µm, 52.62 µm²), which holds a reset as well. The width did not change between the first sizing and the final one. The column sketch of the plan expected about 28 sites with two clock gates and a node in one strip; separate Activ for each device, the spaced storage drains and one wall a gap cost the rest.

## Mux sketch

No mux layout is drawn yet. It has the flip-flop's transmission-gate structure with S and its complement in place of the clock pair and no feedback, so its columns fit the same stack.

The height is frozen at 13 tracks.

## VNW window

VNW must stay within VDD − 0.3 V and VDD + 0.3 V at all times, power-up included. Below that window the PMOS source junctions are forward-biased by more than 0.3 V. A block must sequence or clamp its VNW source. Latch-up is not judged by our simulations, because the PSP model gives the junction current but not the parasitic thyristor.

## Results

The areas come from signoff's figures `<cell>.area_um2` in the run `signoff run signoff/evwell.toml` of 2026-12-20 on the sized schematics, ev_buf_2's from the run of 2026-12-21 after it was sized again under the input capacitance bound (`doc/sizing.md`), ev_dff_qqn's from the whole run of 2026-12-21 on its final widths, and the kit's from its LEF. Every kit cell is 3.78 µm tall, so the height alone gives a ratio of 1.44.

| cell | sites | size (µm) | area (µm²) | kit cell | kit area (µm²) | ratio |
|---|---|---|---|---|---|---|
| ev_inv_1 | 4 | 1.92 × 5.46 | 10.483 | sg13g2_inv_1 | 5.443 | 1.93 |
| ev_inv_4 | 7 | 3.36 × 5.46 | 18.346 | sg13g2_inv_4 | 10.886 | 1.69 |
| ev_buf_2 | 8 | 3.84 × 5.46 | 20.966 | sg13g2_buf_2 | 9.072 | 2.31 |
| ev_tiehi | 5 | 2.40 × 5.46 | 13.104 | sg13g2_tiehi | 7.258 | 1.81 |
| ev_tielo | 5 | 2.40 × 5.46 | 13.104 | sg13g2_tielo | 7.258 | 1.81 |
| ev_tap_bias | 2 | 0.96 × 5.46 | 5.242 | sg13g2_fill_2, the kit has no tap cell | 3.629 | 1.44 |
| ev_fill_1 | 1 | 0.48 × 5.46 | 2.621 | sg13g2_fill_1 | 1.814 | 1.44 |
| ev_dff_qqn | 47 | 22.56 × 5.46 | 123.18 | sg13g2_dfrbp_1, which has a reset as well | 52.618 | 2.34 |

| figure | value | run |
|---|---|---|
| 28-site template, kit DRC with maximal rules, no density | no violation | the study above, 2026-12-20 |
