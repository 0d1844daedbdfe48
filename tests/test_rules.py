import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from evwell import rules
from evwell import template as tp
from evwell.layout import DBU, LAYERS, box

CASES = Path("tests/cases/rules")
NMOS_OPEN = "NMOS gate at (0.860, 0.920) um is not inside a closed ptap ring"
PMOS_OPEN = "PMOS gate at (0.860, 3.765) um is not inside a closed ntap ring"

EXPECTED = {
    "closed_ring": [],
    "tap_band": [],
    "gap_grid_step": [NMOS_OPEN],
    "gap_act_b": [PMOS_OPEN],
    "open_right": [NMOS_OPEN, PMOS_OPEN],
    "missed_gate": ["NMOS gate at (2.705, 0.920) um is not inside a closed ptap ring"],
    "psd_missing": [NMOS_OPEN],
    "psd_over_ntap": [PMOS_OPEN],
    "poly_crossing": [NMOS_OPEN, "NMOS gate at (1.365, 1.830) um is not inside a closed ptap ring"],
    "poly_on_edge": ["NMOS gate at (1.365, 1.740) um touches the ptap ring"],
    "corner_touch": [NMOS_OPEN],
    "private_loop": ["its NMOS gates (1) lie in no one closed ptap ring between its edges"],
    "nested_loop": [],
    "edge_at_limit": [],
    "edge_past_left": ["its NMOS gates (1) lie in no one closed ptap ring between its edges"],
    "edge_past_right": ["its PMOS gates (1) lie in no one closed ntap ring between its edges"],
    "no_ntap": ["no ntap Activ"],
    "empty_cell": ["no ptap Activ", "no ntap Activ"],
}


# CASE LAYOUTS
def read_case(name):
    """Regions per layer of a case file: LAYER x1 y1 x2 y2 adds a box, cut LAYER ... removes one,
    include NAME starts from another case."""
    regions = {}
    for number, line in enumerate((CASES / f"{name}.txt").read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "include":
            for layer, region in read_case(words[1]).items():
                regions[layer] = regions.get(layer, db.Region()) + region
            continue
        cut = words[0] == "cut"
        layer, *numbers = words[1:] if cut else words
        if layer not in LAYERS or len(numbers) != 4:
            raise ValueError(f"{name}.txt:{number}: cannot read {line!r}")
        shape = db.Region(box(*map(float, numbers)))
        region = regions.get(layer, db.Region())
        regions[layer] = region - shape if cut else region + shape
    return regions


def write_cases(names, path):
    layout = db.Layout()
    layout.dbu = DBU
    for name in names:
        cell = layout.create_cell(name)
        for layer, region in read_case(name).items():
            cell.shapes(layout.layer(*LAYERS[layer])).insert(region.merged())
    layout.write(str(path))
    return path


def run_deck(gds, deck=rules.DECK):
    return subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}"], capture_output=True, text=True)


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    """One deck run over every case, each case a top cell of its own."""
    gds = write_cases(EXPECTED, tmp_path_factory.mktemp("rules") / "cases.gds")
    done = run_deck(gds)
    found = {name: [] for name in EXPECTED}
    summaries = {}
    for line in done.stdout.splitlines():
        match = rules.SUMMARY.match(line)
        if match:
            summaries[match["cell"]] = int(match["violations"])
            continue
        cell, text = re.match(r"EV\.RING (\S+): (.*)", line).groups()
        found[cell].append(text)
    return done.returncode, found, summaries


# DECK
@pytest.mark.parametrize("name", EXPECTED)
def test_case(verdicts, name):
    returncode, found, summaries = verdicts
    assert sorted(found[name]) == sorted(EXPECTED[name])
    assert summaries[name] == len(EXPECTED[name])
    assert returncode == 1


def test_ring_closed_by_neighbour_in_row(tmp_path):
    cells = {name: write_cases([name], tmp_path / f"{name}.gds") for name in ("open_right", "closed_ring")}
    rows_gds = rules.write_rows(cells, tmp_path / "rows.gds", rows=[[("open_right", False), ("closed_ring", False)]])
    violations, summaries = rules.run_deck(rows_gds, tmp_path / "rows.log")
    assert violations == []
    assert summaries == ["EV.RING rows: 2 NMOS gates, 2 PMOS gates, 0 violations"]


def test_deck_without_input_file_fails(tmp_path):
    done = run_deck(tmp_path / "none.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr
    assert "violations" not in done.stdout


# DRIVER
def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 cut short")
    with pytest.raises(rules.RulesError, match="exit 2"):
        rules.run_deck(gds, tmp_path / "garbled.log")


def test_klayout_missing_fails(tmp_path, monkeypatch, capsys):
    write_cases(["closed_ring"], tmp_path / "closed_ring.gds")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert rules.main(["closed_ring", "--gds", str(tmp_path), "--out", str(tmp_path / "run")]) == 2
    assert "klayout is not on PATH" in capsys.readouterr().err


def test_deck_without_summary_fails(tmp_path):
    gds = write_cases(["closed_ring"], tmp_path / "closed_ring.gds")
    with pytest.raises(rules.RulesError, match="no summary line"):
        rules.run_deck(gds, tmp_path / "stand_in.log", deck=CASES / "no_summary.lydrc")


def test_missing_cell_layout_fails(tmp_path, capsys):
    assert rules.main(["closed_ring", "--gds", str(tmp_path), "--out", str(tmp_path / "run")]) == 2
    assert "run make cells first" in capsys.readouterr().err


# ROWS
def test_rows_hold_every_flip(tmp_path):
    cells = {name: write_cases([name], tmp_path / f"{name}.gds") for name in ("closed_ring", "tap_band")}
    layout = db.Layout()
    layout.read(str(rules.write_rows(cells, tmp_path / "rows.gds")))
    placed = {(instance.cell.name, str(instance.trans).split()[0], instance.trans.disp.y)
              for instance in layout.cell("rows").each_inst()}
    height = round(tp.HEIGHT / DBU)
    for name in cells:
        assert {(name, "r0", 0), (name, "m90", 0), (name, "m0", 2 * height), (name, "r180", 2 * height),
                (name, "r0", 2 * height), (name, "m90", 2 * height)} <= placed
    site = round(tp.SITE_WIDTH / DBU)
    assert all(instance.trans.disp.x % site == 0 for instance in layout.cell("rows").each_inst())


def test_cell_off_site_grid_fails(tmp_path):
    cells = {"off_site_grid": write_cases(["off_site_grid"], tmp_path / "off_site_grid.gds")}
    with pytest.raises(rules.RulesError, match="whole number"):
        rules.write_rows(cells, tmp_path / "rows.gds")


# BUILT LIBRARY
def test_built_cells_and_rows_pass():
    done = subprocess.run([sys.executable, "-m", "evwell.rules"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    summaries = [line.split(": ", 1)[1] for line in done.stdout.splitlines() if "NMOS gates" in line]
    assert [line.split(":")[0] for line in summaries] == \
        [f"EV.RING {name}" for name in rules.library_cells()] + ["EV.RING rows"]
