import re
from pathlib import Path

import klayout.db as db
import pytest

from evwell import lef
from evwell.build import build
from evwell.lef import LefError

PORTS = ["VNW", "A", "VSS", "VDD"]   # not sorted, to show the writer keeps the given order


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def draw(path, boundary=True, stray=None):
    """A 0.96 um cell with pin A, both rails, the VNW track and one unlabelled Metal1 bar."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")

    def shapes(layer, datatype):
        return cell.shapes(layout.layer(layer, datatype))

    if boundary:
        shapes(189, 4).insert(box(0, 0, 0.96, 5.46))
    pins = [("A", 8, box(0.30, 1.00, 0.46, 3.00)),
            ("VSS", 8, box(0, -0.22, 0.96, 0.22)),
            ("VDD", 8, box(0, 5.24, 0.96, 5.68)),
            ("VNW", 10, box(0, 2.46, 0.96, 2.76))]
    for net, metal, shape in pins:
        shapes(metal, 0).insert(shape)
        shapes(metal, 2).insert(shape)
        shapes(metal, 25).insert(db.Text(net, db.Trans(shape.center())))
    shapes(8, 0).insert(box(0.60, 1.00, 0.76, 2.00))
    if stray:
        text, x, y = stray
        shapes(8, 25).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))
    layout.write(str(path))
    return path


def pin_block(text, port):
    return re.search(rf"^  PIN {port}\n(.*?)^  END {port}\n", text, re.M | re.S).group(1)


# PINS AND OBSTRUCTIONS
def test_small_cell(tmp_path):
    gds = draw(tmp_path / "tiny.gds")
    text = lef.write_cell(gds, "tiny", PORTS, tmp_path / "tiny.lef", {"A": "I"}).read_text()

    assert re.findall(r"^  PIN (\S+)$", text, re.M) == PORTS
    assert "  SIZE 0.96 BY 5.46 ;" in text

    a = pin_block(text, "A")
    assert "DIRECTION INPUT ;" in a and "USE SIGNAL ;" in a and "SHAPE" not in a
    assert re.findall(r"RECT .*", a) == ["RECT 0.3 1 0.46 3 ;"]

    vnw = pin_block(text, "VNW")
    assert "USE POWER ;" in vnw and "SHAPE ABUTMENT ;" in vnw
    assert "LAYER Metal2 ;" in vnw and "LAYER Metal1" not in vnw
    assert re.findall(r"RECT .*", vnw) == ["RECT 0 2.46 0.96 2.76 ;"]

    vss = pin_block(text, "VSS")
    assert "USE GROUND ;" in vss and "SHAPE ABUTMENT ;" in vss
    assert re.findall(r"RECT .*", vss) == ["RECT 0 -0.22 0.96 0.22 ;"]
    vdd = pin_block(text, "VDD")
    assert "USE POWER ;" in vdd
    assert re.findall(r"RECT .*", vdd) == ["RECT 0 5.24 0.96 5.68 ;"]

    obs = re.search(r"^  OBS\n(.*?)^  END\n", text, re.M | re.S).group(1)
    assert obs == "    LAYER Metal1 ;\n      RECT 0.6 1 0.76 2 ;\n"


# ERRORS
@pytest.mark.parametrize("ports, stray, words", [
    (PORTS + ["Y"], None, "port Y has no label"),
    (PORTS, ("A", 0.68, 1.50), "label A lies on no Metal1 pin shape"),
    (PORTS, ("B", 0.38, 2.00), "labels B are no ports"),
], ids=["port without label", "label off the pin", "label without port"])
def test_label_errors(tmp_path, ports, stray, words):
    gds = draw(tmp_path / "tiny.gds", stray=stray)
    with pytest.raises(LefError, match=words):
        lef.write_cell(gds, "tiny", ports, tmp_path / "tiny.lef")
    assert not (tmp_path / "tiny.lef").exists()


def test_missing_layout(tmp_path):
    with pytest.raises(LefError, match="no such layout"):
        lef.write_cell(tmp_path / "none.gds", "tiny", PORTS, tmp_path / "tiny.lef")


def test_no_boundary(tmp_path):
    gds = draw(tmp_path / "tiny.gds", boundary=False)
    with pytest.raises(LefError, match="no prBoundary"):
        lef.write_cell(gds, "tiny", PORTS, tmp_path / "tiny.lef")


# INVERTER AND SITE
def test_inverter_pin_order(tmp_path):
    build("ev_inv_1", root=Path("."), out=tmp_path)
    text = (tmp_path / "lef" / "ev_inv_1.lef").read_text()
    schematic = Path("cells/ev_inv_1.cdl").read_text()
    subckt = re.search(r"^\.subckt\s+ev_inv_1\s+(.*)$", schematic, re.M | re.I).group(1).split()
    assert subckt == ["A", "Y", "VDD", "VNW", "VSS"]
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == subckt
    assert "DIRECTION INPUT ;" in pin_block(text, "A")
    assert "DIRECTION OUTPUT ;" in pin_block(text, "Y")


def test_site(tmp_path):
    text = lef.write_site(tmp_path / "evwell_site.lef").read_text()
    assert "SITE evwell_site\n" in text
    assert "  SIZE 0.48 BY 5.46 ;\n" in text
    assert "END evwell_site\n" in text
