import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from evwell import cdl, characterise, ngspice, sizing
from evwell.sizing import Bounds, Figures, SizingError

CASES = Path("tests/cases/sizing")
TARGET = sizing.TARGETS["ev_dff_qqn"]
TT = characterise.Corner("tt", "mos_tt", 1.2, 25)
BENCH = sizing.bench_schedule(sizing.AMPLE_SETUP_NS)
BOUNDS = Bounds(delay=200e-12, match_pct=5.0, power=5e-7, checks=("tt", "ss"))
DELAYS = {"Q rise": 175e-12, "Q fall": 178e-12, "QN rise": 177e-12, "QN fall": 176e-12}


def schematic():
    return cdl.read("cells/ev_dff_qqn.cdl", "ev_dff_qqn")


def flop(moves=None, captures=None, delays=None, power=4e-7):
    return Figures(power=power, delays=dict(delays or DELAYS),
                   captures=captures or {("tt", 1): 0.0, ("tt", 2): 0.0, ("ss", 1): 0.0, ("ss", 2): 0.0},
                   moves=moves or {"tt": 0.05, "ss": 0.08})


def measured(**changed):
    """The tt bench's measures where Q follows D: D rises before edge 1, where MB holds 0, and falls before
    edge 2, where MB holds VDD."""
    values = {"q_1": 175e-12, "qn_1": 198e-12, "q_end_1": 1.2, "qn_end_1": 0.0, "held_top_1": 0.01,
              "held_bottom_1": -0.05, "q_2": 188e-12, "qn_2": 171e-12, "q_end_2": 0.0, "qn_end_2": 1.2,
              "held_top_2": 1.21, "held_bottom_2": 1.15, "iavg": -4e-7}
    return values | changed


# HELD NODE
@pytest.mark.parametrize("share, misses", [(0.2005, True), (0.2, True), (0.1995, False)])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_held_node_move_just_past_and_under_the_bound(corner, share, misses):
    found = flop(moves={"tt": 0.05, "ss": 0.05} | {corner: share})
    assert (f"held node at {corner}" in sizing.violations(found, BOUNDS)) == misses
    assert (sizing.cost(found, BOUNDS) >= sizing.STRONG) == misses


@pytest.mark.parametrize("share", [0.2005, 0.1995])
def test_held_node_move_from_the_bench_measures(share):
    """MB holds VDD at edge 2 and dips by share of VDD."""
    found = sizing.flop_readings(measured(held_bottom_2=1.2 * (1 - share)), [], TT, BENCH)
    assert found.move == pytest.approx(share)


# Captures at VDD (dipping 0.15 V, or 0.125 of VDD) and at 0 (rising 0.09 V), then the same with an undershoot
# below 0 of 0.2 V, which is the larger excursion though it lies on the far side of the rail.
@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("held, largest", [
    ([(1.2, 1.05, 1.2), (0.0, -0.01, 0.09)], 0.125),
    ([(1.2, 1.05, 1.2), (0.0, -0.2, 0.09)], 0.2 / 1.2),
])
def test_largest_move_over_two_captures(held, largest, order):
    assert sizing.largest_move(held if order == 0 else held[::-1], 1.2) == pytest.approx(largest)


def test_held_node_without_captures_is_an_error():
    with pytest.raises(SizingError, match="no capture gives the held node"):
        sizing.largest_move([], 1.2)


# CAPTURE
def test_capture_that_fails_is_a_strong_violation():
    """Q stays low after D rises, so its rising crossing fails; QN still falls."""
    found = sizing.flop_readings(measured(q_end_1=0.0), ["q_1"], TT, BENCH)
    assert found.captures[("tt", 1)] == pytest.approx(1.0)
    assert "Q rise" not in found.delays
    figures = flop(captures=found.captures | {("ss", 1): 0.0, ("ss", 2): 0.0}, delays=found.delays)
    assert sizing.violations(figures, BOUNDS) == {"capture at tt, clock edge 1": pytest.approx(10.0)}
    assert sizing.cost(figures, BOUNDS) >= sizing.STRONG


@pytest.mark.parametrize("share, misses", [(0.1005, True), (0.0995, False)])
@pytest.mark.parametrize("output", ["q_end_2", "qn_end_1"])
def test_capture_just_past_and_within_ten_percent_of_the_rail(output, share, misses):
    """Q must reach 0 at edge 2 and QN 0 at edge 1."""
    found = sizing.flop_readings(measured(**{output: 1.2 * share}), [], TT, BENCH)
    figures = flop(captures=found.captures | {("ss", 1): 0.0, ("ss", 2): 0.0})
    assert bool(sizing.violations(figures, BOUNDS)) == misses


def test_bench_measures_give_the_four_delays_and_power():
    found = sizing.flop_readings(measured(), [], TT, BENCH)
    assert found.delays == {"Q rise": 175e-12, "QN fall": 198e-12, "Q fall": 188e-12, "QN rise": 171e-12}
    assert found.power == pytest.approx(4.8e-7)
    assert found.move == pytest.approx(0.05 / 1.2)


@pytest.mark.parametrize("values, failed, message", [
    (measured(held_top_2=None), [], "no value for measure held_top_2"),
    (measured(q_end_1=None), [], "no value for measure q_end_1"),
    (measured(qn_2=None), ["qn_2"], "measure qn_2 failed, though every capture passed"),
    (measured(q_1=-1e-12), [], "Q rise comes before the clock edge"),
])
def test_missing_or_garbled_measurement_is_an_error(values, failed, message):
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(SizingError, match=message):
        sizing.flop_readings(values, failed, TT, BENCH)


def test_garbled_measure_output_is_an_error(tmp_path):
    deck = sizing.flop_deck("ev_dff_qqn", schematic().ports, sizing.flop_nets(TARGET), TT, "", "MB", BENCH, 5.0)
    text = "".join(f"{name} = 1e-10\n" for name in re.findall(r"^\.meas tran (\w+)", deck, re.M))
    assert sizing.readings(deck, text, 0, tmp_path / "log")[1] == []
    with pytest.raises(SizingError, match="no value for measure held_top_1"):
        sizing.readings(deck, text.replace("held_top_1 = 1e-10", "held_top_1 = nan"), 0, tmp_path / "log")


def test_missing_capture_check_is_an_error():
    found = flop(captures={("tt", 1): 0.0, ("tt", 2): 0.0}, moves={"tt": 0.05})
    with pytest.raises(SizingError, match="no capture check at ss"):
        sizing.cost(found, BOUNDS)


# WEAK BOUNDS
@pytest.mark.parametrize("part, first, second", [
    ("Q", "Q rise", "Q fall"), ("QN", "QN rise", "QN fall"),
    ("Q and QN as Q rises", "Q rise", "QN fall"), ("Q and QN as Q falls", "Q fall", "QN rise"),
])
def test_pair_just_past_its_match_is_weak(part, first, second):
    for half, misses in ((0.02505, True), (0.02495, False)):
        delays = dict.fromkeys(sizing.FLOP_EDGES, 180e-12) | {first: 180e-12 * (1 + half), second: 180e-12 * (1 - half)}
        found = flop(delays=delays, power=BOUNDS.power)
        assert (("bench", part) in sizing.unmatched(found, BOUNDS)) == misses
        assert (sizing.cost(found, BOUNDS) >= sizing.WEAK) == misses


@pytest.mark.parametrize("order", [0, 1])
def test_skew_at_each_clock_edge(order):
    delays = {"Q rise": 170e-12, "QN fall": 180e-12, "Q fall": 190e-12, "QN rise": 187e-12}
    if order:
        delays = {"Q rise": 180e-12, "QN fall": 170e-12, "Q fall": 187e-12, "QN rise": 190e-12}
    assert flop(delays=delays).skews == {"rise": pytest.approx(10e-12), "fall": pytest.approx(3e-12)}


# SETUP AND HOLD SEARCH
def test_bisection_lands_on_the_limit_in_a_fixed_count():
    tried = []

    def passes(value):
        tried.append(value)
        return value >= 0.1234

    found = sizing.least_passing(passes, -0.1, 0.6, 9)
    assert 0.1234 <= found <= 0.1234 + 0.7 / 2 ** 9
    assert len(tried) == 11


@pytest.mark.parametrize("limit, message", [(0.7, "0.6 fails"), (-0.2, "-0.1 passes")])
def test_bracket_that_does_not_span_the_limit_is_an_error(limit, message):
    with pytest.raises(SizingError, match=f"does not span the limit: {message}"):
        sizing.least_passing(lambda value: value >= limit, -0.1, 0.6, 9)


@pytest.mark.parametrize("edge", ["Q rise", "QN fall"])
def test_constraint_point_within_ten_percent_of_ample_margin(edge):
    ample = sizing.Run({"Q rise": 200e-12, "QN fall": 210e-12}, {("ss", 1): 0.0}, 0.05)
    for factor, passes in ((1.0995, True), (1.1005, False)):
        delays = dict(ample.delays) | {edge: ample.delays[edge] * factor}
        assert sizing.holds(sizing.Run(delays, {("ss", 1): 0.0}, 0.05), ample) == passes
    assert not sizing.holds(sizing.Run(dict(ample.delays), {("ss", 1): 0.1005}, 0.05), ample)
    assert not sizing.holds(sizing.Run({"Q rise": 200e-12}, {("ss", 1): 0.0}, 0.05), ample)


# D's level before its first edge, its edges around the clock edge at 125 ns at a margin of 0.2 ns, and the level
# that the clock edge must capture.
@pytest.mark.parametrize("kind, rising, start, changes, captures", [
    ("setup", True, 0, ((125 - 0.2, 1),), ((1, 1),)),
    ("setup", False, 1, ((125 - 0.2, 0),), ((1, 0),)),
    ("hold", True, 1, ((125 - 12.5, 0), (125 + 0.2, 1)), ((1, 0),)),
    ("hold", False, 0, ((125 - 12.5, 1), (125 + 0.2, 0)), ((1, 1),)),
])
def test_constraint_schedules(kind, rising, start, changes, captures):
    found = (sizing.setup_schedule if kind == "setup" else sizing.hold_schedule)(rising, 0.2)
    assert found.start == start
    assert [(pytest.approx(time), level) for time, level in found.changes] == list(changes)
    assert found.captures == captures


# The search's resolution is 0.7 ns / 2**9, or 1.367 ps, on either side of the check's setup.
@pytest.mark.parametrize("lesser_ps, agrees", [(sizing.CHECK_SETUP_NS * 1e3 + 1.36, True),
                                               (sizing.CHECK_SETUP_NS * 1e3 - 1.36, True),
                                               (sizing.CHECK_SETUP_NS * 1e3 + 1.38, False),
                                               (sizing.CHECK_SETUP_NS * 1e3 - 1.38, False)])
@pytest.mark.parametrize("order", [0, 1])
def test_check_setup_is_the_kit_lesser_setup(lesser_ps, agrees, order):
    setups = [lesser_ps * 1e-12, 250e-12][::1 if order == 0 else -1]
    constraints = {("setup", True): setups[0], ("setup", False): setups[1], ("hold", True): -60e-12,
                   ("hold", False): -30e-12}
    if agrees:
        sizing.check_setup(constraints, "sg13g2_dfrbp_1")
    else:
        with pytest.raises(SizingError, match="sg13g2_dfrbp_1's lesser setup at ss is"):
            sizing.check_setup(constraints, "sg13g2_dfrbp_1")


# SIZING VARIABLES
def test_keepers_and_tied_devices_take_no_variable():
    found = dict((name, (least, most)) for name, least, most in sizing.variables(TARGET, schematic()))
    assert not set(found) & (set(TARGET.fixed) | set(TARGET.tied))
    assert found["MN3"] == (0.15, 0.30) and found["MP3"] == (0.15, 0.69)
    assert found["MN15"] == (0.15, 0.74) and found["MP15"] == (0.15, 1.12)


@pytest.mark.parametrize("leader, follower", [("MN8", "MN9"), ("MN10", "MN11")])
@pytest.mark.parametrize("order", [0, 1])
def test_tied_devices_take_the_narrower_column(leader, follower, order):
    """Each pair at 0.40 and 0.50 um in both orders; the searched device may be no wider than 0.40."""
    widest = dict(zip((leader, follower), (0.40, 0.50)[::1 - 2 * order]))
    target = sizing.Target("ev_dff_qqn", "sg13g2_dfrbp_1", "flipflop", 5.0, tied={follower: leader},
                           widest={"nmos": 0.74, "pmos": 1.12} | widest)
    found = {name: most for name, _, most in sizing.variables(target, schematic())}
    assert found[leader] == 0.40 and follower not in found
    totals = sizing.completed(TARGET, {name: 0.3 for name in found} | {"MP15": 0.9})
    assert totals["MP16"] == 0.9 and totals["MN9"] == 0.3 and totals["MN6"] == 0.15
    lines = sizing.device_lines(schematic(), sizing.snapped(schematic(), totals))
    assert len(lines) == 32 and all(" l=0.13u ng=1 " in line for line in lines)


def test_target_naming_an_unknown_device_is_an_error():
    target = sizing.Target("ev_dff_qqn", "sg13g2_dfrbp_1", "flipflop", 5.0, tied={"MN99": "MN8"})
    with pytest.raises(SizingError, match="ev_dff_qqn has no device MN99"):
        sizing.variables(target, schematic())


# INPUT CAPACITANCE
def test_capacitance_decks_hold_the_other_input():
    ports = schematic().ports
    views = characterise.corners(characterise.read_corners(), ["tt"])
    jobs = {job.name: job.deck for job, _ in
            sizing.flop_capacitance_jobs("ev_dff_qqn", ports, ["Q", "QN"], Path("x.spice"), TARGET.sides, views, "run")}
    assert "vside_CLK side_CLK 0 0\n" in jobs["D_capacitance"] and "vside_D" not in jobs["D_capacitance"]
    assert "vside_D side_D 0 0\n" in jobs["CLK_capacitance"] and "vside_CLK" not in jobs["CLK_capacitance"]
    assert "xdut side_CLK in out_Q out_QN vdd vnw 0 ev_dff_qqn" in jobs["D_capacitance"]


def test_pin_capacitance_is_kept_by_the_devices_the_pin_gates():
    drawn = {device.name: device.w for device in schematic().devices}
    key = sizing.pin_key(schematic(), drawn, "tt", "D")
    assert sizing.pin_key(schematic(), drawn | {"MN4": 0.3, "MN1": 0.3}, "tt", "D") == key
    assert sizing.pin_key(schematic(), drawn | {"MP3": 0.3}, "tt", "D") != key
    assert sizing.pin_key(schematic(), drawn, "ss", "D") != key


def test_missing_extracted_kit_cell_is_an_error(tmp_path):
    with pytest.raises(SizingError, match="run signoff extract signoff/evwell.toml sg13g2_dfrbp_1"):
        sizing.kit_flop_capacitance(TARGET, tmp_path / "run", extracted=tmp_path)


# REPORT
def test_report_gives_every_figure():
    capacitance = {(view, pin): 2.0 for view in ("tt", "ss") for pin in ("D", "CLK")}
    bounds = Bounds(delay=200e-12, match_pct=5.0, power=5e-7, capacitance={key: 3.0 for key in capacitance},
                    wiring={"tt": 0.4, "ss": 0.5}, checks=("tt", "ss"))
    constraints = {("setup", True): 111.9e-12, ("setup", False): 83.2e-12, ("hold", True): -9.4e-12,
                   ("hold", False): 9.8e-12}
    kit, start, sized = (flop(moves={"tt": 0.087, "ss": 0.336}), flop(), flop(power=3.1e-7))
    for found in (start, sized):
        found.capacitance = dict(capacitance)
    for found in (kit, start, sized):
        found.constraints = dict(constraints)
    totals = sizing.completed(TARGET, {name: 0.3 for name, _, _ in sizing.variables(TARGET, schematic())})
    result = sizing.Result(totals, sized, kit, bounds, 10, 12, 1.0, start)
    text = sizing.report(TARGET, schematic(), result)
    assert "skew of Q and QN as Q rises 1.00 ps, as Q falls 1.00 ps" in text
    assert "held node's largest move tt 8.7%, ss 33.6% of VDD" in text
    assert "setup D rise 111.9 ps, setup D fall 83.2 ps, hold D rise -9.4 ps, hold D fall 9.8 ps" in text
    assert "ss CLK 2.000 fF, 0.641 of the bound" in text
    assert "  MN3 DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1" in text
    assert text.count("sg13_lv_") == 32


# SECOND SIMULATION OF CLK TO Q
# The sizer's bench at tt on the schematic's own widths against a short deck of our own on the same schematic,
# at the same slew and load: CLK to Q rising and falling within 2 %. They agreed within 0.1 % on 2026-12-21, when
# the two edges differed by 5 %, so a swapped edge fails. The short deck's charge over two cycles, each with the
# edges of one of the bench's cycles, spread over two 100 ns periods, must give the bench's power within 2 %,
# because the bench adds only leakage between its edges. Both decks run side by side.
def test_clk_to_q_against_a_plain_transient(tmp_path):
    source = schematic()
    ours = tmp_path / "ours"
    netlist = sizing.write_netlist(source, {}, ours, sizing.layout_wiring(TARGET, source))
    deck = (CASES / "dff_clk_to_q.sp").read_text().replace("ev_dff_qqn.spice", str(netlist))
    with ThreadPoolExecutor(max_workers=1) as pool:
        run = pool.submit(ngspice.run, deck, tmp_path / "plain", SizingError)
        found = sizing.flop_figures(TARGET, source.name, source.ports, f".include {netlist}", TARGET.held, ours)
        text, returncode, log = run.result()

    assert returncode == 0, log
    plain = {name: float(value) for name, value in re.findall(rf"^(\w+)\s*=\s*({sizing.NUMBER})", text, re.M)}
    assert found.delays["Q rise"] == pytest.approx(plain["clk_to_q_rise"], rel=0.02)
    assert found.delays["Q fall"] == pytest.approx(plain["clk_to_q_fall"], rel=0.02)
    assert found.power == pytest.approx(-plain["two_cycles"] * 1.2 / (2 * sizing.CLOCK_PERIOD_NS * 1e-9), rel=0.02)


# LAYOUT LOADS ON THE BENCH
def extracted_devices():
    path = Path("build/extracted/ev_dff_qqn.spice")
    pattern = rf"\bad=({sizing.NUMBER})p pd=({sizing.NUMBER})u as=({sizing.NUMBER})p ps=({sizing.NUMBER})u " \
              rf"w=({sizing.NUMBER})u"
    return [tuple(float(value) for value in found) for found in re.findall(pattern, path.read_text())]


def test_drawn_diffusion_is_what_magic_extracts():
    """Every device of the built flip-flop, narrower and wider than a contact square."""
    devices = extracted_devices()
    assert len(devices) == 32
    assert {w < sizing.CONTACT_SQUARE for *_, w in devices} == {True, False}
    for ad, pd, area, perimeter, w in devices:
        assert (ad, pd) == (area, perimeter)
        assert sizing.diffusion(w) == pytest.approx((ad, pd), abs=1e-6)


def test_wiring_of_each_net_from_the_extracted_capacitors():
    found = sizing.extracted_wiring(schematic(), CASES / "wiring_extracted.spice")
    assert found["MB"] == pytest.approx(1.75)
    assert found["M"] == pytest.approx(2.25)
    assert found["SB"] == 0.0
    assert not {"D", "CLK", "VDD", "VNW", "VSS"} & set(found)


@pytest.mark.parametrize("case, message", [
    ("wiring_garbled.spice", ":6: not a capacitor line: C3 m VDD two"),
    ("wiring_foreign_net.spice", ":6: net xnet is not in the schematic"),
    ("wiring_missing.spice", "no extracted netlist"),
])
def test_garbled_or_missing_extraction_is_an_error(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.extracted_wiring(schematic(), CASES / case)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ev_dff_qqn", "ev_inv_1"), "no subcircuit ev_dff_qqn"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("C")), "no capacitor"),
])
def test_extraction_of_another_cell_or_without_wiring_is_an_error(tmp_path, change, message):
    (tmp_path / "cut.spice").write_text(change((CASES / "wiring_extracted.spice").read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.extracted_wiring(schematic(), tmp_path / "cut.spice")


def test_wiring_file_round_trip(tmp_path):
    written = sizing.write_wiring(schematic(), CASES / "wiring_extracted.spice", tmp_path / "wiring")
    assert sizing.read_wiring(schematic(), tmp_path / "wiring") == written


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("KMN = ", "KMX = "), "differ in KMN, KMX"),
    (lambda text: text.replace("Q = ", "D = "), "differ in D, Q"),
    (lambda text: text.replace("MB = ", "MB = -"), "MB needs a capacitance of 0 fF or more"),
    (lambda text: text.replace("[wiring_ff]", "[wiring]"), "no \\[wiring_ff\\] table"),
    (lambda text: text.replace("S = ", "S = = "), "no \\[wiring_ff\\] table"),
    (None, "no wiring, run python -m evwell.sizing --layout ev_dff_qqn"),
])
def test_garbled_or_missing_wiring_file_is_an_error(tmp_path, change, message):
    if change:
        (tmp_path / "wiring").write_text(change(Path(TARGET.layout).read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.read_wiring(schematic(), tmp_path / "wiring")


def test_bench_netlist_carries_the_layout(tmp_path, monkeypatch):
    """What the sizer's evaluation hands to the bench: every device with its diffusion, every committed net's
    wiring."""
    seen = {}

    def bench(target, cell, ports, include, held, folder, loads=()):
        seen["netlist"] = Path(include.split()[1]).read_text()
        return flop()

    class Known(dict):
        def __missing__(self, key):
            return 1.0

    monkeypatch.setattr(sizing, "flop_figures", bench)
    monkeypatch.setattr(sizing, "PIN_CAPACITANCE", Known())
    sizing.flop_evaluate(TARGET, schematic(), {"MN1": 0.3}, tmp_path)
    lines = seen["netlist"].splitlines()
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == 32 and all(" ad=" in line and " ps=" in line for line in devices)
    assert ("XMN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u "
            "pre_layout=0") in lines
    wiring = sizing.read_wiring(schematic(), TARGET.layout)
    assert [line for line in lines if line.startswith("Cwire_")] == [f"Cwire_{net} {net} VSS {value:g}f"
                                                                     for net, value in wiring.items()]


def test_fingered_device_has_no_drawn_diffusion():
    with pytest.raises(SizingError, match="single finger"):
        sizing.device_lines(schematic(), {"MN15": 1.2}, drawn=True)


def test_flip_flop_widths_on_magic_grid():
    found = sizing.snapped(schematic(), {"MP2": 0.596, "MN2": 0.204}, TARGET.grid)
    assert (found["MP2"], found["MN2"]) == (0.6, 0.2)


# The bench's layout-loaded schematic at the CDL's widths against the extracted cell on the same bench: each
# CLK-to-output delay within 15 %. The two differed by 1 to 7 % on 2026-12-21, where the schematic alone was 47 %
# faster.
def test_layout_loads_against_the_extracted_cell(tmp_path):
    source = schematic()
    netlist = sizing.write_netlist(source, {}, tmp_path / "loaded", sizing.layout_wiring(TARGET, source))
    extracted = Path("build/extracted/ev_dff_qqn.spice").resolve()
    loaded, drawn = (sizing.flop_figures(TARGET, source.name, source.ports, f".include {path}", TARGET.held,
                                         tmp_path / name)
                     for name, path in (("loaded", netlist), ("extracted", extracted)))
    for edge in sizing.FLOP_EDGES:
        assert loaded.delays[edge] == pytest.approx(drawn.delays[edge], rel=0.15)


def test_committed_wiring_is_the_built_cells():
    """A layout change must write the wiring again, or the next sizing runs on the old drawing's."""
    built = sizing.extracted_wiring(schematic(), "build/extracted/ev_dff_qqn.spice")
    assert sizing.read_wiring(schematic(), TARGET.layout) == pytest.approx(built, abs=1e-4)


# EXTRACTED CELL AGAINST THE SIZER'S BOUNDS
@pytest.fixture(scope="module")
def extracted_bench(tmp_path_factory):
    """The built cell and the kit flip-flop's schematic on the sizer's bench, side by side."""
    folder = tmp_path_factory.mktemp("extracted_bench")
    source = schematic()
    include = f".include {Path('build/extracted/ev_dff_qqn.spice').resolve()}"
    kit_include = f".include {sizing.kit_netlist()}"
    with ThreadPoolExecutor(max_workers=1) as pool:
        kit = pool.submit(sizing.flop_figures, TARGET, TARGET.kit, sizing.kit_ports(TARGET.kit), kit_include,
                          TARGET.kit_held, folder / "kit")
        ours = sizing.flop_figures(TARGET, source.name, source.ports, include, TARGET.held, folder / "ours")
        return ours, kit.result()


@pytest.mark.miss("dff_extracted_delay")
def test_extracted_delays_within_the_bound(extracted_bench):
    ours, kit = extracted_bench
    assert max(ours.delays.values()) <= TARGET.delay_factor * max(kit.delays.values())


@pytest.mark.miss("dff_extracted_held_node")
def test_extracted_held_node_within_the_bound(extracted_bench):
    ours, _ = extracted_bench
    assert max(ours.moves.values()) < sizing.HELD_SHARE


def test_extracted_cell_captures(extracted_bench):
    ours, _ = extracted_bench
    assert set(ours.delays) == set(sizing.FLOP_EDGES)
    assert max(ours.captures.values()) <= sizing.RAIL_SHARE


# SECOND SIMULATION OF SETUP AND HOLD
# The kit flip-flop's setup and hold for D falling at ss, as the sizer reports them (its setup is CHECK_SETUP_NS, which
# every run measures again, and its hold -29.9 ps in doc/sizing.md), against a plain transient 4 ps either side. A point
# passes when Q settles and both delays stay within 10 % of a run with 1 ns of margin. On 2026-12-21 QN's push-out was
# about 7.1 and 11.6 % for the setup, and 8.7 and 12.1 % for the hold.
KIT_HOLD_FALL_SS = -29.9e-12


def plain_point(case, value, rising, folder):
    deck = (CASES / case).read_text().replace("KIT_NETLIST", str(sizing.kit_netlist()))
    time = f"{value * 1e9:.4f}n"
    text, returncode, log = ngspice.run(deck.replace("SETUP", time).replace("HOLD", time), folder, SizingError)
    assert returncode == 0, log
    found = {name: float(number) for name, number in re.findall(rf"^(\w+)\s*=\s*({sizing.NUMBER})", text, re.M)}
    return found["clk_to_q"], found["clk_to_qn"], abs(found["q_end"] - 1.08 * rising) <= 0.108


@pytest.mark.parametrize("case, figure, ample, rising", [
    ("kit_setup_ss.sp", sizing.CHECK_SETUP_NS * 1e-9, 1e-9, False),
    ("kit_hold_ss.sp", KIT_HOLD_FALL_SS, 2e-9, True),
])
@pytest.mark.parametrize("offset, passes", [(4e-12, True), (-4e-12, False)])
def test_kit_constraint_against_a_plain_transient(tmp_path, case, figure, ample, rising, offset, passes):
    """4 ps more setup, or a D edge 4 ps later after the clock for the hold, leaves margin; 4 ps less does not."""
    reference = plain_point(case, ample, rising, tmp_path / "ample")
    point = plain_point(case, figure + offset, rising, tmp_path / "point")
    settled = point[2] and all(late <= 1.1 * early for late, early in zip(point[:2], reference[:2]))
    assert settled == passes
