import klayout.db as db
import pytest

from evwell import layout, rings
from evwell import template as tp
from evwell.layout import LayoutError, box

CONTACT_EDGE = 0.23   # right edge of a contact placed Cnt.c into the bar's left end


def bar(length, contacts):
    """A 0.30 um Activ bar from x=0, with 0.16 um contacts whose left edges are given."""
    activ = db.Region(box(0, 0, length, 0.30))
    cuts = db.Region()
    for left in contacts:
        cuts.insert(box(left, 0.07, left + 0.16, 0.23))
    return activ, cuts


# STRAIGHT BAR
@pytest.mark.parametrize("beyond, far", [(5.99, False), (6.00, False), (6.01, True)])
def test_one_contact(beyond, far):
    activ, cuts = bar(CONTACT_EDGE + beyond, [0.07])
    assert (not rings.far_from_contacts(activ, cuts).is_empty()) == far


@pytest.mark.parametrize("beyond, far", [(5.99, False), (6.01, True)])
def test_contact_at_each_end(beyond, far):
    length = tp.snap(2 * CONTACT_EDGE + 2 * beyond)
    activ, left_first = bar(length, [0.07, length - CONTACT_EDGE])
    right_first = bar(length, [length - CONTACT_EDGE, 0.07])[1]
    found = rings.far_from_contacts(activ, left_first)
    assert (not found.is_empty()) == far
    assert (found ^ rings.far_from_contacts(activ, right_first)).is_empty()
    if far:
        middle = db.Point(layout.nm(length / 2), layout.nm(0.15))
        assert found.bbox().contains(middle)


def test_no_activ():
    with pytest.raises(ValueError):
        rings.far_from_contacts(db.Region(), bar(1.0, [0.07])[1])


# TEMPLATE
SIDES = ("ptap_high", "ntap_low", "ntap_high")


def crossings_off_slots(width, slots):
    """One M1.a wide crossing at the middle of every site that leaves the contact slots free."""
    half = tp.RULES["M1.a"] / 2
    ranges = []
    for site in range(round(width / tp.SITE_WIDTH)):
        middle = (site + 0.5) * tp.SITE_WIDTH
        span = (tp.snap(middle - half), tp.snap(middle + half))
        try:
            layout.check_slots({"any": [span]}, slots)
        except LayoutError:
            continue
        ranges.append(span)
    return ranges


def test_wide_template_with_slots():
    cell = layout.Cell("wide", 28)
    assert cell.width == pytest.approx(13.44)
    slots = layout.contact_slots(cell.width)
    ranges = crossings_off_slots(cell.width, slots)
    assert len(ranges) > 20   # nearly every site crossed, so only the slots hold contacts
    layout.draw_template(cell, {side: ranges for side in SIDES})
    assert rings.check_cell(cell.layout, cell.top).is_empty()


def test_wide_template_without_slots():
    cell = layout.Cell("wide", 28)
    layout.draw_template(cell, {"ptap_high": [(0.5, 12.9)]}, slot_pitch=None)
    far = rings.check_cell(cell.layout, cell.top)
    assert not far.is_empty()
    ptap_high = tp.STACK.ptap_high
    assert far.bbox().bottom >= layout.nm(ptap_high.bottom) and far.bbox().top <= layout.nm(ptap_high.top)


def test_crossing_on_a_slot():
    cell = layout.Cell("wide", 28)
    with pytest.raises(LayoutError, match="slot at 4.800"):
        layout.draw_template(cell, {"ntap_low": [(4.70, 4.86)]})
