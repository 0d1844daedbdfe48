from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from evwell import kit, kit_table
from evwell.kit_table import KitTableError

ROOT = Path(__file__).resolve().parent.parent


def table(values, slews=(0.1, 0.2), loads=(0.001, 0.01)):
    return {"slews": list(slews), "loads": list(loads), "values": values}


# WHOLE-TABLE RATIOS
def test_median_least_and_greatest_in_either_order():
    kit = table([[1.0, 1.0], [1.0, 2.0]])
    assert kit_table.table_ratios(table([[0.9, 1.3], [1.1, 2.0]]), kit, "case") == pytest.approx((1.05, 0.9, 1.3))
    reordered = table([[1.3, 0.9], [1.1, 2.0]])
    assert kit_table.table_ratios(reordered, kit, "case") == pytest.approx((1.05, 0.9, 1.3))


def test_tables_on_different_indexes_fail():
    with pytest.raises(KitTableError, match="no load of 0.02 in the index 0.001, 0.01"):
        kit_table.table_ratios(table([[1, 1], [1, 1]]), table([[1, 1], [1, 1]], loads=(0.001, 0.02)), "case")
    with pytest.raises(KitTableError, match="no slew of 0.15 in the index 0.1, 0.2"):
        kit_table.table_ratios(table([[1, 1], [1, 1]]), table([[1, 1], [1, 1]], slews=(0.1, 0.15)), "case")


# the kit's 2 x 2 grid inside a 3 x 3 index, whose points between would be the least and greatest if counted
REFINED = {"slews": (0.1, 0.15, 0.2), "loads": (0.001, 0.005, 0.01)}


@pytest.mark.parametrize("values,expected", [
    ([[0.9, 0.2, 1.3], [9.0, 9.0, 9.0], [1.1, 0.2, 2.0]], (1.05, 0.9, 1.3)),
    ([[1.3, 9.0, 0.9], [0.2, 0.2, 0.2], [1.1, 9.0, 2.0]], (1.05, 0.9, 1.3)),
])
def test_refined_index_compared_at_the_kit_points_only(values, expected):
    kit = table([[1.0, 1.0], [1.0, 2.0]])
    assert kit_table.table_ratios(table(values, **REFINED), kit, "case") == pytest.approx(expected)


def test_refined_index_without_a_kit_point_fails():
    values = [[1.0] * 3] * 3
    with pytest.raises(KitTableError, match="no load of 0.01 in the index 0.001, 0.005, 0.008"):
        kit_table.table_ratios(table(values, slews=REFINED["slews"], loads=(0.001, 0.005, 0.008)),
                               table([[1.0, 1.0], [1.0, 1.0]]), "case")


def test_short_table_fails():
    with pytest.raises(KitTableError, match="do not fill their index"):
        kit_table.table_ratios(table([[1, 1], [1]]), table([[1, 1], [1, 1]]), "case")


# THE POINT, by value
def test_point_found_by_value_on_either_index():
    kit = table([[1.0, 2.0], [3.0, 4.0]], slews=(0.0186, 0.0966), loads=(0.001, 0.0234))
    refined = table([[0.0, 0.0, 0.0], [5.0, 6.0, 7.0], [8.0, 9.0, 10.0]], slews=(0.0186, 0.0576, 0.0966),
                    loads=(0.001, 0.0122, 0.0234))
    assert kit_table.value_at(kit, kit_table.POINT_SLEW_NS, kit_table.point_load("ev_inv_1"), "case") == 4.0
    assert kit_table.value_at(refined, kit_table.POINT_SLEW_NS, kit_table.point_load("ev_inv_1"), "case") == 10.0


def test_point_load_scales_with_the_drive():
    assert kit_table.POINT_SLEW_NS == 0.0966
    assert [kit_table.point_load(cell) for cell in ("ev_inv_1", "sg13g2_buf_2", "ev_inv_4")] == pytest.approx(
        [0.0234, 0.0468, 0.0936])


@pytest.mark.parametrize("slews,loads,message", [
    ((0.0186, 0.174), (0.001, 0.0234), "no slew of 0.0966"),
    ((0.0186, 0.0966), (0.001, 0.039), "no load of 0.0234"),
])
def test_table_without_the_point_fails(slews, loads, message):
    with pytest.raises(KitTableError, match=message):
        kit_table.value_at(table([[1.0, 1.0], [1.0, 1.0]], slews, loads), 0.0966, 0.0234, "case")


def test_short_table_at_the_point_fails():
    with pytest.raises(KitTableError, match="does not fill its index"):
        kit_table.value_at(table([[1.0, 1.0], [1.0]], (0.0186, 0.0966), (0.001, 0.0234)), 0.0966, 0.0234, "case")


def test_library_without_the_point_fails():
    text = (ROOT / "lib" / "evwell_tt.lib").read_text()
    assert "0.0966, " in text
    found = kit_table.figures(parse_liberty(text.replace("0.0966, ", "0.0967, ")), "ev_inv_1", "evwell_tt.lib")
    with pytest.raises(KitTableError, match="ev_inv_1 cell_rise: no slew of 0.0966"):
        kit_table.at_point(found, "ev_inv_1", "evwell_tt.lib")


def test_ratio_over_zero_fails():
    with pytest.raises(KitTableError, match="no ratio over 0"):
        kit_table.table_ratios(table([[1, 1], [1, 1]]), table([[1, 0], [1, 1]]), "case")


# READING LIBERTY
def test_missing_library_fails(tmp_path):
    with pytest.raises(KitTableError, match="no such Liberty file"):
        kit_table.read_library(tmp_path / "kit_tt.lib")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "kit_tt.lib"
    path.write_text("library (kit_tt) {\n  cell (sg13g2_inv_1) {\n    area : ;\n")
    with pytest.raises(KitTableError, match="liberty-parser cannot read it"):
        kit_table.read_library(path)


def test_cell_missing_from_a_library_fails():
    library = kit_table.read_library(ROOT / "lib" / "evwell_tt.lib")
    with pytest.raises(KitTableError, match="no cell sg13g2_inv_1"):
        kit_table.figures(library, "sg13g2_inv_1", "evwell_tt.lib")


def test_tie_cell_has_no_table():
    library = kit_table.read_library(ROOT / "lib" / "evwell_tt.lib")
    with pytest.raises(KitTableError, match="0 inputs"):
        kit_table.figures(library, "ev_tiehi", "evwell_tt.lib")


# THE REPORT, against each library read on its own
def expected(path, cell, load):
    """The report's figures of one cell at 96.6 ps and a load in pF, in the report's units."""
    library = parse_liberty(Path(path).read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    by_direction = {str(pin["direction"]).strip('"'): pin for pin in group.get_groups("pin")}
    output = by_direction["output"]

    def at(group, table):
        found = group.get_groups(table)[0]
        row = [float(value) for value in found.get_array("index_1")[0]].index(0.0966)
        column = [float(value) for value in found.get_array("index_2")[0]].index(load)
        return found.get_array("values")[row][column] * 1e3

    timing, power = output.get_groups("timing")[0], output.get_groups("internal_power")[0]
    states = [float(state["value"]) for state in group.get_groups("leakage_power") if "when" in state]
    return {"cell_rise": at(timing, "cell_rise"), "cell_fall": at(timing, "cell_fall"),
            "rise_transition": at(timing, "rise_transition"), "fall_transition": at(timing, "fall_transition"),
            "input capacitance": float(by_direction["input"]["capacitance"]) * 1e3,
            "rise plus fall internal energy": at(power, "rise_power") + at(power, "fall_power"),
            "leakage, mean of the states": sum(states) / len(states), "area": float(group["area"])}


@pytest.fixture(scope="module")
def report_tt():
    kit_ours = ROOT / "build" / "kit" / "kit_tt.lib"
    assert kit_ours.is_file(), f"{kit_ours} is missing; make test builds it through make kit-lib"
    return kit_table.report(["tt"], ROOT / "lib", kit_ours.parent).splitlines()


# the second kit load times the drive
@pytest.mark.parametrize("cell,kit_cell,load", [("ev_inv_1", "sg13g2_inv_1", 0.0234),
                                                ("ev_inv_4", "sg13g2_inv_4", 0.0936)])
def test_report_columns_are_the_three_libraries(report_tt, cell, kit_cell, load):
    shipped_lib = kit.stdcell(KitTableError, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    lines = report_tt
    first = lines.index(f"| tt | **{cell}** against {kit_cell} | | | | |")
    columns = (expected(ROOT / "lib" / "evwell_tt.lib", cell, load),
               expected(ROOT / "build" / "kit" / "kit_tt.lib", kit_cell, load), expected(shipped_lib, kit_cell, load))
    assert len(columns[0]) == 8
    for line in lines[first + 1:first + 1 + len(columns[0])]:
        cells = [part.strip() for part in line.strip("|").split("|")]
        figure = cells[1]
        values = [float(part.split()[0]) for part in cells[2:5]]
        for value, column in zip(values, columns):
            assert value == pytest.approx(column[figure], rel=1e-3), figure
        assert float(cells[5]) == pytest.approx(values[0] / values[1], abs=0.006), figure

    spread = [line for line in lines if line.startswith(f"| tt | {kit_cell} | cell_rise |")]
    assert len(spread) == 1
    median, least, greatest = (float(cell) for cell in spread[0].strip("|").split("|")[3:])
    assert least < median < greatest


def test_unknown_corner_fails():
    with pytest.raises(KitTableError, match="no kit Liberty for corner nokit"):
        kit_table.report(["nokit"], ROOT / "lib", ROOT / "build" / "kit")


# COMMAND LINE
def test_command_reads_the_project_folders_by_default(report_tt, capsys):
    assert kit_table.main(["tt"]) == 0
    assert capsys.readouterr().out.splitlines() == report_tt
