from pathlib import Path

import klayout.db as db

from evwell import template as tp
from evwell.template import RULES, STACK

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
TEXT_DATATYPES = (25,)
DBU = 0.001


class LayoutError(Exception):
    pass


def nm(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


class Cell:
    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = tp.width(sites)
        self.height = tp.HEIGHT
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.pins = []    # (net, layer key, box, whole net)
        self.devices = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layers[layer])).merged()

    def pin(self, net, layer, x1, y1, x2, y2, whole_net=False):
        """A pin over the box, or with whole_net over all metal joined to it, labelled at its middle."""
        self.rect(layer, x1, y1, x2, y2)
        self.pins.append((net, layer, box(x1, y1, x2, y2), whole_net))

    def place(self, source, cell_name, dx, dy):
        """Copy a Magic device cell, flattened and without its labels, at (dx, dy)."""
        device = source.cell(cell_name)
        if device is None:
            raise LayoutError(f"{cell_name} is not in the device GDS")
        shift = db.Trans(nm(dx), nm(dy))
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype in TEXT_DATATYPES:
                continue
            target = self.layout.layer(info.layer, info.datatype)
            for shape in device.begin_shapes_rec(index).each():
                if shape.shape().is_text():
                    continue
                polygon = shape.shape().polygon.transformed(shape.trans())
                self.top.shapes(target).insert(polygon.transformed(shift))

    def write(self, path):
        self.finish()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path

    def finish(self):
        """Pin shapes and labels of every pin, the boundary, and merged drawing layers."""
        for net, layer, shape, whole_net in self.pins:
            drawn = layer.split(".")[0]
            pin = self.region(drawn).interacting(db.Region(shape)) if whole_net else db.Region(shape)
            self.top.shapes(self.layers[f"{drawn}.pin"]).insert(pin)
            text = db.Text(net, db.Trans(shape.center()))
            self.top.shapes(self.layers[f"{drawn}.text"]).insert(text)
        self.top.shapes(self.layers["prBoundary"]).insert(box(0, 0, self.width, self.height))
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype in TEXT_DATATYPES or (info.layer, info.datatype) == LAYERS["prBoundary"]:
                continue
            merged = db.Region(self.top.shapes(index)).merged()
            self.top.shapes(index).clear()
            self.top.shapes(index).insert(merged)


# DEVICES
def device_geometry(source, cell_name):
    """Activ, gate and gate-pad boxes of one Magic device cell, in um."""
    device = source.cell(cell_name)
    if device is None:
        raise LayoutError(f"{cell_name} is not in the device GDS")

    def region(layer):
        return db.Region(device.begin_shapes_rec(source.layer(*LAYERS[layer]))).merged()

    activ, poly, metal = region("Activ"), region("GatPoly"), region("Metal1")
    gates = poly & activ
    pads = metal.interacting(poly - activ)
    if activ.is_empty() or gates.is_empty():
        raise LayoutError(f"{cell_name} has no gate")
    return {
        "activ": _um(activ.bbox()),
        "gates": sorted((_um(each.bbox()) for each in gates.each()), key=lambda b: b[0]),
        "pad": None if pads.is_empty() else _um(pads.bbox()),
        "terminals": sorted((_um(each.bbox()) for each in (metal - pads).each()), key=lambda b: b[0]),
    }


def _um(shape):
    return (shape.left * DBU, shape.bottom * DBU, shape.right * DBU, shape.top * DBU)


def load_devices(gds):
    source = db.Layout()
    source.read(str(gds))
    return source


def place_nmos(cell, source, generated, device, gate_x):
    """An NMOS with its Activ top on the template's NMOS band and its first gate at gate_x."""
    geometry = device_geometry(source, generated.cells[device.name])
    dx = gate_x - (geometry["gates"][0][0] + geometry["gates"][0][2]) / 2
    dy = STACK.nmos.top - geometry["activ"][3]
    return _place(cell, source, generated, device, geometry, dx, dy, STACK.npad)


def place_pmos(cell, source, generated, device, gate_x):
    geometry = device_geometry(source, generated.cells[device.name])
    dx = gate_x - (geometry["gates"][0][0] + geometry["gates"][0][2]) / 2
    dy = STACK.pmos.bottom - geometry["activ"][1]
    return _place(cell, source, generated, device, geometry, dx, dy, STACK.ppad)


def _place(cell, source, generated, device, geometry, dx, dy, pad_band):
    dx, dy = tp.snap(dx), tp.snap(dy)
    moved = {"activ": _shift(geometry["activ"], dx, dy),
             "pad": geometry["pad"] and _shift(geometry["pad"], dx, dy),
             "gates": [_shift(each, dx, dy) for each in geometry["gates"]],
             "terminals": [_shift(each, dx, dy) for each in geometry["terminals"]]}
    if len(moved["gates"]) != device.ng or len(moved["terminals"]) != device.ng + 1:
        raise LayoutError(f"{device.name}: Magic drew {len(moved['gates'])} gates and {len(moved['terminals'])} "
                          f"terminals for ng={device.ng}")
    pad = moved["pad"]
    if pad and (abs(pad[1] - pad_band.bottom) > 1e-6 or abs(pad[3] - pad_band.top) > 1e-6):
        raise LayoutError(f"{device.name}: the gate pad lands at {pad[1]:.3f} to {pad[3]:.3f}, "
                          f"the template's band is {pad_band.bottom} to {pad_band.top}")
    left, right = (tp.NMOS_EDGE, cell.width - tp.NMOS_EDGE) if device.kind == "nmos" else \
        (tp.PMOS_EDGE, cell.width - tp.PMOS_EDGE)
    if moved["activ"][0] < left - 1e-6 or moved["activ"][2] > right + 1e-6:
        raise LayoutError(f"{device.name}: Activ {moved['activ'][0]:.3f} to {moved['activ'][2]:.3f} "
                          f"leaves the room between the rings, {left} to {right}")
    cell.place(source, generated.cells[device.name], dx, dy)
    cell.devices[device.name] = moved
    return moved


def check_finger(device):
    """Refuse a device whose fingers the template's bands cannot hold."""
    band = tp.NMOS_BAND if device.kind == "nmos" else tp.PMOS_BAND
    finger = round(device.w / device.ng, 4)
    if device.m != 1:
        raise LayoutError(f"{device.name}: m={device.m}, the template holds one row of fingers, given by ng")
    if finger > band + 1e-6:
        raise LayoutError(f"{device.name}: a finger of {finger:g} um is wider than the {device.kind.upper()} band of "
                          f"{band} um")
    if finger < tp.LEAST_FINGER - 1e-6:
        raise LayoutError(f"{device.name}: a finger of {finger:g} um is narrower than {tp.LEAST_FINGER} um")
    if abs(finger - tp.snap(finger)) > 1e-6:
        raise LayoutError(f"{device.name}: a finger of {finger:g} um is not on the {tp.GRID} um grid")
    return finger


def gate_bar(cell, placed, pad_band, x):
    """Join every gate of a device without Magic pads on a poly bar over the pad band, contacted at x.
    Returns the Metal1 pad, which has the contact size across the band and the M1.c1 endcap along it."""
    if placed["pad"]:
        raise LayoutError("gate_bar: the device already has Magic's gate pad")
    half = RULES["Cnt.a"] / 2
    enclosure = half + RULES["Cnt.d"]
    left = min(x - enclosure, placed["gates"][0][0])
    right = max(x + enclosure, placed["gates"][-1][2])
    cell.rect("GatPoly", left, pad_band.bottom - RULES["Cnt.d"], right, pad_band.top + RULES["Cnt.d"])
    cell.rect("Cont", x - half, pad_band.bottom, x + half, pad_band.top)
    pad = (tp.snap(x - tp.PAD_WIDTH / 2), pad_band.bottom, tp.snap(x + tp.PAD_WIDTH / 2), pad_band.top)
    cell.rect("Metal1", *pad)
    return pad


def _shift(shape, dx, dy):
    return (round(shape[0] + dx, 4), round(shape[1] + dy, 4), round(shape[2] + dx, 4), round(shape[3] + dy, 4))


# CONTACT ROWS
def free_segments(start, end, crossings):
    """Parts of [start, end] that keep M1.b from every crossing, each long enough for M1.d."""
    blocked = sorted((left - RULES["M1.b"], right + RULES["M1.b"]) for left, right in crossings)
    segments, here = [], start
    for left, right in blocked:
        if left > here:
            segments.append((here, min(left, end)))
        here = max(here, right)
    if here < end:
        segments.append((here, end))
    least = RULES["M1.d"] / (RULES["Cnt.a"] + 2 * RULES["M1.c1"])
    return [(tp.snap(a), tp.snap(b)) for a, b in segments if b - a >= least - 1e-9]


def row_positions(segment, size, endcap, space, pitch, fixed=(), edges=()):
    """Centres of cuts along one Metal1 segment: the fixed ones that fit, then one every pitch.
    A cut near a cell edge sits on it or half a pitch from it, so that it clears the neighbour's."""
    half = size / 2
    low, high = segment[0] + endcap + half, segment[1] - endcap - half
    chosen = [x for x in fixed if low - 1e-6 <= x <= high + 1e-6]
    here = low
    while here <= high + 1e-6:
        near_edge = any(0 < abs(here - edge) < (size + space) / 2 - 1e-6 for edge in edges)
        if not near_edge and all(abs(here - other) >= size + space - 1e-6 for other in chosen):
            chosen.append(tp.snap(here))
            here += pitch
        else:
            here += tp.GRID
    return sorted(chosen)


def site_positions(segment, width):
    """Cuts on every site boundary. The lower ptap side is shared with the row below, whose cells sit at other
    offsets, so its contacts must fall on the site grid to coincide or clear by Cnt.b, never merge into bars."""
    sites = round(width / tp.SITE_WIDTH)
    return [x for x in (tp.snap(site * tp.SITE_WIDTH) for site in range(sites + 1)) if segment[0] <= x <= segment[1]]


# TEMPLATE
def contact_slots(width, pitch=tp.SLOT_PITCH):
    """Ring contacts that no crossing may take: both edges and one every pitch between them."""
    slots = [0.0]
    while slots[-1] + pitch < width - tp.CONTACT_PITCH:
        slots.append(tp.snap(slots[-1] + pitch))
    return slots + [width]


def check_slots(crossings, slots):
    keep = RULES["Cnt.a"] / 2 + RULES["M1.c1"] + RULES["M1.b"]
    for side, ranges in crossings.items():
        for left, right in ranges:
            for slot in slots:
                if left < slot + keep - 1e-6 and right > slot - keep + 1e-6:
                    raise LayoutError(f"Metal1 crossing {side} at {left:.3f} to {right:.3f} takes the ring "
                                      f"contact slot at {slot:.3f}")


def draw_template(cell, crossings=None, via_rows=True, slot_pitch=tp.SLOT_PITCH):
    """Rails, both rings with their contacts, wells, pSD and the VNW track; crossings maps a ring
    side (ptap_high, ntap_low, ntap_high) to the x ranges where signal Metal1 crosses it."""
    crossings = crossings or {}
    s, width = STACK, cell.width
    slots = contact_slots(width, slot_pitch) if slot_pitch else [0.0, width]
    check_slots(crossings, slots)
    half = tp.EDGE_RING_HALF
    edge_metal = tp.EDGE_METAL_HALF
    cont = RULES["Cnt.a"]

    # RAILS
    cell.pin("VSS", "Metal1", 0, s.vss_rail.bottom, width, s.vss_rail.top)
    cell.pin("VDD", "Metal1", 0, s.vdd_rail.bottom, width, s.vdd_rail.top)

    # RINGS
    for low, high in ((s.ptap_low, s.ptap_high), (s.ntap_low, s.ntap_high)):
        cell.rect("Activ", -half, low.bottom, width + half, low.top)
        cell.rect("Activ", -half, high.bottom, width + half, high.top)
        cell.rect("Activ", -half, low.bottom, half, high.top)
        cell.rect("Activ", width - half, low.bottom, width + half, high.top)
    ptap = db.Region()
    ptap.insert(box(-half, s.ptap_low.bottom, width + half, s.ptap_high.top))
    ptap -= db.Region(box(half, s.ptap_low.top, width - half, s.ptap_high.bottom))
    cell.top.shapes(cell.layers["pSD"]).insert(ptap.sized(nm(RULES["pSD.c1"])))

    # PSD NOTCHES
    # Magic cuts the corners of each PMOS's pSD, so two PMOS side by side leave a notch under pSD.b.
    drawn = cell.region("pSD")
    closing = nm(RULES["pSD.b"] / 2)
    cell.top.shapes(cell.layers["pSD"]).insert(drawn.sized(closing).sized(-closing) - drawn)
    cell.rect("NWell", -tp.NWELL_SIDE, s.nwell_bottom, width + tp.NWELL_SIDE, tp.NWELL_TOP)

    # VNW TRACK
    cell.pin("VNW", "Metal2", 0, s.vnw.bottom, width, s.vnw.top)

    # RING METAL AND CONTACTS
    edges = (0.0, width)
    cuts = {"cont": (cont, RULES["M1.c1"], RULES["Cnt.b"], tp.CONTACT_PITCH),
            "via": (RULES["V1.a"], RULES["V1.c1"], RULES["V1.b"], tp.VIA_PITCH)}
    for name, side in (("ptap_low", s.ptap_low), ("ptap_high", s.ptap_high),
                       ("ntap_low", s.ntap_low), ("ntap_high", s.ntap_high)):
        metal = tp.ring_metal(side)
        row = tp.contact_band(side)
        segments = free_segments(-edge_metal, width + edge_metal, crossings.get(name, ()))
        for segment in segments:
            if name != "ptap_low":
                cell.rect("Metal1", segment[0], metal.bottom, segment[1], metal.top)
            if name == "ptap_low":
                positions = site_positions(segment, width)
            else:
                positions = row_positions(segment, *cuts["cont"], fixed=slots, edges=edges)
            for x in positions:
                cell.rect("Cont", x - cont / 2, row.bottom, x + cont / 2, row.top)
            if name == "ntap_low" and via_rows:
                # no Via1 on the edge, where it would leave the Metal2 track
                size = RULES["V1.a"]
                for x in row_positions(segment, *cuts["via"], edges=edges):
                    if x - size / 2 - RULES["M2.c1"] < -1e-6 or x + size / 2 + RULES["M2.c1"] > width + 1e-6:
                        continue
                    cell.rect("Via1", x - size / 2, side.middle - size / 2, x + size / 2, side.middle + size / 2)

    # RING SIDES AT THE CELL EDGES
    for x in edges:
        contact_column(cell, x)
    return cell


def contact_column(cell, x):
    """A vertical ring side's Metal1 and contacts at x, in both bands: the ptap column joins the VSS rail,
    the ntap column the lower and upper ntap rows."""
    s, cont, edge_metal = STACK, RULES["Cnt.a"], tp.EDGE_METAL_HALF
    for low, high in ((s.ptap_low, s.ptap_high), (s.ntap_low, s.ntap_high)):
        bottom = tp.ring_metal(low).bottom if low is s.ntap_low else s.vss_rail.bottom
        cell.rect("Metal1", x - edge_metal, bottom, x + edge_metal, tp.ring_metal(high).top)
        first = tp.contact_band(low).top + RULES["Cnt.b"] + cont / 2
        last = tp.contact_band(high).bottom - RULES["Cnt.b"] - cont / 2
        for y in row_positions((first - cont / 2, last + cont / 2), cont, 0.0, RULES["Cnt.b"], tp.CONTACT_PITCH):
            cell.rect("Cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
