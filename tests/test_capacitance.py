from pathlib import Path

import pytest

from evwell import capacitance, characterise, kit_table, project, rows

CASES = Path("tests/cases/capacitance")
KIT_A_PF, KIT_B_PF = 0.003, 0.004          # the kit twin's inputs in kit.lib
ROW = "match:ev_case_2:input_capacitance  {said} at {view}, past the bound on the kit twin\n"
VIEWS = sorted(Path("lib").glob("evwell_*.lib"))


@pytest.fixture(autouse=True)
def case_twin(monkeypatch):
    monkeypatch.setitem(kit_table.PAIRS, "ev_case_2", "sg13g2_case_2")


def view(folder, name, a_pf, b_pf, b_first=False):
    """A view of ev_case_2 with inputs A and B, in either order, and a tie cell without inputs."""
    pins = [("A", a_pf), ("B", b_pf)]
    (first, first_pf), (second, second_pf) = pins[::-1] if b_first else pins
    text = (CASES / "view.lib").read_text().replace("{view}", f"evwell_{name}")
    text = text.replace("{first}", first).replace("{second}", second)
    text = text.replace("{first_pf}", f"{first_pf:g}").replace("{second_pf}", f"{second_pf:g}")
    path = Path(folder) / f"evwell_{name}.lib"
    path.write_text(text)
    return path


def kit_folder(tmp_path, case="kit.lib", corners=("tt", "ss")):
    folder = tmp_path / "kit"
    folder.mkdir(exist_ok=True)
    for corner in corners:
        (folder / f"kit_{corner}.lib").write_text((CASES / case).read_text().replace("{view}", f"kit_{corner}"))
    return folder


def pending(tmp_path, text=""):
    path = tmp_path / "pending"
    path.write_text("# own rows\n" + text)
    return path


def run(*args):
    return capacitance.main([str(arg) for arg in args])


# HAND COMPUTATION
# 3.6 fF over the twin's 3 fF is 1.2, and 4.4 over 4 fF is 1.1, so A is the worst.
def test_ratio_against_hand_division(tmp_path):
    path = view(tmp_path, "tt", 0.0036, 0.0044)
    worst = capacitance.figures([path], kit_folder(tmp_path), characterise.read_corners())
    ratio, name, pin, ours, theirs = worst["ev_case_2"]
    assert ratio == pytest.approx(1.2, rel=1e-9)
    assert (name, pin, ours, theirs) == ("evwell_tt", "A", 0.0036, KIT_A_PF)
    assert "ev_tiehi" not in worst


# BOUND
@pytest.mark.parametrize("factor, misses", [(1.3013, True), (1.2987, False)])
def test_bound(tmp_path, capsys, factor, misses):
    path = view(tmp_path, "tt", round(KIT_A_PF * factor, 9), 0.004)
    assert run(path, "--kit", kit_folder(tmp_path), "--pending", pending(tmp_path)) == (1 if misses else 0)
    if misses:
        assert "A is 1.30 times sg13g2_case_2's at evwell_tt" in capsys.readouterr().err


# WORST INPUT AND VIEW
@pytest.mark.parametrize("b_first", [False, True])
@pytest.mark.parametrize("worse", ["A", "B"])
def test_worst_input_is_named(tmp_path, b_first, worse):
    a_pf, b_pf = (0.0042, 0.0044) if worse == "A" else (0.0033, 0.0056)
    path = view(tmp_path, "tt", a_pf, b_pf, b_first)
    ratio, _, pin, _, _ = capacitance.figures([path], kit_folder(tmp_path), characterise.read_corners())["ev_case_2"]
    assert pin == worse
    assert ratio == pytest.approx(1.4)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_view_is_named(tmp_path, order):
    views = [view(tmp_path, "tt", 0.0036, 0.004), view(tmp_path, "ss_vnw_low", 0.0039, 0.004)]
    views = views if order == 0 else views[::-1]
    _, name, _, _, _ = capacitance.figures(views, kit_folder(tmp_path), characterise.read_corners())["ev_case_2"]
    assert name == "evwell_ss_vnw_low"


def test_trimmed_view_is_held_to_its_corners_kit_view(tmp_path):
    folder = kit_folder(tmp_path, corners=("tt",))
    with pytest.raises(capacitance.CapacitanceError, match="kit_ss.lib: no such Liberty file"):
        capacitance.figures([view(tmp_path, "ss_vnw_high", 0.003, 0.004)], folder, characterise.read_corners())


# ROWS
@pytest.mark.parametrize("text, agrees", [
    (ROW.format(said="1.40 times", view="evwell_tt"), True),
    (ROW.format(said="1.41 times", view="evwell_tt"), False),
    (ROW.format(said="1.40 times", view="evwell_ss"), False),
    ("", False),
], ids=["given", "wrong_figure", "wrong_view", "missing"])
def test_row_of_a_cell_past_the_bound(tmp_path, text, agrees):
    path = view(tmp_path, "tt", 0.0042, 0.004)
    assert run(path, "--kit", kit_folder(tmp_path), "--pending", pending(tmp_path, text)) == (0 if agrees else 1)


def test_row_of_a_cell_within_the_bound_must_go(tmp_path, capsys):
    path = view(tmp_path, "tt", 0.0036, 0.004)
    text = ROW.format(said="1.40 times", view="evwell_tt")
    assert run(path, "--kit", kit_folder(tmp_path), "--pending", pending(tmp_path, text)) == 1
    assert "ev_case_2 is within 1.3 times its kit twin's input capacitance in every view" in capsys.readouterr().err


def test_row_of_a_cell_without_inputs_fails(tmp_path, capsys):
    path = view(tmp_path, "tt", 0.0036, 0.004)
    text = "match:ev_tiehi:input_capacitance  1.40 times at evwell_tt, past the bound\n"
    assert run(path, "--kit", kit_folder(tmp_path), "--pending", pending(tmp_path, text)) == 1
    assert "names a cell that no view gives an input" in capsys.readouterr().err


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("case, message", [
    ("no_twin.lib", "no cell sg13g2_case_2, the twin of ev_case_2"),
    ("twin_without_b.lib", "sg13g2_case_2 has no input B in kit_tt"),
    ("garbled.lib", "liberty-parser cannot read it"),
    ("no_capacitance.lib", "sg13g2_case_2 A: no capacitance"),
])
def test_bad_kit_view_fails(tmp_path, capsys, case, message):
    folder = kit_folder(tmp_path, case)
    # the case without a capacitance is written as our cell, so the kit's copy takes the twin's name
    text = (folder / "kit_tt.lib").read_text().replace("ev_case_2", "sg13g2_case_2")
    (folder / "kit_tt.lib").write_text(text)
    assert run(view(tmp_path, "tt", 0.0036, 0.004), "--kit", folder) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("garbled.lib", "liberty-parser cannot read it"),
    ("no_capacitance.lib", "ev_case_2 A: no capacitance"),
])
def test_bad_view_fails(tmp_path, capsys, case, message):
    path = tmp_path / "evwell_tt.lib"
    path.write_text((CASES / case).read_text().replace("{view}", "evwell_tt"))
    assert run(path, "--kit", kit_folder(tmp_path)) == 1
    assert message in capsys.readouterr().err


def test_cell_without_a_kit_twin_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delitem(kit_table.PAIRS, "ev_case_2")
    assert run(view(tmp_path, "tt", 0.0036, 0.004), "--kit", kit_folder(tmp_path)) == 1
    assert "ev_case_2 has inputs and no kit twin" in capsys.readouterr().err


def test_missing_view_or_kit_view_fails(tmp_path, capsys):
    assert run(tmp_path / "evwell_tt.lib", "--kit", kit_folder(tmp_path)) == 1
    assert "no such Liberty file" in capsys.readouterr().err
    assert run(view(tmp_path, "tt", 0.0036, 0.004), "--kit", tmp_path / "none") == 1
    assert "kit_tt.lib: no such Liberty file" in capsys.readouterr().err


def test_view_of_an_unknown_corner_fails(tmp_path, capsys):
    assert run(view(tmp_path, "nokit", 0.0036, 0.004), "--kit", kit_folder(tmp_path)) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_view_given_twice_fails(tmp_path, capsys):
    path = view(tmp_path, "tt", 0.0036, 0.004)
    assert run(path, path, "--kit", kit_folder(tmp_path)) == 1
    assert "the view evwell_tt is given twice" in capsys.readouterr().err


# THE LIBRARY
def test_committed_views_agree_with_the_pending_rows():
    assert VIEWS
    assert run(*VIEWS, "--kit", "build/kit", "--pending", "signoff/pending") == 0


def test_planted_row_of_a_cell_within_the_bound_is_stale(tmp_path):
    root = Path(".")
    planted = project.read_pending("signoff/pending") + [
        ("match:ev_inv_1:input_capacitance", "1.19 times at evwell_ss_vnw_low, a planted row", "planted:1")]
    problems = rows.input_capacitance_problems(root, project.read_config(root), planted)
    assert problems == ["planted:1: ev_inv_1 is within 1.3 times its kit twin's input capacitance in every view "
                        f"({capacitance.figures(VIEWS, 'build/kit', characterise.read_corners())['ev_inv_1'][0]:.2f} "
                        "at most), so the row must go"]
