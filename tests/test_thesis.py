import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from evwell import kit_table, project, thesis

CASES = Path("tests/cases/thesis")
EXTRACTED = Path("build/extracted")
TT = ("mos_tt", 1.2, 25)
BENCH_SLEW_NS = 3.0 * 0.6       # the thesis pulse's 3 ns edge, 20 to 80 %
FAST_SLEW_NS = 0.05 * 0.6
FAST_LOAD_PF = 0.01
FREQUENCY = 10e6


def spec_row(name):
    return next(spec for spec in project.read_config(".")["spec"] if spec["name"] == name)


@pytest.fixture(scope="module")
def run_root(tmp_path_factory):
    return tmp_path_factory.mktemp("thesis")


# ngspice's own measures of the second edges at 1.2 V, a second reading of the same waveforms
CHECKS = """meas tran check_delay_rise trig v(in) val=0.6 fall=2 targ v(out) val=1.08 rise=2
meas tran check_delay_fall trig v(in) val=0.6 rise=2 targ v(out) val=0.12 fall=2
meas tran check_trise trig v(out) val=0.12 rise=2 targ v(out) val=1.08 rise=2
meas tran check_tfall trig v(out) val=1.08 fall=2 targ v(out) val=0.12 fall=2
meas tran check_pavg avg p_dut from=0 to=1u
"""


@pytest.fixture(scope="module")
def runs(run_root):
    deck = Path("benches/thesis_inv.sp").read_text().replace(".endc", CHECKS + ".endc")
    (run_root / "checked.sp").write_text(deck)
    kit = EXTRACTED / "sg13g2_inv_1.spice"
    cases = {"ours": EXTRACTED / "ev_inv_1.spice", "slow": CASES / "slow_ev_inv_1.spice"}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(thesis.simulate, "thesis_inv", *TT, [netlist, kit], run_root / name,
                                     deck=run_root / "checked.sp")
                   for name, netlist in cases.items()}
    return {name: future.result() for name, future in futures.items()}


def test_figures_against_ngspice_measures(runs, run_root):
    log = (run_root / "ours" / "ngspice.log").read_text()
    checks = dict(re.findall(r"^check_(\w+)\s*=\s*(\S+)", log, re.M))
    assert len(checks) == 5
    for name in ("delay_rise", "delay_fall", "trise", "tfall"):
        figure = runs["ours"][name + "_ns"]
        assert figure == pytest.approx(float(checks[name]) * 1e9, rel=0.005), name
    assert runs["ours"]["pavg_nw"] == pytest.approx(float(checks["pavg"]) * 1e9, rel=0.005)


def liberty_cell(path, name):
    return kit_table.figures(kit_table.read_library(path), name, path)


def at(table, slew, load):
    grid = RegularGridInterpolator((table["slews"], table["loads"]), np.array(table["values"]))
    return float(grid([[slew, load]])[0])


def thesis_delay(cell, edge, slew, load):
    # 50 to 90 % of a near-linear edge is the 50 % delay plus two thirds of the 20 to 80 % slew
    return at(cell[f"cell_{edge}"], slew, load) + 2 / 3 * at(cell[f"{edge}_transition"], slew, load)


# DESIGN REVIEW C2 ON OUR OWN BENCH
def test_slow_inverter_fails_the_kit_bound(runs):
    assert runs["slow"]["delay_vs_kit"] > spec_row("inv_delay_vs_kit_bound")["max"]


def test_slow_inverter_draws_less_power(runs):
    # least-width devices switch a fraction of the kit cell's charge
    assert runs["slow"]["pavg_vs_kit"] < 0.5 < runs["ours"]["pavg_vs_kit"]


def test_ev_inv_1_meets_the_kit_bound(runs):
    assert runs["ours"]["delay_vs_kit"] <= spec_row("inv_delay_vs_kit_bound")["max"]


# HAND MODELS OF DESIGN REVIEW R12
def test_power_against_liberty_energy(runs):
    cell = liberty_cell("lib/evwell_tt.lib", "ev_inv_1")
    load = cell["capacitance"]
    energy = sum(at(cell[table], BENCH_SLEW_NS, load) for table in ("rise_power", "fall_power"))
    hand_nw = (FREQUENCY * (load * 1e-12 * 1.2 ** 2 + energy * 1e-12) + cell["leakage"] * 1e-12) * 1e9
    assert runs["ours"]["pavg_nw"] == pytest.approx(hand_nw, rel=0.10)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_against_liberty(runs, edge):
    cell = liberty_cell("lib/evwell_tt.lib", "ev_inv_1")
    load = cell["capacitance"]
    hand = {side: thesis_delay(cell, side, BENCH_SLEW_NS, load) for side in ("rise", "fall")}
    other = "fall" if edge == "rise" else "rise"
    assert runs["ours"][f"delay_{edge}_ns"] == pytest.approx(hand[edge], rel=0.15)
    assert abs(runs["ours"][f"delay_{edge}_ns"] / hand[other] - 1) > abs(runs["ours"][f"delay_{edge}_ns"] / hand[edge] - 1)


def test_delay_vs_kit_against_liberty_ratio(runs):
    ours = liberty_cell("lib/evwell_tt.lib", "ev_inv_1")
    kits = liberty_cell("build/kit/kit_tt.lib", "sg13g2_inv_1")
    total = {name: sum(thesis_delay(cell, edge, FAST_SLEW_NS, FAST_LOAD_PF) for edge in ("rise", "fall"))
             for name, cell in (("ours", ours), ("kit", kits))}
    assert runs["ours"]["delay_vs_kit"] == pytest.approx(total["ours"] / total["kit"], rel=0.03)
    assert runs["ours"]["fast_delay_sum_ps"] == pytest.approx(total["ours"] * 1e3, rel=0.2)


# The plan's delay model: the input ramp to the DC sweep's 90 % level, plus the output's RC lag with R from
# the fastest-slew delay. At 3 ns edges the output is current-limited near the switching point, and the
# bench lands about 3.3 times above it.
@pytest.mark.miss("thesis_delay_ramp_rc")
def test_delay_rise_against_ramp_and_rc(runs, run_root):
    dc = thesis.read_columns(run_root / "ours" / thesis.INVERTER_DC[0], thesis.INVERTER_DC[1])
    vdd = max(dc["v(vdd)"])
    level = thesis.crossings(dc["v(in)"], dc["v(out)"], 0.9 * vdd, "fall")[0]
    ramp_ns = (0.5 * vdd - level) / (vdd / 3.0)
    cell = liberty_cell("lib/evwell_tt.lib", "ev_inv_1")
    lag_ns = at(cell["cell_rise"], 0.0186, cell["capacitance"]) / math.log(2)
    assert 0.5 < runs["ours"]["delay_rise_ns"] / (ramp_ns + lag_ns) < 2


# READING WRDATA
def write(path, header, rows_):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows_))
    return path


def test_columns_by_name(tmp_path):
    path = write(tmp_path / "a.txt", ["time", "v(a)", "v(b)"], [(0, 1, 2), (1, 3, 4), (2, 5, 6)])
    columns = thesis.read_columns(path, ("v(a)", "v(b)"))
    assert columns["scale"] == [0, 1, 2] and columns["v(b)"] == [2, 4, 6]


@pytest.mark.parametrize("header, body, message", [
    (["time", "v(b)", "v(a)"], [(0, 1, 2), (1, 3, 4), (2, 5, 6)], "expected v\\(a\\) v\\(b\\)"),
    (["time", "v(a)", "v(b)"], [(0, 1, 2), (1, 3), (2, 5, 6)], "cannot read"),
    (["time", "v(a)", "v(b)"], [(0, 1, 2), (1, 3, 4)], "too few"),
    (["time", "v(a)", "v(b)"], [(0, 1, 2), (2, 3, 4), (1, 5, 6)], "goes backwards"),
])
def test_bad_columns_fail(tmp_path, header, body, message):
    path = write(tmp_path / "a.txt", header, body)
    with pytest.raises(thesis.BenchError, match=message):
        thesis.read_columns(path, ("v(a)", "v(b)"))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1 nan 4\n2 5 6\n")
    with pytest.raises(thesis.BenchError, match="cannot read"):
        thesis.read_columns(path, ("v(a)", "v(b)"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(thesis.BenchError, match="did not write it"):
        thesis.read_columns(tmp_path / "none.txt", ("v(a)",))


# CROSSINGS AND LEVELS
def test_crossings_by_direction():
    x, y = [0, 1, 2, 3, 4], [0, 2, 0, 2, 0]
    assert thesis.crossings(x, y, 1, "rise") == [0.5, 2.5]
    assert thesis.crossings(x, y, 1, "fall") == [1.5, 3.5]
    assert thesis.crossings(x, y, 1, "either") == [0.5, 1.5, 2.5, 3.5]


def logistic_sweep(steepness, vdd=1.0, centre=0.5, count=1001):
    vin = [vdd * index / (count - 1) for index in range(count)]
    return vin, [vdd / (1 + math.exp(steepness * (value - centre) / vdd)) for value in vin]


def test_transfer_of_a_known_curve():
    # out = 1 / (1 + exp(k (x - 0.5))) has gain -1 where its slope k f (1 - f) is 1, symmetric about 0.5
    vin, vout = logistic_sweep(8.0)
    found = thesis.transfer(vin, vout, 1.0, "curve")
    share = (1 + math.sqrt(1 - 4 / 8.0)) / 2
    offset = math.log(share / (1 - share)) / 8.0
    assert found["vil"] == pytest.approx(0.5 - offset, abs=1e-3)
    assert found["vih"] == pytest.approx(0.5 + offset, abs=1e-3)
    assert found["vil"] < found["vih"]
    assert found["vth"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("steepness, crosses", [(3.9, False), (4.1, True)])
def test_gain_just_either_side_of_unity(steepness, crosses):
    # the logistic's steepest gain is k / 4
    vin, vout = logistic_sweep(steepness)
    if crosses:
        assert thesis.transfer(vin, vout, 1.0, "curve")["vil"] < 0.5
    else:
        with pytest.raises(thesis.BenchError, match="passes -1 0 times"):
            thesis.transfer(vin, vout, 1.0, "curve")


def test_levels_over_vdd():
    vin, vout = logistic_sweep(20.0, vdd=1.2, centre=0.6)
    found = thesis.transfer(vin, vout, 1.2, "curve")
    assert found["voh"] == pytest.approx(max(vout) / 1.2)
    assert found["vth"] == pytest.approx(0.5, abs=1e-3)


def test_transfer_without_crossing_fails():
    # a steep step that stays above the input everywhere
    vin = [index / 100 for index in range(101)]
    vout = [2.0 - 8 * min(0.1, max(0.0, value - 0.45)) for value in vin]
    with pytest.raises(thesis.BenchError, match="equals the input 0 times"):
        thesis.transfer(vin, vout, 1.0, "curve")


# EDGES OF A PULSE TRAIN
def pulse_train(delays, slopes, period=10.0, vdd=1.0, later=None):
    """Input steps up at 1 + n period and down at 6 + n period. The output follows inverted after
    delays[edge], or later[edge] from the second period on, with a linear edge of slopes[edge]
    (time for the full swing)."""
    times, vin, vout = [], [], []
    for step in range(0, int(3 * period * 100) + 1):
        time = step / 100
        phase = time % period
        if later and time >= period:
            delays = later
        vin.append(vdd if 1 <= phase < 6 else 0.0)
        falling = min(1.0, max(0.0, (phase - 1 - delays["fall"]) / slopes["fall"]))
        rising = min(1.0, max(0.0, (phase - 6 - delays["rise"]) / slopes["rise"]))
        vout.append(vdd * (1 - falling + rising) if phase >= 1 else vdd)
        times.append(time)
    return times, vin, vout


def test_delay_takes_each_edge_its_own_way():
    times, vin, vout = pulse_train({"rise": 0.3, "fall": 0.7}, {"rise": 1.0, "fall": 2.0})
    assert thesis.delay(times, vin, vout, 1.0, "rise") == pytest.approx(0.3 + 0.9, abs=0.011)
    assert thesis.delay(times, vin, vout, 1.0, "fall") == pytest.approx(0.7 + 1.8, abs=0.011)
    assert thesis.transition(times, vin, vout, 1.0, "rise") == pytest.approx(0.8, abs=0.011)
    assert thesis.transition(times, vin, vout, 1.0, "fall") == pytest.approx(1.6, abs=0.011)


def test_delay_counts_the_second_edge():
    times, vin, vout = pulse_train({"rise": 0.3, "fall": 0.7}, {"rise": 1.0, "fall": 2.0},
                                   later={"rise": 0.5, "fall": 0.2})
    assert thesis.delay(times, vin, vout, 1.0, "rise") == pytest.approx(0.5 + 0.9, abs=0.011)
    assert thesis.delay(times, vin, vout, 1.0, "fall") == pytest.approx(0.2 + 1.8, abs=0.011)
    assert thesis.delay(times, vin, vout, 1.0, "rise", number=1) == pytest.approx(0.3 + 0.9, abs=0.011)
    with pytest.raises(thesis.BenchError, match="fewer than 4"):
        thesis.delay(times, vin, vout, 1.0, "rise", number=4)


@pytest.mark.parametrize("top, reaches", [(0.899, False), (0.901, True)])
def test_output_just_short_of_ninety_percent(top, reaches):
    times, vin, vout = pulse_train({"rise": 0.3, "fall": 0.3}, {"rise": 1.0, "fall": 1.0})
    vout = [min(value, top) for value in vout]
    if reaches:
        assert thesis.delay(times, vin, vout, 1.0, "rise") > 0
    else:
        with pytest.raises(thesis.BenchError, match="through 90%"):
            thesis.delay(times, vin, vout, 1.0, "rise")


def test_average_of_a_known_wave():
    assert thesis.average([0, 1, 2, 4], [0, 2, 2, 2]) == pytest.approx(7 / 4)
    with pytest.raises(thesis.BenchError, match="no length"):
        thesis.average([1, 1], [0, 0])


# POST SCRIPT AS SIGNOFF CALLS IT
def test_post_prints_figures_of_a_run(runs, run_root, tmp_path, capsys, monkeypatch):
    folder = tmp_path / "copy"
    folder.mkdir()
    source = run_root / "ours"
    for name in (thesis.INVERTER_DC[0], thesis.INVERTER_TRAN[0]):
        (folder / name).write_text((source / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert thesis.main(["thesis_inv"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_vs_kit"]) == pytest.approx(runs["ours"]["delay_vs_kit"], rel=1e-5)


def test_post_fails_on_a_garbled_run(tmp_path, capsys, monkeypatch):
    (tmp_path / thesis.INVERTER_DC[0]).write_text("v-sweep v(vdd) v(in) v(out) v(out_kit)\n0 1.2 0 1.2 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thesis.main(["thesis_inv"]) == 1
    assert "too few" in capsys.readouterr().err


def test_post_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thesis.main(["body_bias"]) == 2


# BODY-BIAS FIGURES, NORMAL OVER INVERTED
def test_bias_gains_keep_their_sense(tmp_path):
    times, vin, normal = pulse_train({"rise": 0.3, "fall": 0.3}, {"rise": 2.0, "fall": 1.0})
    _, _, inverted = pulse_train({"rise": 0.3, "fall": 0.3}, {"rise": 1.0, "fall": 1.5})
    _, _, kit = pulse_train({"rise": 0.3, "fall": 0.3}, {"rise": 1.0, "fall": 1.0})
    table = [(time, 1.0, vin[index], normal[index], inverted[index], kit[index], 10e-9, 12e-9, 11e-9)
             for index, time in enumerate(times)]
    write(tmp_path / thesis.BIAS_TRAN[0], ["time", *thesis.BIAS_TRAN[1]], table)
    found = thesis.bias_figures(tmp_path)
    assert found["trise_gain"] == pytest.approx(2.0, rel=0.02)
    assert found["tfall_gain"] == pytest.approx(1 / 1.5, rel=0.02)
    assert found["pavg_increase_pct"] == pytest.approx(20.0)
    assert found["pavg_nw_kit"] == pytest.approx(11.0)


def test_output_ahead_of_its_input_gives_a_negative_delay():
    # the output follows the input 0.5 before it: its edge belongs to this input edge, not the next period's
    times, vin, vout = pulse_train({"rise": -0.5, "fall": 0.3}, {"rise": 0.2, "fall": 1.0})
    assert thesis.delay(times, vin, vout, 1.0, "rise") == pytest.approx(-0.5 + 0.18, abs=0.011)
    assert thesis.transition(times, vin, vout, 1.0, "rise") == pytest.approx(0.16, abs=0.011)
