from evwell import layout as lt
from evwell.cells import inv
from evwell.template import STACK


def stages(schematic):
    """The two inverter stages of a buffer, input port to internal net to output port."""
    nmos, pmos = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos) != 2 or len(pmos) != 2:
        raise lt.LayoutError(f"{schematic.name}: a buffer needs two NMOS and two PMOS, "
                             f"the schematic has {len(nmos)} and {len(pmos)}")
    found = []
    for each in nmos:
        partner = [device for device in pmos if (device.gate, device.drain) == (each.gate, each.drain)]
        if len(partner) != 1:
            raise lt.LayoutError(f"{schematic.name}: {each.name} has no single PMOS with its gate {each.gate} "
                                 f"and drain {each.drain}")
        found.append(inv.check_stage(schematic.name, each, partner[0]))
    if len({each.input for each in found}) != 2:
        raise lt.LayoutError(f"{schematic.name}: both stages share one input")

    outputs = {each.output for each in found}
    heads = [each for each in found if each.input not in outputs]
    if len(heads) != 1:
        raise lt.LayoutError(f"{schematic.name}: the stages do not form a chain")
    first = heads[0]
    second = found[1] if first is found[0] else found[0]
    if first.output != second.input:
        raise lt.LayoutError(f"{schematic.name}: the first stage's output {first.output} does not drive the second")
    if first.input not in schematic.ports or second.output not in schematic.ports:
        raise lt.LayoutError(f"{schematic.name}: the buffer must run from an input port to an output port")
    if first.output in schematic.ports:
        raise lt.LayoutError(f"{schematic.name}: the internal net {first.output} is a port")
    return first, second


def draw(schematic, generated):
    first, second = stages(schematic)
    source = lt.load_devices(generated.gds)
    sites, (first_x, second_x) = inv.plan(schematic.name, source, generated, [first, second], [True, False])

    cell = lt.Cell(schematic.name, sites)
    one = inv.draw_stage(cell, source, generated, first, first_x)
    two = inv.draw_stage(cell, source, generated, second, second_x, own_input=False)

    # INTERNAL NET ALONG BOTH PAD BANDS
    # The first stage's output strap already joins the halves, so the second stage needs no input strap.
    # Both bands run to the far edge of the second stage's gate column, which its two pads share.
    for band in (STACK.npad, STACK.ppad):
        cell.rect("Metal1", one["reach"], band.bottom, two["input"][2], band.top)
    inv.check_edges(cell)

    crossings = {side: one["crossings"][side] + two["crossings"][side] for side in one["crossings"]}
    lt.draw_template(cell, crossings)

    # PINS
    cell.pin(first.input, "Metal1", *one["input"], whole_net=True)
    cell.pin(second.output, "Metal1", *two["output"], whole_net=True)
    return cell
