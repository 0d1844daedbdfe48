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
    with pytest.raises(KitTableError, match="different indexes"):
        kit_table.table_ratios(table([[1, 1], [1, 1]]), table([[1, 1], [1, 1]], loads=(0.001, 0.02)), "case")


def test_short_table_fails():
    with pytest.raises(KitTableError, match="do not fill their index"):
        kit_table.table_ratios(table([[1, 1], [1]]), table([[1, 1], [1, 1]]), "case")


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
def expected(path, cell):
    """The report's figures of one cell at slew index 1 and load index 1, in the report's units."""
    library = parse_liberty(Path(path).read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    by_direction = {str(pin["direction"]).strip('"'): pin for pin in group.get_groups("pin")}
    output = by_direction["output"]

    def at(group, table):
        return group.get_groups(table)[0].get_array("values")[1][1] * 1e3

    timing, power = output.get_groups("timing")[0], output.get_groups("internal_power")[0]
    states = [float(state["value"]) for state in group.get_groups("leakage_power") if "when" in state]
    return {"cell_rise": at(timing, "cell_rise"), "cell_fall": at(timing, "cell_fall"),
            "rise_transition": at(timing, "rise_transition"), "fall_transition": at(timing, "fall_transition"),
            "input capacitance": float(by_direction["input"]["capacitance"]) * 1e3,
            "rise plus fall internal energy": at(power, "rise_power") + at(power, "fall_power"),
            "leakage, mean of the states": sum(states) / len(states), "area": float(group["area"])}


def test_report_columns_are_the_three_libraries():
    kit_ours = ROOT / "build" / "kit" / "kit_tt.lib"
    assert kit_ours.is_file(), f"{kit_ours} is missing; make test builds it through make kit-lib"
    shipped_lib = kit.stdcell(KitTableError, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    text = kit_table.report(["tt"], ROOT / "lib", kit_ours.parent)
    lines = text.splitlines()
    first = lines.index("| tt | **ev_inv_1** against sg13g2_inv_1 | | | | |")
    columns = (expected(ROOT / "lib" / "evwell_tt.lib", "ev_inv_1"), expected(kit_ours, "sg13g2_inv_1"),
               expected(shipped_lib, "sg13g2_inv_1"))
    assert len(columns[0]) == 8
    for line in lines[first + 1:first + 1 + len(columns[0])]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        figure = cells[1]
        values = [float(cell.split()[0]) for cell in cells[2:5]]
        for value, column in zip(values, columns):
            assert value == pytest.approx(column[figure], rel=1e-3), figure
        assert float(cells[5]) == pytest.approx(values[0] / values[1], abs=0.006), figure

    spread = [line for line in lines if line.startswith("| tt | sg13g2_inv_1 | cell_rise |")]
    assert len(spread) == 1
    median, least, greatest = (float(cell) for cell in spread[0].strip("|").split("|")[3:])
    assert least < median < greatest


def test_unknown_corner_fails():
    with pytest.raises(KitTableError, match="no kit Liberty for corner nokit"):
        kit_table.report(["nokit"], ROOT / "lib", ROOT / "build" / "kit")
