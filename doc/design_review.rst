Design review table
===================

Each finding of the plan's design review is listed with the case that fails, its severity, the fix taken into the design, and the test or run that covers it. A finding whose part is not built yet names the issue that builds it. The second set, C1 to C3, comes from a second reading of the plan and was checked with short ngspice runs (see ``doc/results/review_cases.md``). V1 to V4 come from the review of the trimmed views, V5 from a report on what the views cover, D5 from the review of release 0.2, E4, F1, F3 and F5 from the review of the characterisation budget on the 12 × 12 index, E5 and F4 from the review of the sizer's bounds, and D4, D6 and G1 from the review and the schematic trials of the flip-flop. The other D findings belong to the flip-flop's Liberty and get their rows with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run
   * - R1
     - The kit platform's ``config.mk`` assigns ``PLACE_SITE``, the tie cells, the smallest buffer and the ABC driver after the design's config, so the block would be floorplanned on kit rows with kit tie cells. ``[routed]`` named a path that ORFS does not write.
     - high
     - ``evwell/platform.py`` copies the kit's platform to ``build/platform/`` and replaces, in place, each setting that ``block/platform/config.mk`` names (``doc/block.md``). ``[routed]`` names ``6_final.odb`` and ``6_final.gds`` under ORFS's results folder for the block.
     - signoff's routed check in CI; ``tests/test_block.py`` reads the final DEF (every row on ``evwell_site``, every instance an evwell cell); ``tests/test_platform.py`` checks that the overlay replaces exactly the settings it names, on a small case and on the kit's ``config.mk``.
   * - R2
     - Global placement's ``remove_buffers`` and the floorplan's repair step delete ev_buf_2 or swap drives, so the block no longer uses every cell.
     - high
     - ``block/dont_touch.tcl`` sets every block instance dont_touch before floorplan, after joining the supply pins, because ``global_connect`` skips a dont_touch instance.
     - The routed check's ``uses/`` items in CI; ``tests/test_block.py`` checks that every instance of the synthesised netlist keeps its master in the final DEF and that no logic cell was added.
   * - R3
     - Magic's sg13_lv_nmos and sg13_lv_pmos defaults put a gate contact at both ends and Via1 on every terminal, which shorts the gate to a rail and lands Metal2 beside the VNW track.
     - high
     - ``evwell/magic_devices.py`` always passes viasrc, viadrn and viagate 0 and a gate contact towards the middle of the cell only, and logs them. A gate net of a fingered inverter or buffer stage gets no Magic contact at all (topc 0, botc 0), and the generator contacts its own poly bar on the pad band.
     - ``tests/test_magic_devices.py`` on the rendered scripts, including that no device has a contact at both ends; signoff drc and lvs on every cell in CI.
   * - R4
     - A one-site ev_fill_1 with two contacted ring sides leaves a 0.18 µm Activ notch (Act.b 0.21 µm).
     - medium
     - ev_fill_1 and the two-site ev_tap_bias draw solid tap bands across their width (``evwell/cells/bias.py``).
     - signoff drc and abutment on ev_fill_1 and ev_tap_bias beside every cell and themselves; ``tests/test_cells_bias.py`` checks that each tap band is one Activ polygon without holes.
   * - R5
     - Without a ``ports`` key signoff's lvs compares the LEF pin order with the ``.subckt`` order, so a writer that sorts pins fails every cell.
     - medium
     - ``evwell/lef.py`` writes pins in the CDL's ``.subckt`` order.
     - ``tests/test_lef.py`` compares the two orders for ev_inv_1; signoff lvs item ``ev_inv_1/port_order``.
   * - R6
     - LU.d and LU.d1 allow 6.00 µm of tie Activ beyond a contact. An upper ntap side under VDD could carry no contact, so a cell wider than about 7 µm fails drc once the height is frozen.
     - high
     - The upper ntap side lies below the VDD rail with its own contacts. Every ring side carries contacts, and a contact slot at both edges and every 4.80 µm is kept free of crossings. The height is 13 tracks.
     - ``tests/test_rings.py`` measures a 28-site template ring and a bar just past 6.00 µm; the kit's deck on the 28-site template (``doc/template.md``); signoff drc on ev_dff_qqn later.
   * - R7
     - VNW had no window and nothing orders it at power-up. With VDD up and VNW at 0 every PMOS source junction is forward-biased by 1.2 V.
     - high
     - VNW stays within VDD − 0.3 V and VDD + 0.3 V, power-up included, stated in ``doc/template.md``, the README, every datasheet and the Liberty header. The 0.5 V trial at VNW = 0 is a study outside the window.
     - The template note states it. ``tests/test_characterise.py`` checks that the Liberty writer prints the window and that both committed Liberty files carry it. ``tests/test_datasheet.py::test_every_datasheet_states_the_window`` checks every generated and committed datasheet, and ``test_window_follows_the_characteriser`` that the text follows ``VNW_WINDOW_V``. ``benches/body_bias.sp`` and ``doc/results/body_bias.md`` call the trial a study outside the window.
   * - R8
     - A fault patch to the generator with no build step is judged on the unpatched GDS, so the faults check fails.
     - medium
     - Each fault's ``build`` redraws the patched cell alone.
     - signoff's faults check catches vnw_strapped by lvs and ring_gap by ``make rules CELLS=ev_inv_1`` (EV.RING), each after ``make cell CELL=ev_inv_1``. mux_swapped comes with the mux.
   * - R9
     - signoff reads only ``evwell:`` rows, so a stale ``todo:`` or ``match:`` row, or a failing case with no ``miss:`` row, passes unseen.
     - medium
     - ``evwell/rows.py`` checks our own rows against the configuration, the built files, the last report and the cases marked miss.
     - ``tests/test_rows.py``, with a planted stale row of every kind in ``tests/cases/rows/stale_row``, each of which must fail, and ``tests/mutants/rows_*_never_built.patch``, one for each kind, each caught by its row. A ``match:`` row is read against the worst value that signoff's report keeps as ``spec.<row>``, tested on a copy of a real report's figures in ``tests/fixtures/rows/report.json``. A ``match:<cell>:edge_match`` row is read against the committed Liberty views by ``evwell/matching.py``, in both directions, and ``tests/test_matching.py`` plants a missing row, a row with another figure or view, a row of a matched cell and a row of a cell with no timing, each of which must fail.
   * - R10
     - The critical-charge hand check C·ΔV misses a correct simulation by 3 to 6 times at τ_fall = 50 ps, because the restoring current acts during the pulse.
     - medium
     - The hand comparison uses τ_fall = 1 ps against C·(VDD − V_trip).
     - The study's one-node comparison. Issue: the 0.3 hardening study.
   * - R11
     - One ngspice process per point with 7 × 7 constraint grids needs about 5,900 runs and does not fit the budget on 2 cores.
     - high
     - One process per table, the kit's 4 × 4 constraint grid, brackets started from the neighbour's result.
     - ``evwell/characterise.py`` prints its processes, runs and time per cell and corner. Both corners of the 0.1 cells took 614 runs in 32 processes, 78 s on 2 cores (``doc/characterisation.md``). The constraint grids come with the flip-flop.
   * - R12
     - The thesis-bench hand models miss by several times, because crowbar energy dominates power at the bench's slew and the input ramp sets the delay.
     - high
     - Hand models follow the bench as run. Power is C·V²·f of the load copy's pin plus leakage plus the rise and fall energy of our Liberty at the bench's 1.8 ns slew. The delay is held against our Liberty's 50 % delay plus two thirds of its 20 % to 80 % slew at the same slew and load.
     - ``tests/test_thesis.py`` on the thesis_inv deck at tt: ``test_power_against_liberty_energy`` (194.7 nW against 197.4 nW, allowed 10 %), ``test_delay_against_liberty`` (bench over hand 0.89 rising and 0.94 falling, allowed 15 %, and each edge nearer its own hand value than the other's), ``test_delay_vs_kit_against_liberty_ratio`` (1.152 against 1.153 from our Liberty and the kit cell on our characteriser, allowed 3 %), and ``test_figures_against_ngspice_measures`` (every delay, edge and the power against ngspice's own measures of the same run, within 0.5 %). The plan's model of the input ramp to the DC sweep's 90 % level plus an RC lag lands 3.3 times below the bench, because at 3 ns edges the output is current-limited near the switching point. It stays in as ``test_delay_rise_against_ramp_and_rc``, listed as ``miss:thesis_delay_ramp_rc``. For the sizer, ``tests/test_sizing.py`` holds ev_inv_1's sized power against C·V²·f plus the kit Liberty's internal energy and leakage within 25 %.
   * - R13
     - The thesis's 45 ns and 6 µW bounds sit 90 to 350 times above SG13G2 figures, so a cell ten times too slow passes.
     - medium
     - Locked binding rows hold delay and power to twice the kit cell's in the same run.
     - signoff spec rows inv_delay_vs_kit_bound and inv_pavg_vs_kit_bound on the thesis_inv bench at tt and ss in CI; ``tests/test_thesis.py::test_slow_inverter_fails_the_kit_bound`` (case C2). dff_delay_vs_kit_bound and dff_pavg_vs_kit_bound come with the flip-flop.
   * - C1
     - Liberty, signoff's arcs and its logic check all take VNW = VDD, but the window lets a user trim VNW by 0.3 V. At ss, VNW = VDD + 0.3 V raises the PMOS threshold by 45 mV and slows the rising output of ev_inv_1 by 10 %, so a path closed with a few percent of slack fails. Flip-flop setup, hold and delay are never measured at a trimmed bias.
     - high
     - Characterise every cell at VNW = VDD − 0.3 V and VDD + 0.3 V at both corners, constraints included, as four Liberty views of their own, judged by a second signoff configuration at their own bias.
     - Six Liberty views, every 0.1 cell characterised in full at VNW = VDD − 0.3 V and VDD + 0.3 V at tt and ss (``doc/characterisation.md``). signoff's logic, liberty and arcs checks on the four trimmed views in ``signoff/evwell_vnw.toml`` in CI. ``tests/test_review_cases.py::test_timing_covers_trimmed_vnw`` now reads our own views, which move ev_inv_1's rising delay at ss by −10.6 % and +10.4 % against the review deck's −10.5 % and +10.2 %, and ``miss:review_vnw_trim`` is dropped. Flip-flop constraints at a trimmed bias come with the flip-flop.
   * - C2
     - The thesis bench's 3 ns edges and self-loaded cell hide a slow inverter. An inverter 5.6 times slower than sg13g2_inv_1 with 50 ps edges and equal loads scores 1.30 on delay_vs_kit and passes the bound of 2.0.
     - medium
     - Keep the 3 ns pulse for the thesis figures. Take delay_vs_kit in the same run from a second pulse with 50 ps edges, with each cell driving 10 fF.
     - ``tests/test_thesis.py::test_slow_inverter_fails_the_kit_bound`` runs the thesis_inv deck at tt with the stacked inverter of ``tests/cases/thesis/slow_ev_inv_1.spice`` in place of ev_inv_1, and its delay_vs_kit of 5.62 must exceed the locked bound. ``miss:review_thesis_edges`` is dropped.
   * - C3
     - Bisection on "Q captures D" converges where CLK-to-Q is pushed out. For sg13g2_dfrbp_1 at tt the least capturing setup is 94.7 ps with CLK-to-Q 2.3 times its normal value, while CLK-to-Q is only 10 % late at 117.0 ps. The delay tables assume the normal CLK-to-Q, so a path that just meets setup is timed too early.
     - high
     - A constraint point passes only when Q and QN capture and CLK-to-Q and CLK-to-QN stay within 10 % of their values at ample setup and hold. A bracket that does not span the limit stops the cell with an error.
     - ``tests/test_review_cases.py::test_setup_by_capture_keeps_clk_to_q``, listed as ``miss:review_setup_pushout``; the characteriser's own test replaces it. Issue: Liberty, with the flip-flop's constraints.
   * - V1
     - Four trimmed views at the rate of the two main ones need about 20 min on 2 cores, not 8, and six full views with the flip-flop's constraints about 35 min.
     - high
     - The trimmed views of the 0.1 cells are characterised in full, on the same index, in one pool with the main views. The flip-flop's issue times one view at ss before its budget is fixed.
     - The characteriser's run counts and times in ``doc/characterisation.md`` (six views on 8 cores and on 2 cores) and the CI time on 2 cores in the README.
   * - V2
     - signoff's kind models check simulates a point between grid points of every delay and slew table, and that miss cannot be pending. On the kit's 7 × 7 grid an inverter's rising delay interpolates 14 % low at (0.95 ns, 12 fF).
     - high
     - The index holds the kit's seven slews and seven loads plus points halfway between them wherever linear interpolation misses a fresh run by more than 3 %, chosen once by ``make index-study`` from ev_inv_1 and ev_inv_4 at ss and used for every view. The kit's grid gave 15.9 % at worst, the chosen 12 × 12 index 2.7 %. The characteriser refuses an index without the kit's points.
     - signoff's arcs check in ``signoff/evwell_vnw.toml`` in CI, between grid points included; ``doc/results/delay_index.md``; ``tests/test_index_study.py`` on the study's interpolation, miss test and refinement.
   * - V3
     - Timing a block with a moving VNW on the slowest view alone is optimistic for hold, because a trim of −0.3 V makes every rising stage faster.
     - medium
     - All three views of a corner are separate analysis corners, with setup at the slowest and hold at the fastest. The Liberty header of every view and every datasheet state the rule.
     - ``tests/test_characterise.py::test_header_states_the_bias_the_window_and_the_rule`` and ``test_committed_library_states_its_bias_the_window_and_the_rule``; ``tests/test_datasheet.py::test_written_datasheet_gives_the_window_rule_and_views``.
   * - V4
     - ``evwell_vnw.toml`` could hold no locked specification, so the trimmed corners could drift unseen.
     - medium
     - ``signoff/evwell_vnw.toml`` includes the locked ``signoff/evwell_vnw.limits.toml`` (kind models, the four corners with their trim), and the characteriser takes the trims from it.
     - signoff's lock check in both configurations in CI; ``tests/test_characterise.py::test_trim_outside_the_window_is_refused`` (±0.31 V) and ``tests/test_vnw_views.py``, which holds the trimmed rising delay against a plain transient at VNW = VDD + 0.3 V.
   * - V5
     - A slow chip run cold is slower than the ss views, a fast chip faster than every view, and no document said so.
     - medium
     - The README and ``doc/characterisation.md`` say so.
     - None, a documents change. Issue: the full corner set.
   * - D5
     - Power counted at VDD's voltage is wrong once VNW is trimmed. At ss with VNW = VDD − 0.3 V and the output high, VDD delivers current while VNW takes some back, so both currents at VDD's voltage miss the leakage by several times.
     - medium
     - Every source's power is its own voltage times its current, in leakage and in internal energy.
     - signoff's leakage and energy items of the arcs check in ``signoff/evwell_vnw.toml`` in CI; ``tests/test_characterise.py::test_leakage_at_a_trimmed_bias_against_a_hand_sum`` (ev_inv_1 at ss with VNW = VDD − 0.3 V, within 1 % of VDD·I_VDD + VNW·I_VNW, where both currents at VDD's voltage miss by far more).
   * - E4
     - The budget counted 128 transients an arc and view, but the 12 × 12 index needs 288. At the step of the time, which was never studied, the six views of release 0.2's twelve cells need about 55 min on 2 cores and CI about 93 min. On ev_buf_2 at tt twice that step misses 0.5 % or 0.2 ps at one point of 144.
     - high
     - ``make step-study`` chooses the step rule of every table deck from ev_inv_1 and ev_buf_2 at tt and ss, with candidates that follow each point's expected output edge as well as its input ramp, and ngspice's tolerances. The chosen rule takes ``reltol`` 1e-5, ``trtol`` 1 and ``chgtol`` 1e-17, splits the input ramp into ten pieces and allows up to 200 ps. pytest runs on every core with pytest-xdist.
     - The study's table in ``doc/characterisation.md`` and ``doc/results/step_study.md`` (run of 2026-12-21). ``make lib``'s ngspice time for the six views before and after on 2 cores in the same session, and the CI time of a clean clone on 2 cores, in ``doc/characterisation.md`` and the README. signoff's liberty and arcs checks in both configurations in CI. ``tests/test_step_study.py`` on the criterion, the choice and the rule file.
   * - F1
     - The step study cannot reach a uniform factor of 3 under its own rule: four times the step misses at 41 of 144 points of ev_buf_2, and the kit flip-flop already misses at the step of the time at the slowest CLK slew and 1 fF.
     - high
     - The study chooses step and tolerances, not a uniform factor. Each rule is held against its own quarter-step run and against the earlier rule's. The flip-flop's slow-clock and light-load points are part of its own study.
     - ``doc/results/step_study.md``: twice the earlier step misses 2 slews and 38 energies, four times with tighter tolerances 37 slews and 6 energies, and the chosen rule none, at 0.28 of the earlier rule's Newton iterations. ``tests/test_step_study.py::test_slowest_point_against_a_plain_transient`` holds ev_buf_2's slowest point against a fixed 1.25 ps transient, ``test_slowest_point_takes_the_rules_step`` catches ``tests/mutants/step_four_times.patch``, and ``test_pin_capacitance_against_a_plain_transient`` catches ``tests/mutants/capacitance_table_step.patch``. Issue: the flip-flop's Liberty, for its part of the study.
   * - F3
     - Characterising the kit cells at tt only in CI breaks CI, because the datasheet generator stops when ``build/kit/kit_ss.lib`` is missing.
     - medium
     - The kit cells stay at both corners in CI.
     - ``make test`` builds ``build/kit/kit_tt.lib`` and ``build/kit/kit_ss.lib`` before pytest starts, and ``tests/test_datasheet.py`` reads both in CI.
   * - F5
     - The flip-flop was priced at 0.5 s a transient, where the extracted sg13g2_dfrbp_1 runs its CLK-to-Q table at 1.0 s, and the other budget rows were not re-based on measured times.
     - medium
     - The flip-flop is priced from the extracted kit flip-flop, and every row from measured times.
     - This issue's measured times of ``make lib`` and of CI on 2 cores in ``doc/characterisation.md`` and the README. The flip-flop's view timed at ss before the others comes with its Liberty. Issue: the flip-flop's Liberty.
   * - E5
     - The sizer bounds delay and weighs power, but not input capacitance. Matched over its table, ev_buf_2 reached 1.96 times sg13g2_buf_2's input capacitance on our characteriser and 2.31 times its area, so a clock path built from it moves the edge mismatch into the stage that drives it.
     - medium
     - Every input's capacitance is a strong bound of the sizer at 1.3 times the kit twin's, in all six views' corners, beside the delay bound. ev_buf_2 was sized again under it, with a first stage about half as wide, and redrawn. It is now 1.22 times sg13g2_buf_2's at tt and 1.23 times at ss, and its edges stay within the 5 % limit at VNW = VDD (4.01 % at tt, 2.61 % at ss). Its area stays 2.31 times the kit cell's, because the first stage's PMOS still takes two fingers. The flip-flop's D and CLK bound against sg13g2_dfrbp_1's comes with its sizing.
     - ``tests/test_sizing.py::test_input_capacitance_just_past_and_under_the_bound`` and ``test_a_loaded_input_loses_to_a_costlier_sizing_within_the_bound``, which catch ``tests/mutants/sizing_input_bound_dropped.patch``; the sizing run and the before and after figures in ``doc/sizing.md`` and ``doc/characterisation.md``; the input capacitance beside the kit cell's in every datasheet (``doc/cells/``); signoff in both configurations in CI on the resized cell.
   * - F4
     - The input-capacitance bound is defined on extracted cells but the sizer works on schematics. ev_inv_1 is 0.90 times sg13g2_inv_1 on schematics and 1.18 times extracted, ev_buf_2 1.72 and 1.96 times, because the ring template adds wiring to each input. A D that fed the flip-flop's input transmission gate directly could not meet the bound.
     - medium
     - The sizer adds the template's measured wiring to its schematic figure, measured on the characteriser's own pin capacitance deck, and divides by the kit twin's extracted figure from ``make kit-lib``. The wiring is measured by ``python -m evwell.sizing --wiring`` on the extracted ev_inv_1 and ev_buf_2 in every view (0.43 to 0.53 fF, set by ev_buf_2's two-finger first stage), less than the drawn capacitors suggest because the schematic's devices carry the kit model's pre-layout estimate. A first sizing checked at VNW = VDD alone came to 1.303 times at ss with VNW = VDD − 0.3 V once drawn, so the sizer holds the bound in every view. ``make lib`` checks every input of the six built views against 1.3 times the kit twin's in the same process corner and holds a cell past it to a ``match:<cell>:input_capacitance`` row. D of ev_dff_qqn drives an input inverter (MN3 and MP3), and the sizer holds D and CLK within 1.3 times sg13g2_dfrbp_1's extracted figure in all six views; the check of the flip-flop's built Liberty comes with that Liberty.
     - ``tests/test_sizing.py::test_sizer_estimate_against_the_extracted_cell`` (ev_inv_1's and ev_buf_2's schematic figure plus the wiring never below their extracted figure and within 5 % of it in every view), ``test_wiring_is_the_largest_measured_on_the_inverter_and_buffer``, ``test_missing_kit_twin_is_an_error`` and ``test_missing_pin_capacitance_is_an_error``; ``tests/test_capacitance.py`` on the Liberty check, its worst input with unequal pins in both orders, its rows and its missing or garbled inputs, which catches ``tests/mutants/capacitance_best_input.patch`` and ``capacitance_bound_eased.patch``; ``make lib`` in CI; for the flip-flop, ``tests/test_sizing_dff.py::test_capacitance_decks_hold_the_other_input`` and ``test_pin_capacitance_is_kept_by_the_devices_the_pin_gates``, and the sizing run's D and CLK figures in ``doc/sizing.md``.
   * - D4
     - With one transmission gate writing the slave, SB follows S one inverter later and Q lags QN: the kit's flip-flop at ss gives CLK to Q rising at 313 ps against CLK to QN falling at 245 ps. The sizer matches each output's rise to its own fall and would not see it.
     - medium
     - The slave is written from both sides: MN10 and MP10 write S from MBB, MN11 and MP11 write SB from MBD (``cells/ev_dff_qqn.cdl``). The sizer pulls Q's and QN's delays together at each clock edge as a weak bound of 5 %. The thesis_dff bench's qqn_skew_ps and the dff_qqn_skew row come with the flip-flop's measurement set.
     - ``tests/test_sizing_dff.py::test_skew_at_each_clock_edge`` and ``test_pair_just_past_its_match_is_weak``; the skews of the sizing runs and of the extracted cell beside sg13g2_dfrbp_1's in ``doc/sizing.md``; signoff's lvs of ev_dff_qqn in CI, which holds the two slave gates in the layout. Issue: the flip-flop's measurement set.
   * - D6
     - With the slave's S written from M, S is driven while CLK is high only through the master's least-width keeper. The slave's charge pulls M by 0.46 V at tt; with a larger slave inverter or twice the output drive the master flips back and Q stays at 0 at tt and ss.
     - high
     - A third master inverter (MN8, MP8) makes MBB from MB, and S is written from MBB. The sizer checks every capture at tt and at ss, with D at the kit flip-flop's setup at ss, as a strong bound.
     - ``tests/test_sizing_dff.py::test_capture_that_fails_is_a_strong_violation`` and ``test_capture_just_past_and_within_ten_percent_of_the_rail``; every capture of the sizing runs and of the extracted cell (``test_extracted_cell_captures``); signoff's logic check of ev_dff_qqn at tt and ss in CI. signoff's arcs on the extracted cell come with the flip-flop's Liberty.
   * - G1
     - With D's input inverter writing MB, MB is the node that the keeper holds while CLK is high, so writing SB from MB loads it from the slave: at ss MB moved by 31 to 33 % of VDD at every capture that changed Q.
     - high
     - A fourth inverter (MN9, MP9) makes MBD from M, and SB is written from MBD, so both slave sides come from driven copies. The sizer bounds the held node's move at 20 % of VDD at tt and at ss as a strong bound.
     - ``tests/test_sizing_dff.py::test_held_node_move_just_past_and_under_the_bound``, ``test_held_node_move_from_the_bench_measures`` and ``test_largest_move_over_two_captures``, which catch ``tests/mutants/sizing_held_node_dropped.patch`` and ``sizing_held_node_first_capture.patch``; the held node's move of each sizing run and of the extracted cell in ``doc/sizing.md``. The final sizing's held node moves by 24.9 % of VDD at ss on its bench and the extracted cell's by 28.9 %, past the bound, with D at the kit's setup; ``test_extracted_held_node_within_the_bound`` stays listed as ``miss:dff_extracted_held_node``.
