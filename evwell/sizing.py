import argparse
import math
import re
import statistics
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from itertools import count
from pathlib import Path

from scipy import optimize

from evwell import capacitance, cdl, characterise, kit, logic, ngspice
from evwell import template as tp
from evwell.cells import dff

# BENCH CONDITIONS, the tt corner
CORNER = "mos_tt"
VDD = 1.2
TEMP = 25
SLEW_NS = 0.06             # input slew, 20 to 80 %
RAMP_NS = SLEW_NS / 0.6    # the same ramp from 0 to 100 %
EDGE_NS = (1.0, 3.0)       # input rises, then falls
POWER_WINDOW_NS = (0.5, 4.5)
PERIOD_NS = POWER_WINDOW_NS[1] - POWER_WINDOW_NS[0]
STOP_NS = 5.0
TIE_STOP_NS = 2.0

# TABLE POINTS, positions of slew and load in the delay index, its last added
TABLE_INDEX = (0, 4, 8)
TABLE_CORNERS = ("tt", "ss")
TABLE_MATCH_PCT = 3.0      # below the library's 5 %, to leave room for extraction

# INPUT CAPACITANCE BOUND, in every view that make lib builds, against the kit twin's extracted cell on our
# characteriser
CAPACITANCE_BOUND = capacitance.BOUND
KIT_FOLDER = characterise.ROOT / "build" / "kit"
# Our template's wiring on one input, fF: the extracted less the schematic figure of ev_inv_1 and ev_buf_2, the
# larger of the two, from python -m evwell.sizing --wiring on 2026-12-21 (doc/sizing.md).
TEMPLATE_WIRING_FF = {"tt": 0.448, "ss": 0.516, "tt_vnw_low": 0.431, "tt_vnw_high": 0.463, "ss_vnw_low": 0.496,
                      "ss_vnw_high": 0.532}

# FLIP-FLOP BENCH, the thesis's 10 MHz clock
CLOCK_PERIOD_NS = 100.0
CLOCK_EDGES_NS = tuple(CLOCK_PERIOD_NS * (number + 0.25) for number in range(3))   # CLK 50 %, the first sets the state
CLOCK_HIGH_NS = CLOCK_PERIOD_NS / 2
AMPLE_SETUP_NS = CLOCK_PERIOD_NS / 8
FLOP_LOAD_FF = 5.0         # on Q and on QN alike
FLOP_PINS = {"CLK": "clk", "D": "d", "Q": "q", "QN": "qn"}
FLOP_EDGES = ("Q rise", "Q fall", "QN rise", "QN fall")
# Pairs of delays that the weak bound pulls together: each output's own edges, and Q against QN at each clock edge.
FLOP_PAIRS = {"Q": ("Q rise", "Q fall"), "QN": ("QN rise", "QN fall"), "Q and QN as Q rises": ("Q rise", "QN fall"),
              "Q and QN as Q falls": ("Q fall", "QN rise")}
FLOP_POOL = 4              # ngspice processes at once

# FLIP-FLOP CHECKS AT TT AND SS
# D moves this long before each clock edge of the ss check: sg13g2_dfrbp_1's lesser setup at ss on this bench, from
# python -m evwell.sizing ev_dff_qqn (doc/sizing.md). The sizer stops when the kit's figure has moved away from it.
CHECK_SETUP_NS = 0.198
CHECK_CORNER = "ss"
RAIL_SHARE = characterise.RAIL_SHARE   # of VDD, how close a captured output lies to its rail before the next edge
HELD_SHARE = 0.2           # of VDD, the least move of the master's held node that fails

# SETUP AND HOLD AT SS, for the report
PUSH_OUT = 0.1             # a passing point's CLK-to-output delays, over those at ample margin, less one
SETUP_BRACKET_NS = (-0.1, 0.6)
HOLD_BRACKET_NS = (-0.6, 0.1)
HALVINGS = 9               # runs after the two bracket ends; 1.4 ps across these brackets

# COST LEVELS
# A strong bound that fails outweighs an unmatched edge, and both outweigh power short of a factor of e**10.
STRONG = 100.0
WEAK = 10.0

# SEARCH
ANNEALING_SHARE = 0.6      # of the objective calls; the pattern search takes the rest
PATTERN_STEP = 0.08        # um, halved down to the grid

FINGER_LEAST = tp.LEAST_FINGER
FINGER_MOST = {"nmos": tp.NMOS_BAND, "pmos": tp.PMOS_BAND}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Target:
    cell: str
    kit: str                    # kit cell of the same function and drive
    kind: str                   # gate, tiehi or tielo
    load_ff: float              # fixed capacitor on the output
    delay_factor: float = 1.0   # bound on every edge over the kit's slower edge
    match_pct: float = 5.0      # rise and fall delays, difference over mean
    budget: int = 200           # objective calls
    inverting: bool = True
    fingers: dict = field(default_factory=dict)   # device -> most fingers, else the schematic's ng
    widest: dict = field(default_factory=dict)    # device or kind -> most total width, um
    fixed: dict = field(default_factory=dict)     # device -> total width, um, not searched
    tied: dict = field(default_factory=dict)      # device -> the device whose width it takes
    held: str = ""                                # flip-flop: the master node that the keeper holds while CLK is high
    kit_held: str = ""                            # the same node in the kit cell
    kit_nets: dict = field(default_factory=dict)  # kit port -> our port whose net it shares on every bench
    sides: dict = field(default_factory=dict)     # input -> other inputs' levels while its capacitance is measured
    layout: str = ""            # flip-flop: committed wiring of its last extraction, which the bench netlist carries
    grid: float = tp.GRID       # um, of the searched finger widths


TARGETS = {
    "ev_inv_1": Target("ev_inv_1", "sg13g2_inv_1", "gate", 10.0),
    "ev_inv_4": Target("ev_inv_4", "sg13g2_inv_4", "gate", 40.0),
    "ev_buf_2": Target("ev_buf_2", "sg13g2_buf_2", "gate", 20.0, budget=800, inverting=False,
                       fingers={"MN1": 2, "MP1": 2}),
    "ev_tiehi": Target("ev_tiehi", "sg13g2_tiehi", "tiehi", 10.0, match_pct=0.0, fingers={"MP1": 2}),
    "ev_tielo": Target("ev_tielo", "sg13g2_tielo", "tielo", 10.0, match_pct=0.0, fingers={"MN1": 2}),
    # The keepers stay at the least width so that no sizing lets them overpower a transmission gate. The widest
    # devices are what the layout's columns hold, and the output pairs are tied so that Q and QN stay alike.
    "ev_dff_qqn": Target("ev_dff_qqn", "sg13g2_dfrbp_1", "flipflop", FLOP_LOAD_FF, budget=170,
                         widest=dff.widest(),
                         fixed=dict.fromkeys(("MN6", "MN7", "MP6", "MP7", "MN13", "MN14", "MP13", "MP14"),
                                             FINGER_LEAST),
                         tied={"MN9": "MN8", "MP9": "MP8", "MN11": "MN10", "MP11": "MP10", "MN16": "MN15",
                               "MP16": "MP15"},
                         held="MB", kit_held="net6", kit_nets={"Q_N": "QN", "RESET_B": "VDD"},
                         sides={"D": {"CLK": 0}, "CLK": {"D": 0}}, layout="cells/ev_dff_qqn.wiring",
                         grid=tp.FINGER_GRID),
}


@dataclass
class Figures:
    power: float              # W, the cell's own supplies
    delays: dict              # edge of the output (rise, fall) -> s; a tie cell's recovery
    sizes: tuple = ()
    matches: dict = field(default_factory=dict)   # (corner, part, point) -> rise and fall mismatch, %
    capacitance: dict = field(default_factory=dict)   # (corner, input) -> fF on the schematic
    captures: dict = field(default_factory=dict)      # (corner, clock edge) -> farther output from its rail, over VDD
    moves: dict = field(default_factory=dict)         # corner -> largest move of the held node over VDD
    constraints: dict = field(default_factory=dict)   # (setup or hold, D rises) -> s at ss

    @property
    def medians(self):
        """Median mismatch over the table points of each corner and part (the output or one stage)."""
        grouped = {}
        for (corner, part, _), pct in self.matches.items():
            grouped.setdefault((corner, part), []).append(pct)
        return {key: statistics.median(found) for key, found in grouped.items()}

    @property
    def mismatch_pct(self):
        if set(self.delays) != {"rise", "fall"}:
            return 0.0
        return spread(self.delays["rise"], self.delays["fall"])

    @property
    def skews(self):
        """Q against QN at the clock edge where Q rises and where it falls, s."""
        return {edge: abs(self.delays[f"Q {edge}"] - self.delays[f"QN {other}"])
                for edge, other in (("rise", "fall"), ("fall", "rise"))}

    @property
    def bench_mismatches(self):
        """Each pair of bench delays that the weak bound pulls together, difference over mean, %."""
        if set(self.delays) == set(FLOP_EDGES):
            return {part: spread(*(self.delays[edge] for edge in pair)) for part, pair in FLOP_PAIRS.items()}
        return {"out": self.mismatch_pct}


def spread(first, second):
    return 200.0 * abs(first - second) / (first + second)


@dataclass(frozen=True)
class Bounds:
    delay: float              # s, every edge
    match_pct: float          # 0 for no pull
    power: float              # W, the kit cell's, to scale the objective
    capacitance: dict = field(default_factory=dict)   # (corner, input) -> the kit twin's extracted fF
    wiring: dict = field(default_factory=dict)        # corner -> fF that the template adds to each input
    checks: tuple = ()        # corners whose captures and held-node move must be measured


# COST
def loading(figures, bounds):
    """Each input's extracted estimate, the schematic figure plus the template's wiring, over the bound."""
    found = {}
    for (corner, pin), value in figures.capacitance.items():
        if (corner, pin) not in bounds.capacitance or corner not in bounds.wiring:
            raise SizingError(f"no capacitance bound for {pin} at {corner}")
        found[(corner, pin)] = (value + bounds.wiring[corner]) / (CAPACITANCE_BOUND * bounds.capacitance[(corner, pin)])
    missing = sorted(set(bounds.capacitance) - set(figures.capacitance))
    if missing:
        raise SizingError(f"no capacitance measured for {missing[0][1]} at {missing[0][0]}")
    return found


def violations(figures, bounds):
    """Each strong bound that a sizing misses, by how much: the delay of every edge, the capacitance of
    every input, and a flip-flop's captures and held node."""
    over = {edge: delay / bounds.delay for edge, delay in figures.delays.items() if delay > bounds.delay}
    over |= {f"{pin} at {corner}": ratio for (corner, pin), ratio in loading(figures, bounds).items() if ratio > 1}
    for corner in bounds.checks:
        if corner not in figures.moves or corner not in {place for place, _ in figures.captures}:
            raise SizingError(f"no capture check at {corner}")
    over |= {f"capture at {corner}, clock edge {edge}": share / RAIL_SHARE
             for (corner, edge), share in figures.captures.items() if share > RAIL_SHARE}
    over |= {f"held node at {corner}": move / HELD_SHARE
             for corner, move in figures.moves.items() if move >= HELD_SHARE}
    return over


def unmatched(figures, bounds):
    """Each mismatch past its weak bound, over that bound: the bench point's, and the median over the table
    points of the output and of every stage at each corner."""
    if not bounds.match_pct:
        return {}
    found = {("bench", part): (pct, bounds.match_pct) for part, pct in figures.bench_mismatches.items()}
    found |= {key: (pct, TABLE_MATCH_PCT) for key, pct in figures.medians.items()}
    return {key: pct / bound for key, (pct, bound) in found.items() if pct > bound}


def cost(figures, bounds):
    """Strong bounds first, then the weak edge matches, then the log of power, in the manner of the
    statistical sizing paper, section 3."""
    over = violations(figures, bounds)
    if over:
        return STRONG + sum(math.log(ratio) for ratio in over.values())
    if figures.power <= 0:
        raise SizingError(f"power {figures.power:g} W is not positive")
    power = math.log(figures.power / bounds.power)

    # Matching hardly depends on the scale of a cell, so power still counts while a match is missed, or the
    # widths would drift up unchecked.
    weak = unmatched(figures, bounds)
    if weak:
        return WEAK + sum(math.log(ratio) for ratio in weak.values()) + power
    return power


def best(found, bounds):
    """The least costly figures; the first one seen wins a tie."""
    found = list(found)
    if not found:
        raise SizingError("no sizing was simulated")
    return min(found, key=lambda figures: cost(figures, bounds))


# NETLISTS
def split(total, kind, grid=tp.GRID):
    """Finger count and finger width on the grid for a total width: as few fingers as the band allows."""
    count = max(1, math.ceil(total / FINGER_MOST[kind] - 1e-9))
    width = round(round(total / count / grid) * grid, 4)
    return count, max(width, FINGER_LEAST)


def resized(schematic, totals, grid=tp.GRID):
    """Each device with its finger count and finger width, from new total widths keyed by name."""
    devices = []
    for device in schematic.devices:
        if device.name in totals:
            devices.append((device, *split(totals[device.name], device.kind, grid)))
        else:
            devices.append((device, device.ng, device.w / device.ng))
    return devices


def device_lines(schematic, totals, prefix="", drawn=False):
    """Device lines at new widths; drawn adds each source's and drain's diffusion as Magic draws it, and drops the
    model's own estimate of the wiring at the gate, as the extracted netlist does."""
    lines = []
    for device, count, width in resized(schematic, totals):
        model = "sg13_lv_nmos" if device.kind == "nmos" else "sg13_lv_pmos"
        line = (f"{prefix}{device.name} {device.drain} {device.gate} {device.source} {device.body} {model} "
                f"w={round(width * count, 4):g}u l={device.l:g}u ng={count} m={device.m}")
        if drawn:
            if count != 1:
                raise SizingError(f"{device.name}: the drawn diffusion is known for a single finger only")
            area, perimeter = diffusion(width)
            line += (f" ad={round(area, 6):g}p as={round(area, 6):g}p pd={round(perimeter, 4):g}u "
                     f"ps={round(perimeter, 4):g}u pre_layout=0")
        lines.append(line)
    return lines


def spice_subckt(schematic, totals=None, wiring=None):
    """The schematic at new widths; with a cell's wiring, fF by net, also its drawn diffusion and that wiring
    to VSS."""
    lines = [f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    lines += device_lines(schematic, totals or {}, "X", drawn=wiring is not None)
    lines += [f"Cwire_{net} {net} VSS {value:g}f" for net, value in (wiring or {}).items()]
    return "\n".join(lines + [".ends"]) + "\n"


# LAYOUT LOADS
# A single finger as Magic's device generator draws it: each source and drain 0.34 um long, or, on a finger
# narrower than a contact with its Activ enclosure, that contact square on a 0.07 um neck.
DIFFUSION_LENGTH = 0.34
CONTACT_SQUARE = round(tp.RULES["Cnt.a"] + 2 * tp.RULES["Cnt.c"], 4)
NECK = 0.07
SUPPLIES = ("VDD", "VNW", "VSS")


def diffusion(width):
    """Area (um2) and perimeter (um) of one source or drain of a single finger."""
    if width >= CONTACT_SQUARE:
        return width * DIFFUSION_LENGTH, 2 * (width + DIFFUSION_LENGTH)
    return CONTACT_SQUARE ** 2 + NECK * width, 4 * CONTACT_SQUARE + 2 * NECK


def schematic_nets(schematic):
    return {net for device in schematic.devices for net in (device.drain, device.gate, device.source)} | \
        set(schematic.ports)


def wired_nets(schematic):
    """The nets that carry layout wiring on the bench: all but the supplies and the inputs."""
    inputs, _ = flop_pins(schematic)
    return schematic_nets(schematic) - set(SUPPLIES) - set(inputs)


def extracted_wiring(schematic, netlist):
    """Capacitance on each net but the supplies and the inputs in an extracted netlist, fF, a coupling capacitor
    counted on both of its nets. The inputs' wiring is the template's, which the capacitance bound adds."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SizingError(f"{netlist}: no extracted netlist, run make extract")
    by_name = {net.lower(): net for net in schematic_nets(schematic)}
    found = dict.fromkeys(sorted(wired_nets(schematic)), 0.0)
    units = {"a": 1e-3, "f": 1.0, "p": 1e3, "": 1e15}
    text = netlist.read_text()
    if subckt_ports(text, schematic.name) is None:
        raise SizingError(f"{netlist}: no subcircuit {schematic.name}")
    capacitors = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        capacitors += 1
        fields = line.split()
        value = re.fullmatch(rf"({NUMBER})([afp]?)F?", fields[3], re.I) if len(fields) == 4 else None
        if not value:
            raise SizingError(f"{netlist}:{number}: not a capacitor line: {line}")
        for net in fields[1:3]:
            if net.lower() not in by_name:
                raise SizingError(f"{netlist}:{number}: net {net} is not in the schematic")
            if by_name[net.lower()] in found:
                found[by_name[net.lower()]] += float(value.group(1)) * units[value.group(2).lower()]
    if not capacitors:
        raise SizingError(f"{netlist}: no capacitor, so the extraction carries no wiring")
    return {net: round(value, 4) for net, value in found.items()}


def write_wiring(schematic, netlist, out):
    wiring = extracted_wiring(schematic, netlist)
    lines = [f"# Generated by python -m evwell.sizing --layout {schematic.name} from {netlist}.",
             "# fF to VSS on the sizer's bench, a coupling capacitor counted on both of its nets.", "[wiring_ff]"]
    Path(out).write_text("\n".join(lines + [f"{net} = {value}" for net, value in wiring.items()]) + "\n")
    return wiring


def read_wiring(schematic, path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())["wiring_ff"]
    except FileNotFoundError as error:
        raise SizingError(f"{path}: no wiring, run python -m evwell.sizing --layout {schematic.name}") from error
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise SizingError(f"{path}: no [wiring_ff] table ({error})") from error
    expected = wired_nets(schematic)
    if set(table) != expected:
        wrong = sorted(set(table) ^ expected)
        raise SizingError(f"{path}: the wiring and the schematic's nets differ in {', '.join(wrong)}")
    bad = [net for net, value in table.items()
           if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0]
    if bad:
        raise SizingError(f"{path}: {bad[0]} needs a capacitance of 0 fF or more")
    return {net: float(value) for net, value in sorted(table.items())}


def subckt_ports(text, name):
    """Port order of a subcircuit in a SPICE netlist, or None when the netlist lacks it."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    return found.group(1).split() if found else None


def kit_ports(name):
    """Port order of a kit cell, from the kit's SPICE netlist."""
    ports = subckt_ports(kit_netlist().read_text(), name)
    if ports is None:
        raise SizingError(f"the kit has no cell {name}")
    return ports


# BENCH DECKS
def kit_netlist():
    return kit.stdcell(SizingError, "spice", "sg13g2_stdcell.spice")


def connect(ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SizingError(f"the bench cannot connect {', '.join(missing)}")
    return " ".join(nets[port] for port in ports)


def header(cell, include):
    return f"* evwell sizing bench, {cell}\n.lib cornerMOSlv.lib {CORNER}\n{include}\n.temp {TEMP}\n.option reltol=1e-4\n\n"


def gate_deck(cell, ports, input_pin, output_pin, load_ff, include):
    """The cell drives an identical copy and a fixed load; its own supply gives the power."""
    rise, fall = EDGE_NS
    ramp = RAMP_NS
    dut = {input_pin: "a", output_pin: "y", "VDD": "vdd_dut", "VNW": "vdd_dut", "VSS": "0"}
    copy = {input_pin: "y", output_pin: "z", "VDD": "vdd_load", "VNW": "vdd_load", "VSS": "0"}
    return header(cell, include) + f"""vdut vdd_dut 0 {VDD}
vload vdd_load 0 {VDD}
vin a 0 pwl(0 0 {rise}n 0 {rise + ramp:.4f}n {VDD} {fall}n {VDD} {fall + ramp:.4f}n 0)
xdut {connect(ports, dut)} {cell}
xcopy {connect(ports, copy)} {cell}
cload y 0 {load_ff}f

.tran 1p {STOP_NS}n
.meas tran in_rise when v(a)={VDD / 2} rise=1
.meas tran in_fall when v(a)={VDD / 2} fall=1
.meas tran out_rise when v(y)={VDD / 2} rise=1
.meas tran out_fall when v(y)={VDD / 2} fall=1
.meas tran iavg avg i(vdut) from={POWER_WINDOW_NS[0]}n to={POWER_WINDOW_NS[1]}n
.end
"""


def tie_deck(cell, ports, output_pin, high, load_ff, include):
    """One copy starts with its output at the wrong rail and must pull it back. A second copy on its
    own supply starts at its DC point and gives the leakage, because the first one's diode-connected
    gate node settles for nanoseconds after the step."""
    dut = {output_pin: "y", "VDD": "vdd_dut", "VNW": "vdd_dut", "VSS": "0"}
    still = {output_pin: "y_still", "VDD": "vdd_still", "VNW": "vdd_still", "VSS": "0"}
    start, settled = (0, 0.9 * VDD) if high else (VDD, 0.1 * VDD)
    edge = "rise" if high else "fall"
    return header(cell, include) + f"""vdut vdd_dut 0 {VDD}
vstill vdd_still 0 {VDD}
xdut {connect(ports, dut)} {cell}
xstill {connect(ports, still)} {cell}
cload y 0 {load_ff}f
cstill y_still 0 {load_ff}f
.ic v(y)={start}

.tran 1p {TIE_STOP_NS}n
.meas tran out_{edge} when v(y)={settled:.4f} {edge}=1
.meas tran ileak avg i(vstill) from=0 to={TIE_STOP_NS}n
.end
"""


# TABLE POINT DECKS
def table_points():
    """(row, column) positions of the points in the delay index, the first and last of each axis included."""
    slews, loads = characterise.delay_index()
    return tuple((row, column) for row in (*TABLE_INDEX, len(slews) - 1) for column in (*TABLE_INDEX, len(loads) - 1))


def stages(schematic, input_pin, output_pin):
    """The chain from the input to the output as (stage input net, stage output net), traced back through
    the gates of the devices on each net."""
    chain, net = [], output_pin
    while net != input_pin:
        gates = {device.gate for device in schematic.devices if net in (device.drain, device.source)} - {net}
        if len(gates) != 1 or any(net == later for _, later in chain):
            raise SizingError(f"{schematic.name}: {net} is not driven by one stage "
                              f"(gates {', '.join(sorted(gates)) or 'none'})")
        chain.insert(0, (gates.pop(), net))
        net = chain[0][0]
    return chain


def table_deck(cell, ports, input_pin, output_pin, nodes, corner, input_rises, drive, include):
    """The table points of one input edge at one corner in one process, with the characteriser's ramp, load,
    step and thresholds. Every stage node is timed too, so that each stage's own edges can be compared."""
    vdd = corner.vdd
    begin, end = (0, vdd) if input_rises else (vdd, 0)
    start = characterise.START_NS
    rule = characterise.step_rule()
    nets = {input_pin: "in", output_pin: "out", "VDD": "vdd", "VNW": "vnw", "VSS": "0"}
    deck = (f"* evwell sizing table points, {cell}, input {'rise' if input_rises else 'fall'}, {corner.name}\n"
            f".lib cornerMOSlv.lib {corner.section}\n{include}\n.temp {corner.temp:g}\n\n"
            f"vvdd vdd 0 {vdd:g}\nvvnw vnw 0 {corner.vnw:g}\n.param ramp=1e-10 load=1e-15\n"
            f"vin in 0 pwl(0 {begin:g} {start:g}n {begin:g} "
            f"{characterise.ramp_corners(rule, f'{start:g}n', 'ramp', begin, end)})\n"
            f"xdut {connect(ports, nets)} {cell}\ncload out 0 {{load}}\n")
    level = vdd * characterise.DELAY_LEVEL
    probes = ["in", *(f"xdut.{node}" for node in nodes), "out"]
    names = [f"t_{number}" for number in range(len(probes))]
    deck += characterise.step_options(rule) + "\n.control\n"

    # loads, stop time and step as the characteriser sets them for a cell of this drive
    timing = characterise.Cell(cell, ports, [input_pin], [output_pin], {}, 0.0, drive, None)
    slews = characterise.delay_index()[0]
    points = [(str(number), slews[row], timing.loads[column]) for number, (row, column) in enumerate(table_points())]
    # the output's own slew, only for a rule that takes the step from it
    edges = "" if rule.edge_share is None else "".join(
        f"meas tran t_edge_{side} when v(out)={vdd * share:g} cross=1\n"
        for side, share in zip(("low", "high"), characterise.SLEW_LEVELS))
    for number, (_, slew, load) in enumerate(points):
        ramp = slew / characterise.RAMP_SHARE
        stop = characterise.stop_ns(timing, ramp, load)
        deck += (f"alterparam ramp={ramp * 1e-9:.6e}\nalterparam load={load * 1e-12:.6e}\nreset\n"
                 + characterise.step_lines(rule, timing, points, number)
                 + f"tran $step {stop:.6f}n 0 $step\n"
                 + "".join(f"meas tran {name} when v({probe})={level:g} cross=1\n"
                           for name, probe in zip(names, probes))
                 + edges
                 + characterise.edge_lines(rule, number, "t_edge_low", "t_edge_high")
                 + f'echo "point {number} {" ".join(f"$&{name}" for name in names)}"\n')
    return deck + ".endc\n.end\n"


def table_matches(corner, nodes, rising, falling):
    """Mismatch at every table point after the rising and the falling input: of the output, over the mean of
    its two delays, and of each stage when there are several, over the same mean, because a stage's own delay
    can be negative at a slow input edge."""
    probes = [*nodes, "out"]
    found = {}
    for number in range(len(table_points())):
        times = [edge[(str(number),)] for edge in (rising, falling)]
        delays = [time[-1] - time[0] for time in times]
        mean = sum(delays) / 2
        if mean <= 0:
            raise SizingError(f"{corner}, table point {number}: the output delays have no positive mean")
        found[(corner, "out", number)] = 100.0 * abs(delays[0] - delays[1]) / mean
        if nodes:
            for index, probe in enumerate(probes):
                skews = [time[index + 1] - time[index] for time in times]
                found[(corner, f"stage {probe}", number)] = 100.0 * abs(skews[0] - skews[1]) / mean
    return found


# FLIP-FLOP DECKS
@dataclass(frozen=True)
class Schedule:
    """D's edges on the clocked bench and the captures to check there."""
    start: int                  # D's level before its first edge
    changes: tuple = ()         # (50 % time in ns, new level) of each D edge
    captures: tuple = ()        # (clock edge, level of D that Q must take there)
    power: bool = False


def bench_schedule(setup_ns):
    """D rises before the second clock edge and falls before the third, setup_ns ahead of each, so Q and QN change
    at both; the first edge sets the state."""
    first, second = CLOCK_EDGES_NS[1:3]
    return Schedule(0, ((first - setup_ns, 1), (second - setup_ns, 0)), ((1, 1), (2, 0)), power=True)


def setup_schedule(rising, setup_ns):
    level = int(rising)
    return Schedule(1 - level, ((CLOCK_EDGES_NS[1] - setup_ns, level),), ((1, level),))


def hold_schedule(rising, hold_ns):
    """D takes the opposite level of its edge under test in ample time, and that edge comes hold_ns after the
    clock edge, which must still capture the level before it."""
    level = int(rising)
    edge = CLOCK_EDGES_NS[1]
    return Schedule(level, ((edge - AMPLE_SETUP_NS, 1 - level), (edge + hold_ns, level)), ((1, 1 - level),))


def flop_corners():
    """The bench corner, from this module, and the check corner, from the configuration."""
    check = next((corner for corner in table_corners() if corner.name == CHECK_CORNER), None)
    if check is None:
        raise SizingError(f"no corner {CHECK_CORNER} among the table corners")
    return {"tt": characterise.Corner("tt", CORNER, VDD, TEMP), CHECK_CORNER: check}


def flop_nets(target):
    """Bench nets by port, the kit cell's own ports included. VNW shares the cell's supply."""
    nets = FLOP_PINS | {"VDD": "vdd_dut", "VNW": "vdd_dut", "VSS": "0"}
    return nets | {port: nets[ours] for port, ours in target.kit_nets.items()}


def pwl_edge(time, begin, end):
    return f"{time - RAMP_NS / 2:.5f}n {begin:g} {time + RAMP_NS / 2:.5f}n {end:g}"


def flop_deck(cell, ports, nets, corner, include, held, schedule, load_ff):
    """The clocked bench with the characteriser's step rule. Each capture is timed from CLK's 50 % to each output's,
    its outputs are sampled just before the next clock ramp, and the held node is watched while CLK is high."""
    vdd = corner.vdd
    half = vdd / 2
    samples = {edge: CLOCK_EDGES_NS[edge] + CLOCK_PERIOD_NS - RAMP_NS for edge, _ in schedule.captures}
    stop = max(samples.values()) + RAMP_NS / 2
    clock = ["0 0"]
    for rise in CLOCK_EDGES_NS:
        clock += [pwl_edge(time, begin, end) for time, begin, end in ((rise, 0, vdd), (rise + CLOCK_HIGH_NS, vdd, 0))
                  if time < stop]
    data, level = [f"0 {vdd * schedule.start:g}"], schedule.start
    for time, new in schedule.changes:
        data.append(pwl_edge(time, vdd * level, vdd * new))
        level = new
    rule = characterise.step_rule()
    deck = (f"* evwell sizing flip-flop bench, {cell}, {corner.name}\n.lib cornerMOSlv.lib {corner.section}\n"
            f"{include}\n.temp {corner.temp:g}\n{characterise.step_options(rule)}\n"
            f"vdut vdd_dut 0 {vdd:g}\nvclk clk 0 pwl({' '.join(clock)})\nvd d 0 pwl({' '.join(data)})\n"
            f"xdut {connect(ports, nets)} {cell}\ncq q 0 {load_ff:g}f\ncqn qn 0 {load_ff:g}f\n\n"
            f".tran {rule.least_ps:g}p {stop:.5f}n 0 {rule.most_ps:g}p\n")
    for edge, level in schedule.captures:
        rise = CLOCK_EDGES_NS[edge]
        after = f"td={rise - RAMP_NS:.5f}n"
        clock_edge = f"trig v(clk) val={half:g} rise=1 {after}"
        for output, name in (("q", "Q"), ("qn", "QN")):
            direction = "rise" if bool(level) == (name == "Q") else "fall"
            deck += f".meas tran {output}_{edge} {clock_edge} targ v({output}) val={half:g} {direction}=1 {after}\n"
            deck += f".meas tran {output}_end_{edge} find v({output}) at={samples[edge]:.5f}n\n"
        window = f"v(xdut.{held}) from={rise:.5f}n to={rise + CLOCK_HIGH_NS:.5f}n"
        deck += f".meas tran held_top_{edge} max {window}\n.meas tran held_bottom_{edge} min {window}\n"
    if schedule.power:
        deck += (f".meas tran iavg avg i(vdut) from={CLOCK_PERIOD_NS:g}n "
                 f"to={CLOCK_PERIOD_NS * (len(CLOCK_EDGES_NS)):g}n\n")
    return deck + ".end\n"


# FLIP-FLOP FIGURES
@dataclass
class Run:
    delays: dict              # edge of the output ("Q rise") -> s
    captures: dict            # (corner, clock edge) -> share of VDD
    move: float               # share of VDD
    power: float = 0.0        # W


def capture_share(q, qn, level, vdd):
    """The farther of Q and QN from the rail that the captured level gives it, over VDD."""
    return max(abs(q - vdd * level), abs(qn - vdd * (1 - level))) / vdd


def largest_move(held, vdd):
    """The largest excursion of the held node from its rail over every capture, over VDD; held gives (rail, lowest,
    highest) for each capture."""
    held = list(held)
    if not held:
        raise SizingError("no capture gives the held node")
    return max(max(abs(highest - rail), abs(lowest - rail)) for rail, lowest, highest in held) / vdd


def flop_readings(values, failed, corner, schedule, log=""):
    """One run's delays, captures and held-node move. A crossing may be missing only when a capture failed, because
    an output that never switches has none."""
    def value(name):
        if name not in values:
            raise SizingError(f"{corner.name}: no value for measure {name}, see {log}")
        return values[name]

    vdd = corner.vdd
    captures, held = {}, []
    for edge, level in schedule.captures:
        captures[(corner.name, edge)] = capture_share(value(f"q_end_{edge}"), value(f"qn_end_{edge}"), level, vdd)
        # the held node of either cell holds D's complement
        held.append((vdd * (1 - level), value(f"held_bottom_{edge}"), value(f"held_top_{edge}")))
    captured = all(share <= RAIL_SHARE for share in captures.values())

    delays = {}
    for edge, level in schedule.captures:
        for output, name in (("Q", f"q_{edge}"), ("QN", f"qn_{edge}")):
            key = f"{output} {'rise' if bool(level) == (output == 'Q') else 'fall'}"
            if name in failed:
                if captured:
                    raise SizingError(f"{corner.name}: measure {name} failed, though every capture passed, see {log}")
                continue
            delay = value(name)
            if delay <= 0 and captured:
                raise SizingError(f"{corner.name}: {key} comes before the clock edge ({delay:g} s), see {log}")
            if delay > 0:
                delays[key] = delay
    power = -value("iavg") * vdd if schedule.power else 0.0
    return Run(delays, captures, largest_move(held, vdd), power)


def flop_run(deck, corner, schedule, folder):
    text, returncode, log = ngspice.run(deck, folder, SizingError)
    values, failed = readings(deck, text, returncode, log)
    return flop_readings(values, failed, corner, schedule, log)


def holds(found, ample):
    """A constraint point passes when every capture does and both delays stay within PUSH_OUT of ample margin's."""
    if any(share > RAIL_SHARE for share in found.captures.values()) or set(found.delays) != set(ample.delays):
        return False
    return all(found.delays[edge] <= (1 + PUSH_OUT) * ample.delays[edge] for edge in ample.delays)


def least_passing(passes, low, high, halvings):
    """The least value between low and high at which passes holds, by bisection in 2 + halvings runs. The bracket
    must span the limit."""
    if not passes(high):
        raise SizingError(f"the bracket from {low:g} to {high:g} does not span the limit: {high:g} fails")
    if passes(low):
        raise SizingError(f"the bracket from {low:g} to {high:g} does not span the limit: {low:g} passes")
    for _ in range(halvings):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# FLIP-FLOP RUNS
def flop_pins(schematic):
    inputs, outputs = pins(schematic)
    if set(inputs + outputs) != set(FLOP_PINS) or set(outputs) != {"Q", "QN"}:
        raise SizingError(f"{schematic.name}: the flip-flop bench needs inputs CLK and D and outputs Q and QN, "
                          f".PININFO gives {inputs} and {outputs}")
    return inputs, outputs


def flop_figures(target, cell, ports, include, held, folder, loads=()):
    """The bench at tt and the capture check at the check corner, with the input capacitance runs beside them."""
    nets = flop_nets(target)
    corners = flop_corners()
    schedules = {"tt": bench_schedule(AMPLE_SETUP_NS), CHECK_CORNER: bench_schedule(CHECK_SETUP_NS)}
    with ThreadPoolExecutor(max_workers=FLOP_POOL) as pool:
        runs = {name: pool.submit(flop_run, flop_deck(cell, ports, nets, corner, include, held, schedules[name],
                                                      target.load_ff),
                                  corner, schedules[name], Path(folder) / f"bench_{name}")
                for name, corner in corners.items()}
        load_runs = [(job, pool.submit(characterise.run_job, job, place)) for job, place in loads]
        found = {name: run.result() for name, run in runs.items()}
        capacitances = pin_capacitances(load_runs)
    bench = found["tt"]
    return Figures(power=bench.power, delays=bench.delays, capacitance=capacitances,
                   captures={key: share for run in found.values() for key, share in run.captures.items()},
                   moves={name: run.move for name, run in found.items()})


def flop_capacitance_jobs(cell, ports, outputs, netlist, sides, chosen, folder):
    """The characteriser's pin capacitance run of each input in each corner, the other inputs held at sides."""
    chip = characterise.Cell(cell, ports, list(sides), outputs, {}, 0.0, characterise.drive_of(cell),
                             Path(netlist).resolve())
    arcs = [characterise.Arc(pin, outputs[0], side, True) for pin, side in sides.items()]
    try:
        return [(job, Path(folder) / f"{corner.name}_{job.name}")
                for corner in chosen for job in characterise.capacitance_jobs(chip, corner, arcs)]
    except characterise.CharacteriseError as error:
        raise SizingError(str(error)) from error


def write_netlist(schematic, totals, folder, wiring=None):
    netlist = Path(folder) / f"{schematic.name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(spice_subckt(schematic, totals, wiring))
    return netlist.resolve()


def layout_wiring(target, schematic):
    return read_wiring(schematic, characterise.ROOT / target.layout) if target.layout else None


# Pin capacitance of earlier sizings, fF, by (cell, view, input, widths of the devices that the input gates). The
# deck's charge is the difference of those gates' charges between two settled states, so no other width moves it
# (a probe that changed seven other devices moved it by less than 1e-5 of its value).
PIN_CAPACITANCE = {}


def pin_key(schematic, totals, view, pin):
    gated = tuple(sorted((device.name, totals.get(device.name, device.w))
                         for device in schematic.devices if device.gate == pin))
    return schematic.name, view, pin, gated


def flop_evaluate(target, schematic, totals, folder):
    _, outputs = flop_pins(schematic)
    netlist = write_netlist(schematic, totals, folder, layout_wiring(target, schematic))
    try:
        known = characterise.read_corners()
        views = characterise.corners(known, view_corners(known))
    except characterise.CharacteriseError as error:
        raise SizingError(str(error)) from error
    loads = [(job, place) for job, place in
             flop_capacitance_jobs(schematic.name, schematic.ports, outputs, netlist, target.sides, views, folder)
             if pin_key(schematic, totals, job.corner, job.name.removesuffix("_capacitance")) not in PIN_CAPACITANCE]
    result = flop_figures(target, schematic.name, schematic.ports, f".include {netlist}", target.held, folder, loads)
    for (view, pin), value in result.capacitance.items():
        PIN_CAPACITANCE[pin_key(schematic, totals, view, pin)] = value
    result.capacitance = {(view.name, pin): PIN_CAPACITANCE[pin_key(schematic, totals, view.name, pin)]
                          for view in views for pin in target.sides}
    result.sizes = tuple(sorted(totals.items()))
    return result


def kit_flop_capacitance(target, folder, extracted=characterise.ROOT / "build" / "extracted"):
    """The kit flip-flop's extracted input capacitance on the same decks, fF, keyed by (view, input): each view
    takes the kit cell's figure at its process corner, since the kit cell has no VNW."""
    netlist = Path(extracted) / f"{target.kit}.spice"
    if not netlist.is_file():
        raise SizingError(f"{netlist}: no extracted kit cell; run signoff extract signoff/evwell.toml {target.kit}")
    ports = subckt_ports(netlist.read_text(), target.kit)
    if ports is None:
        raise SizingError(f"{netlist}: no .subckt {target.kit}")
    levels = {port: int(ours == "VDD") for port, ours in target.kit_nets.items() if ours in ("VDD", "VSS")}
    outputs = [port for port in ports if target.kit_nets.get(port, port) in ("Q", "QN")]
    try:
        known = characterise.read_corners()
        views = view_corners(known)
        base = {view: capacitance.kit_corner(f"evwell_{view}", known) for view in views}
        chosen = characterise.corners(known, sorted(set(base.values())))
    except (characterise.CharacteriseError, capacitance.CapacitanceError) as error:
        raise SizingError(str(error)) from error
    sides = {pin: side | levels for pin, side in target.sides.items()}
    jobs = flop_capacitance_jobs(target.kit, ports, outputs, netlist, sides, chosen, folder)
    with ThreadPoolExecutor(max_workers=FLOP_POOL) as pool:
        measured = pin_capacitances([(job, pool.submit(characterise.run_job, job, place)) for job, place in jobs])
    return {(view, pin): measured[(base[view], pin)] for view in views for pin in target.sides}


def flop_constraints(target, cell, ports, include, held, folder):
    """Least setup and least hold at the check corner for D rising and falling, s. Each search has its own run at
    ample margin, then the two ends of its bracket and a fixed count of halvings."""
    nets = flop_nets(target)
    corner = flop_corners()[CHECK_CORNER]

    def search(kind, rising):
        schedule_of, bracket = {"setup": (setup_schedule, SETUP_BRACKET_NS),
                                "hold": (hold_schedule, HOLD_BRACKET_NS)}[kind]
        place = Path(folder) / f"{kind}_{'rise' if rising else 'fall'}"
        numbers = count()

        def run(margin):
            schedule = schedule_of(rising, margin)
            deck = flop_deck(cell, ports, nets, corner, include, held, schedule, target.load_ff)
            return flop_run(deck, corner, schedule, place / f"run_{next(numbers):02d}")

        ample = run(AMPLE_SETUP_NS)
        if not holds(ample, ample):
            raise SizingError(f"{cell} does not capture at ample {kind} margin at {corner.name}, see {place}")
        try:
            return least_passing(lambda margin: holds(run(margin), ample), *bracket, HALVINGS) * 1e-9
        except SizingError as error:
            raise SizingError(f"{cell}, {kind} of D {'rising' if rising else 'falling'} in ns: {error}") from error

    keys = [(kind, rising) for kind in ("setup", "hold") for rising in (True, False)]
    with ThreadPoolExecutor(max_workers=FLOP_POOL) as pool:
        searches = {key: pool.submit(search, *key) for key in keys}
        return {key: searches[key].result() for key in keys}


def check_setup(constraints, kit):
    """The check's setup must still be the kit flip-flop's lesser setup, within the search's resolution."""
    lesser = min(constraints[("setup", rising)] for rising in (True, False))
    resolution = (SETUP_BRACKET_NS[1] - SETUP_BRACKET_NS[0]) / 2 ** HALVINGS * 1e-9
    if abs(lesser - CHECK_SETUP_NS * 1e-9) > resolution:
        raise SizingError(f"{kit}'s lesser setup at {CHECK_CORNER} is {lesser * 1e12:.1f} ps on this bench, "
                          f"and the check moves D {CHECK_SETUP_NS * 1e3:g} ps ahead of the edge")


def flop_reference(target, schematic, folder):
    """The kit flip-flop on the same bench and check: the delay bound, the power scale and its constraints; its
    input capacitance from its extracted cell."""
    flop_pins(schematic)
    folder = Path(folder)
    include = f".include {kit_netlist()}"
    ports = kit_ports(target.kit)
    kit = flop_figures(target, target.kit, ports, include, target.kit_held, folder)
    if set(kit.delays) != set(FLOP_EDGES) or any(share > RAIL_SHARE for (corner, _), share in kit.captures.items()
                                                 if corner == "tt"):
        raise SizingError(f"{target.kit} does not capture on the bench at tt, see {folder}")
    kit.constraints = flop_constraints(target, target.kit, ports, include, target.kit_held, folder / "constraints")
    check_setup(kit.constraints, target.kit)
    loads = kit_flop_capacitance(target, folder / "capacitance")
    missing = sorted({corner for corner, _ in loads} - set(TEMPLATE_WIRING_FF))
    if missing:
        raise SizingError(f"no template wiring is measured at {missing[0]}")
    wiring = {corner: TEMPLATE_WIRING_FF[corner] for corner, _ in loads}
    return kit, Bounds(delay=target.delay_factor * max(kit.delays.values()), match_pct=target.match_pct,
                       power=kit.power, capacitance=loads, wiring=wiring, checks=tuple(flop_corners()))


def schematic_constraints(target, schematic, totals, folder):
    netlist = write_netlist(schematic, totals, folder, layout_wiring(target, schematic))
    return flop_constraints(target, schematic.name, schematic.ports, f".include {netlist}", target.held, folder)


# SIMULATION
def simulate(deck, folder, binary="ngspice"):
    """One ngspice run in its own folder; every .meas must succeed."""
    text, returncode, log = ngspice.run(deck, folder, SizingError, binary)
    return measures(deck, text, returncode, log)


def measures(deck, text, returncode, log):
    found, failed = readings(deck, text, returncode, log)
    if failed:
        raise SizingError(f"measure {', '.join(failed)} failed, see {log}")
    return found


def readings(deck, text, returncode, log):
    """Every .meas value of a deck by lower-case name, and the names of those that ngspice reports failed."""
    wanted = re.findall(r"^\.meas\s+tran\s+(\w+)", deck, re.M | re.I)
    if returncode != 0:
        raise SizingError(f"ngspice exited with {returncode}, see {log}")
    failed = [name.lower() for name in re.findall(r"^\s*\.meas\S*\s+\S+\s+(\w+).*failed!", text, re.M | re.I)]
    found = {}
    for name in wanted:
        if name.lower() in failed:
            continue
        match = re.search(rf"^{name}\s*=\s*({NUMBER})(?:\s|$)", text, re.M | re.I)
        if not match:
            raise SizingError(f"no value for measure {name}, see {log}")
        found[name.lower()] = float(match.group(1))
    return found, failed


def gate_figures(values, inverting=True):
    before = {"fall": "in_rise", "rise": "in_fall"} if inverting else {"fall": "in_fall", "rise": "in_rise"}
    delays = {edge: values[f"out_{edge}"] - values[before[edge]] for edge in ("rise", "fall")}
    for edge, delay in delays.items():
        if delay <= 0:
            raise SizingError(f"the output {edge} comes before the input edge ({delay:g} s)")
    return Figures(power=-values["iavg"] * VDD, delays=delays)


def tie_figures(values):
    edge = "rise" if "out_rise" in values else "fall"
    return Figures(power=-values["ileak"] * VDD, delays={edge: values[f"out_{edge}"]})


# CELLS ON THE BENCH
def pins(schematic):
    inputs = [port for port in schematic.ports if schematic.directions.get(port) == "I"]
    outputs = [port for port in schematic.ports if schematic.directions.get(port) == "O"]
    return inputs, outputs


def bench(target, schematic, include, ports, cell):
    inputs, outputs = pins(schematic)
    if len(outputs) != 1:
        raise SizingError(f"{schematic.name}: the sizing bench needs exactly one output, .PININFO gives {outputs}")
    if target.kind == "gate":
        if len(inputs) != 1:
            raise SizingError(f"{schematic.name}: the gate bench drives exactly one input, .PININFO gives {inputs}")
        deck = gate_deck(cell, ports, inputs[0], outputs[0], target.load_ff, include)
        return deck, lambda values: gate_figures(values, target.inverting)
    if target.kind in ("tiehi", "tielo"):
        if inputs:
            raise SizingError(f"{schematic.name}: a tie cell has no input")
        return tie_deck(cell, ports, outputs[0], target.kind == "tiehi", target.load_ff, include), tie_figures
    raise SizingError(f"unknown bench kind {target.kind}")


def table_corners():
    try:
        return characterise.corners(characterise.read_corners(), TABLE_CORNERS)
    except (characterise.CharacteriseError, OSError) as error:
        raise SizingError(f"the table corners: {error}") from error


def table_jobs(target, schematic, include, ports, cell, nodes, folder):
    """The table decks at every corner and input edge, keyed by corner name and whether the input rises."""
    if target.kind != "gate":
        return []
    inputs, outputs = pins(schematic)
    jobs = []
    for corner in table_corners():
        for rises in (True, False):
            deck = table_deck(cell, ports, inputs[0], outputs[0], nodes, corner, rises,
                              characterise.drive_of(cell), include)
            jobs.append(((corner.name, rises), deck, Path(folder) / f"{corner.name}_{'rise' if rises else 'fall'}"))
    return jobs


def crossings(text, returncode, log, count):
    if returncode != 0:
        raise SizingError(f"ngspice exited with {returncode}, see {log}")
    try:
        found = characterise.values(text, "point", 1, count, log)
    except characterise.CharacteriseError as error:
        raise SizingError(str(error)) from error
    missing = [number for number in range(len(table_points())) if (str(number),) not in found]
    if missing:
        raise SizingError(f"no crossing times for table point {missing[0]}, see {log}")
    return found


def run_decks(target, schematic, include, ports, cell, nodes, folder, bounds=None, loads=()):
    """The bench deck and the input capacitance runs side by side, then the table decks side by side, one
    ngspice process each. A sizing that misses a strong bound skips its table, whose cost it cannot change,
    and whose slowest points may not switch in their window."""
    deck, figures = bench(target, schematic, include, ports, cell)
    with ThreadPoolExecutor(max_workers=1 + len(loads)) as pool:
        bench_run = pool.submit(simulate, deck, Path(folder) / "bench")
        load_runs = [(job, pool.submit(characterise.run_job, job, place)) for job, place in loads]
        result = figures(bench_run.result())
        result.capacitance.update(pin_capacitances(load_runs))
    if bounds and violations(result, bounds):
        return result
    tables = table_jobs(target, schematic, include, ports, cell, nodes, folder)
    if not tables:
        return result
    with ThreadPoolExecutor(max_workers=len(tables)) as pool:
        runs = {key: pool.submit(ngspice.run, text, place, SizingError) for key, text, place in tables}
        times = {key: crossings(*run.result(), len(nodes) + 2) for key, run in runs.items()}
    for corner in dict.fromkeys(name for name, _ in times):
        result.matches.update(table_matches(corner, nodes, times[(corner, True)], times[(corner, False)]))
    return result


def stage_nodes(target, schematic):
    if target.kind != "gate":
        return []
    inputs, outputs = pins(schematic)
    return [net for _, net in stages(schematic, inputs[0], outputs[0])][:-1]


def evaluate(target, schematic, totals, folder, bounds=None):
    if target.kind == "flipflop":
        return flop_evaluate(target, schematic, totals, folder)
    subckt = spice_subckt(schematic, totals)
    result = run_decks(target, schematic, subckt, schematic.ports, schematic.name, stage_nodes(target, schematic),
                       folder, bounds, capacitance_jobs(target, schematic, subckt, folder))
    result.sizes = tuple(sorted(totals.items()))
    return result


def reference(target, schematic, folder):
    """The kit cell of the same function and drive on the same benches: bounds and power scale. Its stages
    are not timed, because its inner nets are not read from the kit's netlist. Its input capacitance is its
    extracted cell's on our characteriser."""
    if target.kind == "flipflop":
        return flop_reference(target, schematic, folder)
    include = f".include {kit_netlist()}"
    kit = run_decks(target, schematic, include, kit_ports(target.kit), target.kit, [], folder)
    slower = max(kit.delays.values())
    loads = kit_capacitance(target, pins(schematic)[0]) if target.kind == "gate" else {}
    missing = sorted({corner for corner, _ in loads} - set(TEMPLATE_WIRING_FF))
    if missing:
        raise SizingError(f"no template wiring is measured at {missing[0]}")
    wiring = {corner: TEMPLATE_WIRING_FF[corner] for corner, _ in loads}
    return kit, Bounds(delay=target.delay_factor * slower, match_pct=target.match_pct, power=kit.power,
                       capacitance=loads, wiring=wiring)


# INPUT CAPACITANCE
def capacitance_jobs(target, schematic, subckt, folder, root=characterise.ROOT):
    """The characteriser's pin capacitance runs on the schematic in every view's corner, with their folders."""
    if target.kind != "gate":
        return []
    inputs, outputs = pins(schematic)
    try:
        _, _, functions = logic.read_model(Path(root) / "cells" / f"{schematic.name}.v", schematic.name)
    except logic.LogicError as error:
        raise SizingError(str(error)) from error
    netlist = Path(folder) / f"{schematic.name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(subckt)
    cell = characterise.Cell(schematic.name, schematic.ports, inputs, outputs, functions, 0.0,
                             characterise.drive_of(schematic.name), netlist.resolve())
    try:
        known = characterise.read_corners()
        chosen = characterise.corners(known, view_corners(known))
        return [(job, Path(folder) / f"{corner.name}_{job.name}")
                for corner in chosen for job in characterise.capacitance_jobs(cell, corner)]
    except characterise.CharacteriseError as error:
        raise SizingError(str(error)) from error


def view_corners(known):
    """Every corner that make lib builds a view of."""
    return [corner["name"] for corner in known.get("corner", [])]


def kit_capacitance(target, inputs, folder=KIT_FOLDER):
    """The kit twin's input capacitance in the kit view of each view's process corner, fF, from make kit-lib."""
    found = {}
    try:
        known = characterise.read_corners()
    except characterise.CharacteriseError as error:
        raise SizingError(str(error)) from error
    for corner in view_corners(known):
        try:
            path = Path(folder) / f"kit_{capacitance.kit_corner(f'evwell_{corner}', known)}.lib"
            if not path.is_file():
                raise SizingError(f"{path}: no kit view; run make kit-lib")
            cells = capacitance.read_view(path)[1]
        except capacitance.CapacitanceError as error:
            raise SizingError(str(error)) from error
        if target.kit not in cells:
            raise SizingError(f"{path}: no cell {target.kit}")
        for pin in inputs:
            if pin not in cells[target.kit]:
                raise SizingError(f"{path}: {target.kit} has no input {pin}")
            found[(corner, pin)] = cells[target.kit][pin] * 1e3
    return found


def measure_capacitance(target, schematic, folder, totals=None):
    """Each input's capacitance on the schematic in every view's corner, fF, keyed by (corner, input)."""
    jobs = capacitance_jobs(target, schematic, spice_subckt(schematic, totals), folder)
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        return pin_capacitances([(job, pool.submit(characterise.run_job, job, place)) for job, place in jobs])


def pin_capacitances(runs):
    """The mean of the rising and falling ramp's figure of each finished run, fF, keyed by (corner, input)."""
    found = {}
    for job, run in runs:
        try:
            rise, fall = run.result().result
        except characterise.CharacteriseError as error:
            raise SizingError(str(error)) from error
        found[(job.corner, job.name.removesuffix("_capacitance"))] = (rise + fall) / 2 * 1e3
    return found


def wiring(names, folder, views=characterise.ROOT / "build" / "lib"):
    """The template's wiring on each input of built cells: the extracted figure of make lib less the schematic
    figure on the same characteriser deck, fF, keyed by (cell, corner, input) as (schematic, extracted)."""
    extracted = {}
    try:
        names_of_views = view_corners(characterise.read_corners())
    except characterise.CharacteriseError as error:
        raise SizingError(str(error)) from error
    for corner in names_of_views:
        path = Path(views) / f"evwell_{corner}.lib"
        try:
            extracted[corner] = capacitance.read_view(path)[1]
        except capacitance.CapacitanceError as error:
            raise SizingError(f"{error}; run make lib") from error
    found = {}
    for name in names:
        schematic = cdl.read(characterise.ROOT / "cells" / f"{name}.cdl", name)
        for (corner, pin), ours in measure_capacitance(TARGETS[name], schematic, Path(folder) / name).items():
            if pin not in extracted[corner].get(name, {}):
                raise SizingError(f"evwell_{corner}: no input {pin} of {name}")
            found[(name, corner, pin)] = (ours, extracted[corner][name][pin] * 1e3)
    return found


def wiring_report(found):
    lines = ["| cell | corner | input | schematic (fF) | extracted (fF) | wiring (fF) |", "|---" * 6 + "|"]
    for (name, corner, pin), (ours, extracted) in found.items():
        lines.append(f"| {name} | {corner} | {pin} | {ours:.3f} | {extracted:.3f} | {extracted - ours:.3f} |")
    for corner in dict.fromkeys(place for _, place, _ in found):
        largest = max(extracted - ours for (_, place, _), (ours, extracted) in found.items() if place == corner)
        lines.append(f"largest wiring at {corner}: {largest:.3f} fF")
    return "\n".join(lines)


# SEARCH
def ranges(target, schematic):
    """Total width of each device, from one least finger to its most fingers across the band."""
    found = []
    for device in schematic.devices:
        most = target.fingers.get(device.name, device.ng)
        if not isinstance(most, int) or most < 1:
            raise SizingError(f"{device.name}: the most fingers must be a whole number, not {most}")
        widest = target.widest.get(device.name, target.widest.get(device.kind, math.inf))
        found.append((device.name, FINGER_LEAST, round(min(most * FINGER_MOST[device.kind], widest), 4)))
    return found


def variables(target, schematic):
    """The ranges of the searched devices; a fixed or tied device takes no variable."""
    names = {device.name for device in schematic.devices}
    named = set(target.fixed) | set(target.tied) | set(target.tied.values()) | (set(target.widest) - set(FINGER_MOST))
    unknown = sorted(named - names)
    if unknown:
        raise SizingError(f"{schematic.name} has no device {unknown[0]}, which its target names")
    unsearched = sorted(set(target.tied.values()) & (set(target.tied) | set(target.fixed)))
    if unsearched:
        raise SizingError(f"{unsearched[0]} gives its width to another device but is not searched itself")
    found = ranges(target, schematic)
    most = {name: high for name, _, high in found}
    for device, leader in target.tied.items():
        most[leader] = min(most[leader], most[device])
    return [(name, low, most[name]) for name, low, _ in found if name not in target.fixed and name not in target.tied]


def completed(target, totals):
    """Searched widths with the fixed and tied devices added."""
    return totals | target.fixed | {device: totals[leader] for device, leader in target.tied.items()}


def snapped(schematic, totals, grid=tp.GRID):
    return {device.name: round(count * width, 4) for device, count, width in resized(schematic, totals, grid)}


@dataclass
class Result:
    totals: dict
    figures: Figures
    kit: Figures
    bounds: Bounds
    runs: int
    calls: int
    seconds: float
    start: Figures


def size(target, schematic, out, seed=1, budget=None):
    """Simulated annealing over the total device widths, then a pattern search on the grid from the
    best point found. Both share one count of objective calls, and every distinct sizing on the grid
    is simulated once."""
    budget = budget or target.budget
    out = Path(out)
    began = time.monotonic()
    kit, bounds = reference(target, schematic, out / "kit")
    space = variables(target, schematic)
    names = [name for name, _, _ in space]
    seen, counts = {}, {"runs": 0, "calls": 0}

    def figures_at(widths):
        totals = snapped(schematic, completed(target, dict(zip(names, widths))), target.grid)
        key = tuple(totals[name] for name in names)
        if key not in seen:
            counts["runs"] += 1
            seen[key] = evaluate(target, schematic, totals, out / f"run_{counts['runs']:04d}", bounds)
        return seen[key]

    def objective(widths):
        counts["calls"] += 1
        return cost(figures_at(widths), bounds)

    drawn = {device.name: device.w for device in schematic.devices}
    start_widths = [min(max(drawn[name], least), most) for name, least, most in space]
    start = figures_at(start_widths)
    annealing = max(1, round(ANNEALING_SHARE * budget))
    optimize.dual_annealing(objective, [(least, most) for _, least, most in space], seed=seed,
                            maxfun=annealing, no_local_search=True, x0=start_widths)
    chosen = best(seen.values(), bounds)
    refine(objective, [dict(chosen.sizes)[name] for name in names], space, budget - counts["calls"], target.grid)
    chosen = best(seen.values(), bounds)
    if target.kind == "flipflop":
        start.constraints = schematic_constraints(target, schematic, dict(start.sizes), out / "constraints_start")
        if chosen is not start:
            chosen.constraints = schematic_constraints(target, schematic, dict(chosen.sizes), out / "constraints_sized")
    return Result(dict(chosen.sizes), chosen, kit, bounds, counts["runs"], counts["calls"],
                  time.monotonic() - began, start)


def refine(objective, widths, space, calls, grid=tp.GRID):
    """Compass search: try each width a step up and down, keep any gain, halve the step when none."""
    here, lowest, step = list(widths), None, PATTERN_STEP
    if calls <= 0:
        return here
    lowest, calls = objective(here), calls - 1
    while step >= grid - 1e-9 and calls > 0:
        gained = False
        for index, (_, least, most) in enumerate(space):
            for sign in (-1, 1):
                if calls <= 0:
                    return here
                trial = list(here)
                trial[index] = min(max(here[index] + sign * step, least), most)
                if trial[index] == here[index]:
                    continue
                value, calls = objective(trial), calls - 1
                if value < lowest:
                    here, lowest, gained = trial, value, True
        if not gained:
            step /= 2
    return here


# REPORT
def bound_lines(target, result):
    return [f"bound on {pin} at {corner}: schematic plus {result.bounds.wiring[corner]:.3f} fF of wiring within "
            f"{CAPACITANCE_BOUND:g} x {target.kit}'s extracted {value:.3f} fF"
            for (corner, pin), value in result.bounds.capacitance.items()]


def report(target, schematic, result):
    if target.kind == "flipflop":
        return flop_report(target, schematic, result)
    lines = [f"{target.cell}: sized at {CORNER}, {VDD} V, {TEMP} C, input slew {SLEW_NS * 1e3:.0f} ps, "
             f"load {target.load_ff:g} fF" + (" and an identical copy" if target.kind == "gate" else "")]
    lines.append(f"runs {result.runs}, objective calls {result.calls}, {result.seconds:.1f} s")
    lines.append(f"bound on every edge {result.bounds.delay * 1e12:.2f} ps "
                 f"({target.delay_factor:g} x {target.kit}'s slower edge)")
    lines += bound_lines(target, result)
    # the kit cell's inputs are held to nothing, as they set the bound
    unloaded = replace(result.bounds, capacitance={}, wiring={})
    for label, found, bounds in (("kit", result.kit, unloaded), ("start", result.start, result.bounds),
                                 ("sized", result.figures, result.bounds)):
        edges = ", ".join(f"{edge} {delay * 1e12:.2f} ps" for edge, delay in sorted(found.delays.items()))
        match = f", match {found.mismatch_pct:.1f} %" if len(found.delays) == 2 else ""
        lines.append(f"{label:6} power {found.power * 1e6:.4g} uW, {edges}{match}, "
                     f"cost {cost(found, bounds):.4f}")
        if found.medians:
            lines.append("       table medians " + ", ".join(f"{corner} {part} {pct:.2f} %"
                                                           for (corner, part), pct in found.medians.items()))
        if found.capacitance:
            lines.append("       input capacitance " + ", ".join(
                f"{corner} {pin} {value:.3f} fF, {ratio:.3f} of the bound"
                for ((corner, pin), value), ratio in zip(found.capacitance.items(),
                                                          loading(found, result.bounds).values())))
    lines.append("sized devices:")
    lines += ["  " + line for line in device_lines(schematic, result.totals)]
    return "\n".join(lines)


def flop_report(target, schematic, result):
    check = flop_corners()[CHECK_CORNER]
    lines = [f"{target.cell}: sized at {CORNER}, {VDD} V, {TEMP} C, clock period {CLOCK_PERIOD_NS:g} ns, input slew "
             f"{SLEW_NS * 1e3:.0f} ps, {target.load_ff:g} fF on Q and on QN",
             f"captures checked at tt and at {check.name} ({check.section}, {check.vdd:g} V, {check.temp:g} C) with D "
             f"{CHECK_SETUP_NS * 1e3:g} ps ahead of each clock edge at {check.name}; held node {target.held} "
             f"({target.kit_held} in {target.kit}) may move less than {HELD_SHARE:.0%} of VDD",
             f"runs {result.runs}, objective calls {result.calls}, {result.seconds:.1f} s",
             f"bench netlist: " + (f"drawn diffusion and the wiring of {target.layout}" if target.layout else
                                   "the schematic alone"),
             f"bound on every CLK-to-output delay {result.bounds.delay * 1e12:.2f} ps "
             f"({target.delay_factor:g} x {target.kit}'s slowest)"]
    lines += bound_lines(target, result)
    unloaded = replace(result.bounds, capacitance={}, wiring={})
    for label, found, bounds in (("kit", result.kit, unloaded), ("start", result.start, result.bounds),
                                 ("sized", result.figures, result.bounds)):
        edges = ", ".join(f"{edge} {found.delays[edge] * 1e12:.2f} ps" for edge in FLOP_EDGES if edge in found.delays)
        lines.append(f"{label:6} power {found.power * 1e6:.4g} uW, {edges}, cost {cost(found, bounds):.4f}")
        if set(found.delays) == set(FLOP_EDGES):
            skews = ", ".join(f"as Q {edge}s {skew * 1e12:.2f} ps" for edge, skew in found.skews.items())
            matches = ", ".join(f"{part} {pct:.1f} %" for part, pct in found.bench_mismatches.items())
            lines.append(f"       skew of Q and QN {skews}; matches {matches}")
        moves = ", ".join(f"{corner} {move:.1%}" for corner, move in found.moves.items())
        captures = ", ".join(f"{corner} edge {edge} {share:.1%}" for (corner, edge), share in found.captures.items())
        lines.append(f"       held node's largest move {moves} of VDD; captures {captures} of VDD from the rail")
        if found.constraints:
            lines.append(f"       at {check.name}: " + ", ".join(
                f"{kind} D {'rise' if rising else 'fall'} {value * 1e12:.1f} ps"
                for (kind, rising), value in found.constraints.items()))
        if found.capacitance:
            lines.append("       input capacitance " + ", ".join(
                f"{corner} {pin} {value:.3f} fF, {ratio:.3f} of the bound"
                for ((corner, pin), value), ratio in zip(found.capacitance.items(),
                                                          loading(found, result.bounds).values())))
        elif label == "kit":
            lines.append("       extracted input capacitance " + ", ".join(
                f"{corner} {pin} {value:.3f} fF" for (corner, pin), value in result.bounds.capacitance.items()))
    lines.append("sized devices:")
    lines += ["  " + line for line in device_lines(schematic, result.totals)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.sizing")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--budget", type=int, help="objective calls; default from the cell's target")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--wiring", action="store_true", help="measure the template's wiring on the built cells")
    parser.add_argument("--layout", action="store_true",
                        help="write the wiring of each cell's extracted netlist for its bench netlist")
    args = parser.parse_args(argv)
    try:
        characterise.delay_index()
        characterise.step_rule()
    except characterise.CharacteriseError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    unknown = [name for name in args.cells if name not in TARGETS]
    if unknown:
        print(f"sizing: no target for {unknown[0]}", file=sys.stderr)
        return 2
    if args.layout:
        for name in args.cells:
            target = TARGETS[name]
            if not target.layout:
                print(f"sizing: {name} is sized on its schematic alone", file=sys.stderr)
                return 2
            try:
                schematic = cdl.read(Path("cells") / f"{name}.cdl", name)
                found = write_wiring(schematic, Path("build/extracted") / f"{name}.spice", target.layout)
            except (cdl.CdlError, SizingError) as error:
                print(f"sizing: {name}: {error}", file=sys.stderr)
                return 1
            print(f"wrote {target.layout}: " + ", ".join(f"{net} {value:g} fF" for net, value in found.items()))
        return 0
    if args.wiring:
        try:
            print(wiring_report(wiring(args.cells, Path(args.out) / "wiring")))
        except (cdl.CdlError, SizingError) as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        return 0
    for name in args.cells:
        try:
            schematic = cdl.read(Path("cells") / f"{name}.cdl", name)
            result = size(TARGETS[name], schematic, Path(args.out) / name, args.seed, args.budget)
        except (cdl.CdlError, SizingError) as error:
            print(f"sizing: {name}: {error}", file=sys.stderr)
            return 1
        print(report(TARGETS[name], schematic, result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
