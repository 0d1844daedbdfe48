from dataclasses import replace
from pathlib import Path

import pytest

from evwell import template as tp
from evwell.template import GRID, RULES, STACK, TRACK, Band


def lift(band, distance):
    return Band(tp.snap(band.bottom + distance), tp.snap(band.top + distance))


def rules_broken(stack, rules=RULES):
    return {line.split(":")[0] for line in tp.violations(stack, rules)}


# DERIVED STACK
def test_derived_stack_is_thirteen_tracks():
    stack = tp.derive()
    assert stack.tracks == 13
    assert stack.height == pytest.approx(5.46)
    assert tp.HEIGHT == pytest.approx(5.46)
    assert tp.violations(STACK) == []


# ONE BAND AT AND PAST EACH RULE
# Every case places one band (or the well edge) exactly at the rule, and the stack that is
# one grid step past it must report that rule. Bands that have slack in the derived stack are
# first pulled in to the rule, so the case covers the rule and not its neighbours.
def inset(side):
    return tp.ring_metal(side).bottom - side.bottom


CASES = {
    "pSD.j nmos": ("pSD.j", "nmos", lambda s: lift(s.nmos, s.ptap_low.top + RULES["pSD.c1"] + RULES["pSD.j"] - s.nmos.bottom)),
    "pSD.j ptap": ("pSD.j", "ptap_high", lambda s: lift(s.ptap_high, s.nmos.top + RULES["pSD.j"] + RULES["pSD.c1"] - s.ptap_high.bottom)),
    "Cnt.e npad": ("Cnt.e", "npad", lambda s: lift(s.npad, s.nmos.top + RULES["Cnt.e"] - s.npad.bottom)),
    "Gat.d ptap": ("Gat.d", "ptap_high", lambda s: lift(s.ptap_high, s.npad.top + RULES["Cnt.d"] + RULES["Gat.d"] - s.ptap_high.bottom)),
    "M1.b ptap": ("M1.b", "ptap_high", lambda s: lift(s.ptap_high, s.npad.top + RULES["M1.b"] - inset(s.ptap_high) - s.ptap_high.bottom)),
    "NW.f": ("NW.f", "nwell_bottom", lambda s: tp.snap(s.ptap_high.top + RULES["NW.f"])),
    "NW.e": ("NW.e", "ntap_low", lambda s: lift(s.ntap_low, s.nwell_bottom + RULES["NW.e"] - s.ntap_low.bottom)),
    "M1.b ppad": ("M1.b", "ppad", lambda s: lift(s.ppad, tp.ring_metal(s.ntap_low).top + RULES["M1.b"] - s.ppad.bottom)),
    "Gat.d ppad": ("Gat.d", "ppad", lambda s: lift(s.ppad, s.ntap_low.top + RULES["Gat.d"] + RULES["Cnt.d"] - s.ppad.bottom)),
    "Cnt.e pmos": ("Cnt.e", "pmos", lambda s: lift(s.pmos, s.ppad.top + RULES["Cnt.e"] - s.pmos.bottom)),
    "Act.b": ("Act.b", "ntap_high", lambda s: lift(s.ntap_high, s.pmos.top + RULES["Act.b"] - s.ntap_high.bottom)),
    "pSD.d1": ("pSD.d1", "ntap_high", lambda s: lift(s.ntap_high, s.pmos.top + RULES["pSD.i"] + RULES["pSD.d1"] - s.ntap_high.bottom)),
    "M1.b rail": ("M1.b", "vdd_rail", lambda s: lift(s.vdd_rail, tp.ring_metal(s.ntap_high).top + RULES["M1.b"] - s.vdd_rail.bottom)),
}

SIZES = {
    "M2.a": ("M2.a", "vnw", lambda s: Band(s.vnw.bottom, tp.snap(s.vnw.bottom + RULES["M2.a"]))),
    "Act.a": ("Act.a", "nmos", lambda s: Band(tp.snap(s.nmos.top - RULES["Act.a"]), s.nmos.top)),
    "Cnt.c": ("Cnt.c", "ptap_high", lambda s: Band(s.ptap_high.bottom, tp.snap(s.ptap_high.bottom + RULES["Cnt.a"] + 2 * RULES["Cnt.c"]))),
}


@pytest.mark.parametrize("rule, field, at_rule", CASES.values(), ids=CASES.keys())
def test_space_rule(rule, field, at_rule):
    placed = at_rule(STACK)
    at = replace(STACK, **{field: placed})
    past = placed - GRID if field == "nwell_bottom" else lift(placed, -GRID)
    assert rule not in rules_broken(at)
    assert rule in rules_broken(replace(STACK, **{field: past}))


@pytest.mark.parametrize("rule, field, at_rule", SIZES.values(), ids=SIZES.keys())
def test_size_rule(rule, field, at_rule):
    placed = at_rule(STACK)
    assert rule not in rules_broken(replace(STACK, **{field: placed}))
    narrow = Band(placed.bottom, tp.snap(placed.top - GRID))
    assert rule in rules_broken(replace(STACK, **{field: narrow}))


def test_derived_stack_sits_on_the_tight_rules():
    # pSD.j, Cnt.e, M1.b, NW.f, NW.e, pSD.d1 and Cnt.c set the derived stack, so one step fails
    for name in ("pSD.j nmos", "Cnt.e npad", "M1.b ptap", "NW.f", "NW.e", "M1.b ppad", "Cnt.e pmos", "pSD.d1"):
        rule, field, at_rule = CASES[name]
        assert at_rule(STACK) == getattr(STACK, field), name


# RE-DERIVATION
def test_derive_follows_the_rules():
    rules = dict(RULES)
    rules["M1.b"] = round(rules["M1.b"] + GRID, 4)
    stack = tp.derive(rules)
    assert "M1.b" in rules_broken(STACK, rules)
    assert tp.violations(stack, rules) == []
    assert stack != STACK
    assert stack.height / TRACK == pytest.approx(round(stack.height / TRACK))
    assert stack.height == pytest.approx(stack.tracks * TRACK)
    assert stack.vdd_rail.middle == pytest.approx(stack.height)


# VNW WINDOW
def test_template_note_states_the_vnw_window():
    note = Path("doc/template.md").read_text()
    assert tp.VNW_WINDOW == 0.3
    assert "VNW must stay within VDD − 0.3 V and VDD + 0.3 V at all times, power-up included" in note
