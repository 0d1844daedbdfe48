import math
from dataclasses import dataclass

from evwell import layout as lt
from evwell import template as tp
from evwell.cdl import Device
from evwell.template import RULES, STACK

# ev_inv_1's gate stays where it was first drawn, so that its layout and LEF stay as released
GATE_X = 0.86
SCRATCH_X = 10.0
SCRATCH_SITES = 256
MORE_SITES = 4     # extra sites tried when every shift puts a crossing on a ring contact slot


@dataclass(frozen=True)
class Stage:
    nmos: Device
    pmos: Device

    @property
    def input(self):
        return self.nmos.gate

    @property
    def output(self):
        return self.nmos.drain

    @property
    def padded(self):
        """Both devices have one finger and keep Magic's gate pads, else the stage is joined on poly bars."""
        return self.nmos.ng == 1 and self.pmos.ng == 1


def check_stage(name, nmos, pmos):
    if nmos.gate != pmos.gate or nmos.drain != pmos.drain:
        raise lt.LayoutError(f"{name}: {nmos.name} and {pmos.name} must share gate and drain")
    if nmos.source != "VSS" or pmos.source != "VDD":
        raise lt.LayoutError(f"{name}: {nmos.name} needs its source on VSS and {pmos.name} on VDD")
    if nmos.gate == nmos.drain or nmos.drain in ("VDD", "VNW", "VSS"):
        raise lt.LayoutError(f"{name}: {nmos.name} and {pmos.name} do not form an inverter")
    for device in (nmos, pmos):
        lt.check_finger(device)
    return Stage(nmos, pmos)


def stage(schematic):
    """The one inverter stage of an inverter cell, from input port to output port."""
    nmos, pmos = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos) != 1 or len(pmos) != 1:
        raise lt.LayoutError(f"{schematic.name}: an inverter needs one NMOS and one PMOS, "
                             f"the schematic has {len(nmos)} and {len(pmos)}")
    found = check_stage(schematic.name, nmos[0], pmos[0])
    for net in (found.input, found.output):
        if net not in schematic.ports:
            raise lt.LayoutError(f"{schematic.name}: net {net} of the inverter is no port")
    return found


# STAGE WIRING
def _pad_wiring(cell, n, p, own_input):
    """Both devices single-fingered with Magic's gate pads: input pad to pad, output strap beside the pads."""
    n_source, n_drain = n["terminals"][0], n["terminals"][-1]
    p_source, p_drain = p["terminals"][0], p["terminals"][-1]
    a_left, a_right = n["pad"][0], n["pad"][2]
    if own_input:
        cell.rect("Metal1", a_left, n["pad"][1], a_right, p["pad"][3])

    # SOURCES TO THE RAILS
    cell.rect("Metal1", n_source[0], STACK.vss_rail.top - 0.01, n_source[2], n_source[3])
    cell.rect("Metal1", p_source[0], p_source[1], p_source[2], STACK.vdd_rail.bottom + 0.01)

    # OUTPUT, DRAIN TO DRAIN BESIDE THE PADS
    y_left = tp.snap(a_right + RULES["M1.b"])
    y_right = max(n_drain[2], p_drain[2], tp.snap(y_left + RULES["M1.a"]))
    cell.rect("Metal1", y_left, n_drain[1], y_right, p_drain[3])
    cell.rect("Metal1", n_drain[0], n_drain[1], y_right, n_drain[3])
    cell.rect("Metal1", p_drain[0], p_drain[1], y_right, p_drain[3])

    middle = [(y_left, y_right)]
    if own_input:
        middle.insert(0, (a_left, a_right))
    return {
        "input": (a_left, n["pad"][1], a_right, p["pad"][3]),
        "output": (y_left, n_drain[1], y_right, p_drain[3]),
        "reach": y_left,
        "crossings": {"ptap_high": middle, "ntap_low": list(middle), "ntap_high": [(p_source[0], p_source[2])]},
    }


def _bar_wiring(cell, n, p, own_input):
    """Fingered devices: gates on a poly bar contacted above the first source, drains joined along the
    pad bands, one output strap across the middle at the first drain."""
    n_terminals, p_terminals = n["terminals"], p["terminals"]
    for n_terminal, p_terminal in zip(n_terminals, p_terminals):
        if abs((n_terminal[0] + n_terminal[2]) - (p_terminal[0] + p_terminal[2])) > 1e-6:
            raise lt.LayoutError("the NMOS and PMOS terminals of a stage do not line up")
    column = tp.snap((n_terminals[0][0] + n_terminals[0][2]) / 2)
    n_pad = lt.gate_bar(cell, n, STACK.npad, column)
    p_pad = lt.gate_bar(cell, p, STACK.ppad, column)
    input_strap = (n_pad[0], n_pad[1], n_pad[2], p_pad[3])
    if own_input:
        cell.rect("Metal1", *input_strap)

    # SOURCES TO THE RAILS
    for terminal in n_terminals[0::2]:
        cell.rect("Metal1", terminal[0], STACK.vss_rail.top - 0.01, terminal[2], terminal[3])
    for terminal in p_terminals[0::2]:
        cell.rect("Metal1", terminal[0], terminal[1], terminal[2], STACK.vdd_rail.bottom + 0.01)

    # DRAINS ALONG THE PAD BANDS
    n_drains, p_drains = n_terminals[1::2], p_terminals[1::2]
    for terminal in n_drains:
        cell.rect("Metal1", terminal[0], terminal[1], terminal[2], STACK.npad.top)
    for terminal in p_drains:
        cell.rect("Metal1", terminal[0], STACK.ppad.bottom, terminal[2], terminal[3])
    cell.rect("Metal1", n_drains[0][0], STACK.npad.bottom, n_drains[-1][2], STACK.npad.top)
    cell.rect("Metal1", p_drains[0][0], STACK.ppad.bottom, p_drains[-1][2], STACK.ppad.top)

    # OUTPUT ACROSS THE MIDDLE
    output = (n_drains[0][0], n_drains[0][1], n_drains[0][2], p_drains[0][3])
    cell.rect("Metal1", *output)

    middle = [(output[0], output[2])]
    if own_input:
        middle.insert(0, (input_strap[0], input_strap[2]))
    return {
        "input": input_strap,
        "output": output,
        "reach": n_drains[0][0],
        "crossings": {"ptap_high": middle, "ntap_low": list(middle),
                      "ntap_high": [(terminal[0], terminal[2]) for terminal in p_terminals[0::2]]},
    }


def draw_stage(cell, source, generated, stage, gate_x, own_input=True):
    """Place a stage's devices with their first gate at gate_x and wire it. own_input=False leaves out the
    input strap across the middle, for a stage whose input arrives along both pad bands."""
    n = lt.place_nmos(cell, source, generated, stage.nmos, gate_x)
    p = lt.place_pmos(cell, source, generated, stage.pmos, gate_x)
    if stage.padded != bool(n["pad"] and p["pad"]):
        raise lt.LayoutError(f"{cell.name}: Magic's gate pads on {stage.nmos.name} and {stage.pmos.name} do not "
                             f"match their finger counts")
    wiring = _pad_wiring if stage.padded else _bar_wiring
    return dict(wiring(cell, n, p, own_input), n=n, p=p)


# PLACEMENT
def measure(source, generated, stage, own_input=True):
    """Extents of a drawn stage relative to its first gate: Activ of each half, Metal1, poly and crossings."""
    scratch = lt.Cell("scratch", SCRATCH_SITES)
    drawn = draw_stage(scratch, source, generated, stage, SCRATCH_X, own_input)

    def span(box):
        return (round(box[0] - SCRATCH_X, 4), round(box[2] - SCRATCH_X, 4))

    def bbox(layer):
        found = scratch.region(layer).bbox()
        return span((found.left * lt.DBU, 0, found.right * lt.DBU, 0))

    return {
        "nmos": span(drawn["n"]["activ"]), "pmos": span(drawn["p"]["activ"]),
        "Metal1": bbox("Metal1"), "GatPoly": bbox("GatPoly"),
        "crossings": {side: [span((left, 0, right, 0)) for left, right in ranges]
                      for side, ranges in drawn["crossings"].items()},
    }


def spacing(before, after):
    """Least distance between the first gates of two stages side by side."""
    return max(max(before["nmos"][1], before["pmos"][1]) + RULES["Act.b"] - min(after["nmos"][0], after["pmos"][0]),
               before["Metal1"][1] + RULES["M1.b"] - after["Metal1"][0],
               before["GatPoly"][1] + RULES["Gat.b"] - after["GatPoly"][0])


def plan(name, source, generated, stages, own_inputs, fixed=None):
    """First-gate positions of stages drawn left to right, each at the least spacing from the one before,
    and the least number of sites that holds them with the template's keep-outs at both edges.
    The stages are centred in the spare width, or the first gate is put at fixed."""
    extents = [measure(source, generated, each, own) for each, own in zip(stages, own_inputs)]
    offsets = [0.0]
    for before, after in zip(extents, extents[1:]):
        offsets.append(tp.up(offsets[-1] + spacing(before, after)))
    placed = list(zip(offsets, extents))

    edges = {"nmos": tp.NMOS_EDGE, "pmos": tp.PMOS_EDGE, "Metal1": tp.METAL_EDGE}
    least = tp.up(max(edges[key] - offset - extent[key][0] for offset, extent in placed for key in edges))
    if fixed is not None and fixed < least - 1e-6:
        raise lt.LayoutError(f"{name}: a first gate at {fixed} um leaves the room between the rings")
    first = least if fixed is None else fixed
    need = max(first + offset + extent[key][1] + edges[key] for offset, extent in placed for key in edges)
    least_sites = math.ceil(need / tp.SITE_WIDTH - 1e-6)

    # A crossing must not take a ring contact slot, so other shifts, then wider cells, are tried
    for sites in range(least_sites, least_sites + MORE_SITES + 1):
        width = tp.width(sites)
        spare = 0.0 if fixed is not None else tp.down(width - need)
        steps = range(round(spare / tp.GRID) + 1)
        for shift in sorted((tp.snap(step * tp.GRID) for step in steps), key=lambda shift: abs(shift - spare / 2)):
            gates = [tp.snap(first + shift + offset) for offset in offsets]
            crossings = {}
            for gate, (offset, extent) in zip(gates, placed):
                for side, ranges in extent["crossings"].items():
                    crossings.setdefault(side, []).extend((gate + left, gate + right) for left, right in ranges)
            try:
                lt.check_slots(crossings, lt.contact_slots(width))
            except lt.LayoutError:
                continue
            return sites, gates
    raise lt.LayoutError(f"{name}: every placement puts a Metal1 crossing on a ring contact slot")


def check_edges(cell):
    """Signal Metal1 must keep M1.b from the ring metal at both cell edges."""
    metal = cell.region("Metal1").bbox()
    left, right = metal.left * lt.DBU, metal.right * lt.DBU
    if left < tp.METAL_EDGE - 1e-6 or right > cell.width - tp.METAL_EDGE + 1e-6:
        raise lt.LayoutError(f"{cell.name}: signal metal comes closer than M1.b to the ring at the cell edge")


# CELL
def draw(schematic, generated):
    found = stage(schematic)
    source = lt.load_devices(generated.gds)
    sites, (gate_x,) = plan(schematic.name, source, generated, [found], [True],
                            fixed=GATE_X if found.padded else None)

    cell = lt.Cell(schematic.name, sites)
    drawn = draw_stage(cell, source, generated, found, gate_x)
    check_edges(cell)
    lt.draw_template(cell, drawn["crossings"])

    # PINS
    cell.pin(found.input, "Metal1", *drawn["input"], whole_net=True)
    cell.pin(found.output, "Metal1", *drawn["output"], whole_net=True)
    return cell
