import math

from evwell import layout as lt
from evwell import template as tp
from evwell.template import RULES, STACK

SUPPLIES = ("VDD", "VNW", "VSS")
RAILS = {"nmos": "VSS", "pmos": "VDD"}
HOLDERS = {"ev_tiehi": "nmos", "ev_tielo": "pmos"}   # kind of the diode-connected device
DRIVER_FINGERS = 2

# Every device keeps Magic's gate pads, one per finger, joined by a bar on the pad band. A two-finger
# driver has one drain between its fingers, which leaves on the side away from the pads.
BARE = ()


def draw(schematic, generated):
    holder, driver, output = topology(schematic)
    for device in (holder, driver):
        lt.check_finger(device)
    if driver.ng > DRIVER_FINGERS:
        # Two fingers share one drain. A third adds a second drain, and the only free channel
        # beside the device is the one that its sources cross on the way to the rail.
        raise lt.LayoutError(f"{schematic.name}: {driver.name} drives {output} with {driver.ng} fingers, "
                             f"the template joins the drains of at most {DRIVER_FINGERS}")

    source = lt.load_devices(generated.gds)
    shapes = {device.name: centred(lt.device_geometry(source, generated.cells[device.name]))
              for device in (holder, driver)}
    sites, shift = fit(schematic.name, (holder, driver), shapes)
    cell = lt.Cell(schematic.name, sites)

    # DEVICES
    placed = {}
    for device in (holder, driver):
        gate_x = shift + (shapes[device.name]["gates"][0][0] + shapes[device.name]["gates"][0][2]) / 2
        place = lt.place_nmos if device.kind == "nmos" else lt.place_pmos
        placed[device.name] = place(cell, source, generated, device, tp.snap(gate_x))
    hold, drive = placed[holder.name], placed[driver.name]

    # INNER NODE
    for shape in (hold, drive):
        cell.rect("Metal1", *shape["pad"])
    pad = hold["pad"]
    for terminal in drains(hold):
        if holder.kind == "nmos":
            cell.rect("Metal1", terminal[0], terminal[1], terminal[2], STACK.npad.top)
        else:
            cell.rect("Metal1", terminal[0], STACK.ppad.bottom, terminal[2], terminal[3])
        cell.rect("Metal1", min(pad[0], terminal[0]), pad[1], max(pad[2], terminal[2]), pad[3])
    crossing = node_crossing(shift)
    cell.rect("Metal1", crossing[0], STACK.npad.bottom, crossing[1], STACK.ppad.top)

    # SOURCES TO THE RAILS
    vdd_straps = []
    for device, shape in ((holder, hold), (driver, drive)):
        for terminal in sources(shape):
            if device.kind == "nmos":
                cell.rect("Metal1", terminal[0], STACK.vss_rail.top - 0.01, terminal[2], terminal[3])
            else:
                cell.rect("Metal1", terminal[0], terminal[1], terminal[2], STACK.vdd_rail.bottom + 0.01)
                vdd_straps.append((terminal[0], terminal[2]))

    # OUTPUT
    # The strap spans the whole band, as a full finger's terminal does, so that a narrow driver
    # still gives the router a usable pin and meets M1.d.
    terminal = drains(drive)[0]
    if driver.kind == "nmos":
        strap = (terminal[0], min(terminal[1], STACK.nmos.bottom + RULES["Cnt.c"]), terminal[2], terminal[3])
    else:
        strap = (terminal[0], terminal[1], terminal[2], max(terminal[3], STACK.pmos.top - RULES["Cnt.c"]))
    cell.rect("Metal1", *strap)

    lt.draw_template(cell, {"ptap_high": [crossing], "ntap_low": [crossing], "ntap_high": vdd_straps})

    # PINS
    # The strap holds all of the output's Metal1, so the pin needs no whole-net search.
    cell.pin(output, "Metal1", *strap)
    return cell


# SCHEMATIC
def topology(schematic):
    """Holding device, output device and output port of a tie cell."""
    name = schematic.name
    outputs = [port for port in schematic.ports if port not in SUPPLIES]
    nmos, pmos = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(outputs) != 1 or len(nmos) != 1 or len(pmos) != 1:
        raise lt.LayoutError(f"{name}: a tie cell has one output port, one NMOS and one PMOS")
    for device in schematic.devices:
        if device.gate in SUPPLIES:
            raise lt.LayoutError(f"{name}: the gate of {device.name} is tied to {device.gate}, "
                                 f"a tie cell never connects a gate to a rail")

    holders = [device for device in (nmos[0], pmos[0]) if device.drain == device.gate]
    if len(holders) != 1:
        raise lt.LayoutError(f"{name}: exactly one of {nmos[0].name} and {pmos[0].name} must be "
                             f"diode-connected (drain = gate)")
    holder = holders[0]
    driver = pmos[0] if holder is nmos[0] else nmos[0]
    node, output = holder.gate, outputs[0]
    expected = HOLDERS.get(name)
    if expected and holder.kind != expected:
        raise lt.LayoutError(f"{name}: the inner node must be held by a diode-connected {expected.upper()}, "
                             f"not by {holder.name}")
    if node in schematic.ports:
        raise lt.LayoutError(f"{name}: the diode node {node} of {holder.name} must be internal, not a port")
    if driver.gate != node or driver.drain != output:
        raise lt.LayoutError(f"{name}: {driver.name} must have its gate on {node} and its drain on {output}")
    for device in (holder, driver):
        if device.source != RAILS[device.kind]:
            raise lt.LayoutError(f"{name}: the source of {device.name} must be {RAILS[device.kind]}, "
                                 f"not {device.source}")
    return holder, driver, output


# WIDTH
def fit(name, devices, shapes):
    """Least sites that hold both devices centred on one axis, and the axis position nearest the
    middle whose Metal1 crossings stay clear of the ring contact slots."""
    keeps = []
    for device in devices:
        shape = shapes[device.name]
        keeps.append((shape["activ"], tp.NMOS_EDGE if device.kind == "nmos" else tp.PMOS_EDGE))
        if device.kind == "nmos":
            keeps += [(gate, tp.GATE_EDGE) for gate in shape["gates"]]
        keeps += [(metal, tp.METAL_EDGE) for metal in shape["terminals"] + [shape["pad"]]]
    left = max(keep - shape[0] for shape, keep in keeps)
    right = max(shape[2] + keep for shape, keep in keeps)
    least = math.ceil((left + right) / tp.SITE_WIDTH - 1e-9)
    straps = [each for device in devices if device.kind == "pmos" for each in sources(shapes[device.name])]

    # A wide cell has contact slots inside, and at the least width every position may put a
    # source strap on one of them, so up to two more sites are tried.
    for sites in range(least, least + 3):
        width = tp.width(sites)
        low, high = tp.up(left), tp.down(width - right)
        middle = tp.snap((low + high) / 2)
        candidates = sorted((tp.snap(low + step * tp.GRID) for step in range(round((high - low) / tp.GRID) + 1)),
                            key=lambda x: (abs(x - middle), x))
        slots = lt.contact_slots(width)
        for shift in candidates:
            crossings = {"ptap_high": [node_crossing(shift)],
                         "ntap_high": [(shift + each[0], shift + each[2]) for each in straps]}
            try:
                lt.check_slots(crossings, slots)
            except lt.LayoutError:
                continue
            return sites, shift
    raise lt.LayoutError(f"{name}: no position in {least} to {least + 2} sites keeps the Metal1 crossings "
                         f"off the ring contact slots")


def node_crossing(axis):
    return (tp.snap(axis - tp.PAD_WIDTH / 2), tp.snap(axis + tp.PAD_WIDTH / 2))


# DEVICE SHAPES
def centred(geometry):
    """Device geometry moved so that the middle of its Activ lies at x = 0."""
    middle = (geometry["activ"][0] + geometry["activ"][2]) / 2

    def move(shape):
        return (round(shape[0] - middle, 4), shape[1], round(shape[2] - middle, 4), shape[3])

    return {"activ": move(geometry["activ"]), "pad": move(geometry["pad"]),
            "gates": [move(each) for each in geometry["gates"]],
            "terminals": [move(each) for each in geometry["terminals"]]}


def sources(shape):
    return shape["terminals"][0::2]


def drains(shape):
    return shape["terminals"][1::2]
