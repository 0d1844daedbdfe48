import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from evwell import characterise, logic, ngspice, project
from evwell.characterise import Arc, CharacteriseError, Cell, Corner, Job

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/characterise"
TT = Corner("tt", "mos_tt", 1.2, 25.0)
SMALL_GRID = ((0.0186, 0.0966), (0.001, 0.0234))   # slews (ns), loads (pF)
VIEWS = {"tt": "VNW = VDD", "ss": "VNW = VDD", "tt_vnw_low": "VNW = VDD - 0.3 V = 0.9 V",
         "tt_vnw_high": "VNW = VDD + 0.3 V = 1.5 V", "ss_vnw_low": "VNW = VDD - 0.3 V = 0.78 V",
         "ss_vnw_high": "VNW = VDD + 0.3 V = 1.38 V"}
WINDOW = "VNW must stay between VDD - 0.3 V and VDD + 0.3 V at all times, power-up included"


@pytest.fixture
def small_grid(monkeypatch):
    monkeypatch.setattr(characterise, "delay_index", lambda: SMALL_GRID)


def case_cell(name="ev_case_1", text="~A", inputs=("A",), drive=1):
    functions = {"Y": logic.Expression(text, "case").tree}
    return Cell(name, list(inputs) + ["Y", "VDD", "VNW", "VSS"], list(inputs), ["Y"], functions, 1.0, drive,
                Path("none.spice"))


def run(tmp_path, case, out=None):
    return characterise.characterise(["ev_inv_1"], ["tt"], out or tmp_path / "lib", extracted=f"{CASES}/{case}",
                                     run_folder=tmp_path / "run")


def supplied_for(energy_pj, cell, row, column, leakage_w, rising):
    """Energy (J) the supplies deliver at one point for an internal energy, the inverse of internal_energy."""
    stop_s = characterise.stop_ns(cell, characterise.delay_index()[0][row] / characterise.RAMP_SHARE, cell.loads[column]) * 1e-9
    load_j = cell.loads[column] * 1e-12 * TT.vdd ** 2 if rising else 0.0
    return energy_pj * 1e-12 + leakage_w * stop_s + load_j, stop_s


def energy_supplied(cell, energy_pj, rising):
    return [[supplied_for(energy_pj, cell, row, column, 50e-12, rising)[0] for column in range(len(cell.loads))]
            for row in range(len(characterise.delay_index()[0]))]


def finished(cell, supplied=None, capacitance=(0.002, 0.002)):
    """Jobs of an inverting one-input cell as the pool returns them: 40 and 60 pW of leakage, and 5 fJ of
    internal energy at every point unless supplied gives an edge's table."""
    grid = [[0.05] * len(cell.loads) for _ in characterise.delay_index()[0]]
    results = {"leakage": [({"A": 0}, 40.0), ({"A": 1}, 60.0)], "A_capacitance": capacitance}
    for edge in ("rise", "fall"):
        energy = (supplied or {}).get(edge) or energy_supplied(cell, 0.005, edge == "rise")
        results[f"A_Y_{edge}"] = {"delay": grid, "slew": grid, "energy": energy}
    return [Job(cell.name, "tt", name, "", 0, None, result) for name, result in results.items()]


# WHOLE RUNS ON A SMALL GRID
@pytest.fixture(scope="module")
def schematic_library(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "delay_index", lambda: SMALL_GRID)
        path, = run(tmp_path_factory.mktemp("schematic"), "schematic")
    return parse_liberty(path.read_text())


def test_schematic_inverter_gives_a_library(schematic_library):
    library = schematic_library
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "ev_inv_1")
    states = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert set(states) == {"A", "!A"}
    assert float(cell["cell_leakage_power"]) == max(states.values())
    timing = cell.get_groups("pin")[1].get_groups("timing")[0]
    rise = timing.get_groups("cell_rise")[0].get_array("values")
    assert rise.shape == (2, 2)
    assert rise[0][1] > rise[0][0] > 0 and rise[1][0] > rise[0][0]


def test_edge_energy_against_a_second_simulation(tmp_path, schematic_library):
    """Point 1 1 (96.6 ps, 23.4 fF) of both power tables against a plain transient of the same cell: the
    VDD and VNW charge of each edge over 15 ns, less the leakage of the states before and after the edge,
    less C VDD^2 on the rising output only."""
    vdd, load, ramp = TT.vdd, 0.0234e-12, 0.0966 / characterise.RAMP_SHARE
    deck = (f"* ev_inv_1, one table point in a plain transient\n.lib cornerMOSlv.lib {TT.section}\n"
            f".include {ROOT / CASES / 'schematic' / 'ev_inv_1.spice'}\n.temp {TT.temp:g}\n"
            f"vvdd vdd 0 {vdd}\nvvnw vnw 0 {vdd}\n"
            f"vin a 0 pwl(0 0 2n 0 {2 + ramp:.6f}n {vdd} 17n {vdd} {17 + ramp:.6f}n 0)\n"
            f"xdut a y vdd vnw 0 ev_inv_1\ncload y 0 {load}\n.tran 0.5p 31n 0 0.5p\n"
            + "".join(f".meas tran q_{edge}_{source} integ i(v{source}) from={start}n to={start + 15}n\n"
                      for edge, start in (("fall", 1), ("rise", 16)) for source in ("vdd", "vnw"))
            + "".join(f".meas tran i_{state}_{source} avg i(v{source}) from={start}n to={start + 1}n\n"
                      for state, start in (("high", 0.5), ("low", 15)) for source in ("vdd", "vnw"))
            + ".end\n")
    text, returncode, log = ngspice.run(deck, tmp_path / "run")
    assert returncode == 0, log
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M)}
    leak_high = -vdd * (found["i_high_vdd"] + found["i_high_vnw"])
    leak_low = -vdd * (found["i_low_vdd"] + found["i_low_vnw"])
    second = {"fall": -vdd * (found["q_fall_vdd"] + found["q_fall_vnw"]) - (leak_high * 1e-9 + leak_low * 14e-9),
              "rise": -vdd * (found["q_rise_vdd"] + found["q_rise_vnw"]) - (leak_low * 1e-9 + leak_high * 14e-9)
              - load * vdd ** 2}

    cell = next(group for group in schematic_library.get_groups("cell") if group.args[0] == "ev_inv_1")
    power = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "Y").get_groups("internal_power")[0]
    for edge in ("rise", "fall"):
        table = power.get_groups(f"{edge}_power")[0].get_array("values")[1][1] * 1e-12
        assert table == pytest.approx(second[edge], abs=0.05e-15), edge


def test_failed_measure_writes_no_liberty(tmp_path, small_grid):
    out = tmp_path / "lib"
    out.mkdir()
    (out / "evwell_tt.lib").write_text("from an earlier run")
    with pytest.raises(CharacteriseError, match=r"ev_inv_1 tt A_Y_rise: ngspice: meas tran t_out .* failed"):
        run(tmp_path, "weak_pullup", out)
    assert list(out.iterdir()) == []


def test_garbled_netlist_fails(tmp_path, small_grid):
    with pytest.raises(CharacteriseError, match="ngspice exited with 1"):
        run(tmp_path, "garbled")
    assert not (tmp_path / "lib" / "evwell_tt.lib").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        run(tmp_path, "nowhere")


def test_output_off_its_rail_stops_the_cell(tmp_path):
    cell = characterise.read_cell("ev_inv_1", ROOT, f"{CASES}/no_pullup")
    leakage = next(job for job in characterise.jobs(cell, TT) if job.name == "leakage")
    with pytest.raises(CharacteriseError, match=r"ev_inv_1 tt leakage: ev_inv_1: Y is at .* V in state !A, not within 10%"):
        characterise.run_job(leakage, tmp_path / "run")


def test_unknown_corner_fails():
    with pytest.raises(CharacteriseError, match="no corner nokit"):
        characterise.corners(project.read_config(ROOT), ["nokit"])


def test_run_folder_holds_ngspice_to_one_thread(tmp_path):
    text, returncode, log = ngspice.run("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.print dc v(b)\n.end\n",
                                        tmp_path / "run")
    assert returncode == 0
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"


# READING NGSPICE OUTPUT
def test_echoed_values():
    found = characterise.values("point 0 1 1e-10 2.5E-11\nother 1 2\n", "point", 2, 2, "log")
    assert found == {("0", "1"): [1e-10, 2.5e-11]}


@pytest.mark.parametrize("text, message", [
    ("point 0 1 1e-10 x\n", "cannot read"),
    ("point 0 1 1e-10\n", "cannot read"),
    ("point 0 1 1e-10 1 1\n", "cannot read"),
    ("point 0 1 1 1\npoint 0 1 1 1\n", "printed twice"),
    ("meas tran t_out when v(out)=0.6 rise=1 failed!\npoint 0 0 1 1\n", "failed! in run 1"),
    ("point 0 0 1 1\nError: no such vector t_out\n", "in run 2"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.values(text, "point", 2, 2, "log")


def test_missing_grid_point_fails(small_grid):
    read = characterise.read_table(case_cell(), TT, "rise")
    text = "".join(f"point {row} {column} 0 1e-10 1e-10 2e-10 -1e-15 0\n" for row, column in ((0, 0), (0, 1), (1, 0)))
    with pytest.raises(CharacteriseError, match="no result for point 1 1"):
        read(text, "log")


def test_falling_slew_is_positive(small_grid):
    text = "".join(f"point {row} {column} 0 1e-10 2e-10 1e-10 -1e-15 0\n" for row in range(2) for column in range(2))
    with pytest.raises(CharacteriseError, match="no positive slew"):
        characterise.read_table(case_cell(), TT, "rise")(text, "log")


# FIGURES
def test_worst_leakage_either_order():
    low, high = ({"A": 0}, 40.0), ({"A": 1}, 80.0)
    assert characterise.worst_leakage([low, high]) == 80.0
    assert characterise.worst_leakage([high, low]) == 80.0
    with pytest.raises(CharacteriseError, match="no leakage state"):
        characterise.worst_leakage([])


def test_leakage_resolution():
    assert characterise.leakage_pw(52.874e-12, "case") == pytest.approx(52.874)
    assert characterise.leakage_pw(-4e-16, "case") == 0.0
    with pytest.raises(CharacteriseError, match="negative leakage"):
        characterise.leakage_pw(-6e-16, "case")


def test_output_level_limit():
    characterise.check_level("case", "Y", {"A": 0}, 1.2 - 0.119, 1, 1.2)
    characterise.check_level("case", "Y", {"A": 1}, 0.119, 0, 1.2)
    with pytest.raises(CharacteriseError, match="not within 10% of 1.2 V"):
        characterise.check_level("case", "Y", {"A": 0}, 1.2 - 0.121, 1, 1.2)
    with pytest.raises(CharacteriseError, match="not within 10% of 0 V"):
        characterise.check_level("case", "Y", {"A": 1}, 0.121, 0, 1.2)


def test_internal_energy_takes_the_load_from_a_rising_edge_only():
    # a 1 fF load takes 1.44 fJ of the 6 fJ supplied on a rising edge
    assert characterise.internal_energy(6e-15, 1.2, 0.001, 1e-9, 0.0, True) == pytest.approx(0.00456)
    assert characterise.internal_energy(6e-15, 1.2, 0.001, 1e-9, 0.0, False) == pytest.approx(0.006)
    assert characterise.internal_energy(6e-15, 1.2, 0.0, 1e-9, 1e-6, False) == pytest.approx(0.005)


def test_energy_weights_each_source_by_its_own_voltage():
    corner = Corner("tt_vnw_high", "mos_tt", 1.2, 25.0, 0.3)
    cell = case_cell()
    assert cell.sources == ["VDD", "VNW"]
    read = characterise.read_points(cell, corner, "rise", ["0 0"])
    delay, slew, energy = read("point 0 0 1e-9 1.1e-9 1.02e-9 1.08e-9 -4e-15 -1e-15\n", "log")["0 0"]
    assert (delay, slew) == (pytest.approx(0.1), pytest.approx(0.06))
    assert energy * 1e15 == pytest.approx(1.2 * 4 + 1.5 * 1)
    assert energy * 1e15 != pytest.approx(1.2 * (4 + 1))


# An internal energy may be negative by the input's gate charge, C_in VDD^2 (2 fF, 2.88 fJ), and the
# leakage resolution over the run. Leakage is the mean of 40 and 60 pW.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("margin_fj, refused", [(-1e-3, True), (1e-3, False)])
def test_negative_energy_past_the_input_charge_stops_the_cell(small_grid, edge, margin_fj, refused):
    cell = case_cell()
    supplied = {edge: energy_supplied(cell, 0.005, edge == "rise")}
    _, stop_s = supplied_for(0.0, cell, 1, 0, 50e-12, edge == "rise")
    floor_pj = -(0.002 * TT.vdd ** 2 + characterise.LEAKAGE_RESOLUTION_PW * stop_s)
    supplied[edge][1][0], _ = supplied_for(floor_pj + margin_fj * 1e-3, cell, 1, 0, 50e-12, edge == "rise")
    done = finished(cell, supplied)
    if refused:
        with pytest.raises(CharacteriseError, match=f"ev_case_1 A to Y {edge}: internal energy -2.881 fJ at point 1 0"):
            characterise.assemble(cell, TT, done)
    else:
        timing = characterise.assemble(cell, TT, done)["outputs"][0]["timings"][0]
        assert timing[f"{edge}_power"][1][0] == pytest.approx(floor_pj + margin_fj * 1e-3, abs=1e-9)


def test_max_capacitance_is_the_last_load_of_the_cells_own_table(tmp_path, small_grid):
    cell = case_cell(drive=4)
    figures = characterise.assemble(cell, TT, finished(cell))
    output, = figures["outputs"]
    assert output["max_capacitance"] == cell.loads[-1] == pytest.approx(0.0936)
    path = tmp_path / "evwell_tt.lib"
    characterise.accept(characterise.render(TT, [figures]), path, [figures])
    pin = next(pin for pin in parse_liberty(path.read_text()).get_groups("cell")[0].get_groups("pin")
               if pin.args[0] == "Y")
    assert float(pin["max_capacitance"]) == pytest.approx(0.0936)


@pytest.mark.parametrize("value", [0.0234, 0.0937])
def test_max_capacitance_off_its_table_is_refused_unwritten(tmp_path, small_grid, value):
    cell = case_cell(drive=4)
    figures = characterise.assemble(cell, TT, finished(cell))
    figures["outputs"][0]["max_capacitance"] = value
    path = tmp_path / "evwell_tt.lib"
    with pytest.raises(CharacteriseError, match=f"max_capacitance {value} pF, and its cell_rise table ends at 0.0936 pF"):
        characterise.accept(characterise.render(TT, [figures]), path, [figures])
    assert not path.exists()


def test_library_without_max_capacitance_is_refused_unwritten(tmp_path, small_grid):
    cell = case_cell(drive=4)
    figures = characterise.assemble(cell, TT, finished(cell))
    text = re.sub(r"\n\s*max_capacitance : [^;]*;", "", characterise.render(TT, [figures]))
    path = tmp_path / "evwell_tt.lib"
    with pytest.raises(CharacteriseError, match="Y has no max_capacitance when read back"):
        characterise.accept(text, path, [figures])
    assert not path.exists()


def test_loads_scale_with_drive(monkeypatch):
    assert case_cell(drive=1).loads == characterise.delay_index()[1]
    monkeypatch.setattr(characterise, "delay_index", lambda: (characterise.KIT_SLEWS_NS, characterise.KIT_LOADS_PF))
    assert case_cell(drive=4).loads == (0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2)


def test_arcs_and_senses():
    assert characterise.arcs(case_cell()) == [Arc("A", "Y", {}, False)]
    assert characterise.arcs(case_cell(text="A")) == [Arc("A", "Y", {}, True)]
    assert characterise.arcs(case_cell(text="~(A & B)", inputs=("A", "B"))) == [
        Arc("A", "Y", {"B": 1}, False), Arc("B", "Y", {"A": 1}, False)]
    with pytest.raises(CharacteriseError, match="in 2 side states"):
        characterise.arcs(case_cell(text="A ^ B", inputs=("A", "B")))


# LIBERTY
def test_unreadable_library_is_refused(tmp_path):
    path = tmp_path / "evwell_tt.lib"
    with pytest.raises(CharacteriseError, match="liberty-parser cannot read"):
        characterise.accept("library (evwell_tt) {\n  cell (ev_inv_1) {\n    area : ;\n", path, [])
    assert list(tmp_path.iterdir()) == []


def test_table_of_the_wrong_size_is_refused(tmp_path):
    table = [[0.1, 0.2], [0.3, 0.4]]
    timing = {"related": "A", "sense": "negative_unate", "cell_rise": table, "cell_fall": table,
              "rise_transition": table, "fall_transition": table, "rise_power": table, "fall_power": table}
    figures = {"name": "ev_inv_1", "area": 1.0, "footprint": "inv", "cell_leakage": 1.0, "leakage": [],
               "physical": False, "filler": False, "inputs": [],
               "outputs": [{"name": "Y", "function": "!A", "max_capacitance": 0.3, "loads": characterise.delay_index()[1],
                            "timings": [timing]}]}
    path = tmp_path / "evwell_tt.lib"
    with pytest.raises(CharacteriseError, match="cell_rise reads back as 2 x 2"):
        characterise.accept(characterise.render(TT, [figures]), path, [figures])
    assert not path.exists()


def flat(text):
    return " ".join(text.split())


@pytest.mark.parametrize("name", ["tt", "tt_vnw_low", "ss_vnw_high"])
def test_header_states_the_bias_the_window_and_the_rule(name):
    corner, = characterise.corners(characterise.read_corners(), [name])
    text = flat(characterise.render(corner, []))
    assert f"{VIEWS[name]} in every table" in text
    assert WINDOW in text
    assert characterise.THREE_VIEWS_RULE in text
    assert f'comment : "evwell, {VIEWS[name]}, VNW window VDD - 0.3 V to VDD + 0.3 V"' in text


# CORNERS AND THE VNW WINDOW
def trimmed_root(tmp_path, name, trim):
    """A copy of the signoff configurations with one trimmed corner moved to the given trim."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    path = tmp_path / "signoff" / "evwell_vnw.limits.toml"
    text, count = re.subn(rf'(name = "{name}"\n(?:[^\[\n]*\n)*?params = {{vnw_trim = )[-\d.]+', rf"\g<1>{trim}",
                          path.read_text())
    assert count == 1, f"{path}: no vnw_trim for {name}"
    path.write_text(text)
    return tmp_path


@pytest.mark.parametrize("name, trim", [("tt_vnw_high", 0.31), ("ss_vnw_low", -0.31)])
def test_trim_outside_the_window_is_refused(tmp_path, name, trim):
    root = trimmed_root(tmp_path, name, trim)
    message = f"corner {name}: a VNW trim of {trim:+g} V is outside the window of VDD - 0.3 V to VDD + 0.3 V"
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        characterise.corners(characterise.read_corners(root), [name])


@pytest.mark.parametrize("name, trim", [("tt_vnw_high", -0.3), ("ss_vnw_low", 0.3)])
def test_trim_at_the_edge_of_the_window_is_taken(tmp_path, name, trim):
    corner, = characterise.corners(characterise.read_corners(trimmed_root(tmp_path, name, trim)), [name])
    assert corner.vnw_trim == trim
    assert corner.vnw == pytest.approx(corner.vdd + trim)


# DELAY INDEX
def index_text(slews=characterise.KIT_SLEWS_NS, loads=characterise.KIT_LOADS_PF):
    return f"slews_ns = [{', '.join(map(str, slews))}]\nloads_pf = [{', '.join(map(str, loads))}]\n"


def test_committed_index_holds_the_kit_grid(tmp_path):
    slews, loads = characterise.delay_index()
    assert characterise.read_index(characterise.INDEX_FILE) == (slews, loads)
    assert set(characterise.KIT_SLEWS_NS) <= set(slews)
    assert set(characterise.KIT_LOADS_PF) <= set(loads)
    path = tmp_path / "index.toml"
    path.write_text(index_text())
    assert characterise.read_index(path) == (characterise.KIT_SLEWS_NS, characterise.KIT_LOADS_PF)


KIT_SLEWS, KIT_LOADS = list(characterise.KIT_SLEWS_NS), list(characterise.KIT_LOADS_PF)


@pytest.mark.parametrize("text, message", [
    (None, "no delay index"),
    (index_text()[:30], "cannot read the delay index"),
    (index_text().replace("loads_pf", "load_pf"), "loads_pf is None, not a list of numbers"),
    (index_text().replace("0.0966", '"0.0966"'), "slews_ns holds '0.0966', which is not a number"),
    (index_text(loads=KIT_LOADS[:2] + KIT_LOADS[3:]), "loads_pf lacks the kit's 0.039"),
    (index_text(slews=KIT_SLEWS[:1] + [0.05] + KIT_SLEWS[2:]), "slews_ns lacks the kit's 0.0966"),
    (index_text(slews=KIT_SLEWS[:1] + KIT_SLEWS[2:3] + KIT_SLEWS[1:2] + KIT_SLEWS[3:]),
     "slews_ns is not in strictly rising order at 0.0966"),
    (index_text(loads=KIT_LOADS[:2] + KIT_LOADS[1:]), "loads_pf is not in strictly rising order at 0.0234"),
], ids=["missing", "garbled", "no_loads", "slew_quoted", "kit_load_lacking", "kit_slew_lacking", "slews_unordered",
        "loads_repeated"])
def test_bad_index_is_refused(tmp_path, text, message):
    path = tmp_path / "delay_index.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_index(path)


# A bad index stops each command that reads it with one line, and no import reads it.
@pytest.fixture
def copied(tmp_path):
    for folder in ("evwell", "cells", "signoff"):
        shutil.copytree(folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


@pytest.mark.parametrize("command", [["evwell.characterise", "tt"], ["evwell.sizing", "ev_inv_1"],
                                     ["evwell.studies.step"]], ids=["characterise", "sizing", "step_study"])
@pytest.mark.parametrize("text, bad", [
    (None, "no delay index"),
    (index_text().replace("0.0966", '"0.0966"'), "slews_ns holds '0.0966'"),
], ids=["missing", "garbled"])
def test_bad_index_stops_the_command(copied, command, text, bad):
    index = copied / "evwell" / "delay_index.toml"
    if text is None:
        index.unlink()
    else:
        index.write_text(text)
    imported = subprocess.run([sys.executable, "-c", f"import {command[0]}"], cwd=copied, capture_output=True,
                              text=True)
    assert imported.returncode == 0, imported.stderr
    done = subprocess.run([sys.executable, "-m", *command], cwd=copied, capture_output=True, text=True)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and f"{index}: " in lines[0] and bad in lines[0], done.stderr


# LEAKAGE AT A TRIMMED VNW
def plain_currents(tmp_path, corner, cell, level):
    """Currents of the VDD, VNW and input sources in one operating point."""
    deck = (f"* {cell.name} leakage in a plain operating point\n.lib cornerMOSlv.lib {corner.section}\n"
            f".include {cell.netlist}\n.temp {corner.temp:g}\n"
            f"vvdd vdd 0 {corner.vdd:g}\nvvnw vnw 0 {corner.vnw:g}\nvin a 0 {level:g}\n"
            f"xdut a y vdd vnw 0 {cell.name}\n"
            ".control\nop\nprint i(vvdd) i(vvnw) i(vin)\n.endc\n.end\n")
    text, returncode, log = ngspice.run(deck, tmp_path / f"plain_{level:g}")
    assert returncode == 0, log
    found = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", text, re.M))
    return float(found["vvdd"]), float(found["vvnw"]), float(found["vin"])


def test_leakage_at_a_trimmed_bias_against_a_hand_sum(tmp_path):
    corner, = characterise.corners(characterise.read_corners(), ["ss_vnw_low"])
    cell = characterise.read_cell("ev_inv_1")
    assert cell.netlist == ROOT / "build" / "extracted" / "ev_inv_1.spice"
    assert re.search(r"^\.subckt ev_inv_1 A Y VDD VNW VSS$", cell.netlist.read_text(), re.M)
    job = Job(cell.name, corner.name, "leakage", characterise.leakage_deck(cell, corner), 2,
              characterise.read_leakage(cell, corner))
    table = dict((logic.when(state), power) for state, power in characterise.run_job(job, tmp_path / "run").result)

    for state, level in (("!A", 0.0), ("A", corner.vdd)):
        i_vdd, i_vnw, i_in = plain_currents(tmp_path, corner, cell, level)
        hand = -(corner.vdd * i_vdd + corner.vnw * i_vnw + level * i_in) * 1e12
        vnw_at_vdd = -(corner.vdd * (i_vdd + i_vnw) + level * i_in) * 1e12
        assert table[state] == pytest.approx(hand, rel=0.01), state
        assert vnw_at_vdd != pytest.approx(hand, rel=0.01), f"{state}: VNW's current is too small to tell"


# WRITTEN VIEWS
def copied_view(tmp_path, name):
    path = tmp_path / f"evwell_{name}.lib"
    shutil.copy(ROOT / "lib" / path.name, path)
    return path


def test_committed_views_pass_the_check():
    characterise.check_views([ROOT / "lib" / f"evwell_{name}.lib" for name in VIEWS])


def test_view_stating_the_wrong_bias_is_refused(tmp_path):
    path = copied_view(tmp_path, "ss_vnw_high")
    text = path.read_text()
    assert text.count('comment : "evwell, VNW = VDD + 0.3 V = 1.38 V,') == 1
    path.write_text(text.replace('comment : "evwell, VNW = VDD + 0.3 V = 1.38 V,', 'comment : "evwell, VNW = VDD,'))
    with pytest.raises(CharacteriseError, match=r"the comment does not state VNW = VDD \+ 0\.3 V = 1\.38 V"):
        characterise.check_views([path])


def test_view_lacking_a_cell_is_refused(tmp_path):
    path = copied_view(tmp_path, "tt_vnw_low")
    text, count = re.subn(r"\n  cell \(ev_fill_1\) \{.*?\n  \}\n", "\n", path.read_text(), flags=re.S)
    assert count == 1
    path.write_text(text)
    parse_liberty(text)
    with pytest.raises(CharacteriseError, match="no cell ev_fill_1"):
        characterise.check_views([path])


# MAKE LIB ON COPIES OF THE BUILT VIEWS
def built_views(folder):
    folder.mkdir()
    for name in VIEWS:
        source = ROOT / "build" / "lib" / f"evwell_{name}.lib"
        assert source.is_file(), f"{source} is missing; make lib builds it"
        shutil.copy(source, folder)
        os.utime(folder / source.name)
    return folder


def make_lib(folder, *options):
    """make lib on the given folder, refused before it runs if make would characterise again."""
    command = ["make", "--no-print-directory", "lib", f"LIBDIR={folder}", *options]
    # under make test the flags of the outer make would reach this one
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    planned = subprocess.run([*command, "--dry-run"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert planned.returncode == 0, planned.stderr
    steps = planned.stdout.splitlines()
    checks = (len(steps) == 3 and " --check " in steps[0] and " -m evwell.matching " in steps[1]
              and " -m evwell.capacitance " in steps[2])
    assert checks, f"make would do more than the three checks:\n{planned.stdout}"
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def test_make_lib_checks_all_six_views(tmp_path):
    folder = built_views(tmp_path / "lib")
    done = make_lib(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    for name, bias in VIEWS.items():
        assert f"{folder}/evwell_{name}.lib: {bias}, 7 cells" in done.stdout


def test_make_lib_fails_on_a_garbled_trimmed_view(tmp_path):
    folder = built_views(tmp_path / "lib")
    path = folder / "evwell_tt_vnw_low.lib"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    done = make_lib(folder)
    assert done.returncode != 0
    assert f"{path}: liberty-parser cannot read it" in done.stderr


def test_make_lib_fails_on_a_missing_trimmed_view(tmp_path):
    folder = built_views(tmp_path / "lib")
    (folder / "evwell_ss_vnw_high.lib").unlink()

    # make remakes the whole group of views when one is missing, even one given with -o, so every view is given
    kept = [option for name in VIEWS for option in ("-o", str(folder / f"evwell_{name}.lib"))]
    done = make_lib(folder, *kept)
    assert done.returncode != 0
    assert f"{folder}/evwell_ss_vnw_high.lib: the view of corner ss_vnw_high is missing" in done.stderr


# CELLS THAT THE VIEWS HOLD
LIBRARY = {"library": {"cells": ["ev_inv_1", "ev_dff_qqn", "ev_buf_2"]}}


@pytest.mark.parametrize("key, left_out", [
    ("evwell:liberty:ev_dff_qqn/*/present", ["ev_dff_qqn"]),
    ("evwell:liberty:ev_dff_qqn/tt/present", []),
    ("evwell:arcs:ev_dff_qqn/*/run", []),
    ("evwell:liberty:ev_nand2_1/*/present", []),
])
def test_cells_left_out_of_the_views(key, left_out):
    rows = [(key, "the Liberty comes later", "pending:1")]
    assert project.liberty_cells(LIBRARY, rows) == [cell for cell in LIBRARY["library"]["cells"]
                                                    if cell not in left_out]


def test_library_cells_follow_the_pending_list(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in ("evwell.toml", "evwell.limits.toml"):
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    (tmp_path / "signoff" / "pending").write_text("")
    assert "ev_dff_qqn" in characterise.library_cells(tmp_path)
    (tmp_path / "signoff" / "pending").write_text("evwell:liberty:ev_dff_qqn/*/present   its Liberty comes later\n")
    assert "ev_dff_qqn" not in characterise.library_cells(tmp_path)


# COMMITTED LIBRARIES
@pytest.mark.parametrize("corner", list(VIEWS))
def test_committed_library_holds_every_cell(corner):
    text = (ROOT / "lib" / f"evwell_{corner}.lib").read_text()
    library = parse_liberty(text)
    names = [group.args[0] for group in library.get_groups("cell")]
    assert names == characterise.library_cells(ROOT)
    assert "VDD - 0.3 V and VDD + 0.3 V" in text


@pytest.mark.parametrize("corner", list(VIEWS))
def test_committed_library_states_its_bias_the_window_and_the_rule(corner):
    text = (ROOT / "lib" / f"evwell_{corner}.lib").read_text()
    header = flat(text.split("*/", 1)[0])
    assert f"{VIEWS[corner]} in every table" in header
    assert WINDOW in header
    assert characterise.THREE_VIEWS_RULE in header
    comment = str(parse_liberty(text)["comment"]).strip('"')
    assert comment == f"evwell, {VIEWS[corner]}, VNW window VDD - 0.3 V to VDD + 0.3 V"


@pytest.mark.parametrize("corner", list(VIEWS))
def test_committed_max_capacitance_is_the_last_load_of_each_table(corner):
    library = parse_liberty((ROOT / "lib" / f"evwell_{corner}.lib").read_text())
    checked = 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            tables = [table for timing in pin.get_groups("timing") for name in ("cell_rise", "cell_fall")
                      for table in timing.get_groups(name)]
            tables += [table for power in pin.get_groups("internal_power") for name in ("rise_power", "fall_power")
                       for table in power.get_groups(name)]
            for table in tables:
                assert float(pin["max_capacitance"]) == table.get_array("index_2")[0][-1], cell.args[0]
                checked += 1
    assert checked == 3 * 4


def test_verilog_delays_are_the_tt_table_point():
    """The point the Verilog names, 96.6 ps and the kit grid's second load times the drive."""
    library = parse_liberty((ROOT / "lib" / "evwell_tt.lib").read_text())
    column = characterise.delay_index()[1].index(characterise.KIT_LOADS_PF[1])
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                name = cell.args[0]
                text = (ROOT / "cells" / f"{name}.v").read_text()
                found = re.search(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
                assert found, name
                assert "at 96.6 ps and the second load" in text, name
                for table, written in (("cell_rise", found.group(3)), ("cell_fall", found.group(4))):
                    group = timing.get_groups(table)[0]
                    row = list(group.get_array("index_1")[0]).index(0.0966)
                    assert group.get_array("index_2")[0][column] == pytest.approx(
                        characterise.KIT_LOADS_PF[1] * characterise.drive_of(name)), name
                    value = group.get_array("values")[row][column]
                    assert float(written) == pytest.approx(value, abs=0.001), (name, table)
