from evwell import layout as lt
from evwell import template as tp
from evwell.template import RULES, STACK

SITES = {"ev_fill_1": 1, "ev_tap_bias": 2}

# Via landing of the tap cell: room for a 2 x 2 Via2 array with the Metal2 endcap on every side
LANDING = round(2 * RULES["V2.a"] + RULES["V2.b"] + 2 * RULES["V2.c1"], 4)


def draw(schematic, generated=None):
    name = schematic.name
    if name not in SITES:
        raise lt.LayoutError(f"{name}: no row cell without logic of that name")
    if schematic.devices:
        raise lt.LayoutError(f"{name}: a cell without logic has no devices, the schematic has "
                             f"{len(schematic.devices)}")
    cell = lt.Cell(name, SITES[name])
    if name == "ev_tap_bias" and LANDING > cell.width:
        raise lt.LayoutError(f"{name}: the via landing of {LANDING} um does not fit {cell.width} um")

    # SOLID TAP BANDS
    # Two contacted ring sides in one site leave a 0.18 um notch of Activ under Act.b, so the
    # bands are filled across the width.
    half = tp.EDGE_RING_HALF
    for low, high in ((STACK.ptap_low, STACK.ptap_high), (STACK.ntap_low, STACK.ntap_high)):
        cell.rect("Activ", half, low.top, cell.width - half, high.bottom)
    cell.rect("pSD", -half - RULES["pSD.c1"], STACK.ptap_low.bottom - RULES["pSD.c1"],
              cell.width + half + RULES["pSD.c1"], STACK.ptap_high.top + RULES["pSD.c1"])

    if name == "ev_tap_bias":
        draw_columns(cell)
        draw_landing(cell)
    lt.draw_template(cell)
    return cell


def draw_columns(cell):
    """Contact columns on every inner site boundary, drawn as the ring sides on the cell edges."""
    for site in range(1, cell.sites):
        lt.contact_column(cell, tp.snap(site * tp.SITE_WIDTH))


def draw_landing(cell):
    """Metal2 around the VNW track, centred on the cell, for the via stack of the block's VNW strap."""
    middle = STACK.vnw.middle
    left = tp.snap((cell.width - LANDING) / 2)
    cell.pin("VNW", "Metal2", left, tp.snap(middle - LANDING / 2), tp.snap(left + LANDING),
             tp.snap(middle + LANDING / 2))
