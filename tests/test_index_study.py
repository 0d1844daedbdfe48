import pytest

from evwell import characterise
from evwell.characterise import Corner
from evwell.studies import index

SLEWS = (0.1, 0.3, 0.5)
LOADS = (0.001, 0.011, 0.021)


def values(function, cell="ev_inv_1", edge="rise", slews=SLEWS, loads=LOADS):
    """Fresh results of one table at every point and probe, delay and slew alike."""
    points = [(slew, load) for slew in slews for load in loads]
    points += [(slew, load) for _, _, _, slew, load in index.probes(slews, loads)]
    return {(cell, edge): {(slew, round(load, 9)): (function(slew, load),) * 2 for slew, load in points}}


def misses(judged):
    return sorted({(kind, i, j) for _, (kind, i, j, _, _), _, miss, _, _ in judged if miss})


# INTERPOLATION
def test_bilinear_is_exact_on_a_plane_and_its_cross_term():
    def plane(slew, load):
        return 0.2 + 0.5 * slew + 3.0 * load + 7.0 * slew * load

    table = {(slew, load): plane(slew, load) for slew in SLEWS for load in LOADS}
    for slew, load in ((0.2, 0.006), (0.45, 0.02), (0.1, 0.021)):
        assert index.bilinear(SLEWS, LOADS, table, slew, load) == pytest.approx(plane(slew, load))


def test_miss_is_a_share_past_three_percent_either_way():
    assert index.missed(0.1031, 0.1) and index.missed(0.0969, 0.1)
    assert not index.missed(0.1029, 0.1) and not index.missed(0.0971, 0.1)
    assert index.missed(0.0299 * 1.031, 0.0299)      # 0.93 ps, still 3.1 %


# WHERE POINTS GO
def test_linear_table_misses_nowhere():
    judged = index.judge(SLEWS, LOADS, values(lambda slew, load: 0.05 + slew + 2 * load))
    assert judged and not misses(judged)


def test_curved_load_splits_the_load_interval_only():
    judged = index.judge(SLEWS, LOADS, values(lambda slew, load: 0.05 + 0.1 * slew + 0.4 * load ** 0.5))
    assert {kind for kind, _, _ in misses(judged)} <= {"load", "centre"}
    slews, loads = index.refine(SLEWS, LOADS, judged)
    assert slews == SLEWS
    assert loads[:2] == (0.001, 0.006) and len(loads) > len(LOADS)


def test_curved_slew_splits_the_slew_interval_only():
    judged = index.judge(SLEWS, LOADS, values(lambda slew, load: 0.5 * (slew - 0.09) ** 0.5 + 0.1 * load))
    slews, loads = index.refine(SLEWS, LOADS, judged)
    assert loads == LOADS and 0.2 in slews


def test_centre_alone_splits_both_axes():
    judged = [(0.05, ("centre", 1, 0, 0.4, 0.006), "case", True, 0.1, 0.105)]
    assert index.refine(SLEWS, LOADS, judged) == ((0.1, 0.3, 0.4, 0.5), (0.001, 0.006, 0.011, 0.021))


def test_centre_beside_a_split_axis_adds_nothing_more():
    judged = [(0.05, ("centre", 1, 0, 0.4, 0.006), "case", True, 0.1, 0.105),
              (0.05, ("slew", 1, None, 0.4, 0.011), "case", True, 0.1, 0.105)]
    assert index.refine(SLEWS, LOADS, judged) == ((0.1, 0.3, 0.4, 0.5), LOADS)


def test_worst_probe_comes_first_in_either_order():
    for scale in (1.0, -1.0):
        def curve(slew, load):
            return 0.3 + scale * 0.2 * (load - 0.011) ** 2 * 1e4 * (slew if scale > 0 else 0.6 - slew)

        judged = index.judge(SLEWS, LOADS, values(curve))
        shares = [item[0] for item in judged]
        assert shares == sorted(shares, reverse=True)


# THE WRITTEN INDEX
def test_written_index_reads_back(tmp_path):
    result = {"cells": ("ev_inv_1",), "corner": Corner("ss", "mos_ss", 1.08, 125.0),
              "rounds": [{"slews": characterise.KIT_SLEWS_NS + (3.0,), "loads": characterise.KIT_LOADS_PF}]}
    path = tmp_path / "delay_index.toml"
    path.write_text(index.index_text(result, "2026-12-21"))
    assert characterise.read_index(path) == (characterise.KIT_SLEWS_NS + (3.0,), characterise.KIT_LOADS_PF)
