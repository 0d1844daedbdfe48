import sys
from pathlib import Path

from evwell import layout as lt
from evwell import rings
from evwell import template as tp

SITES = 28   # 13.44 um, about the flip-flop's width


def crossings(width):
    """Signal Metal1 crossing every ring side that takes crossings, at every site clear of a contact slot."""
    slots = lt.contact_slots(width)
    keep = 0.31
    ranges = []
    for site in range(SITES):
        left = tp.snap(site * tp.SITE_WIDTH + 0.16)
        right = tp.snap(left + 0.16)
        if left < tp.METAL_EDGE or right > width - tp.METAL_EDGE:
            continue
        if all(right <= slot - keep or left >= slot + keep for slot in slots):
            ranges.append((left, right))
    return {"ptap_high": ranges, "ntap_low": ranges, "ntap_high": ranges}


def draw(out):
    cell = lt.Cell("ev_wide_ring", SITES)
    drawn = crossings(cell.width)
    for left, right in drawn["ptap_high"]:
        cell.rect("Metal1", left, tp.STACK.npad.bottom, right, tp.STACK.ppad.top)
        cell.rect("Metal1", left, tp.STACK.pmos.top, right, tp.STACK.vdd_rail.bottom - tp.RULES["M1.b"])
    lt.draw_template(cell, drawn)
    far = rings.check_cell(cell.layout, cell.top)
    path = cell.write(Path(out) / "ev_wide_ring.gds")
    return path, far, drawn


if __name__ == "__main__":
    path, far, drawn = draw(sys.argv[1] if len(sys.argv) > 1 else "build/study")
    print(f"{path}: {len(drawn['ptap_high'])} crossings a side, "
          f"{'no point' if far.is_empty() else 'points'} of tie Activ beyond {tp.RULES['LU.d']} um from a contact")
    sys.exit(0 if far.is_empty() else 1)
