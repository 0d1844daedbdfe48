import math

import klayout.db as db

from evwell.layout import LAYERS, nm
from evwell.template import RULES

STEP = 0.05


def tie_activ(layout, cell):
    """Activ of the tie rings: every Activ region that no GatPoly crosses."""
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))).merged()
    return activ.not_interacting(poly)


def far_from_contacts(activ, contacts, limit=RULES["LU.d"], step=STEP):
    """Parts of the tie Activ more than limit from a contact, measured inside the Activ."""
    if activ.is_empty():
        raise ValueError("no tie Activ to measure")
    reached = contacts & activ
    for _ in range(math.ceil(limit / step - 1e-9)):
        reached = reached.sized(nm(step)) & activ
    return activ - reached


def check_cell(layout, cell, limit=RULES["LU.d"]):
    activ = tie_activ(layout, cell)
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Cont"]))).merged()
    return far_from_contacts(activ, contacts, limit)
