import re
import shutil
from pathlib import Path

import pytest

from evwell.build import build
from evwell.layout import LayoutError

CASES = Path("tests/cases/tie")


def cell_of(case):
    return "ev_tiehi" if case.startswith("tiehi") else "ev_tielo"


def build_case(tmp_path, case):
    root, out = tmp_path / "root", tmp_path / "out"
    (root / "cells").mkdir(parents=True)
    shutil.copy(CASES / case, root / "cells" / f"{cell_of(case)}.cdl")
    build(cell_of(case), root=root, out=out)
    return out


# PIN ORDER
@pytest.mark.parametrize("name", ["ev_tiehi", "ev_tielo"])
def test_pin_order(tmp_path, name):
    build(name, root=Path("."), out=tmp_path)
    text = (tmp_path / "lef" / f"{name}.lef").read_text()
    schematic = Path(f"cells/{name}.cdl").read_text()
    subckt = re.search(rf"^\.subckt\s+{name}\s+(.*)$", schematic, re.M | re.I).group(1).split()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == subckt
    output = subckt[0]
    block = re.search(rf"^  PIN {output}\n(.*?)^  END {output}\n", text, re.M | re.S).group(1)
    assert "DIRECTION OUTPUT ;" in block and "LAYER Metal1 ;" in block


# WIDTH FROM THE DRAWING
def test_two_finger_driver_takes_five_sites(tmp_path):
    out = build_case(tmp_path, "tiehi_two_fingers.cdl")
    assert "  SIZE 2.4 BY 5.46 ;" in (out / "lef" / "ev_tiehi.lef").read_text()


# REFUSED SCHEMATICS
REFUSED = [
    ("tiehi_nmos_finger_wide.cdl", "MN1: a finger of 0.745 um is wider than the NMOS band of 0.74 um"),
    ("tielo_pmos_finger_wide.cdl", "MP1: a finger of 1.125 um is wider than the PMOS band of 1.12 um"),
    ("tiehi_finger_narrow.cdl", "MN1: a finger of 0.14 um is narrower than 0.15 um"),
    ("tiehi_finger_off_grid.cdl", "um is not on the 0.005 um grid"),
    ("tiehi_driver_three_fingers.cdl", "MP1 drives L_HI with 3 fingers"),
    ("tiehi_gate_on_vss.cdl", "the gate of MP1 is tied to VSS"),
    ("tielo_gate_on_vdd.cdl", "the gate of MN1 is tied to VDD"),
    ("tiehi_held_by_pmos.cdl", "held by a diode-connected NMOS"),
    ("tiehi_no_diode.cdl", "must be diode-connected"),
]


@pytest.mark.parametrize("case, words", REFUSED, ids=[case for case, _ in REFUSED])
def test_refused(tmp_path, case, words):
    with pytest.raises(LayoutError, match=re.escape(words)):
        build_case(tmp_path, case)
    assert not (tmp_path / "out" / "gds").exists()
    assert not (tmp_path / "out" / "lef").exists()
