from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from evwell import characterise, kit_table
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
def point(path, cell, table):
    library = parse_liberty(Path(path).read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    output = next(pin for pin in group.get_groups("pin") if str(pin["direction"]).strip('"') == "output")
    return output.get_groups("timing")[0].get_groups(table)[0].get_array("values")[1][1] * 1e3


def test_report_columns_are_the_three_libraries():
    kit_ours = ROOT / "build" / "kit" / "kit_tt.lib"
    assert kit_ours.is_file(), f"{kit_ours} is missing; make test builds it through make kit-lib"
    text = kit_table.report(["tt"], ROOT / "lib", kit_ours.parent)
    rows = [line for line in text.splitlines() if line.startswith("| tt | cell_fall |")]
    assert len(rows) == len(kit_table.PAIRS)
    ours, on_ours, shipped, ratio = (cell.split()[0] for cell in rows[0].strip("|").split("|")[2:])
    assert float(ours) == pytest.approx(point(ROOT / "lib" / "evwell_tt.lib", "ev_inv_1", "cell_fall"), rel=1e-3)
    assert float(on_ours) == pytest.approx(point(kit_ours, "sg13g2_inv_1", "cell_fall"), rel=1e-3)
    shipped_lib = characterise.kit_file("lib", characterise.KIT_LIBERTY["tt"])
    assert float(shipped) == pytest.approx(point(shipped_lib, "sg13g2_inv_1", "cell_fall"), rel=1e-3)
    assert float(ratio) == pytest.approx(float(ours) / float(on_ours), abs=0.006)

    spread = [line for line in text.splitlines() if line.startswith("| tt | sg13g2_inv_1 | cell_rise |")]
    assert len(spread) == 1
    median, least, greatest = (float(cell) for cell in spread[0].strip("|").split("|")[3:])
    assert least <= median <= greatest


def test_unknown_corner_fails():
    with pytest.raises(KitTableError, match="no kit Liberty for corner nokit"):
        kit_table.report(["nokit"], ROOT / "lib", ROOT / "build" / "kit")
