import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from evwell import cdl, magic_devices, rings
from evwell.build import build
from evwell.layout import LayoutError

CASES = Path("tests/cases/cells")


def build_case(tmp_path, case, cell):
    """Draw a case schematic as if it were the cell's own CDL."""
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / f"{case}.cdl", tmp_path / "cells" / f"{cell}.cdl")
    return build(cell, root=tmp_path, out=tmp_path / "build")


def pin_block(text, port):
    return re.search(rf"^  PIN {port}\n(.*?)^  END {port}\n", text, re.M | re.S).group(1)


# REFUSED SCHEMATICS
@pytest.mark.parametrize("case, cell, words", [
    ("inv_nmos_finger_wide", "ev_inv_4", "MN1: a finger of 0.745 um is wider than the NMOS band"),
    ("inv_pmos_finger_wide", "ev_inv_4", "MP1: a finger of 1.125 um is wider than the PMOS band"),
    ("inv_finger_narrow", "ev_inv_4", "MN1: a finger of 0.145 um is narrower than 0.15 um"),
    ("buf_pmos_finger_wide", "ev_buf_2", "MP2: a finger of 1.125 um is wider than the PMOS band"),
    ("inv_three_devices", "ev_inv_4", "an inverter needs one NMOS and one PMOS, the schematic has 2 and 1"),
    ("inv_split_drain", "ev_inv_4", "MN1 and MP1 must share gate and drain"),
    ("buf_one_stage", "ev_buf_2", "a buffer needs two NMOS and two PMOS, the schematic has 1 and 1"),
    ("buf_shared_input", "ev_buf_2", "both stages share one input"),
    ("buf_nmos_on_vdd", "ev_buf_2", "MN2 needs its source on VSS"),
])
def test_refused(tmp_path, case, cell, words):
    with pytest.raises(LayoutError, match=re.escape(words)):
        build_case(tmp_path, case, cell)
    assert not (tmp_path / "build" / "gds" / f"{cell}.gds").exists()


# GATE CONTACTS
def test_fingered_gates_have_no_magic_pad():
    fingers = set()
    for cell in ("ev_inv_1", "ev_buf_2"):
        schematic = cdl.read(f"cells/{cell}.cdl", cell)
        script = magic_devices.render(schematic, f"{cell}_devices.gds")
        lines = {line.split()[4]: line for line in script.splitlines()
                 if line.startswith("set instance [magic::gencell")}
        # a single finger on the gate net of a fingered device is joined on the same poly bar
        fingered = {device.gate for device in schematic.devices if device.ng > 1}
        for device in schematic.devices:
            bare = device.gate in fingered
            pad = "topc 0 botc 0" if bare else "topc 1 botc 0" if device.kind == "nmos" else "topc 0 botc 1"
            assert pad in lines[device.name.lower()], device.name
            fingers.add((device.ng > 1, bare))
    assert fingers == {(True, True), (False, True), (False, False)}


def test_equal_stages_share_one_magic_cell(tmp_path):
    gds = build_case(tmp_path, "buf_equal_stages", "ev_buf_2")
    log = (tmp_path / "build" / "magic" / "ev_buf_2" / "ev_buf_2_devices.log").read_text()
    assert "cell=ev_buf_2_devices" in log
    assert gds.is_file()


# DRAWN CELLS
@pytest.mark.parametrize("cell, output", [("ev_inv_4", "Y"), ("ev_buf_2", "X")])
def test_pins_in_subckt_order(tmp_path, cell, output):
    gds = build(cell, root=Path("."), out=tmp_path)
    text = (tmp_path / "lef" / f"{cell}.lef").read_text()
    subckt = cdl.read(Path("cells") / f"{cell}.cdl", cell).ports
    assert subckt == ["A", output, "VDD", "VNW", "VSS"]
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == subckt
    assert "DIRECTION INPUT ;" in pin_block(text, "A")
    assert "DIRECTION OUTPUT ;" in pin_block(text, output)

    layout = db.Layout()
    layout.read(str(gds))
    assert rings.check_cell(layout, layout.cell(cell)).is_empty()
