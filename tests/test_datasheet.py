import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest
from liberty.parser import parse_liberty

from evwell import characterise, datasheet, matching, project, template
from evwell.characterise import CharacteriseError
from evwell.datasheet import DatasheetError
from evwell.kit_table import KitTableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
KIT = ROOT / "build" / "kit"
CELLS = characterise.library_cells(ROOT)
BENCH = "## Testbench figures"


@pytest.fixture(scope="module")
def config():
    return project.read_config(ROOT)


@pytest.fixture(scope="module")
def found(config):
    return datasheet.sources(ROOT, config, KIT)


def section(text, heading):
    """The lines under one heading, up to the next heading of its level."""
    lines = text.splitlines()
    assert heading in lines, f"no section {heading}"
    start = lines.index(heading) + 1
    level = heading.split()[0] + " "
    end = next((index for index in range(start, len(lines)) if lines[index].startswith(level)), len(lines))
    return "\n".join(lines[start:end]).strip().splitlines()


def committed_bench(cell):
    return section((ROOT / "doc" / "cells" / f"{cell}.md").read_text(), BENCH)


def generated(cell, found, config):
    return datasheet.sheet(cell, found, config, committed_bench(cell))


def report_case(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(CASES / "report", folder)
    return folder


def spec(name, figure, cell="ev_inv_1", **limits):
    return {"name": name, "figure": figure, "cell": cell, "about": f"about {name}", **limits}


def timing_row(text, corner, figure):
    """The cells of one line of the timing table, by corner and figure."""
    for line in text.splitlines():
        cells = [part.strip() for part in line.strip("|").split("|")]
        if len(cells) > 3 and cells[0] == corner and cells[2] == figure:
            return cells
    raise AssertionError(f"no timing line {corner} {figure}")


# VNW WINDOW, design review R7
def test_every_datasheet_states_the_window(found, config):
    window = "VNW must stay within VDD − 0.3 V and VDD + 0.3 V at all times, power-up included"
    for cell in CELLS:
        assert window in generated(cell, found, config), cell
        assert window in (ROOT / "doc" / "cells" / f"{cell}.md").read_text(), cell


def test_window_follows_the_characteriser(found, config, monkeypatch):
    monkeypatch.setattr(characterise, "VNW_WINDOW_V", 0.25)
    window = section(generated("ev_buf_2", found, config), "## VNW window")[0]
    assert "VDD − 0.25 V and VDD + 0.25 V" in window
    assert "0.3 V" not in window


def test_written_datasheet_gives_the_window_rule_and_views(tmp_path, config):
    fill_leak = next(row for row in config["spec"] if row["name"] == "fill_leak")
    datasheet.write(["ev_fill_1"], ROOT, {**config, "spec": [fill_leak]}, "evwell", report_case(tmp_path),
                    tmp_path / "out", KIT)
    window = section((tmp_path / "out" / "ev_fill_1.md").read_text(), "## VNW window")
    assert "VDD − 0.3 V and VDD + 0.3 V at all times, power-up included" in window[0]
    assert characterise.THREE_VIEWS_RULE in window
    assert "setup taken at the slowest view and hold at the fastest" in characterise.THREE_VIEWS_RULE
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in window if line.startswith("| tt")
            or line.startswith("| ss")]
    assert rows == [
        ["tt", "VDD − 0.3 V = 0.9 V", "`lib/evwell_tt_vnw_low.lib`"],
        ["tt", "VDD = 1.2 V", "`lib/evwell_tt.lib`"],
        ["tt", "VDD + 0.3 V = 1.5 V", "`lib/evwell_tt_vnw_high.lib`"],
        ["ss", "VDD − 0.3 V = 0.78 V", "`lib/evwell_ss_vnw_low.lib`"],
        ["ss", "VDD = 1.08 V", "`lib/evwell_ss.lib`"],
        ["ss", "VDD + 0.3 V = 1.38 V", "`lib/evwell_ss_vnw_high.lib`"],
    ]


def trimmed_root(tmp_path, dropped=None, missing=None):
    """A root with the configurations, less one trimmed corner, and the views, less one file."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    if dropped:
        limits = tmp_path / "signoff" / "evwell_vnw.limits.toml"
        blocks = limits.read_text().split("[[corner]]")
        kept = [block for block in blocks if f'name = "{dropped}"' not in block]
        assert len(kept) == len(blocks) - 1
        limits.write_text("[[corner]]".join(kept))
    if missing:
        (tmp_path / "lib" / f"evwell_{missing}.lib").unlink()
    return tmp_path


def test_corner_without_a_view_above_vdd_fails(tmp_path, found):
    root = trimmed_root(tmp_path, dropped="ss_vnw_high")
    with pytest.raises(DatasheetError, match="corner ss needs a view with VNW below VDD and one above"):
        datasheet.views(root, found.corners)
    assert [view.name for view, _ in datasheet.views(ROOT, found.corners)["ss"]] == [
        "ss_vnw_low", "ss", "ss_vnw_high"]


def test_view_without_liberty_fails(tmp_path, found):
    root = trimmed_root(tmp_path, missing="tt_vnw_low")
    with pytest.raises(DatasheetError, match="no Liberty for the view tt_vnw_low; run make lib"):
        datasheet.views(root, found.corners)


def test_trial_outside_the_window_only_where_the_cell_has_its_rows(found, config):
    trial = "body-bias trial at VNW = 0 and VDD = 0.5 V"
    assert trial in generated("ev_inv_1", found, config)
    assert trial not in generated("ev_inv_4", found, config)
    without = {**config, "spec": [row for row in config["spec"] if not row["figure"].startswith("body_bias.")]}
    assert trial not in datasheet.sheet("ev_inv_1", found, without, ["none"])


# LIBERTY FIGURES AT THE POINT
def table_value(path, cell, table, load=0.0234):
    """ps, at 96.6 ps and a load in pF, found by value in the table's index."""
    library = parse_liberty(Path(path).read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    output = next(pin for pin in group.get_groups("pin") if str(pin["direction"]) == "output")
    found = output.get_groups("timing")[0].get_groups(table)[0]
    row = [float(value) for value in found.get_array("index_1")[0]].index(0.0966)
    column = [float(value) for value in found.get_array("index_2")[0]].index(load)
    return found.get_array("values")[row][column] * 1e3


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kind,rise,fall", [("delay", "cell_rise", "cell_fall"),
                                            ("slew", "rise_transition", "fall_transition")])
def test_timing_is_the_liberty_value_at_the_point(found, config, corner, kind, rise, fall):
    text = generated("ev_inv_1", found, config)
    ours, kit = ROOT / "lib" / f"evwell_{corner}.lib", KIT / f"kit_{corner}.lib"
    rising, falling = table_value(ours, "ev_inv_1", rise), table_value(ours, "ev_inv_1", fall)
    assert abs(rising - falling) > 2e-3 * rising, "the point must tell rise from fall"
    assert float(timing_row(text, corner, f"{kind}, Y rising")[3]) == pytest.approx(rising, rel=5e-4)
    assert float(timing_row(text, corner, f"{kind}, Y falling")[3]) == pytest.approx(falling, rel=5e-4)
    assert float(timing_row(text, corner, f"{kind}, Y rising")[4]) == pytest.approx(
        table_value(kit, "sg13g2_inv_1", rise), rel=5e-4)


def test_point_names_the_cell_own_load(found, config):
    assert "input slew 96.6 ps and load 23.4 fF" in generated("ev_inv_1", found, config)
    assert "input slew 96.6 ps and load 93.6 fF" in generated("ev_inv_4", found, config)


def test_tie_cell_has_leakage_and_no_arcs(found, config):
    text = generated("ev_tiehi", found, config)
    assert "| tt | cell | 25.3 |" in text
    assert "ev_tiehi has no timing arcs." in text
    assert "sg13g2_tiehi was not run on our characteriser" in text


# EDGE MATCHING
def test_edge_matching_in_every_view(found, config):
    lines = section(generated("ev_buf_2", found, config), "### Edge matching")
    cells = [[part.strip() for part in line.strip("|").split("|")] for line in lines if line.startswith("| t")
             or line.startswith("| s")]
    views, _ = matching.figures(sorted((ROOT / "lib").glob("evwell_*.lib")))
    kits, _ = matching.figures([KIT / "kit_tt.lib", KIT / "kit_ss.lib"])
    assert len(cells) == 6
    for corner, vnw, arc, ours, kit in cells:
        trim = "" if vnw.startswith("VDD =") else "_vnw_low" if "−" in vnw else "_vnw_high"
        assert arc == "X from A"
        assert float(ours) == pytest.approx(views[f"evwell_{corner}{trim}"]["ev_buf_2"][arc], abs=0.006)
        assert kit == ("" if trim else f"{kits[f'kit_{corner}']['sg13g2_buf_2'][arc]:.2f}")


def test_tie_cell_has_no_edge_matching(found, config):
    assert "### Edge matching" not in generated("ev_tiehi", found, config)


LEAKAGE = """library (case) {
  cell (case_cell) {
    area : 1;
    cell_leakage_power : %s;
    leakage_power () {
      value : %s;
      when : "!A";
    }
    leakage_power () {
      value : %s;
      when : "A";
    }
  }
}
"""


@pytest.mark.parametrize("cell,states,ok", [
    (5, (2, 5), True), (5, (5, 2), True), (5.0005, (2, 5), True),
    (2, (2, 5), False), (2, (5, 2), False), (5.002, (2, 5), False),
])
def test_cell_leakage_must_be_the_largest_state(cell, states, ok):
    library = parse_liberty(LEAKAGE % (cell, *states))
    if ok:
        assert datasheet.cell_figures(library, "case_cell", "case").leakage == cell
    else:
        with pytest.raises(DatasheetError, match="not the largest of its states"):
            datasheet.cell_figures(library, "case_cell", "case")


def test_kit_measured_at_other_levels_fails(tmp_path, config):
    for corner in ("tt", "ss"):
        text = (KIT / f"kit_{corner}.lib").read_text()
        (tmp_path / f"kit_{corner}.lib").write_text(text.replace("slew_lower_threshold_pct_rise : 20;",
                                                                 "slew_lower_threshold_pct_rise : 10;"))
    with pytest.raises(DatasheetError, match="different levels"):
        datasheet.sources(ROOT, config, tmp_path)


def test_missing_liberty_fails(tmp_path, config):
    with pytest.raises(KitTableError, match="no such Liberty file"):
        datasheet.sources(tmp_path, config, KIT)


def test_garbled_liberty_fails(tmp_path, config):
    (tmp_path / "lib").mkdir()
    shutil.copy(CASES / "garbled.lib", tmp_path / "lib" / "evwell_tt.lib")
    with pytest.raises(KitTableError, match="liberty-parser cannot read it"):
        datasheet.sources(tmp_path, config, KIT)


def test_missing_kit_liberty_fails(tmp_path, config):
    with pytest.raises(DatasheetError, match="run make kit-lib"):
        datasheet.sources(ROOT, config, tmp_path)


def test_kit_tabled_at_another_point_fails(tmp_path, config):
    for corner in ("tt", "ss"):
        text = (KIT / f"kit_{corner}.lib").read_text()
        assert ", 0.0234," in text
        (tmp_path / f"kit_{corner}.lib").write_text(text.replace(", 0.0234,", ", 0.0235,"))
    moved = datasheet.sources(ROOT, config, tmp_path)
    with pytest.raises(KitTableError, match="sg13g2_inv_1 cell_rise: no load of 0.0234 in the index"):
        datasheet.sheet("ev_inv_1", moved, config, ["none"])


def test_own_table_without_the_point_fails():
    text = (ROOT / "lib" / "evwell_ss.lib").read_text()
    assert "0.0966, " in text
    library = parse_liberty(text.replace("0.0966, ", "0.0967, "))
    with pytest.raises(KitTableError, match="ev_inv_4 cell_rise: no slew of 0.0966 in the index"):
        datasheet.cell_figures(library, "ev_inv_4", "evwell_ss.lib")


# PORTS AND SIZE
def test_ports_in_subckt_order_with_pininfo_directions():
    found, _, _ = datasheet.ports(ROOT, "ev_inv_1")
    assert [(port, direction) for port, direction, _ in found] == [
        ("A", "input"), ("Y", "output"), ("VDD", "inout"), ("VNW", "inout"), ("VSS", "inout")]
    assert found[1][2] == "output, Y = !A"


def test_port_without_direction_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "ev_inv_1.v", tmp_path / "cells")
    text = (ROOT / "cells" / "ev_inv_1.cdl").read_text().replace(" VNW:B", "")
    (tmp_path / "cells" / "ev_inv_1.cdl").write_text(text)
    with pytest.raises(DatasheetError, match="no direction for VNW"):
        datasheet.ports(tmp_path, "ev_inv_1")


def test_schematic_without_title_line_fails(tmp_path):
    path = tmp_path / "ev_inv_1.cdl"
    path.write_text("".join((ROOT / "cells" / "ev_inv_1.cdl").read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(DatasheetError, match="the first line must read"):
        datasheet.summary(path, "ev_inv_1")
    assert datasheet.summary(ROOT / "cells" / "ev_tiehi.cdl", "ev_tiehi") == "L_HI = 1"


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"ev_inv_1\.cdl: no schematic"):
        datasheet.summary(tmp_path / "ev_inv_1.cdl", "ev_inv_1")


@pytest.mark.parametrize("off,ok", [(0.5e-6, True), (1.5e-6, False), (-1.5e-6, False)])
def test_width_must_be_whole_sites(off, ok):
    width = (4 + off) * template.SITE_WIDTH
    if ok:
        assert datasheet.sites(width, "case") == 4
    else:
        with pytest.raises(DatasheetError, match="not a whole number"):
            datasheet.sites(width, "case")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no LEF for ev_inv_1"):
        characterise.lef_size(tmp_path / "ev_inv_1.lef", "ev_inv_1")


def test_area_against_the_kit_lef(found, config):
    text = generated("ev_inv_1", found, config)
    kit_area = characterise.lef_area(datasheet.kit_lef(), "sg13g2_inv_1")
    ours = characterise.lef_area(ROOT / "lef" / "ev_inv_1.lef", "ev_inv_1")
    assert f"| area | {ours:.4g} µm² | {kit_area:.4g} µm² |" in text
    assert f"| area over the kit cell's | {ours / kit_area:.2f} |" in text
    assert "The kit has no cell of this kind" in generated("ev_tap_bias", found, config)


# SIGNOFF REPORT
def test_bench_rows_from_the_report(tmp_path):
    report = datasheet.read_report(report_case(tmp_path))
    config = {"spec": [spec("fill_leak", "fill.leak_pa", "ev_fill_1", max=1, unit="pA")]}
    lines = "\n".join(datasheet.bench_lines("ev_fill_1", config, report, []))
    assert "| `fill_leak` | about fill_leak | at most 1 pA | tt | 1.693e-08 pA | met |" in lines
    assert "|  |  |  | ss | 8.464e-09 pA |  |" in lines


def test_failed_and_stretch_rows_keep_signoff_words(tmp_path):
    report = datasheet.read_report(report_case(tmp_path))
    config = {"spec": [spec("inv_voh", "thesis_inv.voh", min=0.95, max=1.0),
                       spec("inv_pavg", "thesis_inv.pavg_nw", stretch=True, unit="nW")]}
    lines = "\n".join(datasheet.bench_lines("ev_inv_1", config, report, []))
    assert "not met, pending (the high level sags at ss)" in lines
    assert "| no limit | tt | 194.7 nW | measured (stretch) |" in lines


def test_missing_report_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no report folder"):
        datasheet.read_report(tmp_path / "none")


def test_sim_folder_without_report_fails(tmp_path):
    folder = report_case(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(DatasheetError, match="signoff sim leaves none"):
        datasheet.read_report(folder)


def test_garbled_report_fails(tmp_path):
    folder = report_case(tmp_path)
    (folder / "report.json").write_text('{"version": "1.6c", "checks": {')
    with pytest.raises(DatasheetError, match="cannot read the report"):
        datasheet.read_report(folder)


@pytest.mark.parametrize("text,message", [
    ("row,place,value\nfill_leak,tt,1\n", "not signoff's spec table"),
    ("row,where,value,unit,netlist\nfill_leak,tt,lots,pA,layout\n", "cannot read the value"),
])
def test_garbled_spec_table_fails(tmp_path, text, message):
    folder = report_case(tmp_path)
    (folder / "spec" / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_report(folder)


def test_spec_row_without_values_fails(tmp_path):
    report = datasheet.read_report(report_case(tmp_path))
    config = {"spec": [spec("inv_vol", "thesis_inv.vol", max=0.05)]}
    with pytest.raises(DatasheetError, match="no values for the spec row inv_vol of ev_inv_1"):
        datasheet.bench_lines("ev_inv_1", config, report, [])


@pytest.mark.parametrize("key,open_", [
    ("evwell:spec:inv_vol", True),
    ("evwell:spec:inv_*", True),
    ("todo:0.2:bench:thesis_inv", True),
    ("evwell_vnw:spec:inv_vol", False),
    ("evwell:spec:inv_voh", False),
    ("todo:0.2:bench:vnw_sweep", False),
])
def test_row_without_values_stands_only_on_a_pending_row(tmp_path, key, open_):
    report = datasheet.read_report(report_case(tmp_path))
    config = {"spec": [spec("inv_vol", "thesis_inv.vol", max=0.05)]}
    pending = [(key, "the bench is not written yet", "pending:1")]
    if open_:
        lines = "\n".join(datasheet.bench_lines("ev_inv_1", config, report, pending))
        assert "not measured, pending (the bench is not written yet)" in lines
    else:
        with pytest.raises(DatasheetError, match="no pending row keeps it open"):
            datasheet.bench_lines("ev_inv_1", config, report, pending)


def test_values_without_a_verdict_fail(tmp_path):
    folder = report_case(tmp_path)
    with (folder / "spec" / "values.csv").open("a") as handle:
        handle.write("inv_vil,tt,0.45,,layout\n")
    config = {"spec": [spec("inv_vil", "thesis_inv.vil", min=0.4, max=0.55)]}
    with pytest.raises(DatasheetError, match="no verdict for the spec row inv_vil"):
        datasheet.bench_lines("ev_inv_1", config, datasheet.read_report(folder), [])


def test_report_of_another_configuration_fails(tmp_path, config):
    with pytest.raises(DatasheetError, match="a report of evwell, not of evwell_vnw"):
        datasheet.write(["ev_fill_1"], ROOT, config, "evwell_vnw", report_case(tmp_path), tmp_path / "out", KIT)
    assert not (tmp_path / "out").exists()


def test_command_fails_on_a_missing_report(capsys):
    assert datasheet.main(["--report", "build/signoff/no_such_report"]) == 1
    assert "no report folder" in capsys.readouterr().err


# PICTURE
def test_picture_is_small_and_drawn_at_one_scale(tmp_path):
    png = tmp_path / "ev_fill_1.png"
    datasheet.picture(ROOT / "build" / "gds" / "ev_fill_1.gds", png, "ev_fill_1")
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "ev_fill_1.gds"))
    box = layout.top_cell().dbbox()
    size = [int.from_bytes(data[start:start + 4], "big") for start in (16, 20)]
    assert size == [round((extent + 2 * datasheet.MARGIN_UM) * datasheet.PIXELS_PER_UM)
                    for extent in (box.width(), box.height())]


def test_picture_without_layout_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no layout"):
        datasheet.picture(tmp_path / "ev_fill_1.gds", tmp_path / "ev_fill_1.png", "ev_fill_1")


# COMMITTED DATASHEETS
def test_committed_datasheets_are_the_generator_output(found, config):
    """Each committed datasheet against a fresh one from the committed Liberty and LEF.

    Dates are left out of the comparison, because the kit cells' Liberty is rebuilt by make kit-lib. The testbench
    section is taken from the committed file, because signoff's report does not exist when the tests run.
    """
    assert sorted(path.stem for path in (ROOT / "doc" / "cells").glob("*.md")) == sorted(CELLS)

    def dateless(text):
        return re.sub(r"\d{4}-\d{2}-\d{2}( \d{2}:\d{2} UTC)?", "<date>", text)

    for cell in CELLS:
        committed = (ROOT / "doc" / "cells" / f"{cell}.md").read_text()
        assert dateless(generated(cell, found, config)) == dateless(committed), f"run make datasheets for {cell}"
        png = ROOT / "doc" / "cells" / f"{cell}.png"
        assert png.is_file() and png.stat().st_size < 100_000, cell
