import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from evwell import characterise, logic, ngspice, rows
from evwell.characterise import Arc, CharacteriseError, Cell, Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/characterise"
TT = Corner("tt", "mos_tt", 1.2, 25.0)


@pytest.fixture
def small_grid(monkeypatch):
    monkeypatch.setattr(characterise, "SLEWS_NS", (0.0186, 0.0966))
    monkeypatch.setattr(characterise, "LOADS_PF", (0.001, 0.0234))


def case_cell(name="ev_case_1", text="~A", inputs=("A",), drive=1):
    functions = {"Y": logic.Expression(text, "case").tree}
    return Cell(name, list(inputs) + ["Y", "VDD", "VNW", "VSS"], list(inputs), ["Y"], functions, 1.0, drive,
                Path("none.spice"))


def run(tmp_path, case, out=None):
    return characterise.characterise(["ev_inv_1"], ["tt"], out or tmp_path / "lib", extracted=f"{CASES}/{case}",
                                     run_folder=tmp_path / "run")


# WHOLE RUNS ON A SMALL GRID
def test_schematic_inverter_gives_a_library(tmp_path, small_grid):
    path, = run(tmp_path, "schematic")
    library = parse_liberty(path.read_text())
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "ev_inv_1")
    states = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert set(states) == {"A", "!A"}
    assert float(cell["cell_leakage_power"]) == max(states.values())
    timing = cell.get_groups("pin")[1].get_groups("timing")[0]
    rise = timing.get_groups("cell_rise")[0].get_array("values")
    assert rise.shape == (2, 2)
    assert rise[0][1] > rise[0][0] > 0 and rise[1][0] > rise[0][0]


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
        characterise.corners(rows.read_config(ROOT), ["nokit"])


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
    with pytest.raises(CharacteriseError, match="no result for grid point 1 1"):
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
    # 5 fC at 1.2 V is 6 fJ; a 1 fF load takes 1.44 fJ of it on a rising edge
    assert characterise.internal_energy(5e-15, 1.2, 0.001, 1e-9, 0.0, True) == pytest.approx(0.00456)
    assert characterise.internal_energy(5e-15, 1.2, 0.001, 1e-9, 0.0, False) == pytest.approx(0.006)
    assert characterise.internal_energy(5e-15, 1.2, 0.0, 1e-9, 1e-6, False) == pytest.approx(0.005)


def test_loads_scale_with_drive():
    assert case_cell(drive=1).loads == characterise.LOADS_PF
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
               "outputs": [{"name": "Y", "function": "!A", "max_capacitance": 0.3, "loads": characterise.LOADS_PF,
                            "timings": [timing]}]}
    path = tmp_path / "evwell_tt.lib"
    with pytest.raises(CharacteriseError, match="cell_rise reads back as 2 x 2"):
        characterise.accept(characterise.render(TT, [figures]), path, [figures])
    assert not path.exists()


def test_header_states_the_window():
    text = characterise.render(TT, [])
    assert "VNW = VDD in every table" in text
    assert "between VDD - 0.3 V and VDD + 0.3 V at all times" in text
    assert "power-up included" in text


# COMMITTED LIBRARIES
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_library_holds_every_cell(corner):
    text = (ROOT / "lib" / f"evwell_{corner}.lib").read_text()
    library = parse_liberty(text)
    names = [group.args[0] for group in library.get_groups("cell")]
    assert names == rows.read_config(ROOT)["library"]["cells"]
    assert "VDD - 0.3 V and VDD + 0.3 V" in text


def test_verilog_delays_are_the_tt_table_point():
    library = parse_liberty((ROOT / "lib" / "evwell_tt.lib").read_text())
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                name = cell.args[0]
                text = (ROOT / "cells" / f"{name}.v").read_text()
                found = re.search(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
                assert found, name
                for table, written in (("cell_rise", found.group(3)), ("cell_fall", found.group(4))):
                    value = timing.get_groups(table)[0].get_array("values")[1][1]
                    assert float(written) == pytest.approx(value, abs=0.001), (name, table)

