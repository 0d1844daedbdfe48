import shutil
from pathlib import Path

import pytest

from evwell.studies import vnw_views
from evwell.kit_table import KitTableError

LIB = Path("lib")


def test_rising_delay_moves_with_the_trim():
    found = vnw_views.figures(LIB)
    assert len(found) == 8 and len(vnw_views.lines(LIB)) == 10
    for corner, cell, table, (low, middle, high) in found:
        if table == "cell_rise":
            assert low < middle < high, (corner, cell)


def test_point_is_taken_by_value():
    load = round(0.0234 * 2, 6)
    value = vnw_views.delay_at(LIB / "evwell_ss.lib", "ev_buf_2", "cell_rise", 0.0966, load)
    assert value == pytest.approx(0.235, abs=0.002)


def test_missing_view_fails(tmp_path):
    for name in ("evwell_tt.lib", "evwell_tt_vnw_low.lib"):
        shutil.copy(LIB / name, tmp_path / name)
    with pytest.raises(KitTableError, match="evwell_tt_vnw_high.lib: no such Liberty file"):
        vnw_views.lines(tmp_path)


def test_missing_point_fails():
    with pytest.raises(KitTableError, match="no slew of 0.1 in the index"):
        vnw_views.delay_at(LIB / "evwell_tt.lib", "ev_inv_1", "cell_rise", 0.1, 0.0234)


def test_missing_cell_fails():
    with pytest.raises(KitTableError, match="no cell nokit_inv_1"):
        vnw_views.delay_at(LIB / "evwell_tt.lib", "nokit_inv_1", "cell_rise", 0.0966, 0.0234)
