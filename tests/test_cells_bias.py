import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from evwell import rings
from evwell.build import build
from evwell.cdl import CdlError, read
from evwell.cells import bias
from evwell.layout import LAYERS, LayoutError
from evwell.template import RULES, STACK

CASES = Path("tests/cases/bias")
KIT_GDS = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias")
    layouts = {}
    for name in ("ev_fill_1", "ev_tap_bias"):
        layout = db.Layout()
        layout.read(str(build(name, out=out)))
        layouts[name] = layout
    return out, layouts


def region(layout, name, layer):
    cell = layout.cell(name)
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


# SOLID BANDS
@pytest.mark.parametrize("name", ["ev_fill_1", "ev_tap_bias"])
def test_tap_bands_are_solid(drawn, name):
    layout = drawn[1][name]
    activ = region(layout, name, "Activ")
    assert activ.count() == 2
    assert all(polygon.holes() == 0 for polygon in activ.each())


@pytest.mark.parametrize("name", ["ev_fill_1", "ev_tap_bias"])
def test_every_tap_point_near_a_contact(drawn, name):
    layout = drawn[1][name]
    assert rings.check_cell(layout, layout.cell(name)).is_empty()


def test_tap_has_a_contact_column_inside(drawn):
    layout = drawn[1]["ev_tap_bias"]
    contacts = region(layout, "ev_tap_bias", "Cont")
    middle = [each for each in contacts.each() if abs(each.bbox().center().x - 480) < 1]
    assert len(middle) >= 10


# VIA LANDING
def test_landing_holds_two_by_two_via2(drawn):
    out, layouts = drawn
    need = round((2 * 0.19 + 0.22 + 2 * 0.05) * 1000)
    metal2 = region(layouts["ev_tap_bias"], "ev_tap_bias", "Metal2")
    middle = db.Point(480, round(STACK.vnw.middle * 1000))
    square = db.Region(db.Box(middle.x - need // 2, middle.y - need // 2, middle.x + need // 2, middle.y + need // 2))
    assert (square - metal2).is_empty()
    assert "LAYER Metal2 ;" in re.search(r"^  PIN VNW\n(.*?)^  END VNW\n", (out / "lef" / "ev_tap_bias.lef").read_text(),
                                         re.M | re.S).group(1)


def test_fill_has_no_landing(drawn):
    metal2 = region(drawn[1]["ev_fill_1"], "ev_fill_1", "Metal2")
    assert metal2.bbox().height() == round((STACK.vnw.top - STACK.vnw.bottom) * 1000)


# NO KIT CELL REPEATED
# signoff's original check leaves out cells without devices, so these two are compared here
# with every kit cell in Activ, GatPoly and Metal1.
def test_differs_from_every_kit_cell(drawn):
    kit = db.Layout()
    kit.read(str(Path(os.environ["PDK_ROOT"]) / KIT_GDS))
    layers = ("Activ", "GatPoly", "Metal1")
    compared = 0
    for name, layout in drawn[1].items():
        ours = {layer: region(layout, name, layer) for layer in layers}
        for cell in kit.each_cell():
            if not cell.name.startswith("sg13g2_"):
                continue
            theirs = {layer: db.Region(cell.begin_shapes_rec(kit.layer(*LAYERS[layer]))).merged()
                      for layer in layers}
            assert any(not (ours[layer] ^ theirs[layer]).is_empty() for layer in layers), (name, cell.name)
            compared += 1
    assert compared > 100


# REFUSED SCHEMATICS
def copy_case(tmp_path, case, name):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    shutil.copy(CASES / case, root / "cells" / f"{name}.cdl")
    return root


def test_device_refused(tmp_path):
    root = copy_case(tmp_path, "fill_with_device.cdl", "ev_fill_1")
    with pytest.raises(LayoutError, match="a cell without logic has no devices, the schematic has 1"):
        build("ev_fill_1", root=root, out=tmp_path / "out")
    assert not (tmp_path / "out" / "gds").exists()


def test_missing_vnw_refused(tmp_path):
    root = copy_case(tmp_path, "fill_without_vnw.cdl", "ev_fill_1")
    with pytest.raises(CdlError, match="ev_fill_1 has no VNW port"):
        build("ev_fill_1", root=root, out=tmp_path / "out")


def test_unknown_cell_refused():
    with pytest.raises(LayoutError, match="no row cell without logic"):
        bias.draw(read(CASES / "tap_two.cdl"))


def test_landing_rule_sum():
    assert bias.LANDING == pytest.approx(0.70)
    assert (RULES["V2.a"], RULES["V2.b"], RULES["V2.c1"]) == (0.19, 0.22, 0.05)
