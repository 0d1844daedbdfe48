# Routed block

`block/evwell_block.v` is a small design that places and routes every 0.1 row cell. Eight lanes each run a five-stage chain of ev_inv_1 and ev_buf_2 into an ev_inv_4, which drives one branch towards each side of the block. Every branch is an ev_inv_1 and an ev_buf_2 that drives an output pin on its own side, so each ev_inv_4 drives a net that spans the block. Two constant inputs give synthesis its ev_tiehi and ev_tielo. The flow places ev_tap_bias and ev_fill_1.

| port | direction | side | use |
|---|---|---|---|
| data_in[7:0] | input | left | start of each lane |
| north[7:0], east[7:0], south[7:0], west[7:0] | output | top, right, bottom, left | one branch of each lane |
| tied[1:0] | output | left | ev_inv_1 on a tied-low input, ev_buf_2 on a tied-high input |
| VDD, VSS | supply | Metal4 straps | pdngen grid |
| VNW | supply | Metal4 straps | NWell bias, drawn by `block/vnw_grid.tcl` |

The block has no register yet, so `block/evwell_block.sdc` times port to port against a virtual clock of 2 ns.

## Flow

`make block` runs ORFS (`make -f $FLOW_HOME/Makefile`) with `block/config.mk`, `WORK_HOME=build/block` and a platform of our own in `build/platform/`. The results are in `build/block/results/ihp-sg13g2/evwell_block/base/`, where `[routed]` in `signoff/evwell.toml` finds `6_final.odb` and `6_final.gds`.

The platform is the kit's ihp-sg13g2 ORFS platform, copied at build time by `evwell/platform.py`. The kit's `config.mk` assigns the site, the tie cells, the smallest buffer and the ABC driver with a plain `=`, after the design's config has been read, so these cannot be set from the design. The script therefore replaces each assignment that `block/platform/config.mk` names, in place, and copies the other files of `block/platform/` over the kit's. It stops with an error when an input is missing, when the kit's file has no top-level assignment of a named setting, or when it has two. Assignments inside the kit's conditionals are left as they are.

| setting | kit | ours |
|---|---|---|
| PLACE_SITE | CoreSite | evwell_site |
| TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT | sg13g2_tiehi L_HI, sg13g2_tielo L_LO | ev_tiehi L_HI, ev_tielo L_LO |
| MIN_BUF_CELL_AND_PORTS | sg13g2_buf_1 A X | ev_buf_2 A X |
| ABC_DRIVER_CELL | sg13g2_buf_4 | ev_buf_2 |
| SC_LEF | sg13g2_stdcell.lef | evwell.lef, the site and the seven cells merged |
| TYP_LIB_FILES, SLOW_LIB_FILES | the kit's | evwell_tt.lib, evwell_ss.lib |
| FAST_LIB_FILES | the kit's | empty, because we have no fast corner yet |
| GDS_FILES | sg13g2_stdcell.gds | our cells' GDS |
| DONT_USE_CELLS | four kit cells | ev_tap_bias ev_fill_1 |
| FILL_CELLS | kit fill and decap cells | ev_fill_1 |
| CORE_MARGIN | 17.5 µm, for the kit's power ring | 4.8 µm, no ring |
| PDN_TCL, TAPCELL_TCL | the kit's | `block/platform/pdn.tcl`, `block/platform/tapcell.tcl` |

The latch and clock-gate map files still name kit cells. Synthesis uses them only for latches and clock gates, which the block does not have.

Other settings of the design's `config.mk`:

- Every instance is set dont_touch before floorplan (`block/dont_touch.tcl`), so that neither the floorplan's repair step nor global placement's `remove_buffers` can delete an ev_buf_2 or swap a drive. `global_connect` skips a dont_touch instance, so the same script joins the supply pins first. Once the block has registers, clock sinks must stay free for clock tree synthesis.
- tapcell places ev_tap_bias in a checkerboard on columns 14.4 µm apart, so a row holds a tap every 28.8 µm. The lowest and highest rows get a tap on every column.
- `OR_SEED = 7`, `CORE_UTILIZATION = 45`, `PLACE_DENSITY = 0.60`.
- Fillers come after routing, so `block/connect_fill.tcl` runs `global_connect` again to join their VDD, VSS and VNW pins.

## Supply grid

VDD and VSS follow the rows on Metal1, and pdngen joins them to Metal4 straps 0.8 µm wide at a pitch of 28.8 µm, which are the block's VDD and VSS pins.

VNW is a third net. The tracks of a row join by abutment, and `block/vnw_grid.tcl` draws the rest as special wires through OpenDB after pdngen:

- a Metal2 stripe on each row's track, over the whole row, so that no signal wire crosses the track in a gap that a filler fills later
- a Metal4 strap 0.6 µm wide over each column of taps, from the lowest row to the highest, each one a FIXED pin of VNW
- a Via2, a 0.48 µm Metal3 pad and a Via3 at each ev_tap_bias, on the tap's landing

The script reads the track from ev_tap_bias's LEF and mirrors it in MX rows. It stops with an error when no block is loaded, when there are no rows, no VNW net or no placed tap, or when ev_tap_bias is missing from the libraries.

pdngen cannot draw VNW. We tried it on the block's `2_3_floorplan_tapcell.odb` with OpenROAD 26Q2, VNW as the secondary power net of the domain. A Metal2 followpin stripe beside the Metal1 one stops with PDN-0192, because pdngen wants the two connected. Metal4 straps on VNW, with or without a Metal2 stripe, end in "PDN-0213 No shapes were created for net VNW", and with `pdngen -skip_trim` each strap is reported as a floating shape and removed (PDN-0200).

## Results

| figure | value |
|---|---|
| instances after synthesis | 116: 57 ev_inv_1, 49 ev_buf_2, 8 ev_inv_4, 1 ev_tiehi, 1 ev_tielo |
| taps | 26 ev_tap_bias |
| fillers | 703 ev_fill_1 |
| instances in the routed block | 845 |
| core area | 62.88 × 60.06 µm, 3777 µm² (11 rows of 131 sites) |
| die area | 72.81 × 72.81 µm |
| utilisation before fill | 51 % (1934 µm²) |
| detailed route | 0 violations |
| flow time on 2 cores | 1 min 14 s for `make block` after the platform copy, of which the ORFS step logs add up to 33 s (global route 13 s, detailed route 15 s) |

The figures come from `make` on the 8-core machine on 2026-12-21, at 2a8173a, where ev_buf_2 was sized again under the input capacitance bound (`doc/sizing.md`). The cell kept its 8 sites, and the figures are those of 7b4e3bb. The flow time is from the clean-clone CI run of afe8034 on 2026-12-20, held to 2 cores with `taskset -c 0,1`, a second `make block` in that clone once `build/block` was removed.

## Checks

- signoff's routed check judges `6_final.gds` with the kit's DRC and LVS decks and checks that every row cell is used as now drawn. It does not judge the block's timing, antennas or density. The kit's density rules fail on a block without metal fill, which a tape-out flow adds.
- `tests/test_block.py` reads the final DEF: every row is on `evwell_site`, every instance is an evwell cell, every instance of the synthesised netlist keeps its master, no logic cell is added after synthesis, VNW is a FIXED Metal4 pin, and its special net holds a Via2 and a Via3 at every tap. It also sums the cell areas from the DEF and the LEF and holds them against the design area and utilisation that the flow reports after routing.
- The block's timing is not reported here. It has no register yet, and the registered path comes with its own timing report.
- `tests/test_vnw_grid.py` runs `block/vnw_grid.tcl` in OpenROAD on a three-row floorplan and compares the stripes, straps, pins and via stacks with the rows and taps that OpenDB reports, and runs the script with each of its inputs missing.
- `tests/test_platform.py` runs the overlay on a small platform in `tests/cases/platform/` and on the kit's.

LVS keeps VNW apart from VDD. As a one-off probe on the block of this note, we added a Metal4 bar from the VNW strap at x = 48.48 µm to the VDD strap at x = 42.0 µm to a copy of `6_final.gds`, and signoff's routed check on that copy failed with "the ports vdd and vnw are shorted". The bar also crossed a signal wire of north[3], which it reported as well.
