import math
import os
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from evwell import cdl, characterise, ngspice, sizing
from evwell.sizing import Bounds, Figures, SizingError

CASES = Path("tests/cases/sizing")
BOUNDS = Bounds(delay=70e-12, match_pct=5.0, power=5e-6)
# A twin of 3 fF at 1.3 times allows 3.9 fF extracted, so with 0.3 fF of wiring the schematic may take 3.6 fF.
LOADED = Bounds(delay=70e-12, match_pct=5.0, power=5e-6, capacitance={("tt", "A"): 3.0, ("ss", "A"): 3.0},
                wiring={"tt": 0.3, "ss": 0.3})
VIEWS = ("tt", "ss", "tt_vnw_low", "tt_vnw_high", "ss_vnw_low", "ss_vnw_high")
EVERY_VIEW = Bounds(delay=70e-12, match_pct=5.0, power=5e-6, capacitance={(view, "A"): 3.0 for view in VIEWS},
                    wiring={view: 0.3 for view in VIEWS})


def figures(power, rise, fall):
    return Figures(power=power, delays={"rise": rise, "fall": fall})


def tier(found):
    """The cost without its power term."""
    return sizing.cost(found, BOUNDS) - math.log(found.power / BOUNDS.power)


# COST
@pytest.mark.parametrize("order", [0, 1])
def test_lower_power_wins_when_both_meet_the_bounds(order):
    low, high = figures(4e-6, 60e-12, 60e-12), figures(5e-6, 60e-12, 60e-12)
    pair = (low, high) if order == 0 else (high, low)
    assert sizing.best(pair, BOUNDS) is low


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_just_past_a_delay_bound_is_refused(edge):
    delays = {"rise": 65e-12, "fall": 65e-12}
    delays[edge] = 70.07e-12
    past = Figures(power=1e-6, delays=delays)
    assert sizing.violations(past, BOUNDS) == {edge: pytest.approx(1.001)}
    assert sizing.cost(past, BOUNDS) >= sizing.STRONG
    assert sizing.cost(figures(1e-6, 70e-12, 67e-12), BOUNDS) < sizing.WEAK


@pytest.mark.parametrize("order", [0, 1])
def test_a_sizing_past_the_bound_loses_to_a_costlier_one_within_it(order):
    cheap, dear = figures(1e-6, 70.1e-12, 69e-12), figures(9e-6, 60e-12, 60e-12)
    pair = (cheap, dear) if order == 0 else (dear, cheap)
    assert sizing.best(pair, BOUNDS) is dear


def test_unmatched_edges_cost_more_than_any_power():
    matched, unmatched = figures(50e-6, 62e-12, 60e-12), figures(1e-6, 66e-12, 60e-12)
    assert unmatched.mismatch_pct == pytest.approx(9.524, abs=1e-3)
    assert sizing.WEAK <= tier(unmatched) < sizing.STRONG
    assert sizing.best([unmatched, matched], BOUNDS) is matched


def test_first_of_equal_costs_wins():
    first, second = figures(4e-6, 60e-12, 61e-12), figures(4e-6, 61e-12, 60e-12)
    assert sizing.best([first, second], BOUNDS) is first
    assert sizing.best([second, first], BOUNDS) is second


def test_nothing_to_choose_from_is_an_error():
    with pytest.raises(SizingError, match="no sizing was simulated"):
        sizing.best([], BOUNDS)


def test_match_just_past_its_bound_is_weak():
    # 5.01 % and 4.99 % difference over mean
    past = figures(1e-6, 60e-12 * (1 + 0.02505), 60e-12 * (1 - 0.02505))
    within = figures(1e-6, 60e-12 * (1 + 0.02495), 60e-12 * (1 - 0.02495))
    assert tier(past) >= sizing.WEAK
    assert tier(within) == 0


def test_tie_cell_has_no_match():
    tie = Figures(power=1e-11, delays={"rise": 50e-12})
    assert tie.mismatch_pct == 0.0
    assert sizing.cost(tie, Bounds(delay=60e-12, match_pct=0.0, power=1e-11)) == pytest.approx(0.0)


# TABLE POINTS IN THE COST
def tabled(medians, power=1e-6):
    """Figures matched at the bench, with one table point per corner and part at the given mismatch."""
    found = figures(power, 60e-12, 60e-12)
    found.matches = {(corner, part, 0): pct for (corner, part), pct in medians.items()}
    return found


@pytest.mark.parametrize("part", ["out", "stage n1"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_table_median_just_past_its_aim_is_weak(corner, part):
    other = {("tt", "out"): 1.0, ("ss", "out"): 1.0, ("tt", "stage n1"): 1.0, ("ss", "stage n1"): 1.0}
    past = tabled({**other, (corner, part): sizing.TABLE_MATCH_PCT * 1.001})
    within = tabled({**other, (corner, part): sizing.TABLE_MATCH_PCT * 0.999})
    assert sizing.unmatched(past, BOUNDS) == {(corner, part): pytest.approx(1.001)}
    assert sizing.WEAK <= tier(past) < sizing.STRONG
    assert tier(within) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_mismatch_and_power_weigh_alike_in_log(order):
    """4 against 6 % over an aim of 3 % is log 1.5 apart, so the closer match may cost up to 1.5 times the power."""
    far = tabled({("ss", "out"): 6.0}, power=5e-6)
    for power, wins in ((7.4e-6, True), (7.6e-6, False)):
        close = tabled({("ss", "out"): 4.0}, power=power)
        pair = (close, far) if order == 0 else (far, close)
        assert (sizing.best(pair, BOUNDS) is close) == wins


@pytest.mark.parametrize("order", [0, 1])
def test_cheaper_of_two_equal_mismatches_wins(order):
    cheap, dear = tabled({("ss", "out"): 4.0}, power=5e-6), tabled({("ss", "out"): 4.0}, power=6e-6)
    pair = (cheap, dear) if order == 0 else (dear, cheap)
    assert sizing.best(pair, BOUNDS) is cheap


@pytest.mark.parametrize("order", [0, 1])
def test_median_over_the_points(order):
    values = [1.0, 9.0, 2.0, 30.0, 4.0]
    found = figures(1e-6, 60e-12, 60e-12)
    found.matches = {("tt", "out", number): pct for number, pct in enumerate(values if order == 0 else values[::-1])}
    assert found.medians == {("tt", "out"): 4.0}


def test_table_points_hold_the_index_corners():
    points = sizing.table_points()
    rows = {row for row, _ in points}
    columns = {column for _, column in points}
    slews, loads = characterise.delay_index()
    assert {0, len(slews) - 1} <= rows and {0, len(loads) - 1} <= columns
    assert len(points) == len(rows) * len(columns)


# INPUT CAPACITANCE BOUND
def loaded(power, tt_ff, ss_ff=3.0):
    found = figures(power, 60e-12, 60e-12)
    found.capacitance = {("tt", "A"): tt_ff, ("ss", "A"): ss_ff}
    return found


@pytest.mark.parametrize("tt_ff, misses", [(3.605, True), (3.595, False)])
def test_input_capacitance_just_past_and_under_the_bound(tt_ff, misses):
    found = loaded(5e-6, tt_ff)
    assert sizing.loading(found, LOADED)[("tt", "A")] == pytest.approx((tt_ff + 0.3) / 3.9, rel=1e-12)
    assert bool(sizing.violations(found, LOADED)) == misses
    assert (sizing.cost(found, LOADED) >= sizing.STRONG) == misses


@pytest.mark.parametrize("order", [0, 1])
def test_a_loaded_input_loses_to_a_costlier_sizing_within_the_bound(order):
    heavy, light = loaded(4e-6, 3.7), loaded(6e-6, 3.5)
    pair = (heavy, light) if order == 0 else (light, heavy)
    assert sizing.best(pair, LOADED) is light


def test_input_bound_is_held_at_every_corner():
    found = loaded(5e-6, 3.0, ss_ff=3.61)
    assert list(sizing.violations(found, LOADED)) == ["A at ss"]


def test_missing_pin_capacitance_is_an_error():
    found = loaded(5e-6, 3.0)
    del found.capacitance[("ss", "A")]
    with pytest.raises(SizingError, match="no capacitance measured for A at ss"):
        sizing.cost(found, LOADED)
    with pytest.raises(SizingError, match="no capacitance bound for A at tt"):
        sizing.cost(loaded(5e-6, 3.0), BOUNDS)


def test_kit_twin_capacitance_from_make_kit_lib():
    found = sizing.kit_capacitance(sizing.TARGETS["ev_buf_2"], ["A"])
    assert set(found) == {(view, "A") for view in VIEWS}
    for view in VIEWS:
        library = parse_liberty(Path(f"build/kit/kit_{view[:2]}.lib").read_text())
        cell = next(group for group in library.get_groups("cell") if group.args[0] == "sg13g2_buf_2")
        pin = next(group for group in cell.get_groups("pin") if group.args[0] == "A")
        assert found[(view, "A")] == pytest.approx(float(pin["capacitance"]) * 1e3, rel=1e-12)


@pytest.mark.parametrize("case, inputs, message", [
    (None, ["A"], "no kit view; run make kit-lib"),
    ("no_twin", ["A"], "no cell sg13g2_buf_2"),
    ("no_pin", ["A", "B"], "sg13g2_buf_2 has no input B"),
])
def test_missing_kit_twin_is_an_error(tmp_path, case, inputs, message):
    if case:
        text = Path("build/kit/kit_tt.lib").read_text()
        if case == "no_twin":
            text = text.replace("cell (sg13g2_buf_2)", "cell (sg13g2_other_2)")
        for corner in sizing.TABLE_CORNERS:
            (tmp_path / f"kit_{corner}.lib").write_text(text)
    with pytest.raises(SizingError, match=message):
        sizing.kit_capacitance(sizing.TARGETS["ev_buf_2"], inputs, tmp_path)


# The sizer's estimate, the schematic on the characteriser's deck plus the template's wiring, against the
# characteriser's figure for the extracted cell in every committed view. The wiring is 7 to 15 % of the
# figure, so an estimate without it falls below the extracted cell, and the estimate may never do so. The
# wiring is ev_buf_2's larger one, so ev_inv_1's estimate lies up to 5 % high, and twice the wiring would
# put either cell 14 % or more high.
@pytest.mark.parametrize("name", ["ev_inv_1", "ev_buf_2"])
def test_sizer_estimate_against_the_extracted_cell(tmp_path, name):
    schematic = cdl.read(f"cells/{name}.cdl", name)
    found = sizing.measure_capacitance(sizing.TARGETS[name], schematic, tmp_path)
    assert set(found) == {(view, "A") for view in VIEWS}
    for corner in VIEWS:
        library = parse_liberty(Path(f"lib/evwell_{corner}.lib").read_text())
        cell = next(group for group in library.get_groups("cell") if group.args[0] == name)
        extracted = float(next(group for group in cell.get_groups("pin") if group.args[0] == "A")["capacitance"]) * 1e3
        estimate = found[(corner, "A")] + sizing.TEMPLATE_WIRING_FF[corner]
        assert extracted * (1 - 1e-3) <= estimate <= extracted * 1.1, corner


def test_wiring_is_the_largest_measured_on_the_inverter_and_buffer(tmp_path):
    found = sizing.wiring(["ev_inv_1", "ev_buf_2"], tmp_path)
    assert set(sizing.TEMPLATE_WIRING_FF) == set(VIEWS)
    for corner in VIEWS:
        largest = max(extracted - ours for (_, place, _), (ours, extracted) in found.items() if place == corner)
        assert sizing.TEMPLATE_WIRING_FF[corner] == pytest.approx(largest, abs=0.002)


def test_evaluate_measures_every_input_in_every_view(tmp_path):
    schematic = cdl.read("cells/ev_inv_1.cdl", "ev_inv_1")
    found = sizing.evaluate(sizing.TARGETS["ev_inv_1"], schematic, {"MN1": 0.6, "MP1": 1.085}, tmp_path, EVERY_VIEW)
    assert set(found.capacitance) == {(view, "A") for view in VIEWS}
    assert all(2.5 < value < 4.5 for value in found.capacitance.values())


# STAGES
def test_stages_of_the_buffer():
    schematic = cdl.read("cells/ev_buf_2.cdl", "ev_buf_2")
    assert sizing.stages(schematic, "A", "X") == [("A", "n1"), ("n1", "X")]
    assert sizing.stage_nodes(sizing.TARGETS["ev_buf_2"], schematic) == ["n1"]
    assert sizing.stage_nodes(sizing.TARGETS["ev_inv_1"], cdl.read("cells/ev_inv_1.cdl", "ev_inv_1")) == []


def test_stage_driven_from_two_nets_is_an_error():
    schematic = cdl.read(CASES / "two_drivers.cdl", "ev_buf_2")
    with pytest.raises(SizingError, match="X is not driven by one stage"):
        sizing.stages(schematic, "A", "X")


# Crossing times in, n1, out after the rising and the falling input: the output's delays are 100 and 90 ps,
# the first stage's 30 and 40 ps and the second's 70 and 50 ps.
def test_stage_mismatch_is_over_the_output_delay():
    rising = {(str(number),): [0.0, 30e-12, 100e-12] for number in range(len(sizing.table_points()))}
    falling = {(str(number),): [0.0, 40e-12, 90e-12] for number in range(len(sizing.table_points()))}
    found = sizing.table_matches("tt", ["n1"], rising, falling)
    assert found[("tt", "out", 0)] == pytest.approx(100 * 10 / 95)
    assert found[("tt", "stage n1", 0)] == pytest.approx(100 * 10 / 95)
    assert found[("tt", "stage out", 0)] == pytest.approx(100 * 20 / 95)
    assert len(found) == 3 * len(sizing.table_points())


def test_output_delays_without_positive_mean_are_an_error():
    rising = {(str(number),): [0.0, 10e-12] for number in range(len(sizing.table_points()))}
    falling = {(str(number),): [0.0, -20e-12] for number in range(len(sizing.table_points()))}
    with pytest.raises(SizingError, match="no positive mean"):
        sizing.table_matches("ss", [], rising, falling)


def test_missing_table_point_is_an_error(tmp_path):
    text = "".join(f"point {number} 1e-10 2e-10\n" for number in range(len(sizing.table_points()) - 1))
    with pytest.raises(SizingError, match=f"no crossing times for table point {len(sizing.table_points()) - 1}"):
        sizing.crossings(text, 0, tmp_path / "log", 2)


def test_failed_crossing_is_an_error(tmp_path):
    text = "point 0 1e-10 2e-10\n meas tran t_1 when v(out)=0.54 cross=1 failed!\n"
    with pytest.raises(SizingError, match="failed"):
        sizing.crossings(text, 0, tmp_path / "log", 2)


def test_table_needs_no_run_past_the_delay_bound(tmp_path, monkeypatch):
    """A sizing that misses the delay bound runs its bench alone."""
    schematic = cdl.read("cells/ev_inv_1.cdl", "ev_inv_1")
    monkeypatch.setattr(sizing, "table_jobs", lambda *args: pytest.fail("the table ran"))
    slow = sizing.evaluate(sizing.TARGETS["ev_inv_1"], schematic, {"MN1": 0.15, "MP1": 0.15}, tmp_path, EVERY_VIEW)
    assert sizing.violations(slow, EVERY_VIEW) and slow.matches == {}


# SECOND SIMULATION OF A TABLE POINT
# The sizer's table deck and the characteriser's deck on the same schematic netlist at tt: both delays of the
# first point (18.6 ps, 1 fF) and of the slowest (2.5074 ns, 300 fF) must agree within 0.5 %. The two edges
# differ by 2.6 and 1.7 % there, so a swapped edge fails.
def test_table_point_against_the_characteriser(tmp_path):
    schematic = cdl.read("cells/ev_inv_1.cdl", "ev_inv_1")
    netlist = tmp_path / "ev_inv_1.spice"
    netlist.write_text(sizing.spice_subckt(schematic))
    corner = characterise.corners(characterise.read_corners(), ["tt"])[0]
    cell = characterise.Cell("ev_inv_1", schematic.ports, ["A"], ["Y"], {}, 1.0, 1, netlist)
    arc = characterise.Arc("A", "Y", {}, False)
    numbers = [0, len(sizing.table_points()) - 1]
    ours = {}
    for rises in (True, False):
        deck = sizing.table_deck("ev_inv_1", schematic.ports, "A", "Y", [], corner, rises, 1,
                                 f".include {netlist}")
        text, returncode, log = ngspice.run(deck, tmp_path / f"ours_{rises}", SizingError)
        for number, (t_in, t_out) in sizing.crossings(text, returncode, log, 2).items():
            ours[("fall" if rises else "rise", int(number[0]))] = (t_out - t_in) * 1e9
    for edge in ("rise", "fall"):
        slews, loads = characterise.delay_index()
        points = [(str(number), slews[sizing.table_points()[number][0]], loads[sizing.table_points()[number][1]])
                  for number in numbers]
        deck = characterise.table_deck(cell, corner, arc, edge, points)
        text, returncode, log = ngspice.run(deck, tmp_path / f"theirs_{edge}", SizingError)
        assert returncode == 0, log
        theirs = characterise.read_points(cell, corner, edge, [key for key, _, _ in points])(text, log)
        for number in numbers:
            assert ours[(edge, number)] == pytest.approx(theirs[str(number)][0], rel=0.005)


# NETLISTS AND MEASURES
def test_garbled_schematic_is_an_error():
    with pytest.raises(cdl.CdlError, match=r"garbled.cdl:4: unknown model"):
        cdl.read(CASES / "garbled.cdl", "ev_inv_1")


def test_garbled_netlist_is_an_error(tmp_path):
    with pytest.raises(SizingError, match="ngspice exited with 1"):
        sizing.simulate((CASES / "garbled_netlist.sp").read_text(), tmp_path / "run")


def test_failed_measure_is_an_error(tmp_path):
    with pytest.raises(SizingError, match="measure out_below failed"):
        sizing.simulate((CASES / "never_crosses.sp").read_text(), tmp_path / "run")


def test_measure_without_value_is_an_error(tmp_path):
    deck = ".meas tran iavg avg i(vdut) from=0 to=1n\n"
    with pytest.raises(SizingError, match="no value for measure iavg"):
        sizing.measures(deck, "iavg = \n", 0, tmp_path / "log")


def test_unknown_kit_cell_is_an_error():
    with pytest.raises(SizingError, match="the kit has no cell sg13g2_nokit_1"):
        sizing.kit_ports("sg13g2_nokit_1")


def test_bench_needs_pin_directions():
    schematic = cdl.read(CASES / "no_pininfo.cdl", "ev_inv_1")
    with pytest.raises(SizingError, match="exactly one output"):
        sizing.bench(sizing.TARGETS["ev_inv_1"], schematic, "", schematic.ports, schematic.name)


def test_missing_pdk_is_an_error(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        sizing.simulate("* empty\n.end\n", tmp_path / "run")


def test_fingers_must_be_a_whole_count():
    schematic = cdl.read("cells/ev_inv_1.cdl", "ev_inv_1")
    target = sizing.Target("ev_inv_1", "sg13g2_inv_1", "gate", 10.0, fingers={"MN1": 1.5})
    with pytest.raises(SizingError, match="MN1: the most fingers must be a whole number"):
        sizing.ranges(target, schematic)


@pytest.mark.parametrize("total, kind, split", [(0.74, "nmos", (1, 0.74)), (0.75, "nmos", (2, 0.375)),
                                                (1.12, "pmos", (1, 1.12)), (1.13, "pmos", (2, 0.565)),
                                                (0.1, "nmos", (1, 0.15))])
def test_split_just_past_the_band_adds_a_finger(total, kind, split):
    assert sizing.split(total, kind) == split


def test_widths_snap_to_the_grid_and_fingers():
    schematic = cdl.read("cells/ev_inv_4.cdl", "ev_inv_4")
    assert sizing.ranges(sizing.TARGETS["ev_inv_4"], schematic) == [("MN1", 0.15, 2.96), ("MP1", 0.15, 4.48)]
    text = sizing.spice_subckt(schematic, {"MN1": 2.4123, "MP1": 3.0})
    assert "XMN1 Y A VSS VSS sg13_lv_nmos w=2.42u l=0.13u ng=4 m=1" in text
    assert "XMP1 Y A VDD VNW sg13_lv_pmos w=3u l=0.13u ng=3 m=1" in text


# SEARCH
def test_same_seed_gives_same_sizes(tmp_path):
    schematic = cdl.read("cells/ev_inv_1.cdl", "ev_inv_1")
    target = sizing.TARGETS["ev_inv_1"]
    first = sizing.size(target, schematic, tmp_path / "first", seed=7, budget=5)
    second = sizing.size(target, schematic, tmp_path / "second", seed=7, budget=5)
    assert first.totals == second.totals
    assert first.runs == second.runs <= 6
    assert first.calls == 5


# A stand-in evaluator whose power grows with one device's width and falls with the other's, so the
# least cost lies at a different corner of the space in each order.
@pytest.mark.parametrize("order", [("MN1", "MP1"), ("MP1", "MN1")])
def test_size_returns_the_least_cost_it_simulated(tmp_path, monkeypatch, order):
    schematic = cdl.read("cells/ev_inv_1.cdl", "ev_inv_1")
    target = sizing.TARGETS["ev_inv_1"]
    kit = figures(5e-6, 60e-12, 60e-12)
    growing, falling = order
    simulated = []

    def stand_in(target, schematic, totals, folder, bounds=None):
        found = figures((1.0 + totals[growing] - 0.5 * totals[falling]) * 1e-6, 60e-12, 60e-12)
        found.sizes = tuple(sorted(totals.items()))
        simulated.append(found)
        return found

    monkeypatch.setattr(sizing, "reference", lambda target, schematic, folder: (kit, BOUNDS))
    monkeypatch.setattr(sizing, "evaluate", stand_in)
    result = sizing.size(target, schematic, tmp_path, seed=7, budget=12)
    powers = sorted(found.power for found in simulated)
    assert len(set(powers)) > 2
    assert result.figures.power == powers[0]
    assert result.totals == dict(result.figures.sizes)
    assert result.totals[falling] > result.totals[growing]


# ONE FIGURE AGAINST A HAND CALCULATION
def interpolate(table, slew, load):
    slews = np.array(table.get_array("index_1")[0])
    loads = np.array(table.get_array("index_2")[0])
    values = np.array(table.get_array("values"))
    by_load = [np.interp(load, loads, row) for row in values]
    return float(np.interp(slew, slews, by_load))


@pytest.fixture(scope="module")
def kit_library():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    cells = parse_liberty(path.read_text()).get_groups("cell")
    return {cell.args[0]: cell for cell in cells}


@pytest.fixture
def kit_inverter(kit_library):
    return kit_library["sg13g2_inv_1"]


def test_inverter_power_against_hand_calculation(tmp_path, kit_inverter):
    """C V^2 f of the load and the copy's input, plus the internal energy (crowbar and the cell's own
    capacitance) and leakage of sg13g2_inv_1 at the bench's slew and load, scaled by device width.
    sg13g2_inv_1 is the only kit cell with a 0.74 um NMOS and a 1.12 um PMOS."""
    schematic = cdl.read("cells/ev_inv_1.cdl", "ev_inv_1")
    target = sizing.TARGETS["ev_inv_1"]
    totals = {device.name: device.w for device in schematic.devices}
    found = sizing.evaluate(target, schematic, totals, tmp_path / "run")

    scale = sum(device.w for device in schematic.devices) / (0.74 + 1.12)
    pin = next(group for group in kit_inverter.get_groups("pin") if group.args[0] == "A")
    c_in = float(pin["capacitance"]) * 1e-12 * scale
    output = next(group for group in kit_inverter.get_groups("pin") if group.args[0] == "Y")
    power = output.get_groups("internal_power")[0]
    load_pf = (target.load_ff * 1e-15 + c_in) * 1e12
    energy = sum(interpolate(power.get_groups(kind)[0], sizing.SLEW_NS, load_pf) for kind in ("rise_power", "fall_power"))
    energy *= 1e-12 * scale
    leakage = float(kit_inverter["cell_leakage_power"]) * 1e-12 * scale
    frequency = 1e9 / sizing.PERIOD_NS
    hand = (target.load_ff * 1e-15 + c_in) * sizing.VDD ** 2 * frequency + energy * frequency + leakage

    assert found.power / hand == pytest.approx(1.0, abs=0.25)


def test_kit_delays_against_its_liberty(tmp_path, kit_inverter):
    """The reference run's edges against the kit's own tables, tight enough to catch swapped edges."""
    schematic = cdl.read("cells/ev_inv_1.cdl", "ev_inv_1")
    target = sizing.TARGETS["ev_inv_1"]
    kit, _ = sizing.reference(target, schematic, tmp_path / "kit")
    pin = next(group for group in kit_inverter.get_groups("pin") if group.args[0] == "A")
    load_pf = target.load_ff * 1e-3 + float(pin["capacitance"])
    timing = next(group for group in kit_inverter.get_groups("pin") if group.args[0] == "Y").get_groups("timing")[0]
    for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        expected = interpolate(timing.get_groups(table)[0], sizing.SLEW_NS, load_pf) * 1e-9
        assert kit.delays[edge] / expected == pytest.approx(1.0, abs=0.05), edge


def test_pattern_search_reaches_the_grid_minimum():
    calls = []

    def bowl(widths):
        calls.append(list(widths))
        return (widths[0] - 0.4) ** 2 + (widths[1] - 0.9) ** 2

    found = sizing.refine(bowl, [0.15, 1.12], [("MN1", 0.15, 0.74), ("MP1", 0.15, 1.12)], 60)
    assert found == [pytest.approx(0.4), pytest.approx(0.9)]
    assert len(calls) <= 60


def test_pattern_search_stops_at_its_count():
    calls = []
    sizing.refine(lambda widths: calls.append(1) or -len(calls), [0.3], [("MN1", 0.15, 0.74)], 5)
    assert len(calls) == 5


# TIE CELL FIGURES AGAINST SECOND SOURCES
def test_tie_figures_of_the_kit_cell(tmp_path, kit_library):
    """The bench's leakage against the kit's Liberty, and its recovery time against C dV / I integrated
    over a DC sweep of the output. Our own tie cell recovers 1.7 times slower than that integral,
    because the output step kicks its diode-held node, so the kit cell is the one compared."""
    schematic = cdl.read("cells/ev_tiehi.cdl", "ev_tiehi")
    target = sizing.TARGETS["ev_tiehi"]
    kit, _ = sizing.reference(target, schematic, tmp_path / "kit")
    leakage = float(kit_library["sg13g2_tiehi"]["cell_leakage_power"]) * 1e-12
    assert kit.power / leakage == pytest.approx(1.0, abs=0.1)

    deck = (f"* output current of sg13g2_tiehi against its voltage\n.lib cornerMOSlv.lib {sizing.CORNER}\n"
            f".include {sizing.kit_netlist()}\n.temp {sizing.TEMP}\nvdd vdd 0 {sizing.VDD}\nvout y 0 0\n"
            f"xkit y vdd 0 sg13g2_tiehi\n.control\ndc vout 0 {sizing.VDD} 0.01\nwrdata sweep.txt i(vout)\n"
            f".endc\n.end\n")
    sizing.simulate(deck, tmp_path / "sweep")
    sweep = np.loadtxt(tmp_path / "sweep" / "sweep.txt")
    volts, amps = sweep[:, 0], np.abs(sweep[:, 1])
    rising = volts <= 0.9 * sizing.VDD
    hand = np.trapezoid(target.load_ff * 1e-15 / amps[rising], volts[rising])
    assert kit.delays["rise"] / hand == pytest.approx(1.0, abs=0.25)
