import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from evwell import characterise, ngspice
from evwell.characterise import CharacteriseError, Corner, StepRule
from evwell.studies import step
from evwell.studies.step import StudyError

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "mos_tt", 1.2, 25.0)


def table(**figures):
    return {"0 0": {"delay": 0.1, "slew": 0.05, "energy": 0.004, **figures}}


def past(value_table, reference_table):
    counts, worst = step.judge({"case": value_table}, {"case": reference_table})
    return counts, worst


# CRITERION, just past and just under each limit
@pytest.mark.parametrize("figure, reference, under, over", [
    ("delay", 1.0, 1.00499, 1.00501),            # 0.5 % of 1 ns
    ("delay", 0.01, 0.010199, 0.010201),         # 0.2 ps on 10 ps
    ("slew", 2.0, 1.99001, 1.98999),
    ("slew", 0.02, 0.019801, 0.019799),
    ("energy", 0.005, 0.0050499, 0.0050501),     # 1 % of 5 fJ
    ("energy", 1e-4, 1.099e-4, 1.101e-4),        # 0.01 fJ on 0.1 fJ
    ("energy", -6e-4, -6.099e-4, -6.101e-4),     # an edge that gives charge back
])
def test_criterion_just_under_and_just_past(figure, reference, under, over):
    counts, _ = past(table(**{figure: under}), table(**{figure: reference}))
    assert counts[figure] == 0
    counts, worst = past(table(**{figure: over}), table(**{figure: reference}))
    assert counts[figure] == 1 and worst[figure].excess > 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    reference = {key: {"delay": 1.0, "slew": 1.0, "energy": 1.0} for key in ("0 0", "0 1", "1 0")}
    values = {"0 0": {"delay": 1.001, "slew": 1.003, "energy": 1.0},
              "0 1": {"delay": 1.004, "slew": 1.002, "energy": 1.02},
              "1 0": {"delay": 1.002, "slew": 1.0, "energy": 1.0}}
    values = dict(list(values.items())[::order])
    counts, worst = step.judge({"case": values}, {"case": reference})
    assert worst["delay"].where == "case 0 1" and worst["delay"].error == pytest.approx(0.004)
    assert worst["slew"].where == "case 0 0"
    assert counts == {"delay": 0, "slew": 0, "energy": 1}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_table_in_either_order(order):
    names = ["ev_inv_1 tt rise", "ev_buf_2 ss fall"][::order]
    values = {name: table(delay=0.1 * (1.001 if "buf" in name else 1.003)) for name in names}
    references = {name: table() for name in names}
    _, worst = step.judge(values, references)
    assert worst["delay"].where == "ev_inv_1 tt rise 0 0"


@pytest.mark.parametrize("order", [1, -1])
def test_a_point_past_either_reference_fails(order):
    own, common = table(delay=1.0), table(delay=1.006)
    references = [{"case": own}, {"case": common}][::order]
    counts, worst = step.judge({"case": table(delay=1.0)}, *references)
    assert counts["delay"] == 1 and worst["delay"].reference == 1.006
    counts, _ = step.judge({"case": table(delay=1.003)}, *references)
    assert counts["delay"] == 0


# MISSING AND GARBLED OUTPUT
def test_point_without_reference_fails():
    with pytest.raises(StudyError, match="lack a run or a reference"):
        step.judge({"case": table() | {"0 1": table()["0 0"]}}, {"case": table()})
    with pytest.raises(StudyError, match="lack a run or a reference"):
        step.judge({"case": table()}, {"case": table()}, {"case": table() | {"0 1": table()["0 0"]}})


def test_table_without_reference_fails():
    with pytest.raises(StudyError, match="no run or no reference"):
        step.judge({"case": table(), "other": table()}, {"case": table()})


def test_missing_figure_fails():
    with pytest.raises(StudyError, match="no energy"):
        step.judge({"case": {"0 0": {"delay": 0.1, "slew": 0.05}}}, {"case": table()})


@pytest.mark.parametrize("value", [float("nan"), None, "0.1"])
def test_garbled_figure_fails(value):
    with pytest.raises(StudyError, match="not a number"):
        step.judge({"case": table(slew=value)}, {"case": table()})


def test_nothing_to_judge_fails():
    with pytest.raises(StudyError, match="no table"):
        step.judge({}, {})


def test_garbled_ngspice_line_fails_the_study_reader():
    cell = characterise.Cell("ev_case_1", ["A", "Y", "VDD", "VNW", "VSS"], ["A"], ["Y"], {}, 1.0, 1, None)
    keys = [key for key, _, _ in characterise.grid(cell)]
    read = step.figures_of(cell, TT, "rise", 50e-12, keys)
    text = "".join(f"Transient iterations = 100\npoint {key} 1e-10 2e-10 1.5e-10 2.5e-10 -1e-14 -1e-16\n"
                   for key in keys)
    found = read(text, "log")
    assert len(found["points"]) == len(keys) and found["iterations"] == 100 * len(keys)
    with pytest.raises(CharacteriseError, match="cannot read"):
        read(text.replace("point 0 0 1e-10", "point 0 0 1e-1O"), "log")
    with pytest.raises(CharacteriseError, match="no result for point 11 11"):
        read(text.replace("point 11 11", "point 12 12"), "log")
    with pytest.raises(StudyError, match="143 iteration counts for 144 transients"):
        read(text.replace("Transient iterations = 100\n", "", 1), "log")
    with pytest.raises(StudyError, match="iteration counts"):
        read(text.replace("Transient iterations = 100\n", "Transient iterations = 1e2\n", 1), "log")


# CHOICE
@pytest.mark.parametrize("order", [1, -1])
def test_cheapest_passing_rule_in_either_order(order):
    clean = dict.fromkeys(step.FIGURES, 0)
    results = [{"rule": "slow", "iterations": 30000, "past": clean},
               {"rule": "fast but past", "iterations": 8000, "past": clean | {"slew": 1}},
               {"rule": "fast", "iterations": 12000, "past": clean}][::order]
    assert step.cheapest(results)["rule"] == "fast"


def test_no_passing_rule_fails():
    with pytest.raises(StudyError, match="no candidate"):
        step.cheapest([{"rule": "past", "iterations": 1000, "past": {"delay": 2, "slew": 0, "energy": 0}}])


# THE RULE FILE
def test_rule_file_reads_back(tmp_path):
    path = tmp_path / "step_rule.toml"
    for rule in step.CANDIDATES:
        path.write_text(step.rule_text(rule, "2026-12-21"))
        assert characterise.read_step_rule(path) == rule


def test_committed_rule_is_a_candidate():
    assert characterise.read_step_rule() in step.CANDIDATES


@pytest.mark.parametrize("text, message", [
    (None, "no step rule"),
    ('name = "x"\nleast_ps = 1\nmost_ps = [\n', "cannot read the step rule"),
    ("least_ps = 1\nmost_ps = 5\n", "cannot read the step rule: 'name'"),
    ('name = "x"\nleast_ps = 1\nmost_ps = 5\nedge = 0.1\n', "unknown key edge"),
    ('name = "x"\nleast_ps = 1\nmost_ps = "five"\n', "cannot read the step rule"),
    ('name = "x"\nleast_ps = 0\nmost_ps = 5\n', "least_ps must be a positive number"),
    ('name = "x"\nleast_ps = 1\nmost_ps = 5\nedge_share = -0.1\n', "edge_share must be a positive number"),
    ('name = "x"\nleast_ps = 6\nmost_ps = 5\n', "least_ps is above most_ps"),
])
def test_bad_rule_file_is_refused(tmp_path, text, message):
    path = tmp_path / "step_rule.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_step_rule(path)


# STEP OF A POINT
def test_quarter_scales_every_step_term_and_keeps_tolerances():
    rule = StepRule("case", 1.0, 200.0, span_ps=1.0, edge_share=0.1, ramp_share=0.2, reltol=1e-5, trtol=1.0)
    quarter = rule.scaled(0.25)
    assert (quarter.least_ps, quarter.most_ps, quarter.span_ps, quarter.edge_share, quarter.ramp_share) == \
        (0.25, 50.0, 0.25, 0.025, 0.05)
    assert (quarter.reltol, quarter.trtol) == (1e-5, 1.0)


def test_nearest_earlier_points_on_the_grid():
    points = [(f"{row} {column}", slew, load) for row, slew in enumerate((0.1, 0.2, 0.3))
              for column, load in enumerate((0.001, 0.01, 0.1))]
    assert step_earlier(points, 0) == []
    assert step_earlier(points, 1) == ["0 0"]
    assert step_earlier(points, 3) == ["0 0"]
    assert sorted(step_earlier(points, 4)) == ["0 1", "1 0"]
    assert sorted(step_earlier(points, 8)) == ["1 2", "2 1"]


def test_no_earlier_point_that_is_larger_in_either_axis():
    points = [("slow", 2.0, 0.001), ("heavy", 0.1, 0.3), ("here", 1.0, 0.1)]
    assert step_earlier(points, 2) == []


def step_earlier(points, number):
    return [points[other][0] for other in characterise.earlier_edges(points, number)]


def test_step_without_edge_term_is_a_number():
    cell = characterise.Cell("ev_case_1", [], ["A"], ["Y"], {}, 1.0, 1, None)
    rule = StepRule("case", 1.0, 5.0, span_ps=1.0)
    points = [("0 0", 0.0186, 0.001), ("0 1", 2.5074, 0.3)]
    assert characterise.step_lines(rule, cell, points, 0) == "set step = 1p\n"
    assert characterise.step_lines(rule, cell, points, 1) == "set step = 5p\n"
    assert characterise.step_lines(rule.scaled(2), cell, points, 1) == "set step = 10p\n"


def test_first_point_takes_the_least_step():
    cell = characterise.Cell("ev_case_1", [], ["A"], ["Y"], {}, 1.0, 1, None)
    rule = StepRule("case", 0.5, 100.0, edge_share=0.1)
    assert characterise.step_lines(rule, cell, [("0 0", 0.0186, 0.001)], 0) == "set step = 0.5p\n"
    assert math.isclose(rule.scaled(0.25).least_ps, 0.125)


# ONE POINT OF EV_BUF_2 AGAINST A PLAIN TRANSIENT
# The slowest slew with the least load: the output edge there is far faster than the input ramp. The slew
# before it in the index is characterised too, because an edge rule takes the expected edge from it, as in the
# whole table. The second simulation runs at a fixed quarter of today's step at that point, 1.25 ps, with
# ngspice's own tolerances.
NETLIST = ROOT / "build" / "extracted" / "ev_buf_2.spice"
PLAIN_STEP_S = 1.25e-12


@pytest.fixture(scope="module")
def slowest_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slowest")
    return slowest(folder), folder


def slowest(folder):
    """Delay, slew (ns) and step (s) of ev_buf_2's slowest point, both edges, from the characteriser, with the
    output slew (ns) of the slew before it."""
    assert NETLIST.is_file(), f"{NETLIST}: run make extract first"
    with pytest.MonkeyPatch.context() as patch:
        slews, loads = characterise.delay_index()
        patch.setattr(characterise, "delay_index", lambda: (slews[-2:], loads[:2]))
        path, = characterise.characterise(["ev_buf_2"], ["tt"], folder / "lib", run_folder=folder / "run", pool=2)
        library = parse_liberty(path.read_text())
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "ev_buf_2")
    timing = next(group for group in cell.get_groups("pin") if group.args[0] == "X").get_groups("timing")[0]
    found = {}
    for edge in ("rise", "fall"):
        log = (folder / "run" / "tt" / "ev_buf_2" / f"A_X_{edge}" / "ngspice.log").read_text()
        step_used = re.search(r"^step 1 0 (\S+)$", log, re.M)
        assert step_used, f"no step echoed for point 1 0 of the {edge} table"
        slews = timing.get_groups(f"{edge}_transition")[0].get_array("values")
        found[edge] = {"delay": float(timing.get_groups(f"cell_{edge}")[0].get_array("values")[1][0]),
                       "slew": float(slews[1][0]), "slew_before": float(slews[0][0]),
                       "step": float(step_used.group(1))}
    return found


def plain_transient(folder, edge, step_s):
    """Delay and slew (ns) of X in one transient at a fixed step, the input ramp as the characteriser draws it."""
    found = re.search(r"^\.subckt\s+ev_buf_2\s+(.*)$", NETLIST.read_text(), re.M | re.I)
    assert found, f"{NETLIST}: no .subckt ev_buf_2"
    nets = {"A": "a", "X": "x", "VDD": "vdd", "VNW": "vdd", "VSS": "0"}
    vdd, ramp = TT.vdd, characterise.delay_index()[0][-1] / 0.6
    begin, end = (0, vdd) if edge == "rise" else (vdd, 0)
    low, high = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    deck = (f"* ev_buf_2 {edge}, slowest slew, least load\n.lib cornerMOSlv.lib mos_tt\n.include {NETLIST}\n"
            f".temp 25\nvvdd vdd 0 {vdd}\nva a 0 pwl(0 {begin} 0.1n {begin} {0.1 + ramp:.6f}n {end})\n"
            f"xdut {' '.join(nets[port] for port in found.group(1).split())} ev_buf_2\n"
            f"cload x 0 {characterise.delay_index()[1][0]}p\n"
            f".tran {step_s:.6e} {0.1 + ramp + 1.0:.6f}n 0 {step_s:.6e}\n"
            f".meas tran delay trig v(a) val={vdd / 2:g} {edge}=1 targ v(x) val={vdd / 2:g} {edge}=1\n"
            f".meas tran slew trig v(x) val={low:g} {edge}=1 targ v(x) val={high:g} {edge}=1\n.end\n")
    text, returncode, log = ngspice.run(deck, folder / f"plain_{edge}")
    assert returncode == 0, log
    return {name: float(re.search(rf"^{name}\s*=\s*(\S+)", text, re.M).group(1)) * 1e9 for name in ("delay", "slew")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slowest_point_against_a_plain_transient(slowest_point, edge):
    found, folder = slowest_point
    plain = plain_transient(folder, edge, PLAIN_STEP_S)
    for figure in ("delay", "slew"):
        error = abs(found[edge][figure] - plain[figure])
        assert error <= max(step.TIME_SHARE * plain[figure], step.TIME_NS), \
            f"{edge} {figure}: {found[edge][figure] * 1e3:.3f} ps against {plain[figure] * 1e3:.3f} ps"


# The delay and slew there hardly move with the step once the tolerances hold the error, so the step itself is
# held to the committed rule: its edge term on the slew before, or its other terms.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slowest_point_takes_the_rules_step(slowest_point, edge):
    found, _ = slowest_point
    rule = characterise.read_step_rule()
    ramp_ns = characterise.delay_index()[0][-1] / 0.6
    largest = characterise.delay_index()[1][1] * characterise.drive_of("ev_buf_2")
    limits = [rule.most_ps]
    if rule.span_ps is not None:
        limits.append(rule.span_ps * (ramp_ns + characterise.TAIL_NS * characterise.delay_index()[1][0] / largest))
    if rule.ramp_share is not None:
        limits.append(rule.ramp_share * ramp_ns * 1e3)
    if rule.edge_share is not None:
        limits.append(rule.edge_share * found[edge]["slew_before"] * 1e3)
    expected_ps = max(rule.least_ps, min(limits))
    assert found[edge]["step"] * 1e12 == pytest.approx(expected_ps, rel=1e-3)


# PIN CAPACITANCE AGAINST A PLAIN TRANSIENT
# ev_inv_1 at ss, where the capacitance run at the tables' largest step read 5.1 % high.
INVERTER = ROOT / "build" / "extracted" / "ev_inv_1.spice"


def plain_capacitance(folder):
    """Input charge over a rising and a falling ramp, over VDD, at a fixed 0.25 ps step (pF)."""
    found = re.search(r"^\.subckt\s+ev_inv_1\s+(.*)$", INVERTER.read_text(), re.M | re.I)
    assert found, f"{INVERTER}: no .subckt ev_inv_1"
    vdd, ramp = 1.08, characterise.CAPACITANCE_POINT[0] / 0.6
    half = 3.0
    nets = {"A": "a", "Y": "y", "VDD": "vdd", "VNW": "vdd", "VSS": "0"}
    deck = (f"* ev_inv_1 pin capacitance, ss\n.lib cornerMOSlv.lib mos_ss\n.include {INVERTER}\n.temp 125\n"
            f"vvdd vdd 0 {vdd}\nva a 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6f}n {vdd} {0.1 + half:.6f}n {vdd} "
            f"{0.1 + half + ramp:.6f}n 0)\n"
            f"xdut {' '.join(nets[port] for port in found.group(1).split())} ev_inv_1\n"
            f"cload y 0 {characterise.CAPACITANCE_POINT[1]}p\n.tran 0.25p {2 * half:.6f}n 0 0.25p\n"
            f".meas tran q_rise integ i(va) from=0 to={half}n\n"
            f".meas tran q_fall integ i(va) from={half}n to={2 * half}n\n.end\n")
    text, returncode, log = ngspice.run(deck, folder / "plain_capacitance")
    assert returncode == 0, log
    charges = {name: float(re.search(rf"^{name}\s*=\s*(\S+)", text, re.M).group(1)) for name in ("q_rise", "q_fall")}
    return (-charges["q_rise"] + charges["q_fall"]) / 2 / vdd * 1e12


def test_pin_capacitance_against_a_plain_transient(tmp_path):
    assert INVERTER.is_file(), f"{INVERTER}: run make extract first"
    with pytest.MonkeyPatch.context() as patch:
        slews, loads = characterise.delay_index()
        patch.setattr(characterise, "delay_index", lambda: (slews[:1], loads[:1]))
        path, = characterise.characterise(["ev_inv_1"], ["ss"], tmp_path / "lib", run_folder=tmp_path / "run", pool=2)
    cell = next(group for group in parse_liberty(path.read_text()).get_groups("cell") if group.args[0] == "ev_inv_1")
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "A")
    assert float(pin["capacitance"]) == pytest.approx(plain_capacitance(tmp_path), rel=0.01)


# The chosen rule has no edge term, so the deck's edge bound is run here on its own.
def test_edge_rule_takes_its_step_from_the_slew_before(tmp_path):
    assert INVERTER.is_file(), f"{INVERTER}: run make extract first"
    cell = characterise.read_cell("ev_inv_1")
    arc, = characterise.arcs(cell)
    rule = StepRule("case", 1.0, 200.0, edge_share=0.5)
    points = [("0 0", 0.0186, 0.001), ("0 1", 0.0186, 0.0234)]
    deck = characterise.table_deck(cell, TT, arc, "rise", points, rule=rule)
    text, returncode, log = ngspice.run(deck, tmp_path / "edge")
    assert returncode == 0, log
    found = characterise.read_points(cell, TT, "rise", ["0 0", "0 1"])(text, log)
    steps = dict(re.findall(r"^step (\d \d) (\S+)$", text, re.M))
    assert float(steps["0 0"]) == pytest.approx(1e-12)
    assert float(steps["0 1"]) == pytest.approx(0.5 * found["0 0"][1] * 1e-9, rel=1e-3)
