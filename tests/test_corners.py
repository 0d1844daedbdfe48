import re
import shutil
import threading
from pathlib import Path

import pytest

from evwell import thesis
from evwell.studies import corners
from evwell.studies.corners import CornerError

CASES = Path(__file__).resolve().parent / "cases" / "corners"
SECTIONS = [corner.section for corner in corners.THESIS_CORNERS]


def corner(name):
    return next(corner for corner in corners.THESIS_CORNERS if corner.name == name)


def stand_in(vth=0.51, delay_sum=190.0, pavg=195.0, **changes):
    """Figures of one section as thesis.simulate gives them, every one inside its limit."""
    figures = {}
    for prefix in ("", "kit_"):
        figures.update({f"{prefix}voh": 1.0, f"{prefix}vol": 1e-7, f"{prefix}vil": 0.45, f"{prefix}vih": 0.57,
                        f"{prefix}vth": vth, f"{prefix}trise_ns": 0.39, f"{prefix}tfall_ns": 0.38,
                        f"{prefix}delay_rise_ns": 0.32, f"{prefix}delay_fall_ns": 0.39,
                        f"{prefix}pavg_nw": pavg, f"{prefix}fast_delay_sum_ps": delay_sum})
    figures.update({"pavg_vs_kit": 1.0, "delay_vs_kit": 1.0})
    figures.update(changes)
    return figures


class Recorder:
    """A stand-in for thesis.simulate that keeps its calls and answers from a table of sections."""

    def __init__(self, answers=None, failing=None):
        self.answers = answers or {}
        self.failing = failing
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, bench, section, vdd, temp, netlists, folder):
        with self.lock:
            self.calls.append((bench, section, vdd, temp, tuple(netlists), Path(folder)))
        if section == self.failing:
            raise thesis.BenchError(f"thesis_inv at {section}: ngspice exited with 1")
        return self.answers.get(section) or stand_in()


@pytest.fixture
def netlists(tmp_path):
    paths = [tmp_path / "ev_inv_1.spice", tmp_path / "sg13g2_inv_1.spice"]
    for path in paths:
        path.write_text(f".subckt {path.stem}\n.ends\n")
    return paths


@pytest.fixture(scope="module")
def kit_sections():
    return corners.kit_sections(corners.kit_models())


# MAPPING AGAINST THE KIT'S CORNER FILE
def test_kit_comments_agree_with_the_thesis_corners(kit_sections):
    assert kit_sections["mos_sf"] == "Slow n, Fast p"
    assert kit_sections["mos_fs"] == "Fast n, Slow p"
    corners.check_mapping(corners.THESIS_CORNERS, kit_sections, "cornerMOSlv.lib")


def test_section_the_kit_lacks_fails(kit_sections):
    with pytest.raises(CornerError, match="no section mos_sx for the thesis corner wz"):
        corners.check_mapping([corner("wz")._replace(section="mos_sx")], kit_sections, "cornerMOSlv.lib")


@pytest.mark.parametrize("name, section", [("wz", "mos_fs"), ("wo", "mos_sf")])
def test_swapped_skew_section_fails(kit_sections, name, section):
    with pytest.raises(CornerError, match=f"thesis corner {name} needs"):
        corners.check_mapping([corner(name)._replace(section=section)], kit_sections, "cornerMOSlv.lib")


def test_comment_without_speeds_fails():
    sections = corners.kit_sections(CASES / "odd_comment.lib")
    with pytest.raises(CornerError, match="cannot read the speeds in the comment 'Skewed, weak pull-down'"):
        corners.check_mapping(corners.THESIS_CORNERS, sections, "odd_comment.lib")


def test_section_without_its_own_comment_fails():
    sections = corners.kit_sections(CASES / "uncommented.lib")
    assert sections == {"mos_sf": "Slow n, Fast p", "mos_fs": ""}
    with pytest.raises(CornerError, match="cannot read the speeds in the comment '' on mos_fs"):
        corners.check_mapping([corner("wo")], sections, "uncommented.lib")


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        corners.kit_sections(tmp_path / "cornerMOSlv.lib")


# LIMITS FROM THE LOCKED ROWS
def test_limits_come_from_the_locked_rows():
    limits = corners.read_limits(corners.LIMITS)
    assert limits["vil"] == corners.Limit("inv_vil", 0.40, 0.55, "")
    assert limits["vol"].least is None and limits["vol"].most == 0.05
    assert limits["delay_fall_ns"] == corners.Limit("inv_delay_fall", None, 45, "ns")
    assert corners.read_conditions(corners.LIMITS) == (1.2, 25)


@pytest.mark.parametrize("name, value, met", [
    ("voh", 0.95, True), ("voh", 0.95 - 1e-6, False),
    ("vol", 0.05, True), ("vol", 0.05 + 1e-6, False),
    ("vil", 0.40, True), ("vil", 0.40 - 1e-6, False), ("vil", 0.55, True), ("vil", 0.55 + 1e-6, False),
    ("vih", 0.45, True), ("vih", 0.45 - 1e-6, False), ("vih", 0.60, True), ("vih", 0.60 + 1e-6, False),
    ("vth", 0.40, True), ("vth", 0.40 - 1e-6, False), ("vth", 0.60, True), ("vth", 0.60 + 1e-6, False),
    ("trise_ns", 45, True), ("trise_ns", 45 + 1e-6, False),
    ("delay_rise_ns", 45, True), ("delay_rise_ns", 45 + 1e-6, False),
])
def test_figure_at_and_just_past_its_limit(name, value, met):
    assert corners.meets(value, corners.read_limits(corners.LIMITS)[name]) is met


def test_figure_without_a_binding_row_fails():
    with pytest.raises(CornerError, match="0 binding rows of thesis_inv.vih"):
        corners.read_limits(CASES / "limits_without_vih.toml", names=("vil", "vih"))


def test_figure_with_two_binding_rows_fails():
    with pytest.raises(CornerError, match="2 binding rows of thesis_inv.vth"):
        corners.read_limits(CASES / "limits_two_vth.toml", names=("vth",))


def test_row_without_a_bound_fails():
    with pytest.raises(CornerError, match="row inv_trise sets no limit"):
        corners.read_limits(CASES / "limits_without_bound.toml", names=("trise_ns",))


def test_limits_without_the_tt_corner_fail():
    with pytest.raises(CornerError, match="no corner tt"):
        corners.read_conditions(CASES / "limits_without_bound.toml")


# PICKS, IN BOTH ORDERS
@pytest.mark.parametrize("slow, fast", [("mos_ss", "mos_ff"), ("mos_ff", "mos_ss")])
def test_greatest_in_either_order(slow, fast):
    results = {slow: stand_in(delay_sum=230.0), fast: stand_in(delay_sum=160.0)}
    assert corners.greatest(results, "fast_delay_sum_ps") == slow


@pytest.mark.parametrize("prefix", ["", "kit_"])
def test_vth_rise_in_either_order(prefix):
    rising = {"mos_fs": 0.49, "mos_tt": 0.51, "mos_sf": 0.54}
    falling = {"mos_fs": 0.54, "mos_tt": 0.51, "mos_sf": 0.49}
    assert corners.rises_with_pmos({section: stand_in(**{prefix + "vth": vth}) for section, vth in rising.items()},
                                   prefix)
    assert not corners.rises_with_pmos(
        {section: stand_in(**{prefix + "vth": vth}) for section, vth in falling.items()}, prefix)


def test_vth_that_does_not_rise_is_reported():
    results = {"mos_fs": stand_in(vth=0.54), "mos_tt": stand_in(vth=0.51), "mos_sf": stand_in(vth=0.49)}
    assert "do not agree" in corners.vth_sentence(results)


def test_extremes_away_from_ws_and_wp_are_reported():
    agreeing = {"mos_ss": stand_in(delay_sum=230.0, pavg=120.0), "mos_ff": stand_in(delay_sum=160.0, pavg=350.0)}
    assert "as their names expect" in corners.extremes_sentence(agreeing)
    swapped = {"mos_ss": stand_in(delay_sum=160.0, pavg=350.0), "mos_ff": stand_in(delay_sum=230.0, pavg=120.0)}
    assert "would put the slowest at mos_ss (ws)" in corners.extremes_sentence(swapped)


def test_misses_are_listed_by_section_and_figure():
    limits = corners.read_limits(corners.LIMITS)
    results = {"mos_tt": stand_in(vih=0.60), "mos_sf": stand_in(vih=0.60 + 1e-6, kit_vil=0.39)}
    assert corners.missed(results, limits) == [("mos_sf", "vih", 0.60 + 1e-6)]
    assert corners.missed(results, limits, "kit_") == [("mos_sf", "vil", 0.39)]


# RUNNING THE SECTIONS
def test_only_the_process_moves_between_sections(tmp_path, netlists):
    recorder = Recorder()
    corners.run_sections(SECTIONS, 1.2, 25.0, netlists, tmp_path, simulate=recorder, pool=2)
    assert sorted(call[1] for call in recorder.calls) == sorted(SECTIONS)
    assert {call[:4] for call in recorder.calls} == {("thesis_inv", section, 1.2, 25.0) for section in SECTIONS}
    assert {call[5] for call in recorder.calls} == {tmp_path / section for section in SECTIONS}


def test_missing_netlist_fails_before_any_run(tmp_path, netlists):
    recorder = Recorder()
    netlists[1].unlink()
    with pytest.raises(CornerError, match="sg13g2_inv_1.spice: no netlist"):
        corners.study(folder=tmp_path / "runs", note=tmp_path / "corner_map.md", netlists=netlists,
                      simulate=recorder, pool=2)
    assert recorder.calls == []
    assert not (tmp_path / "corner_map.md").exists()


def test_failed_section_stops_the_study(tmp_path, netlists):
    with pytest.raises(CornerError, match="mos_fs: thesis_inv at mos_fs: ngspice exited with 1"):
        corners.study(folder=tmp_path / "runs", note=tmp_path / "corner_map.md", netlists=netlists,
                      simulate=Recorder(failing="mos_fs"), pool=2)
    assert not (tmp_path / "corner_map.md").exists()


def test_run_whose_figures_cannot_be_read_stops_the_study(tmp_path, netlists):
    def garbled(bench, section, vdd, temp, netlists, folder):
        Path(folder).mkdir(parents=True)
        for name in ("thesis_dc.txt", "thesis_tran.txt"):
            shutil.copy(CASES / f"garbled_{name}", Path(folder) / name)
        return thesis.inverter_figures(folder)

    with pytest.raises(CornerError, match=r"thesis_tran.txt:3: cannot read"):
        corners.study(folder=tmp_path / "runs", note=tmp_path / "corner_map.md", netlists=netlists,
                      simulate=garbled, pool=2)
    assert not (tmp_path / "corner_map.md").exists()


def test_missing_kit_stops_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert corners.main(["--folder", str(tmp_path / "runs"), "--note", str(tmp_path / "corner_map.md")]) == 1
    assert "cornerMOSlv.lib: no such file" in capsys.readouterr().err
    assert not (tmp_path / "corner_map.md").exists()


# THE NOTE, FROM STAND-IN FIGURES
def test_note_from_stand_in_figures(tmp_path, netlists):
    answers = {"mos_tt": stand_in(), "mos_ss": stand_in(delay_sum=230.0, pavg=120.0),
               "mos_ff": stand_in(delay_sum=160.0, pavg=350.0), "mos_sf": stand_in(vth=0.54, vih=0.61),
               "mos_fs": stand_in(vth=0.49)}
    note = tmp_path / "corner_map.md"
    corners.study(["--note", str(note)], folder=tmp_path / "runs", note=note, netlists=netlists,
                  simulate=Recorder(answers), pool=2)
    text = note.read_text()

    assert "generated by `evwell/studies/corners.py` with `" in text
    assert "-m evwell.studies.corners --note " in text
    assert "| wz | worst-case zero, fast PMOS and slow NMOS | mos_sf | Slow n, Fast p |" in text
    assert "| limit |  | 0.95 to 1 | at most 0.05 | 0.4 to 0.55 | 0.45 to 0.6 |" in text
    rows = re.findall(r"^\| (mos_\w+) \| (\S+) \|.*\| ([^|]+) \|$", text, re.M)
    assert [(section, cell) for section, cell, _ in rows] == [
        (section, cell) for section in SECTIONS for cell in ("ev_inv_1", "sg13g2_inv_1")]
    assert {(section, cell): missed for section, cell, missed in rows}[("mos_sf", "ev_inv_1")] == "Vih"
    assert "ev_inv_1 misses 1 of its 45 table 4.2 limits: Vih at mos_sf (0.61, limit 0.45 to 0.6)." in text
    assert "sg13g2_inv_1 meets every table 4.2 limit at every section." in text
    assert "slowest at mos_ss (230.0 ps" in text and "most power at mos_ff (350.0 nW)" in text
    assert re.search(r"^\| commit \| [0-9a-f]{40}", text, re.M)
    assert re.search(r"^\| simulator \| ngspice \d+", text, re.M)
    assert re.search(r"^\| wall time \| [\d.]+ s on 2 workers", text, re.M)


# ONE SECTION ON NGSPICE
@pytest.fixture(scope="module")
def skewed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("skewed")
    vdd, temp = corners.read_conditions(corners.LIMITS)
    return folder, corners.run_sections(["mos_sf"], vdd, temp, corners.NETLISTS, folder)


def test_one_section_on_ngspice(skewed):
    """The study's own call reaches the deck, and the bench gives every figure that the note reads."""
    tmp_path, runs = skewed
    deck = (tmp_path / "mos_sf" / "bench.sp").read_text().splitlines()
    assert deck[1:4] == [".lib cornerMOSlv.lib mos_sf", ".temp 25", ".param vdd=1.2"]

    figures, seconds = runs["mos_sf"]
    needed = {prefix + name for prefix in ("", "kit_") for name in corners.HEADINGS}
    assert needed <= set(figures)
    assert seconds > 0


# Vih of ev_inv_1 lands at 0.6014 at mos_sf, just past the thesis's 0.60. Its PMOS to NMOS ratio of 1.81
# puts its levels about 0.01 of VDD above sg13g2_inv_1's, which lands at 0.5913.
@pytest.mark.miss("corner_map_vih_sf")
def test_ev_inv_1_meets_table_4_2_at_mos_sf(skewed):
    _, runs = skewed
    assert corners.missed({"mos_sf": runs["mos_sf"][0]}, corners.read_limits(corners.LIMITS)) == []
