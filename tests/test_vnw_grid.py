import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from evwell import platform

CASES = Path("tests/cases/vnw_grid").resolve()
SCRIPT = Path("block/vnw_grid.tcl").resolve()
TECH_LEF = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
CELLS = ["ev_inv_1", "ev_tap_bias"]
STRAP_HALF = 300   # nm, half of vnw_strap_width
PAD_HALF = 240


def vnw_track(lef):
    """The full-width VNW rectangle of a cell LEF, in nm above the cell's bottom edge."""
    text = Path(lef).read_text()
    width = float(re.search(r"SIZE ([\d.]+) BY", text)[1])
    port = re.search(r"PIN VNW(.*?)END VNW", text, re.DOTALL)[1]
    for x0, y0, x1, y1 in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", port):
        if float(x0) <= 0 and float(x1) >= width:
            return round(float(y0) * 1000), round(float(y1) * 1000)
    raise AssertionError(f"{lef}: no full-width VNW rectangle")


def run_floorplan(tmp_path, skip="", cells=CELLS):
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert TECH_LEF.is_file(), f"{TECH_LEF}: the kit's technology LEF is needed (is FLOW_HOME set?)"
    lefs = [Path(f"build/lef/{cell}.lef") for cell in cells]
    for path in [Path("build/lef/evwell_site.lef"), Path("build/lib/evwell_tt.lib"), *lefs]:
        assert path.is_file(), f"{path}: run make first"
    cell_lef = tmp_path / "cells.lef"
    cell_lef.write_text(platform.merged_lef("build/lef/evwell_site.lef", lefs))
    env = dict(os.environ, VNW_TECH_LEF=str(TECH_LEF), VNW_CELL_LEF=str(cell_lef),
               VNW_LIB=str(Path("build/lib/evwell_tt.lib").resolve()), VNW_CASES=str(CASES),
               VNW_SCRIPT=str(SCRIPT), VNW_DEF=str(tmp_path / "tiny.def"),
               VNW_REPORT=str(tmp_path / "report.txt"), VNW_SKIP=skip)
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(CASES / "floorplan.tcl")],
                          capture_output=True, text=True, env=env, cwd=tmp_path, timeout=120)
    return done, tmp_path / "report.txt"


def read_report(path):
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    by_kind = {}
    for kind, *fields in lines:
        by_kind.setdefault(kind, []).append([field if not re.fullmatch(r"-?\d+", field) else int(field)
                                             for field in fields])
    return by_kind


# THE GRID AS DRAWN
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("vnw_grid")
    done, report = run_floorplan(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return read_report(report), done.stdout


def test_grid_has_rows_of_both_orientations_and_several_tap_columns(drawn):
    report, _ = drawn
    assert {row[0] for row in report["row"]} == {"R0", "MX"}
    assert len({(tap[1] + tap[3]) // 2 for tap in report["tap"]}) >= 2


def test_one_track_stripe_on_each_row(drawn):
    report, _ = drawn
    low, high = vnw_track("build/lef/ev_tap_bias.lef")
    height = report["row"][0][4] - report["row"][0][2]
    expected = set()
    for orient, x0, y0, x1, y1 in report["row"]:
        if orient == "R0":
            expected.add(("Metal2", x0, y0 + low, x1, y0 + high))
        else:
            expected.add(("Metal2", x0, y0 + height - high, x1, y0 + height - low))
    stripes = {tuple(wire) for wire in report["wire"] if wire[0] == "Metal2"}
    assert stripes == expected


def test_one_strap_and_pin_over_each_tap_column(drawn):
    report, _ = drawn
    bottom = min(row[2] for row in report["row"])
    top = max(row[4] for row in report["row"])
    columns = {(tap[1] + tap[3]) // 2 for tap in report["tap"]}
    expected = {("Metal4", x - STRAP_HALF, bottom, x + STRAP_HALF, top) for x in columns}
    assert {tuple(wire) for wire in report["wire"] if wire[0] == "Metal4"} == expected
    assert {(pin[0], *pin[2:]) for pin in report["pin"]} == expected
    assert {pin[1] for pin in report["pin"]} == {"FIRM"}


def test_via_stack_on_the_vnw_landing_of_each_tap(drawn):
    """OpenDB places each tap's pin itself, so a wrong orientation in the script shows here."""
    report, _ = drawn
    centres = sorted(((x0 + x1) // 2, (y0 + y1) // 2) for x0, y0, x1, y1 in report["tappin"])
    for name in ("Via2_s", "Via3_s"):
        vias = sorted(((x0 + x1) // 2, (y0 + y1) // 2) for via, x0, y0, x1, y1 in report["via"] if via == name)
        assert vias == centres, name
    pads = sorted((x0 + PAD_HALF, y0 + PAD_HALF) for layer, x0, y0, x1, y1 in report["wire"] if layer == "Metal3")
    assert pads == centres


def test_tap_landing_centres_differ_between_orientations(drawn):
    """The R0 and MX landings sit at different heights in their rows, so the last test tells them apart."""
    report, _ = drawn
    offsets = {tap[0]: ((pin[1] + pin[3]) // 2) - tap[2] for tap, pin in zip(report["tap"], report["tappin"])}
    assert offsets["R0"] != offsets["MX"]


def test_script_prints_its_counts(drawn):
    report, stdout = drawn
    assert (f"vnw_grid: {len(report['row'])} track stripes, {len(report['pin'])} straps, "
            f"{len(report['tap'])} via stacks") in stdout


# MISSING INPUTS
@pytest.mark.parametrize("skip, message", [
    ("taps", "no ev_tap_bias is placed"),
    ("connect", "the block has no VNW net"),
    ("rows,taps", "the block has no rows"),
])
def test_missing_input_is_a_clear_error(tmp_path, skip, message):
    done, report = run_floorplan(tmp_path, skip=skip)
    assert done.returncode != 0
    assert f"vnw_grid: {message}" in done.stdout + done.stderr
    assert not report.exists()


def test_library_without_the_tap_is_a_clear_error(tmp_path):
    done, report = run_floorplan(tmp_path, skip="taps", cells=["ev_inv_1"])
    assert done.returncode != 0
    assert "vnw_grid: ev_tap_bias is not in the loaded libraries" in done.stdout + done.stderr
