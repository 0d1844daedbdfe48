from evwell import layout as lt
from evwell import template as tp
from evwell.template import RULES, STACK

SITES = {"ev_inv_1": 4}
GATE_X = 0.86


def draw(schematic, generated):
    nmos, pmos = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos) != 1 or len(pmos) != 1:
        raise lt.LayoutError(f"{schematic.name}: an inverter needs one NMOS and one PMOS")
    nmos, pmos = nmos[0], pmos[0]
    if nmos.gate != pmos.gate or nmos.drain != pmos.drain:
        raise lt.LayoutError(f"{schematic.name}: the NMOS and PMOS must share gate and drain")
    input_net, output_net = nmos.gate, nmos.drain

    cell = lt.Cell(schematic.name, SITES[schematic.name])
    source = lt.load_devices(generated.gds)
    n = lt.place_nmos(cell, source, generated, nmos, GATE_X)
    p = lt.place_pmos(cell, source, generated, pmos, GATE_X)
    n_source, n_drain = n["terminals"][0], n["terminals"][-1]
    p_source, p_drain = p["terminals"][0], p["terminals"][-1]

    # INPUT, PAD TO PAD
    a_left, a_right = n["pad"][0], n["pad"][2]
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
    if y_right > cell.width - tp.METAL_EDGE + 1e-6 or n_source[0] < tp.METAL_EDGE - 1e-6:
        raise lt.LayoutError(f"{schematic.name}: signal metal comes closer than M1.b to the ring at the cell edge")

    lt.draw_template(cell, {
        "ptap_high": [(a_left, a_right), (y_left, y_right)],
        "ntap_low": [(a_left, a_right), (y_left, y_right)],
        "ntap_high": [(p_source[0], p_source[2])],
    })

    # PINS
    cell.pin(input_net, "Metal1", a_left, n["pad"][1], a_right, p["pad"][3], whole_net=True)
    cell.pin(output_net, "Metal1", y_left, n_drain[1], y_right, p_drain[3], whole_net=True)
    return cell
