import math
from dataclasses import dataclass

import klayout.db as db

from evwell import layout as lt
from evwell import template as tp
from evwell.template import RULES, STACK

# Every device is drawn bare and its gate is joined by our own poly, so Magic draws no pads.
BARE = {f"M{kind}{number}" for kind in "NP" for number in range(1, 17)}

# POLY LINES (um, bottom and top)
# The rings keep poly out of the middle, so each half has an outer and an inner line and the channel one;
# a gate joins a line of its own net or reaches metal through a head beside it.
N_OUTER = (0.22, 0.41)
N_INNER = (1.48, 1.61)
MIDDLE = (2.05, 2.39)
P_INNER = (2.83, 2.96)
P_OUTER = (4.41, 4.60)

# CONTACTS ONTO THE LINES, poly head and contact rows
HEADS = {
    "n_outer": ((0.33, 0.63), (0.40, 0.56)),
    "n_inner": ((1.31, 1.61), (1.38, 1.54)),
    "middle": ((2.07, 2.37), (2.14, 2.30)),
    "p_inner": ((2.83, 3.13), (2.90, 3.06)),
    "p_outer": ((4.28, 4.58), (4.35, 4.51)),
    "n_jog": ((1.00, 1.30), (1.07, 1.23)),
    "p_jog": ((3.16, 3.46), (3.23, 3.39)),
    "n_pad": ((1.29, 1.59), (1.36, 1.52)),
    "p_pad": ((2.85, 3.15), (2.92, 3.08)),
}
N_JOG = (1.14, 1.27)   # poly from the gate to its head, between the inner line and the Activ
P_JOG = (3.16, 3.29)
HEAD = 0.30
CUT = RULES["Cnt.a"]
WIRE = RULES["M1.a"]

# ACTIV BOTTOMS (um) for each way a gate is joined
N_LOW, N_MID = 0.48, 0.77      # mid clears a foreign outer line by Gat.b
N_TOP = STACK.nmos.top
N_TOP_UNDER_INNER = 1.12       # a foreign inner line passes above
N_TOP_JOG = 1.07
P_LOW, P_MID = STACK.pmos.bottom, 3.36
P_TOP = STACK.pmos.top
P_TOP_UNDER_OUTER = 4.05


@dataclass(frozen=True)
class Column:
    name: str
    nmos: str
    pmos: str
    left: str          # nets of the left and right terminals, checked against the schematic
    right: str
    n_gate: str        # up, down, jog, pad
    p_gate: str
    n_bottom: object   # um, or "top" to align the Activ top with the NMOS band
    p_bottom: float
    n_top: float
    p_top: float


# COLUMNS, left to right
COLUMNS = [
    Column("clock_1", "MN1", "MP1", "VSS", "CLKB", "pad", "pad", "top", P_LOW, N_TOP, P_TOP),
    Column("clock_2", "MN2", "MP2", "VSS", "CLKBB", "up", "up", "top", P_LOW, N_TOP, P_TOP),
    Column("d_in", "MN3", "MP3", "VSS", "DB", "jog", "jog", N_MID, P_MID, N_TOP_JOG, P_TOP_UNDER_OUTER),
    Column("gate_in", "MN4", "MP4", "DB", "MB", "up", "down", "top", P_LOW, N_TOP, P_TOP_UNDER_OUTER),
    Column("forward", "MN5", "MP5", "VSS", "M", "up", "jog", "top", P_MID, N_TOP, P_TOP_UNDER_OUTER),
    Column("keep_m", "MN7", "MP7", "VSS", "KM", "jog", "jog", N_MID, P_MID, N_TOP_JOG, P_TOP_UNDER_OUTER),
    Column("keep_clock", "MN6", "MP6", "KM", "MB", "down", "up", N_MID, P_MID, N_TOP_UNDER_INNER, P_TOP),
    Column("copy_d", "MN9", "MP9", "VSS", "MBD", "jog", "jog", N_MID, P_MID, N_TOP_JOG, P_TOP_UNDER_OUTER),
    Column("gate_sb", "MN11", "MP11", "MBD", "SB", "down", "up", N_LOW, P_MID, N_TOP_UNDER_INNER, P_TOP),
    Column("copy_b", "MN8", "MP8", "VSS", "MBB", "up", "jog", "top", P_MID, N_TOP, P_TOP_UNDER_OUTER),
    Column("gate_s", "MN10", "MP10", "MBB", "S", "down", "up", N_LOW, P_MID, N_TOP, P_TOP),
    Column("slave", "MN12", "MP12", "SB", "VSS", "up", "up", "top", P_MID, N_TOP, P_TOP),
    Column("keep_sb", "MN14", "MP14", "VSS", "KS", "jog", "jog", N_MID, P_MID, N_TOP_JOG, P_TOP_UNDER_OUTER),
    Column("keep_clock_s", "MN13", "MP13", "KS", "S", "down", "down", N_MID, P_LOW, N_TOP_UNDER_INNER,
           P_TOP_UNDER_OUTER),
    Column("out_qn", "MN16", "MP16", "VSS", "QN", "up", "up", "top", P_LOW, N_TOP, P_TOP),
    Column("out_q", "MN15", "MP15", "VSS", "Q", "pad", "pad", "top", P_LOW, N_TOP, P_TOP),
]

# STORAGE NODES, the drain terminals of each node in each half; complementary nodes keep this apart
NODE_SPACE = 1.50
STORAGE = {
    "MB": [("gate_in", "right"), ("keep_clock", "right")],
    "M": [("forward", "right")],
    "S": [("gate_s", "right"), ("keep_clock_s", "right")],
    "SB": [("gate_sb", "right"), ("slave", "left")],
}
PAIRS = (("M", "MB"), ("S", "SB"))

# GATE NETS of each column, NMOS and PMOS
GATES = {
    "clock_1": ("CLK", "CLK"), "clock_2": ("CLKB", "CLKB"), "d_in": ("D", "D"), "gate_in": ("CLKB", "CLKBB"),
    "forward": ("MB", "MB"), "keep_m": ("M", "M"), "keep_clock": ("CLKBB", "CLKB"), "copy_d": ("M", "M"),
    "gate_sb": ("CLKBB", "CLKB"), "copy_b": ("MB", "MB"), "gate_s": ("CLKBB", "CLKB"), "slave": ("S", "S"),
    "keep_sb": ("SB", "SB"), "keep_clock_s": ("CLKB", "CLKBB"), "out_qn": ("S", "S"), "out_q": ("SB", "SB"),
}

FIRST_GATE = 0.86
# columns with no outer line of another net below their NMOS, whose Activ may take the whole band
EDGE_COLUMNS = ("clock_1", "clock_2", "out_qn", "out_q")


def widest():
    """The widest finger that each device's column holds, um; the sizer searches within it."""
    found = {}
    for column in COLUMNS:
        n_bottom = column.n_bottom
        if n_bottom == "top":
            n_bottom = STACK.nmos.bottom if column.name in EDGE_COLUMNS else N_MID
        found[column.nmos] = round(column.n_top - n_bottom, 4)
        found[column.pmos] = round(column.p_top - column.p_bottom, 4)
    return found


# DRAWING PRIMITIVES
def poly(cell, x1, y1, x2, y2):
    cell.rect("GatPoly", x1, y1, x2, y2)


def metal(cell, x1, y1, x2, y2):
    cell.rect("Metal1", x1, y1, x2, y2)


def wall(cell, x, y1, y2):
    metal(cell, x - WIRE / 2, y1, x + WIRE / 2, y2)


# Heads on a wall take their Metal1 endcaps along the wall; those next to a rail or the upper ntap side take
# them across, so that the Metal1 keeps M1.b from the rail and the ring.
ACROSS = ("n_outer", "p_outer", "n_pad", "p_pad")


def head(cell, kind, x):
    """A poly head with its contact and Metal1 landing at x."""
    (poly_low, poly_high), (cut_low, cut_high) = HEADS[kind]
    poly(cell, x - HEAD / 2, poly_low, x + HEAD / 2, poly_high)
    cell.rect("Cont", x - CUT / 2, cut_low, x + CUT / 2, cut_high)
    if kind not in ACROSS:
        metal(cell, x - WIRE / 2, cut_low - RULES["M1.c1"], x + WIRE / 2, cut_high + RULES["M1.c1"])
    else:
        metal(cell, x - CUT / 2 - RULES["M1.c1"], cut_low, x + CUT / 2 + RULES["M1.c1"], cut_high)


def line(cell, band, x1, x2):
    poly(cell, min(x1, x2), band[0], max(x1, x2), band[1])


# DEVICES
def place(cell, source, generated, device, gate_x, bottom):
    """A bare single-finger device with its gate centred at gate_x and its Activ bottom at bottom."""
    name = generated.cells[device.name]
    geometry = lt.device_geometry(source, name)
    if len(geometry["gates"]) != 1 or len(geometry["terminals"]) != 2 or geometry["pad"]:
        raise lt.LayoutError(f"{device.name}: expected one bare finger from Magic")
    gate = geometry["gates"][0]
    dx = tp.snap(gate_x - (gate[0] + gate[2]) / 2)
    dy = tp.snap(bottom - geometry["activ"][1])
    cell.place(source, name, dx, dy)
    poly_box = db.Region(source.cell(name).begin_shapes_rec(source.layer(*lt.LAYERS["GatPoly"]))).bbox()

    def shifted(box):
        return (round(box[0] + dx, 4), round(box[1] + dy, 4), round(box[2] + dx, 4), round(box[3] + dy, 4))

    return {
        "activ": shifted(geometry["activ"]),
        "poly": shifted((poly_box.left * lt.DBU, poly_box.bottom * lt.DBU, poly_box.right * lt.DBU,
                         poly_box.top * lt.DBU)),
        "left": shifted(geometry["terminals"][0]),
        "right": shifted(geometry["terminals"][1]),
        "x": gate_x,
    }


def join_gate(cell, placed, how, half, to=None):
    """Join a gate to its line (up or down), to a head beside it (jog, at x to) or to a head over it (pad)."""
    x, (_, poly_low, _, poly_high) = placed["x"], placed["poly"]
    half_gate = 0.065
    if half == "n":
        if how == "up":
            poly(cell, x - half_gate, poly_high - 0.01, x + half_gate, N_INNER[1])
        elif how == "down":
            poly(cell, x - half_gate, N_OUTER[0], x + half_gate, poly_low + 0.01)
        elif how == "jog":
            poly(cell, x - half_gate, poly_high - 0.01, x + half_gate, N_JOG[1])
            line(cell, N_JOG, x, to)
            head(cell, "n_jog", to)
        elif how == "pad":
            poly(cell, x - half_gate, poly_high - 0.01, x + half_gate, HEADS["n_pad"][0][1])
            head(cell, "n_pad", x)
    else:
        if how == "up":
            poly(cell, x - half_gate, poly_high - 0.01, x + half_gate, P_OUTER[1])
        elif how == "down":
            poly(cell, x - half_gate, P_INNER[0], x + half_gate, poly_low + 0.01)
        elif how == "jog":
            poly(cell, x - half_gate, P_JOG[0], x + half_gate, poly_low + 0.01)
            line(cell, P_JOG, x, to)
            head(cell, "p_jog", to)
        elif how == "pad":
            poly(cell, x - half_gate, HEADS["p_pad"][0][0], x + half_gate, poly_low + 0.01)
            head(cell, "p_pad", x)


def strap(cell, terminal, rail, ntap_crossings):
    """A source terminal joined to its rail; a VDD strap crosses the upper ntap side."""
    x1, y1, x2, y2 = terminal
    if rail == "VSS":
        metal(cell, x1, STACK.vss_rail.top - 0.01, x2, y2)
    else:
        metal(cell, x1, y1, x2, STACK.vdd_rail.bottom + 0.01)
        ntap_crossings.append((x1, x2))


def bridge(cell, left, right):
    """Two facing terminals of one net joined across the Activ gap, over the height of both."""
    metal(cell, left[0], min(left[1], right[1]), right[2], max(left[3], right[3]))


def join_across(cell, n, p, first, second):
    """A node between two columns: its facing terminals bridged in each half, and a wall between the halves."""
    bridge(cell, n[first]["right"], n[second]["left"])
    bridge(cell, p[first]["right"], p[second]["left"])
    x = tp.snap((n[first]["right"][2] + n[second]["left"][0]) / 2)
    wall(cell, x, max(n[first]["right"][1], n[second]["left"][1]), min(p[first]["right"][3], p[second]["left"][3]))


def to_wall(cell, terminal, x):
    """A terminal joined sideways to a wall or landing at x."""
    x1, y1, x2, y2 = terminal
    metal(cell, min(x1, x - WIRE / 2), y1, max(x2, x + WIRE / 2), y2)


def check(schematic):
    """Each column's devices carry the nets that the generator wires."""
    devices = {device.name: device for device in schematic.devices}
    missing = sorted(BARE - set(devices))
    if missing or len(devices) != len(BARE):
        raise lt.LayoutError(f"{schematic.name}: the flip-flop needs exactly MN1..MN16 and MP1..MP16")
    for column in COLUMNS:
        for name in (column.nmos, column.pmos):
            device = devices[name]
            rail = "VSS" if device.kind == "nmos" else "VDD"
            nets = {column.left.replace("VSS", rail), column.right.replace("VSS", rail)}
            nets = {net + ("N" if net in ("KM", "KS") and device.kind == "nmos" else
                           "P" if net in ("KM", "KS") else "") for net in nets}
            gate = GATES[column.name][0 if device.kind == "nmos" else 1]
            if device.gate != gate:
                raise lt.LayoutError(f"{schematic.name}: {name} has its gate on {device.gate}, the {column.name} "
                                     f"column wires {gate}")
            if {device.drain, device.source} != nets:
                raise lt.LayoutError(f"{schematic.name}: {name} joins {device.drain} and {device.source}, the "
                                     f"{column.name} column wires {', '.join(sorted(nets))}")
            lt.check_finger(device)
            if device.ng != 1:
                raise lt.LayoutError(f"{name}: the flip-flop is drawn with single fingers")
    return devices


# CELL
def draw(schematic, generated):
    devices = check(schematic)
    source = lt.load_devices(generated.gds)
    reach = {}
    for name in BARE:
        geometry = lt.device_geometry(source, generated.cells[name])
        gate = geometry["gates"][0]
        centre = (gate[0] + gate[2]) / 2
        reach[name] = {"left": round(centre - geometry["activ"][0], 4),
                       "right": round(geometry["activ"][2] - centre, 4),
                       "height": round(geometry["activ"][3] - geometry["activ"][1], 4),
                       "terminal": round((geometry["terminals"][1][0] + geometry["terminals"][1][2]) / 2 - centre, 4)}
    x, at = plan(reach)

    need = max(at["q"] + WIRE / 2 + tp.METAL_EDGE, x["out_q"] + reach["MN15"]["right"] + tp.NMOS_EDGE)
    sites = math.ceil(need / tp.SITE_WIDTH - 1e-6)
    cell = lt.Cell(schematic.name, sites)
    placed, ntap_crossings = {}, []
    for column in COLUMNS:
        for name, half in ((column.nmos, "n"), (column.pmos, "p")):
            device, height = devices[name], reach[name]["height"]
            if half == "n":
                bottom = tp.snap(N_TOP - height) if column.n_bottom == "top" else column.n_bottom
                if column.n_bottom == "top" and bottom < N_MID - 1e-6 and column.name not in EDGE_COLUMNS:
                    raise lt.LayoutError(f"{name}: a {device.w:g} um NMOS leaves the outer line closer than Gat.b")
                limit = column.n_top
            else:
                bottom, limit = column.p_bottom, column.p_top
            if bottom + height > limit + 1e-6:
                raise lt.LayoutError(f"{name}: a {device.w:g} um {device.kind.upper()} reaches "
                                     f"{bottom + height:.3f} um, the {column.name} column allows {limit} um")
            placed[name] = place(cell, source, generated, device, x[column.name], bottom)

    spacing = storage_spacing(placed)
    close = {key: value for key, value in spacing.items() if value < NODE_SPACE - 1e-6}
    if close:
        (pair, half), value = next(iter(close.items()))
        raise lt.LayoutError(f"{schematic.name}: the drains of {' and '.join(pair)} come {value:.3f} um apart in the "
                             f"{half} half, less than {NODE_SPACE} um")
    route(cell, x, at, placed, ntap_crossings)
    middle = channel_metal(cell)
    lt.draw_template(cell, {"ptap_high": middle, "ntap_low": middle, "ntap_high": ntap_crossings}, slot_pitch=0)
    close_notches(cell)
    return cell


def close_notches(cell):
    """Fill each Metal1 gap narrower than M1.b. Where a wide terminal meets a head of its own net, they leave a notch;
    between two nets such a gap would be a short, which LVS finds."""
    reach = round(RULES["M1.b"] / 2 / lt.DBU) - 1
    metal = cell.region("Metal1")
    filled = metal.sized(reach, reach, 2).sized(-reach, -reach, 2) - metal
    cell.top.shapes(cell.layers["Metal1"]).insert(filled)
    return filled


# KEEP-OUTS IN A GAP (um)
# A head beside a device keeps Gat.d and Cnt.e from its Activ; a wall of another net keeps M1.b from the
# device's terminal Metal1, which ends 0.02 um inside the Activ.
HEAD_CLEAR = 0.22
WALL_CLEAR = 0.24
LANDING_CLEAR = 0.29
HEAD_SPACE = 0.48     # two poly heads side by side
GATE_CLEAR = 0.40     # a line head beside a gate that is on another line
MARGIN = 0.05         # beyond NODE_SPACE


def plan(reach):
    """Gate centres of the columns and the x of every wall, from left to right."""
    x, at = {}, {}
    by_name = {column.name: column for column in COLUMNS}

    def right(name):
        column = by_name[name]
        return x[name] + max(reach[column.nmos]["right"], reach[column.pmos]["right"])

    def left_reach(name):
        column = by_name[name]
        return max(reach[column.nmos]["left"], reach[column.pmos]["left"])

    def after(name, activ_left):
        x[name] = tp.up(activ_left + left_reach(name))

    def bridged(before, name):
        first, second = by_name[before], by_name[name]
        pitch = max(reach[first.nmos]["right"] + reach[second.nmos]["left"],
                    reach[first.pmos]["right"] + reach[second.pmos]["left"]) + RULES["Act.b"]
        x[name] = tp.up(x[before] + pitch)

    def terminal(name, device):
        return tp.snap(x[name] + reach[device]["terminal"])

    x["clock_1"] = FIRST_GATE
    at["clkb"] = tp.up(right("clock_1") + HEAD_CLEAR)
    after("clock_2", at["clkb"] + LANDING_CLEAR)
    at["clkbb"] = tp.up(right("clock_2") + HEAD_CLEAR)
    at["d"] = tp.snap(at["clkbb"] + HEAD_SPACE)
    after("d_in", at["d"] + WALL_CLEAR)
    bridged("d_in", "gate_in")
    at["mb_in"] = tp.up(right("gate_in") + HEAD_CLEAR)
    node = x["gate_in"] + reach["MN4"]["right"] + NODE_SPACE + MARGIN - 0.065
    after("forward", at["mb_in"] + WALL_CLEAR)
    x["forward"] = tp.up(max(x["forward"], node, x["gate_in"] + reach["MP4"]["right"] + NODE_SPACE + MARGIN - 0.065))
    at["m"] = tp.up(right("forward") + HEAD_CLEAR)
    after("keep_m", at["m"] + WALL_CLEAR)
    bridged("keep_m", "keep_clock")
    at["mb_keep"] = tp.snap(x["keep_clock"] + GATE_CLEAR + 0.02)
    at["m_copy"] = tp.up(max(at["mb_keep"] + HEAD_SPACE, right("keep_clock") + HEAD_CLEAR))
    after("copy_d", at["m_copy"] + WALL_CLEAR)
    bridged("copy_d", "gate_sb")
    at["sb"] = terminal("gate_sb", "MN11")
    at["mb_copy"] = tp.up(max(right("gate_sb") + WALL_CLEAR, at["sb"] + WIRE + RULES["M1.b"]))
    after("copy_b", at["mb_copy"] + WALL_CLEAR)
    bridged("copy_b", "gate_s")
    at["s"] = tp.up(max(x["gate_s"] + GATE_CLEAR, terminal("gate_s", "MN10")))
    at["transfer"] = tp.up(max(at["s"] + WIRE / 2 + RULES["M1.b"] + 0.13, right("gate_s") + HEAD_CLEAR))
    after("slave", at["transfer"] + LANDING_CLEAR)
    for device, other in (("MN10", "MN12"), ("MP10", "MP12")):
        x["slave"] = tp.up(max(x["slave"], x["gate_s"] + reach[device]["right"] + NODE_SPACE + MARGIN
                               + reach[other]["left"]))
    at["sb_slave"] = tp.snap(x["slave"] - reach["MN12"]["terminal"])
    bridged("slave", "keep_sb")
    at["sb_keep"] = tp.up(right("keep_sb") + WALL_CLEAR)
    after("keep_clock_s", at["sb_keep"] + WALL_CLEAR)
    at["s_keep"] = tp.snap(x["keep_clock_s"] + GATE_CLEAR)
    after("out_qn", at["s_keep"] + LANDING_CLEAR)
    at["qn"] = terminal("out_qn", "MN16")
    after("out_q", max(right("out_qn") + RULES["Act.b"], at["qn"] + WALL_CLEAR))
    at["q"] = tp.snap(x["out_q"] + 0.465)
    return x, at


def drain_box(placed, side):
    """The diffusion of one terminal, from the gate edge to the Activ edge."""
    x1, y1, x2, y2 = placed["activ"]
    half_gate = 0.065
    return (x1, y1, placed["x"] - half_gate, y2) if side == "left" else (placed["x"] + half_gate, y1, x2, y2)


def distance(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return round((dx * dx + dy * dy) ** 0.5, 4)


def storage_spacing(placed):
    """Least distance between the drains of complementary storage nodes, keyed by (pair, half)."""
    by_column = {column.name: column for column in COLUMNS}
    found = {}
    for pair in PAIRS:
        for half in ("nmos", "pmos"):
            boxes = {node: [drain_box(placed[getattr(by_column[column], half)], side)
                            for column, side in STORAGE[node]] for node in pair}
            found[(pair, half)] = min(distance(first, second) for first in boxes[pair[0]]
                                      for second in boxes[pair[1]])
    return found


def channel_metal(cell):
    """x ranges of the signal Metal1 between the pad bands; the middle ring sides take their metal and contacts
    between them."""
    band = db.Region(lt.box(-1.0, STACK.npad.top, cell.width + 1.0, STACK.ppad.bottom + 0.01))
    found = []
    for shape in (cell.region("Metal1") & band).merged().each():
        bbox = shape.bbox()
        found.append((bbox.left * lt.DBU, bbox.right * lt.DBU))
    merged = []
    for left, right in sorted(found):
        if merged and left <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], right))
        else:
            merged.append((left, right))
    return [(tp.snap(left), tp.snap(right)) for left, right in merged]


def route(cell, x, at, placed, ntap_crossings):
    """Lines, gate joins, straps, bridges and walls, gap by gap."""
    n = {column.name: placed[column.nmos] for column in COLUMNS}
    p = {column.name: placed[column.pmos] for column in COLUMNS}
    cross = ntap_crossings

    # SOURCES TO THE RAILS
    for column in COLUMNS:
        for side, net in (("left", column.left), ("right", column.right)):
            if net == "VSS":
                strap(cell, n[column.name][side], "VSS", cross)
                strap(cell, p[column.name][side], "VDD", cross)

    # CLOCK INPUT: CLK pads joined, CLKB up the gap to the inner N line and the outer P line
    join_gate(cell, n["clock_1"], "pad", "n")
    join_gate(cell, p["clock_1"], "pad", "p")
    wall(cell, x["clock_1"], HEADS["n_pad"][1][0], HEADS["p_pad"][1][1])
    clkb = at["clkb"]
    to_wall(cell, n["clock_1"]["right"], clkb)
    to_wall(cell, p["clock_1"]["right"], clkb)
    wall(cell, clkb, n["clock_1"]["right"][1], HEADS["p_outer"][1][1])
    head(cell, "n_inner", clkb)
    head(cell, "p_outer", clkb)
    join_gate(cell, n["clock_2"], "up", "n")
    join_gate(cell, p["clock_2"], "up", "p")
    line(cell, N_INNER, clkb - HEAD / 2, x["gate_in"] + 0.065)
    transfer = at["transfer"]
    line(cell, P_OUTER, clkb - HEAD / 2, transfer + HEAD / 2)

    # CLKBB down to the outer N line and the inner P line; D through its jogs to the pin
    clkbb = at["clkbb"]
    d_pin = at["d"]
    to_wall(cell, n["clock_2"]["right"], clkbb)
    to_wall(cell, p["clock_2"]["right"], clkbb)
    wall(cell, clkbb, HEADS["n_outer"][1][0], p["clock_2"]["right"][3])
    head(cell, "n_outer", clkbb)
    head(cell, "p_inner", clkbb)
    line(cell, N_OUTER, clkbb - HEAD / 2, x["gate_s"] + 0.065)
    line(cell, P_INNER, clkbb - HEAD / 2, x["keep_clock_s"] + 0.065)
    join_gate(cell, n["d_in"], "jog", "n", d_pin)
    join_gate(cell, p["d_in"], "jog", "p", d_pin)
    wall(cell, d_pin, HEADS["n_jog"][1][0] - 0.05, HEADS["p_jog"][1][1] + 0.05)

    # DB, bridged in both halves and joined across
    bridge(cell, n["d_in"]["right"], n["gate_in"]["left"])
    bridge(cell, p["d_in"]["right"], p["gate_in"]["left"])
    db_wall = tp.snap((n["d_in"]["right"][2] + n["gate_in"]["left"][0]) / 2)
    wall(cell, db_wall, n["gate_in"]["left"][1], p["gate_in"]["left"][3])
    join_gate(cell, n["gate_in"], "up", "n")
    join_gate(cell, p["gate_in"], "down", "p")

    # MB ON THE INNER N LINE, from the input gate to the first copy
    mb_in = at["mb_in"]
    to_wall(cell, n["gate_in"]["right"], mb_in)
    to_wall(cell, p["gate_in"]["right"], mb_in)
    wall(cell, mb_in, n["gate_in"]["right"][1], HEADS["p_jog"][1][1] + 0.05)
    head(cell, "n_inner", mb_in)
    join_gate(cell, n["forward"], "up", "n")
    join_gate(cell, p["forward"], "jog", "p", mb_in)
    line(cell, N_INNER, mb_in - HEAD / 2, x["copy_b"] + 0.065)

    # M, from the forward inverter to the keeper's gate and on the middle line to the second copy
    m_wall = at["m"]
    to_wall(cell, n["forward"]["right"], m_wall)
    to_wall(cell, p["forward"]["right"], m_wall)
    join_gate(cell, n["keep_m"], "jog", "n", m_wall)
    join_gate(cell, p["keep_m"], "jog", "p", m_wall)
    wall(cell, m_wall, n["forward"]["right"][1], p["forward"]["right"][3])
    head(cell, "middle", m_wall)

    # KM, the keeper's inner nodes
    bridge(cell, n["keep_m"]["right"], n["keep_clock"]["left"])
    bridge(cell, p["keep_m"]["right"], p["keep_clock"]["left"])
    join_gate(cell, n["keep_clock"], "down", "n")
    join_gate(cell, p["keep_clock"], "up", "p")

    # MB FROM THE KEEPER, and M into the second copy
    mb_keep = at["mb_keep"]
    m_copy = at["m_copy"]
    to_wall(cell, n["keep_clock"]["right"], mb_keep)
    to_wall(cell, p["keep_clock"]["right"], mb_keep)
    wall(cell, mb_keep, n["keep_clock"]["right"][1], p["keep_clock"]["right"][3])
    head(cell, "n_inner", mb_keep)
    join_gate(cell, n["copy_d"], "jog", "n", m_copy)
    join_gate(cell, p["copy_d"], "jog", "p", m_copy)
    wall(cell, m_copy, HEADS["n_jog"][1][0] - 0.05, HEADS["p_jog"][1][1] + 0.05)
    head(cell, "middle", m_copy)
    line(cell, MIDDLE, m_wall - HEAD / 2, m_copy + HEAD / 2)

    # MBD, bridged and joined across
    join_across(cell, n, p, "copy_d", "gate_sb")
    join_gate(cell, n["gate_sb"], "down", "n")
    join_gate(cell, p["gate_sb"], "up", "p")

    # SB ON THE MIDDLE LINE from its transmission gate; MB up to the first copy's PMOS
    sb_gate = at["sb"]
    mb_copy = at["mb_copy"]
    wall(cell, sb_gate, n["gate_sb"]["right"][1], p["gate_sb"]["right"][3])
    head(cell, "middle", sb_gate)
    head(cell, "n_inner", mb_copy)
    join_gate(cell, p["copy_b"], "jog", "p", mb_copy)
    wall(cell, mb_copy, HEADS["n_inner"][1][0], HEADS["p_jog"][1][1] + 0.05)
    join_gate(cell, n["copy_b"], "up", "n")

    # MBB, bridged and joined across
    join_across(cell, n, p, "copy_b", "gate_s")
    join_gate(cell, n["gate_s"], "down", "n")
    join_gate(cell, p["gate_s"], "up", "p")

    # S ONTO THE INNER N LINE, CLKB handed down to the outer N line, SB from the slave inverter
    s_gate = at["s"]
    sb_slave = at["sb_slave"]
    to_wall(cell, n["gate_s"]["right"], s_gate)
    to_wall(cell, p["gate_s"]["right"], s_gate)
    wall(cell, s_gate, n["gate_s"]["right"][1], p["gate_s"]["right"][3])
    head(cell, "n_inner", s_gate)
    wall(cell, transfer, HEADS["n_outer"][1][0], HEADS["p_outer"][1][1])
    head(cell, "n_outer", transfer)
    head(cell, "p_outer", transfer)
    wall(cell, sb_slave, n["slave"]["left"][1], p["slave"]["left"][3])
    head(cell, "middle", sb_slave)
    line(cell, N_INNER, s_gate - HEAD / 2, x["out_qn"] + 0.065)
    line(cell, N_OUTER, transfer - HEAD / 2, x["keep_clock_s"] + 0.065)
    join_gate(cell, n["slave"], "up", "n")
    join_gate(cell, p["slave"], "up", "p")
    line(cell, P_OUTER, x["slave"] - 0.065, x["out_qn"] + 0.065)

    # SB INTO THE KEEPER'S GATE; KS under the rows
    sb_keep = at["sb_keep"]
    join_gate(cell, n["keep_sb"], "jog", "n", sb_keep)
    join_gate(cell, p["keep_sb"], "jog", "p", sb_keep)
    wall(cell, sb_keep, HEADS["n_jog"][1][0] - 0.05, HEADS["p_jog"][1][1] + 0.05)
    head(cell, "middle", sb_keep)
    # M1.e asks 0.22 um from a rail along a run of more than 1 um
    for half, low, high in (("n", 0.44, 0.60), ("p", 4.29, 4.45)):
        rows = n if half == "n" else p
        left, right = rows["keep_sb"]["right"], rows["keep_clock_s"]["left"]
        if half == "n":
            metal(cell, left[0], low, left[2], left[3])
            metal(cell, right[0], low, right[2], right[3])
        else:
            metal(cell, left[0], left[1], left[2], high)
            metal(cell, right[0], right[1], right[2], high)
        metal(cell, left[0], low, right[2], high)
    join_gate(cell, n["keep_clock_s"], "down", "n")
    join_gate(cell, p["keep_clock_s"], "down", "p")

    # S FROM THE SLAVE'S KEEPER onto both S lines
    s_keep = at["s_keep"]
    to_wall(cell, n["keep_clock_s"]["right"], s_keep)
    to_wall(cell, p["keep_clock_s"]["right"], s_keep)
    wall(cell, s_keep, n["keep_clock_s"]["right"][1], HEADS["p_outer"][1][1])
    head(cell, "n_inner", s_keep)
    head(cell, "p_outer", s_keep)
    join_gate(cell, n["out_qn"], "up", "n")
    join_gate(cell, p["out_qn"], "up", "p")

    # OUTPUTS: QN over its drains, SB into Q's pads, Q beside them
    qn_wall = at["qn"]
    wall(cell, qn_wall, n["out_qn"]["right"][1], p["out_qn"]["right"][3])
    join_gate(cell, n["out_q"], "pad", "n")
    join_gate(cell, p["out_q"], "pad", "p")
    wall(cell, x["out_q"], HEADS["n_pad"][1][0], HEADS["p_pad"][1][1])
    head(cell, "middle", x["out_q"])
    line(cell, MIDDLE, sb_gate - HEAD / 2, x["out_q"] + HEAD / 2)
    q_wall = at["q"]
    to_wall(cell, n["out_q"]["right"], q_wall)
    to_wall(cell, p["out_q"]["right"], q_wall)
    wall(cell, q_wall, n["out_q"]["right"][1], p["out_q"]["right"][3])

    # PINS
    cell.pin("CLK", "Metal1", x["clock_1"] - WIRE / 2, HEADS["n_pad"][1][0], x["clock_1"] + WIRE / 2,
             HEADS["p_pad"][1][1], whole_net=True)
    cell.pin("D", "Metal1", d_pin - WIRE / 2, HEADS["n_jog"][1][0], d_pin + WIRE / 2, HEADS["p_jog"][1][1],
             whole_net=True)
    cell.pin("QN", "Metal1", qn_wall - WIRE / 2, n["out_qn"]["right"][1], qn_wall + WIRE / 2,
             p["out_qn"]["right"][3], whole_net=True)
    cell.pin("Q", "Metal1", q_wall - WIRE / 2, n["out_q"]["right"][1], q_wall + WIRE / 2,
             p["out_q"]["right"][3], whole_net=True)
