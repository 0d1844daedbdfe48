import shutil
from pathlib import Path

import pytest

from evwell import cdl
from evwell.build import build

CASES = Path("tests/cases/cdl")


# INVERTER SCHEMATIC
def test_inverter_schematic():
    schematic = cdl.read(Path("cells/ev_inv_1.cdl"), "ev_inv_1")
    assert schematic.name == "ev_inv_1"
    assert schematic.ports == ["A", "Y", "VDD", "VNW", "VSS"]
    assert schematic.directions == {"A": "I", "Y": "O", "VDD": "B", "VNW": "B", "VSS": "B"}

    nmos, pmos = schematic.devices
    assert (nmos.name, nmos.kind, nmos.drain, nmos.gate, nmos.source, nmos.body) == ("MN1", "nmos", "Y", "A", "VSS", "VSS")
    assert (pmos.name, pmos.kind, pmos.drain, pmos.gate, pmos.source, pmos.body) == ("MP1", "pmos", "Y", "A", "VDD", "VNW")
    assert (nmos.w, nmos.l, nmos.ng, nmos.m) == (0.6, 0.13, 1, 1)
    assert (pmos.w, pmos.l, pmos.ng, pmos.m) == (1.085, 0.13, 1, 1)


@pytest.mark.parametrize("text, size", [("0.74u", 0.74), ("740n", 0.74), ("7.4e-7", 0.74), ("1.12e-6", 1.12),
                                        (".5u", 0.5), ("0.000001", 1.0)])
def test_sizes_in_microns(text, size):
    assert cdl.microns(text, "here") == pytest.approx(size)


@pytest.mark.parametrize("text", ["1e3n", "0.74e0u", "abc", "0.74uu", ""])
def test_unreadable_sizes(text):
    with pytest.raises(cdl.CdlError, match="where: cannot read the size"):
        cdl.microns(text, "where")


# GARBLED SCHEMATICS
# Each case is the inverter with one fault, and the error must point at the line that holds it.
# A .subckt without .ends may name either its own line or the last line of the file.
GARBLED = [
    ("word_not_key_value.cdl", (4,), "'ng'"),
    ("unknown_model.cdl", (4,), "sg13_hv_nmos"),
    ("device_outside_subckt.cdl", (2,), "outside .subckt"),
    ("subckt_without_ends.cdl", (2, 5), ".ends"),
    ("pmos_body_vdd.cdl", (5,), "body is VDD"),
    ("ng_zero.cdl", (4,), "at least 1"),
    ("width_not_a_number.cdl", (5,), "'abc'"),
]


@pytest.mark.parametrize("name, lines, words", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_schematic(name, lines, words):
    path = CASES / name
    with pytest.raises(cdl.CdlError) as error:
        cdl.read(path, "ev_inv_1")
    message = str(error.value)
    assert any(f"{path}:{line}" in message for line in lines), message
    assert words in message


def test_missing_schematic(tmp_path):
    path = tmp_path / "ev_inv_1.cdl"
    with pytest.raises(cdl.CdlError, match="no such schematic") as error:
        cdl.read(path)
    assert str(path) in str(error.value)


# NOTHING WRITTEN
@pytest.mark.parametrize("name", ["pmos_body_vdd.cdl", "width_not_a_number.cdl"])
def test_build_stops_on_garbled_schematic(tmp_path, name):
    root, out = tmp_path / "root", tmp_path / "out"
    (root / "cells").mkdir(parents=True)
    shutil.copy(CASES / name, root / "cells" / "ev_inv_1.cdl")
    with pytest.raises(cdl.CdlError, match="ev_inv_1.cdl:5"):
        build("ev_inv_1", root=root, out=out)
    assert list(out.rglob("*.gds")) == []
    assert list(out.rglob("*.lef")) == []
