import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from evwell import matching, project, rows

CASES = Path("tests/cases/matching")
ROW = "match:ev_case_1:edge_match       edges {pct} at {view}, past the library's limit\n"


def view(tmp_path, name, rise, fall, case="view.lib"):
    """A view of one inverter with a 1 x 3 table and a tie cell with no timing; one value fills the row."""
    rise, fall = (values * 3 if len(values) == 1 else values for values in (rise, fall))
    text = (CASES / case).read_text()
    text = text.replace("{view}", name).replace("{rise}", ", ".join(f"{value:g}" for value in rise))
    path = tmp_path / f"{name}.lib"
    path.write_text(text.replace("{fall}", ", ".join(f"{value:g}" for value in fall)))
    return path


def pending(tmp_path, text=""):
    path = tmp_path / "pending"
    path.write_text("# own rows\n" + text)
    return path


def run(*args):
    return matching.main([str(arg) for arg in args])


# HAND COMPUTATION
# Pairs (0.1, 0.1), (0.11, 0.1) and (0.2, 0.19) give 0, 9.524 and 5.128 %, so the median is the third:
# |0.2 - 0.19| / 0.195 = 5.1282 %.
def test_figure_against_two_table_values(tmp_path):
    path = view(tmp_path, "tt", [0.1, 0.11, 0.2], [0.1, 0.1, 0.19])
    _, worst = matching.figures([path])
    assert worst["ev_case_1"][0] == pytest.approx(100 * 0.01 / 0.195, rel=1e-9)
    assert "ev_case_tie" not in worst


# LIMIT
# One pair per entry at 1 + x: the figure is 2x / (2 + x), so x = 0.05139 gives 5.010 % and x = 0.05087 4.960 %.
@pytest.mark.parametrize("step, misses", [(0.05139, True), (0.05087, False)])
def test_limit(tmp_path, capsys, step, misses):
    fall = [0.1, 0.2, 0.4]
    path = view(tmp_path, "tt", [round(value * (1 + step), 7) for value in fall], fall)
    pct = matching.figures([path])[1]["ev_case_1"][0]
    assert (pct > matching.LIMIT_PCT) == misses
    assert pct == pytest.approx(5.0, abs=0.05)
    assert run(path, "--pending", pending(tmp_path)) == (1 if misses else 0)
    if misses:
        assert "has no match:ev_case_1:edge_match row" in capsys.readouterr().err


# WORST VIEW
@pytest.mark.parametrize("order", [0, 1])
def test_worst_view_is_named(tmp_path, capsys, order):
    views = [view(tmp_path, "tt", [0.107], [0.1]), view(tmp_path, "ss", [0.11], [0.1])]
    paths = views if order == 0 else views[::-1]
    pct, name, arc = matching.figures(paths)[1]["ev_case_1"]
    assert (name, arc) == ("ss", "Y from A")
    assert pct == pytest.approx(200 * 0.01 / 0.21)
    row = ROW.format(pct=f"{pct:.1f} %", view="ss")
    assert run(*paths, "--pending", pending(tmp_path, row)) == 0
    assert f"{pct:.2f} % at ss" in capsys.readouterr().out


def test_row_with_another_view_fails(tmp_path, capsys):
    paths = [view(tmp_path, "tt", [0.107], [0.1]), view(tmp_path, "ss", [0.11], [0.1])]
    assert run(*paths, "--pending", pending(tmp_path, ROW.format(pct="9.5 %", view="tt"))) == 1
    assert "must give 9.5 % at ss" in capsys.readouterr().err


def test_row_with_another_figure_fails(tmp_path, capsys):
    path = view(tmp_path, "ss", [0.11], [0.1])
    assert run(path, "--pending", pending(tmp_path, ROW.format(pct="9.4 %", view="ss"))) == 1
    assert "must give 9.5 % at ss" in capsys.readouterr().err


def test_row_of_a_matched_cell_must_go(tmp_path, capsys):
    path = view(tmp_path, "tt", [0.101], [0.1])
    assert run(path, "--pending", pending(tmp_path, ROW.format(pct="1.0 %", view="tt"))) == 1
    assert "meets edge_match at 1.0 % in every view, so the row must go" in capsys.readouterr().err


def test_row_of_an_untimed_cell_fails(tmp_path, capsys):
    path = view(tmp_path, "tt", [0.101], [0.1])
    row = "match:ev_case_tie:edge_match     edges 9.5 % at tt, past the library's limit\n"
    assert run(path, "--pending", pending(tmp_path, row)) == 1
    assert "names a cell that no view times" in capsys.readouterr().err


# BROKEN INPUT
@pytest.mark.parametrize("case, message", [("missing_fall.lib", "cell_rise has no cell_fall"),
                                           ("ragged.lib", "cannot read cell_fall"),
                                           ("garbled.lib", "liberty-parser cannot read it"),
                                           ("no_related_pin.lib", "a timing group with no related_pin"),
                                           ("two_timings.lib", "a second timing group of the same arc")])
def test_broken_view_fails(tmp_path, capsys, case, message):
    path = view(tmp_path, "tt", [0.1, 0.1, 0.1], [0.1, 0.1, 0.1], case)
    assert run(path) == 1
    assert message in capsys.readouterr().err


def test_missing_view_fails(tmp_path, capsys):
    assert run(tmp_path / "none.lib") == 1
    assert "no such Liberty file" in capsys.readouterr().err


def test_view_given_twice_fails(tmp_path, capsys):
    path = view(tmp_path, "tt", [0.1], [0.1])
    copy = tmp_path / "copy.lib"
    shutil.copy(path, copy)
    assert run(path, copy) == 1
    assert "the view tt is given twice" in capsys.readouterr().err


def test_delay_pair_without_positive_mean_fails(tmp_path, capsys):
    path = view(tmp_path, "tt", [0.1, -0.02, 0.1], [0.1, 0.01, 0.1])
    assert run(path) == 1
    assert "no positive mean" in capsys.readouterr().err


# THE PROJECT
def test_project_rows_follow_the_committed_views(tmp_path):
    """The row test reads the committed views: with ev_inv_1's falling delays 30 % longer at tt, its row must
    give the new worst figure."""
    root = tmp_path / "project"
    for folder in ("signoff", "lib"):
        shutil.copytree(folder, root / folder)
    path = root / "lib" / "evwell_tt.lib"
    text = path.read_text()
    start = text.index("values", text.index("cell_fall", text.index("cell (ev_inv_1)")))
    end = text.index(");", start)
    scaled = re.sub(r"\d+\.\d+", lambda found: f"{float(found.group()) * 1.3:.6f}", text[start:end])
    path.write_text(text[:start] + scaled + text[end:])
    problems = rows.edge_match_problems(root, project.read_config(root), project.read_pending(root / "signoff/pending"))
    assert len(problems) == 1 and problems[0].endswith("match:ev_inv_1:edge_match must give 28.1 % at evwell_tt"), \
        problems


def test_project_without_views_fails(tmp_path):
    root = tmp_path / "project"
    shutil.copytree("signoff", root / "signoff")
    problems = rows.edge_match_problems(root, project.read_config(root), [])
    assert problems == [f"{root / 'lib'}: no Liberty view to hold the edge_match rows against"]


# IMPORTS
# The row check reads the match figures, and no figure's module reads the row check.
@pytest.mark.parametrize("module", ["evwell.matching", "evwell.capacitance", "evwell.characterise"])
def test_figure_module_does_not_import_the_row_check(module):
    code = f"import sys, {module}; print('evwell.rows' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "False"
