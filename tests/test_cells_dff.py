from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from evwell import cdl, magic_devices, rings
from evwell import layout as lt
from evwell.cells import dff

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def schematic():
    return cdl.read(ROOT / "cells" / "ev_dff_qqn.cdl", "ev_dff_qqn")


@pytest.fixture(scope="module")
def generated(schematic, tmp_path_factory):
    return magic_devices.run(schematic, tmp_path_factory.mktemp("magic"), bare=dff.BARE)


def drawn_spacing(schematic, generated, monkeypatch):
    """The storage spacing that draw() measures on its own placement."""
    found = {}
    original = dff.storage_spacing

    def measured(placed):
        found.update(original(placed))
        return found

    monkeypatch.setattr(dff, "storage_spacing", measured)
    cell = dff.draw(schematic, generated)
    monkeypatch.setattr(dff, "storage_spacing", original)
    return cell, found


def with_device(schematic, name, **changes):
    devices = [replace(device, **changes) if device.name == name else device for device in schematic.devices]
    return cdl.Schematic(schematic.name, schematic.ports, devices, schematic.directions)


# DRAWN CELL
def test_rings_are_contacted_within_lu_d(schematic, generated, tmp_path, monkeypatch):
    cell, _ = drawn_spacing(schematic, generated, monkeypatch)
    path = cell.write(tmp_path / "ev_dff_qqn.gds")
    layout = db.Layout()
    layout.read(str(path))
    assert rings.check_cell(layout, layout.top_cell()).is_empty()


def test_storage_drains_keep_their_space(schematic, generated, monkeypatch):
    _, spacing = drawn_spacing(schematic, generated, monkeypatch)
    assert set(spacing) == {(pair, half) for pair in dff.PAIRS for half in ("nmos", "pmos")}
    assert min(spacing.values()) >= dff.NODE_SPACE + dff.MARGIN - 1e-6


@pytest.mark.parametrize("margin, refused", [(-0.005, True), (0.0, False)])
def test_drains_placed_just_under_the_space_are_refused(schematic, generated, monkeypatch, margin, refused):
    # the plan keeps NODE_SPACE and a margin, so a negative margin is what brings the drains closer
    monkeypatch.setattr(dff, "MARGIN", margin)
    if refused:
        with pytest.raises(lt.LayoutError, match="come 1.495 um apart in the"):
            dff.draw(schematic, generated)
    else:
        _, spacing = drawn_spacing(schematic, generated, monkeypatch)
        assert min(spacing.values()) == pytest.approx(dff.NODE_SPACE, abs=0.005)


def test_distance_between_drains_in_both_orders():
    first, second = (0.0, 0.0, 1.0, 1.0), (2.5, 0.0, 3.0, 1.0)
    assert dff.distance(first, second) == dff.distance(second, first) == 1.5
    assert dff.distance((0.0, 0.0, 1.0, 1.0), (1.3, 1.4, 2.0, 2.0)) == 0.5


# REFUSED SCHEMATICS
def test_device_on_another_net_is_refused(schematic):
    moved = with_device(schematic, "MN5", drain="MB")
    with pytest.raises(lt.LayoutError, match="MN5 joins MB and VSS, the forward column wires M, VSS"):
        dff.check(moved)


def test_gate_on_another_net_is_refused(schematic):
    moved = with_device(schematic, "MP4", gate="CLKB")
    with pytest.raises(lt.LayoutError, match="MP4 has its gate on CLKB, the gate_in column wires CLKBB"):
        dff.check(moved)


def test_device_too_wide_for_its_column_is_refused(schematic, tmp_path):
    wide = with_device(schematic, "MN3", w=0.45)
    generated = magic_devices.run(wide, tmp_path, bare=dff.BARE)
    with pytest.raises(lt.LayoutError, match="MN3: a 0.45 um NMOS reaches 1.220 um, the d_in column allows 1.07 um"):
        dff.draw(wide, generated)


def test_fingered_device_is_refused(schematic):
    with pytest.raises(lt.LayoutError, match="single fingers"):
        dff.check(with_device(schematic, "MN15", ng=2))


# COLUMN LIMITS, which the sizer searches within
def test_sizer_searches_within_the_columns():
    widest = dff.widest()
    assert set(widest) == dff.BARE
    assert (widest["MN3"], widest["MN4"], widest["MN1"], widest["MN11"], widest["MN13"]) == (0.30, 0.45, 0.74, 0.64,
                                                                                              0.35)
    assert (widest["MP3"], widest["MP4"], widest["MP10"], widest["MP15"]) == (0.69, 0.83, 0.98, 1.12)


@pytest.mark.parametrize("name", ["MN3", "MN4", "MN11", "MP5", "MP10"])
@pytest.mark.parametrize("past", [0.0, 0.01])
def test_device_at_and_just_past_its_widest(schematic, tmp_path, name, past):
    width = round(dff.widest()[name] + past, 4)
    wide = with_device(schematic, name, w=width)
    generated = magic_devices.run(wide, tmp_path, bare=dff.BARE)
    if past:
        with pytest.raises(lt.LayoutError, match=f"{name}: a {width:g} um"):
            dff.draw(wide, generated)
    else:
        cell = dff.draw(wide, generated)
        path = cell.write(tmp_path / "ev_dff_qqn.gds")
        layout = db.Layout()
        layout.read(str(path))
        assert rings.check_cell(layout, layout.top_cell()).is_empty()


@pytest.mark.parametrize("gap, filled", [(0.17, True), (0.18, False)])
def test_notch_just_under_and_at_m1_b_space(gap, filled):
    cell = lt.Cell("notch", 4)
    dff.metal(cell, 0.5, 0.5, 1.0, 1.0)
    dff.metal(cell, 0.9, 1.0 + gap, 1.4, 1.5)
    dff.metal(cell, 1.0, 0.5, 1.4, 1.0 + gap)
    found = dff.close_notches(cell)
    assert (found.area() * lt.DBU ** 2 == pytest.approx(0.1 * gap)) if filled else found.is_empty()
