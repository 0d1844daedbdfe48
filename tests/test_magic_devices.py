import klayout.db as db
import pytest

from evwell import cdl, magic_devices
from evwell.magic_devices import MagicError

INVERTER = "cells/ev_inv_1.cdl"


@pytest.fixture
def schematic():
    return cdl.read(INVERTER, "ev_inv_1")


def gencell_line(script, generator):
    lines = [line for line in script.splitlines() if line.startswith(f"set instance [magic::gencell sg13g2::{generator} ")]
    assert len(lines) == 1
    return lines[0]


# SCRIPT
def test_script_options(schematic):
    script = magic_devices.render(schematic, "ev_inv_1_devices.gds")
    nmos = gencell_line(script, "sg13_lv_nmos")
    pmos = gencell_line(script, "sg13_lv_pmos")
    assert " w 0.6 l 0.13 nf 1 " in nmos
    assert " w 1.085 l 0.13 nf 1 " in pmos
    assert "topc 1 botc 0" in nmos
    assert "topc 0 botc 1" in pmos
    for line in (nmos, pmos):
        assert "viasrc 0 viadrn 0 viagate 0" in line
    assert "sg13g2::ntap1_defaults" in script
    assert "sg13g2::ptap1_defaults" in script
    assert "gds write ev_inv_1_devices.gds" in script


# SET-UP ERRORS
def test_magic_not_installed(schematic, tmp_path):
    with pytest.raises(MagicError, match="Magic is not installed"):
        magic_devices.run(schematic, tmp_path, magic="no-such-magic")
    assert list(tmp_path.rglob("*.gds")) == []


def test_pdk_root_unset(schematic, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT"):
        magic_devices.run(schematic, tmp_path)
    assert list(tmp_path.rglob("*.gds")) == []


# MAGIC RUN
def test_magic_run(schematic, tmp_path):
    generated = magic_devices.run(schematic, tmp_path)
    log = generated.log.read_text()
    assert "generator ntap1: none" in log
    assert "generator ptap1: none" in log
    assert magic_devices.RING_NOTE in log
    assert generated.generators["nmos"] == "sg13g2::sg13_lv_nmos found"
    assert generated.generators["pmos"] == "sg13g2::sg13_lv_pmos found"

    assert set(generated.cells) == {"MN1", "MP1"}
    assert generated.cells["MN1"].startswith("sg13_lv_nmos")
    assert generated.cells["MP1"].startswith("sg13_lv_pmos")
    layout = db.Layout()
    layout.read(str(generated.gds))
    activ = layout.layer(1, 0)
    for name in generated.cells.values():
        cell = layout.cell(name)
        assert cell is not None, name
        assert not db.Region(cell.begin_shapes_rec(activ)).is_empty(), name


# GATE PADS
@pytest.mark.parametrize("cell, bare", [("ev_inv_4", None), ("ev_tiehi", ())])
def test_no_device_has_a_pad_at_both_ends(cell, bare):
    schematic = cdl.read(f"cells/{cell}.cdl", cell)
    script = magic_devices.render(schematic, f"{cell}_devices.gds", bare)
    lines = [line for line in script.splitlines() if "magic::gencell" in line]
    assert len(lines) == len(schematic.devices)
    for line in lines:
        assert "topc 1 botc 1" not in line
        assert "viasrc 0 viadrn 0 viagate 0" in line


def test_tie_cells_keep_magic_pads_on_fingered_driver():
    schematic = cdl.read("cells/ev_tiehi.cdl", "ev_tiehi")
    assert magic_devices.padless(schematic) == {"MN1", "MP1"}
    script = magic_devices.render(schematic, "ev_tiehi_devices.gds", ())
    assert "topc 1 botc 0" in gencell_line(script, "sg13_lv_nmos")
    assert "topc 0 botc 1" in gencell_line(script, "sg13_lv_pmos")


# DRAWN WIDTHS
# Magic's generator draws each finger's width on a 0.01 um grid, so a CDL finger off that grid is drawn wider than
# its schematic. signoff's LVS passes them; the five cells below stay listed until their CDLs are on the grid.
OFF_GRID = pytest.mark.miss("cdl_finger_grid")


@pytest.mark.parametrize("cell", [pytest.param(name, marks=OFF_GRID)
                                  for name in ("ev_inv_1", "ev_inv_4", "ev_buf_2", "ev_tiehi", "ev_tielo")] +
                         ["ev_dff_qqn"])
def test_cdl_fingers_are_what_magic_draws(cell):
    schematic = cdl.read(f"cells/{cell}.cdl", cell)
    drawn = {"nmos": [], "pmos": []}
    for line in open(f"build/extracted/{cell}.spice"):
        if line.startswith("X"):
            fields = line.split()
            width = next(float(item[2:].removesuffix("u")) for item in fields if item.startswith("w="))
            drawn["nmos" if "nmos" in fields[5] else "pmos"].append(width)
    for kind in drawn:
        fingers = [round(device.w / device.ng, 4) for device in schematic.devices if device.kind == kind
                   for _ in range(device.ng)]
        assert sorted(fingers) == sorted(drawn[kind])
