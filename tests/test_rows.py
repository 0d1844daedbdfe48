import json
import shutil
from pathlib import Path

import pytest

from evwell import project, rows

CASES = Path("tests/cases/rows")


def copy_pending(tmp_path, extra, keep="all"):
    """extra after the project's pending rows: all of them, only the match rows that the committed views
    need, or none."""
    assert keep in ("all", "views", "none")
    text = Path("signoff/pending").read_text()
    if keep == "views":
        text = "".join(line + "\n" for line in text.splitlines()
                       if line.startswith("match:") and (":edge_match " in line or ":input_capacitance " in line))
    elif keep == "none":
        text = ""
    path = tmp_path / "pending"
    path.write_text(text + extra)
    return path


def test_project_rows_agree():
    assert rows.stale(".") == []


@pytest.fixture
def built_root(tmp_path):
    """The project's configuration, deck and notes, with a routed block and one datasheet added."""
    root = tmp_path / "project"
    for folder in ("signoff", "rules", "doc", "lib"):
        shutil.copytree(folder, root / folder)
    (root / "build").mkdir()
    (root / "build" / "kit").symlink_to(Path("build/kit").resolve())
    if "routed" not in project.read_config(root):
        with (root / "signoff" / "evwell.toml").open("a") as config:
            config.write((CASES / "routed.toml").read_text())
    (root / "doc" / "cells").mkdir(exist_ok=True)
    (root / "doc" / "cells" / "ev_inv_1.md").write_text("# ev_inv_1\n")
    return root


STALE = [line for line in (CASES / "stale_row").read_text().splitlines() if line.strip()]


@pytest.mark.parametrize("row", STALE, ids=[row.split()[0] for row in STALE])
def test_planted_stale_row_fails(tmp_path, built_root, row):
    key = row.split()[0]
    pending = copy_pending(tmp_path, row + "\n", keep="views")
    problems = rows.stale(built_root, pending=pending, tests=CASES / "unmarked")
    last = len(pending.read_text().splitlines())
    assert problems == [f"{pending}:{last}: {key} names a {key.split(':')[2]} that is built"]


def test_every_kind_has_a_planted_stale_row():
    assert {row.split()[0].split(":")[2] for row in STALE} == set(rows.KINDS)


@pytest.mark.parametrize("row", STALE, ids=[row.split()[0] for row in STALE])
def test_row_stands_in_an_empty_project(tmp_path, row):
    root = tmp_path / "empty"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "evwell.toml").write_text("[library]\ncells = []\n")
    pending = copy_pending(tmp_path, row + "\n", keep="none")
    assert rows.stale(root, pending=pending, tests=CASES / "unmarked") == []


def test_failing_case_without_row_fails(tmp_path):
    pending = copy_pending(tmp_path, "", keep="views")
    problems = rows.stale(".", pending=pending, tests=CASES / "marked")
    assert problems == ["tests/cases/rows/marked/case_marked.py: the failing case listed_case has no miss:listed_case row"]


def test_miss_row_without_case_fails(tmp_path):
    pending = copy_pending(tmp_path, "miss:listed_case                a case kept in the suite\n")
    problems = rows.stale(".", pending=pending, tests=CASES / "unmarked")
    assert any("miss:listed_case names no test case marked miss" in problem for problem in problems)


def test_miss_row_with_case_passes(tmp_path):
    pending = copy_pending(tmp_path, "miss:listed_case                a case kept in the suite\n", keep="views")
    assert rows.stale(".", pending=pending, tests=CASES / "marked") == []


@pytest.mark.parametrize("row", ["todo:0.1:widget:ev_inv_9       not built yet", "todo:0.1          not built yet",
                                 "wish:ev_inv_1                   a row of no kind"])
def test_garbled_row_fails(tmp_path, row):
    pending = copy_pending(tmp_path, row + "\n")
    assert rows.stale(".", pending=pending)


def test_short_reason_fails(tmp_path):
    pending = copy_pending(tmp_path, "todo:0.1:cell:ev_inv_9          two words\n")
    with pytest.raises(project.ProjectError, match="three words or more"):
        rows.stale(".", pending=pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(project.ProjectError, match="no pending list"):
        rows.stale(".", pending=tmp_path / "none")


# MATCH ROWS AGAINST THE LAST REPORT
# ckdiff_skew is a stretch row with max = 10 ps. signoff's report keeps the worst value over the corners
# under spec.<row>, beside the other rows' figures.
@pytest.mark.parametrize("value, ok", [(12.0, True), (10.0, False), (10.01, True), (8.0, False)])
def test_match_row_follows_report(tmp_path, value, ok):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.ckdiff_skew": value, "spec.ckdiff_skew_sigma": 1.0,
                                              "spec.inv_delay_vs_kit": 12.0}}))
    pending = copy_pending(tmp_path, "match:ev_ckdiff_2:skew_abs_ps   skew of the clock pair is over its goal\n")
    problems = rows.stale(".", pending=pending, report=report)
    assert (problems == []) == ok


# the figures of the report that `signoff run --only spec` wrote on 2026-12-21, its other keys left out
def test_match_row_reads_a_signoff_report():
    report = Path("tests/fixtures/rows/report.json")
    figures = json.loads(report.read_text())["figures"]
    assert "spec.inv_delay_vs_kit" in figures
    assert rows.match_problems("ev_inv_1", "delay_vs_kit", "row", rows_stretch(), report) == [
        "row: ev_inv_1 meets inv_delay_vs_kit in the last report, so the row must go"]


def rows_stretch():
    config = project.read_config(".")
    return {(spec.get("cell"), spec.get("figure")): spec for spec in config["spec"] if spec.get("stretch")}


def test_match_row_without_figure_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"ckdiff_skew.skew_abs_ps": 12.0}}))
    pending = copy_pending(tmp_path, "match:ev_ckdiff_2:skew_abs_ps   skew of the clock pair is over its goal\n")
    problems = rows.stale(".", pending=pending, report=report)
    assert any("holds no spec.ckdiff_skew" in problem for problem in problems)


def test_match_row_without_report_fails(tmp_path):
    pending = copy_pending(tmp_path, "match:ev_ckdiff_2:skew_abs_ps   skew of the clock pair is over its goal\n")
    problems = rows.stale(".", pending=pending, report=tmp_path / "none.json")
    assert any("needs the last report" in problem for problem in problems)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(project.ProjectError, match="no signoff configuration"):
        rows.stale(tmp_path)
