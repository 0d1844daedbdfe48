import argparse
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, fields, replace
from functools import lru_cache
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from evwell import cdl, kit, logic, ngspice, project

ROOT = Path(__file__).resolve().parent.parent

# THE KIT'S 7 X 7 GRID; loads scale with the drive as in the kit
KIT_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
INDEX_FILE = ROOT / "evwell" / "delay_index.toml"
STEP_FILE = ROOT / "evwell" / "step_rule.toml"

# THRESHOLDS, shares of VDD
DELAY_LEVEL = 0.5
SLEW_LEVELS = (0.2, 0.8)
RAMP_SHARE = SLEW_LEVELS[1] - SLEW_LEVELS[0]   # an index slew is this share of the straight ramp

# TRANSIENTS
START_NS = 0.1             # the input edge begins
SETTLE_NS = 1.0            # after the ramp, at the least load
TAIL_NS = 12.0             # more at the cell's largest load
CAPACITANCE_POINT = (0.0966, 0.0234)     # ns and drive-1 pF of the pin capacitance run

# CHECKS AND WINDOW
RAIL_SHARE = 0.1           # a leakage state's output lies this close to its rail
LEAKAGE_RESOLUTION_PW = 1e-3
VNW_WINDOW_V = 0.3         # VNW within VDD -+ this, power-up included
THREE_VIEWS_RULE = (f"Each corner has three views, at VNW = VDD - {VNW_WINDOW_V:g} V, VDD and "
                    f"VDD + {VNW_WINDOW_V:g} V. A block whose VNW moves at run time is analysed in all three views "
                    "of its corner as separate analysis corners, with setup taken at the slowest view and hold at "
                    "the fastest.")

# CONFIGURATIONS THAT NAME CORNERS
CONFIGS = ("signoff/evwell.toml", "signoff/evwell_vnw.toml")

# SUPPLIES, port to node; a kit cell has no VNW
SUPPLIES = {"VDD": "vdd", "VNW": "vnw", "VSS": "0"}
SOURCES = ("VDD", "VNW")

# KIT LIBERTY OF EACH PROCESS CORNER
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacteriseError(Exception):
    pass


# DELAY INDEX, chosen by the index study
def read_index(path):
    """Slews (ns) and drive-1 loads (pF) of every view; each must hold the kit's grid, in rising order."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no delay index; run make index-study")
    try:
        with path.open("rb") as handle:
            found = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: cannot read the delay index: {error}") from error
    axes = []
    for name, kit_values in (("slews_ns", KIT_SLEWS_NS), ("loads_pf", KIT_LOADS_PF)):
        given = found.get(name)
        if not isinstance(given, list) or not given:
            raise CharacteriseError(f"{path}: {name} is {given!r}, not a list of numbers")
        bad = next((value for value in given if isinstance(value, bool) or not isinstance(value, (int, float))), None)
        if bad is not None:
            raise CharacteriseError(f"{path}: {name} holds {bad!r}, which is not a number")
        values = tuple(float(value) for value in given)
        out_of_order = next((later for earlier, later in zip(values, values[1:]) if later <= earlier), None)
        if out_of_order is not None:
            raise CharacteriseError(f"{path}: {name} is not in strictly rising order at {out_of_order:g}")
        missing = [value for value in kit_values if value not in values]
        if missing:
            raise CharacteriseError(f"{path}: {name} lacks the kit's {', '.join(f'{value:g}' for value in missing)}")
        axes.append(values)
    return tuple(axes)


# read when a command first needs it, so that a bad index stops that command and no import
@lru_cache(maxsize=None)
def delay_index():
    return read_index(INDEX_FILE)


@dataclass
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    vnw_trim: float = 0.0

    @property
    def vnw(self):
        return self.vdd + self.vnw_trim

    def voltage(self, port):
        return {"VDD": self.vdd, "VNW": self.vnw}[port]


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    area: float
    drive: int
    netlist: Path

    @property
    def loads(self):
        loads = delay_index()[1]
        return (loads[0],) + tuple(round(load * self.drive, 6) for load in loads[1:])

    @property
    def sources(self):
        return [port for port in SOURCES if port in self.ports]


@dataclass
class Arc:
    pin: str
    output: str
    side: dict
    positive: bool


@dataclass
class Job:
    cell: str
    corner: str
    name: str
    deck: str
    runs: int
    read: object
    result: object = None
    seconds: float = 0.0


# CORNERS AND CELLS
def read_corners(root=ROOT, configs=CONFIGS):
    """The corners that carry a process, from every configuration."""
    found = []
    for config in configs:
        found += [corner for corner in project.read_config(root, config).get("corner", []) if "process" in corner]
    return {"corner": found}


def corners(config, names):
    known = {corner["name"]: corner for corner in config.get("corner", []) if "process" in corner}
    chosen = []
    for name in names:
        if name not in known:
            raise CharacteriseError(f"no corner {name} in the configuration; it has {', '.join(known) or 'none'}")
        corner = known[name]
        trim = float(corner.get("params", {}).get("vnw_trim", 0.0))
        if abs(trim) > VNW_WINDOW_V + 1e-9:
            raise CharacteriseError(f"corner {name}: a VNW trim of {trim:+g} V is outside the window of "
                                    f"VDD - {VNW_WINDOW_V:g} V to VDD + {VNW_WINDOW_V:g} V")
        chosen.append(Corner(name, f"mos_{corner['process']}", float(corner["vdd"]), float(corner["temp"]), trim))
    return chosen


def lef_size(path, name):
    """Width and height of a macro, µm."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no LEF for {name}")
    found = re.search(rf"MACRO\s+{re.escape(name)}\b.*?SIZE\s+({NUMBER})\s+BY\s+({NUMBER})", path.read_text(), re.S)
    if not found:
        raise CharacteriseError(f"{path}: no SIZE for {name}")
    return float(found.group(1)), float(found.group(2))


def lef_area(path, name):
    width, height = lef_size(path, name)
    return round(width * height, 6)


def read_cell(name, root=ROOT, extracted="build/extracted"):
    root = Path(root)
    schematic = cdl.read(root / "cells" / f"{name}.cdl", name)
    inputs, outputs, functions = logic.read_model(root / "cells" / f"{name}.v", name)
    signals = [port for port in schematic.ports if schematic.directions.get(port) in ("I", "O")]
    if sorted(signals) != sorted(inputs + outputs):
        raise CharacteriseError(f"{name}: the schematic's signal pins {signals} differ from the Verilog's "
                                f"{inputs + outputs}")
    netlist = root / extracted / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist; run signoff extract first")
    return Cell(name, schematic.ports, inputs, outputs, functions, lef_area(root / "lef" / f"{name}.lef", name),
                drive_of(name), netlist)


def drive_of(name):
    found = re.search(r"_(\d+)$", name)
    return int(found.group(1)) if found else 1


# KIT CELLS, as the kit ships them
@lru_cache(maxsize=None)
def kit_library(process):
    if process not in KIT_LIBERTY:
        raise CharacteriseError(f"the kit has no Liberty for process {process}")
    return parse_liberty(kit.stdcell(CharacteriseError, "lib", KIT_LIBERTY[process]).read_text())


def kit_cell_group(name, process="tt"):
    group = next((group for group in kit_library(process).get_groups("cell") if group.args[0] == name), None)
    if group is None:
        raise CharacteriseError(f"the kit has no cell {name} in {KIT_LIBERTY[process]}")
    return group


def read_kit_cell(name, root=ROOT, extracted="build/extracted"):
    """A kit cell with its own ports and no VNW, functions from the kit's Liberty."""
    group = kit_cell_group(name)
    inputs, outputs, functions = [], [], {}
    for pin in group.get_groups("pin"):
        pin_name, direction = str(pin.args[0]), str(pin["direction"]).strip('"')
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            outputs.append(pin_name)
            text = str(pin["function"]).strip('"').replace("!", "~")
            functions[pin_name] = logic.Expression(text, f"{name}: {pin_name}").tree
        else:
            raise CharacteriseError(f"{name}: pin {pin_name} is {direction}, which the characteriser does not take")
    netlist = Path(root) / extracted / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist; run signoff extract for {name} first")
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if not found:
        raise CharacteriseError(f"{netlist}: no .subckt {name}")
    ports = found.group(1).split()
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted(inputs + outputs):
        raise CharacteriseError(f"{name}: the netlist's signal pins {signals} differ from the kit Liberty's "
                                f"{inputs + outputs}")
    area = lef_area(kit.stdcell(CharacteriseError, "lef", "sg13g2_stdcell.lef"), name)
    return Cell(name, ports, inputs, outputs, functions, area, drive_of(name), netlist)


def arcs(cell):
    """One arc per input and output it reaches, with the side state that lets it through."""
    found = []
    for output, tree in cell.functions.items():
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            through = []
            for side in logic.states(others):
                low = logic.evaluate(tree, {**side, pin: 0})
                high = logic.evaluate(tree, {**side, pin: 1})
                if low != high:
                    through.append((side, high == 1))
            if not through:
                continue
            if len(through) > 1:
                raise CharacteriseError(f"{cell.name}: {pin} reaches {output} in {len(through)} side states, "
                                        f"and the characteriser takes one")
            found.append(Arc(pin, output, *through[0]))
    return found


# DECKS
def header(cell, corner, title):
    if not cell.sources:
        raise CharacteriseError(f"{cell.name}: no VDD port among {' '.join(cell.ports)}")
    return (f"* evwell characterisation, {cell.name} {title}, {corner.name}\n"
            f".lib cornerMOSlv.lib {corner.section}\n.include {cell.netlist}\n.temp {corner.temp:g}\n\n"
            + "".join(f"v{SUPPLIES[port]} {SUPPLIES[port]} 0 {corner.voltage(port):g}\n" for port in cell.sources))


def instance(cell, nets):
    missing = [port for port in cell.ports if port not in nets and port not in SUPPLIES]
    if missing:
        raise CharacteriseError(f"{cell.name}: the deck cannot connect {', '.join(missing)}")
    return f"xdut {' '.join(nets.get(port, SUPPLIES.get(port)) for port in cell.ports)} {cell.name}\n"


def side_sources(state, vdd):
    return "".join(f"vside_{pin} side_{pin} 0 {vdd * value:g}\n" for pin, value in state.items())


def stop_ns(cell, ramp_ns, load_pf):
    return START_NS + ramp_ns + SETTLE_NS + TAIL_NS * load_pf / cell.loads[-1]


# TIME STEP, chosen by the step study
@dataclass(frozen=True)
class StepRule:
    """A point's largest time step is the least of its terms, held between least_ps and most_ps."""
    name: str
    least_ps: float
    most_ps: float
    span_ps: float | None = None      # for each ns of input ramp and load tail
    edge_share: float | None = None   # of the expected output slew
    ramp_share: float | None = None   # of the input ramp
    ramp_pieces: int | None = None    # breakpoints that split the input ramp, one piece when None
    reltol: float | None = None       # ngspice's own when None
    trtol: float | None = None
    chgtol: float | None = None

    def scaled(self, factor):
        """The same rule at factor times the step, tolerances kept."""
        changed = {name: getattr(self, name) * factor
                   for name in ("least_ps", "most_ps", "span_ps", "edge_share", "ramp_share")
                   if getattr(self, name) is not None}
        if self.ramp_pieces is not None:
            changed["ramp_pieces"] = math.ceil(self.ramp_pieces / factor)
        return replace(self, **changed)


def read_step_rule(path=STEP_FILE):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no step rule; run make step-study")
    known = {field.name for field in fields(StepRule)}
    try:
        with path.open("rb") as handle:
            found = tomllib.load(handle)
        unknown = sorted(set(found) - known)
        if unknown:
            raise ValueError(f"unknown key {unknown[0]}")
        numbers = {key: float(value) for key, value in found.items() if key != "name"}
        if "ramp_pieces" in numbers:
            if not numbers["ramp_pieces"].is_integer():
                raise ValueError("ramp_pieces must be a whole number")
            numbers["ramp_pieces"] = int(numbers["ramp_pieces"])
        rule = StepRule(str(found["name"]), **numbers)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: cannot read the step rule: {error}") from error
    numbers = {name: getattr(rule, name) for name in known - {"name"} if getattr(rule, name) is not None}
    bad = [name for name, value in numbers.items() if not 0 < value < math.inf]
    if bad:
        raise CharacteriseError(f"{path}: {bad[0]} must be a positive number")
    if rule.least_ps > rule.most_ps:
        raise CharacteriseError(f"{path}: least_ps is above most_ps")
    return rule


@lru_cache(maxsize=None)
def step_rule():
    return read_step_rule()


def ramp_corners(rule, start, ramp, begin, end):
    """PWL pairs along a straight ramp after start, both spice times. Breakpoints inside the ramp leave its
    shape as it is and make ngspice take a time point at each."""
    pieces = rule.ramp_pieces or 1
    return " ".join(f"{{{start}+{ramp}*{number / pieces:.6g}}} {begin + (end - begin) * number / pieces:.6g}"
                    for number in range(1, pieces + 1))


def step_options(rule):
    chosen = [f"{name}={getattr(rule, name):g}" for name in ("reltol", "trtol", "chgtol")
              if getattr(rule, name) is not None]
    return f".options {' '.join(chosen)}\n" if chosen else ""


def earlier_edges(points, number):
    """Earlier points of the same process whose slew and load are no larger, the nearest of each kind only."""
    _, slew, load = points[number]
    below = {}
    for other in range(number):
        _, other_slew, other_load = points[other]
        if other_slew <= slew and other_load <= load:
            below[(other_slew, other_load)] = other
    return [other for (other_slew, other_load), other in below.items()
            if not any(more != (other_slew, other_load) and more[0] >= other_slew and more[1] >= other_load
                       for more in below)]


def step_lines(rule, cell, points, number):
    """Control lines that set $step for one point of (key, slew ns, load pF) points, run in their order.
    A slower input or a larger load gives no faster output edge, so the slew measured at an earlier, no
    larger point bounds this one's; a point without one takes the least step."""
    _, slew, load = points[number]
    ramp = slew / RAMP_SHARE
    limits = [rule.most_ps]
    if rule.span_ps is not None:
        limits.append(rule.span_ps * (ramp + TAIL_NS * load / cell.loads[-1]))
    if rule.ramp_share is not None:
        limits.append(rule.ramp_share * ramp * 1e3)
    most = max(rule.least_ps, min(limits))
    if rule.edge_share is None:
        return f"set step = {most:g}p\n"
    earlier = earlier_edges(points, number)
    if not earlier:
        return f"set step = {rule.least_ps:g}p\n"
    lines = "let edge_bound = 0\n"
    for other in earlier:
        lines += f"let edge_seen = $edge_{other}\nif edge_seen > edge_bound\nlet edge_bound = edge_seen\nend\n"
    return lines + (f"let step = {rule.edge_share:g} * edge_bound\n"
                    f"if step > {most:g}e-12\nlet step = {most:g}e-12\nend\n"
                    f"if step < {rule.least_ps:g}e-12\nlet step = {rule.least_ps:g}e-12\nend\n"
                    'set step = "$&step"\n')


def edge_lines(rule, number, first, second):
    """The output slew of a point, kept for the points after it when the rule has an edge term."""
    if rule.edge_share is None:
        return ""
    return f'let edge_out = abs({second} - {first})\nset edge_{number} = "$&edge_out"\n'


def grid(cell):
    """Every point of the index: key, slew (ns) and load (pF)."""
    return [(f"{row} {column}", slew, load)
            for row, slew in enumerate(delay_index()[0]) for column, load in enumerate(cell.loads)]


def table_deck(cell, corner, arc, edge, points=None, rule=None):
    """The arc's points in one process, the whole index unless points are given: delay, slew and the energy
    from every supply for one output edge."""
    rule = rule or step_rule()
    points = points or grid(cell)
    rising = edge == "rise"
    input_rises = rising == arc.positive
    vdd = corner.vdd
    first, second = (vdd * level for level in (SLEW_LEVELS if rising else SLEW_LEVELS[::-1]))
    begin, end = (0, vdd) if input_rises else (vdd, 0)
    nets = {arc.pin: "in", arc.output: "out", **{pin: f"side_{pin}" for pin in arc.side}}
    for output in cell.outputs:
        nets.setdefault(output, f"open_{output}")
    deck = header(cell, corner, f"{arc.pin} to {arc.output}, {arc.output} {edge}")
    deck += ".param ramp=1e-10 load=1e-15\n"
    corners_text = ramp_corners(rule, f"{START_NS:g}n", "ramp", begin, end)
    deck += f"vin in 0 pwl(0 {begin:g} {START_NS:g}n {begin:g} {corners_text})\n"
    deck += side_sources(arc.side, vdd) + instance(cell, nets) + "cload out 0 {load}\n"
    deck += step_options(rule) + "\n.control\n"
    sources = [SUPPLIES[port] for port in cell.sources]
    charges = " ".join(f"$&q_{node}" for node in sources)
    for number, (key, slew, load) in enumerate(points):
        ramp = slew / RAMP_SHARE
        stop = stop_ns(cell, ramp, load)
        deck += (f"alterparam ramp={ramp * 1e-9:.6e}\nalterparam load={load * 1e-12:.6e}\nreset\n"
                 + step_lines(rule, cell, points, number)
                 + f"tran $step {stop:.6f}n 0 $step\nrusage traniter\n"
                 f"meas tran t_in when v(in)={vdd * DELAY_LEVEL:g} {'rise' if input_rises else 'fall'}=1\n"
                 f"meas tran t_out when v(out)={vdd * DELAY_LEVEL:g} {edge}=1\n"
                 f"meas tran t_first when v(out)={first:g} {edge}=1\n"
                 f"meas tran t_second when v(out)={second:g} {edge}=1\n"
                 + "".join(f"meas tran q_{node} integ i(v{node}) from=0 to={stop:.6f}n\n" for node in sources)
                 + edge_lines(rule, number, "t_first", "t_second")
                 + f'echo "point {key} $&t_in $&t_out $&t_first $&t_second {charges}"\n'
                 + f'echo "step {key} $step"\n')
    return deck + ".endc\n.end\n"


def leakage_deck(cell, corner):
    vdd = corner.vdd
    nets = {pin: f"in_{pin}" for pin in cell.inputs} | {pin: f"out_{pin}" for pin in cell.outputs}
    deck = header(cell, corner, "leakage")
    deck += "".join(f"vin_{pin} in_{pin} 0 0\n" for pin in cell.inputs) + instance(cell, nets) + "\n.control\n"
    for number, state in enumerate(logic.states(cell.inputs)):
        deck += "".join(f"alter vin_{pin} dc={vdd * value:g}\n" for pin, value in state.items()) + "op\n"
        deck += "".join(f"let level_{pin} = v(out_{pin})\n" for pin in cell.outputs)
        levels = " ".join(f"$&level_{pin}" for pin in cell.outputs)
        deck += "let supplied = -({supplies}{inputs})\n".format(
            supplies=" + ".join(f"{corner.voltage(port):g} * i(v{SUPPLIES[port]})" for port in cell.sources),
            inputs="".join(f" + {vdd * value:g} * i(vin_{pin})" for pin, value in state.items()))
        deck += f'echo "state {number} $&supplied {levels}"\n'
    return deck + ".endc\n.end\n"


def capacitance_deck(cell, corner, arc, rule=None):
    """Charge from the input source over a rising and then a falling ramp."""
    rule = rule or step_rule()
    vdd = corner.vdd
    slew, load = CAPACITANCE_POINT[0], round(CAPACITANCE_POINT[1] * cell.drive, 6)
    ramp = slew / RAMP_SHARE
    half = stop_ns(cell, ramp, load)
    nets = {arc.pin: "in", **{pin: f"side_{pin}" for pin in arc.side}} | {pin: f"out_{pin}" for pin in cell.outputs}
    deck = header(cell, corner, f"{arc.pin} capacitance")
    rising = ramp_corners(rule, f"{START_NS:g}n", f"{ramp:.6f}n", 0, vdd)
    falling = ramp_corners(rule, f"{half + START_NS:.6f}n", f"{ramp:.6f}n", vdd, 0)
    deck += f"vin in 0 pwl(0 0 {START_NS:g}n 0 {rising} {half + START_NS:.6f}n {vdd:g} {falling})\n"
    deck += side_sources(arc.side, vdd) + instance(cell, nets)
    deck += "".join(f"cload_{pin} out_{pin} 0 {load:g}p\n" for pin in cell.outputs) + step_options(rule)
    # The step study judged the tables alone, and at their largest step this run's charge moved by 5 %, so it
    # keeps the least step.
    return deck + (f"\n.control\ntran {rule.least_ps:g}p {2 * half:.6f}n 0 {rule.least_ps:g}p\n"
                   f"meas tran q_rise integ i(vin) from=0 to={half:.6f}n\n"
                   f"meas tran q_fall integ i(vin) from={half:.6f}n to={2 * half:.6f}n\n"
                   f'echo "pin {arc.pin} $&q_rise $&q_fall"\n.endc\n.end\n')


# READING NGSPICE OUTPUT
def values(text, tag, keys, count, log):
    """The echoed lines of one kind, by key; every measure must succeed."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if re.search(r"failed|[Ee]rror", line):
            done = sum(1 for earlier in lines[:number] if earlier.split()[:1] == [tag])
            raise CharacteriseError(f"ngspice: {line.strip()} in run {done + 1} of the deck, see {log}")
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != tag:
            continue
        numbers = words[1 + keys:]
        if len(numbers) != count or not all(re.fullmatch(NUMBER, word) for word in numbers):
            raise CharacteriseError(f"cannot read '{line.strip()}', see {log}")
        key = tuple(words[1:1 + keys])
        if key in found:
            raise CharacteriseError(f"'{tag} {' '.join(key)}' is printed twice, see {log}")
        found[key] = [float(word) for word in numbers]
    return found


def read_points(cell, corner, edge, keys):
    """Delay and slew (ns) and the energy that the supplies deliver (J) at each point, by key."""
    voltages = [corner.voltage(port) for port in cell.sources]

    def read(text, log):
        points = values(text, "point", len(keys[0].split()), 4 + len(cell.sources), log)
        missing = [key for key in keys if tuple(key.split()) not in points]
        if missing:
            raise CharacteriseError(f"no result for point {missing[0]}, see {log}")
        found = {}
        for key in keys:
            t_in, t_out, t_first, t_second, *charges = points[tuple(key.split())]
            slew = (t_second - t_first) * 1e9
            if slew <= 0:
                raise CharacteriseError(f"the output {edge} has no positive slew at point {key}, see {log}")
            found[key] = ((t_out - t_in) * 1e9, slew, -sum(volts * charge for volts, charge in zip(voltages, charges)))
        return found
    return read


def read_table(cell, corner, edge):
    keys = [key for key, _, _ in grid(cell)]
    points = read_points(cell, corner, edge, keys)

    def read(text, log):
        found = points(text, log)
        tables = {name: [[found[f"{row} {column}"][part] for column in range(len(cell.loads))]
                         for row in range(len(delay_index()[0]))]
                  for part, name in enumerate(("delay", "slew", "energy"))}
        return tables
    return read


def read_leakage(cell, corner):
    def read(text, log):
        rows_found = values(text, "state", 1, 1 + len(cell.outputs), log)
        result = []
        for number, state in enumerate(logic.states(cell.inputs)):
            if (str(number),) not in rows_found:
                raise CharacteriseError(f"no result for leakage state {number}, see {log}")
            supplied, *levels = rows_found[(str(number),)]
            for output, level in zip(cell.outputs, levels):
                expected = logic.evaluate(cell.functions[output], state)
                check_level(cell.name, output, state, level, expected, corner.vdd)
            result.append((state, leakage_pw(supplied, f"{cell.name} {logic.when(state)}")))
        return result
    return read


def check_level(name, output, state, level, expected, vdd):
    rail = vdd if expected else 0.0
    if abs(level - rail) > RAIL_SHARE * vdd:
        raise CharacteriseError(f"{name}: {output} is at {level:.4g} V in state {logic.when(state) or 'none'}, "
                                f"not within {RAIL_SHARE:.0%} of {rail:g} V")


def leakage_pw(watts, where):
    power = round(watts * 1e12 / LEAKAGE_RESOLUTION_PW) * LEAKAGE_RESOLUTION_PW
    if power < 0:
        raise CharacteriseError(f"{where}: the supplies take {watts:.4g} W, a negative leakage")
    return power + 0.0


def read_capacitance(cell, corner, pin):
    def read(text, log):
        found = values(text, "pin", 1, 2, log)
        if (pin,) not in found:
            raise CharacteriseError(f"no capacitance for pin {pin}, see {log}")
        q_rise, q_fall = found[(pin,)]
        rise, fall = -q_rise / corner.vdd * 1e12, q_fall / corner.vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{cell.name}: pin {pin} takes no charge on a ramp ({rise:g}, {fall:g} pF)")
        return rise, fall
    return read


# FIGURES
def worst_leakage(states):
    """The largest state's leakage, the figure a power budget takes."""
    if not states:
        raise CharacteriseError("no leakage state")
    return max(power for _, power in states)


def internal_energy(supplied_j, vdd, load_pf, stop_s, leakage_w, rising):
    """pJ from the supplies, each at its own voltage, less leakage and, on a rising output, the load's C V^2."""
    energy = supplied_j - leakage_w * stop_s
    if rising:
        energy -= load_pf * 1e-12 * vdd * vdd
    return energy * 1e12


def least_energy(input_pf, vdd, stop_s, highest):
    """pJ. The input's gate charge that can flow back into VDD and VNW, at the higher of the two, and the
    leakage resolution over the run."""
    return -(input_pf * vdd * highest + LEAKAGE_RESOLUTION_PW * stop_s)


def energy_table(cell, corner, supplied, rising, leakage_w, input_pf, where):
    found = []
    for row, slew in enumerate(delay_index()[0]):
        found.append([])
        for column, load in enumerate(cell.loads):
            stop_s = stop_ns(cell, slew / RAMP_SHARE, load) * 1e-9
            energy = internal_energy(supplied[row][column], corner.vdd, load, stop_s, leakage_w, rising)
            floor = least_energy(input_pf, corner.vdd, stop_s, max(corner.vdd, corner.vnw))
            if energy < floor:
                raise CharacteriseError(f"{where}: internal energy {energy * 1e3:.4g} fJ at point {row} {column} is "
                                        f"below {floor * 1e3:.4g} fJ, more than the input's gate charge can return")
            found[-1].append(energy)
    return found


def leakage_job(cell, corner):
    return Job(cell.name, corner.name, "leakage", leakage_deck(cell, corner), len(logic.states(cell.inputs)),
               read_leakage(cell, corner))


def mean_leakage_w(states):
    """The mean of the states, which is taken off the internal energy."""
    return sum(power for _, power in states) / len(states) * 1e-12


def jobs(cell, corner):
    found = [leakage_job(cell, corner)]
    if not cell.inputs:
        return found
    arcs_found = arcs(cell)
    for arc in arcs_found:
        for edge in ("rise", "fall"):
            found.append(Job(cell.name, corner.name, f"{arc.pin}_{arc.output}_{edge}",
                             table_deck(cell, corner, arc, edge), len(grid(cell)),
                             read_table(cell, corner, edge)))
    return found + capacitance_jobs(cell, corner, arcs_found)


def capacitance_jobs(cell, corner, arcs_found=None):
    """One pin capacitance run for each input, in the side state of its first arc."""
    arcs_found = arcs(cell) if arcs_found is None else arcs_found
    found = []
    for pin in cell.inputs:
        arc = next((arc for arc in arcs_found if arc.pin == pin), None)
        if arc is None:
            raise CharacteriseError(f"{cell.name}: {pin} reaches no output, so its capacitance has no side state")
        found.append(Job(cell.name, corner.name, f"{pin}_capacitance", capacitance_deck(cell, corner, arc), 1,
                         read_capacitance(cell, corner, pin)))
    return found


def assemble(cell, corner, done):
    """A cell's Liberty figures from its finished jobs."""
    results = {job.name: job.result for job in done}
    leakage = results["leakage"]
    figures = {"name": cell.name, "area": cell.area, "footprint": footprint(cell.name),
               "leakage": [(logic.when(state), power) for state, power in leakage],
               "cell_leakage": worst_leakage(leakage), "inputs": [], "outputs": [],
               "filler": footprint(cell.name) == "fill", "physical": not cell.outputs}
    if cell.outputs and not cell.inputs:
        figures["outputs"] = [{"name": output, "function": logic.liberty(cell.functions[output]), "timings": []}
                              for output in cell.outputs]
        return figures
    if not cell.outputs:
        return figures
    for pin in cell.inputs:
        rise, fall = results[f"{pin}_capacitance"]
        figures["inputs"].append({"name": pin, "capacitance": (rise + fall) / 2, "rise": rise, "fall": fall})
    capacitance = {pin["name"]: pin["capacitance"] for pin in figures["inputs"]}
    leakage_w = mean_leakage_w(leakage)
    for output in cell.outputs:
        timings = []
        for arc in (arc for arc in arcs(cell) if arc.output == output):
            timing = {"related": arc.pin, "sense": "positive_unate" if arc.positive else "negative_unate"}
            for edge in ("rise", "fall"):
                table = results[f"{arc.pin}_{arc.output}_{edge}"]
                timing[f"cell_{edge}"] = table["delay"]
                timing[f"{edge}_transition"] = table["slew"]
                timing[f"{edge}_power"] = energy_table(cell, corner, table["energy"], edge == "rise", leakage_w,
                                                       capacitance[arc.pin], f"{cell.name} {arc.pin} to {output} {edge}")
            timings.append(timing)
        figures["outputs"].append({"name": output, "function": logic.liberty(cell.functions[output]),
                                   "max_capacitance": cell.loads[-1], "loads": cell.loads, "timings": timings})
    return figures


def footprint(name):
    return re.sub(r"_\d+$", "", re.sub(r"^(ev|sg13g2)_", "", name))


# LIBERTY
def render(corner, cells, library="evwell"):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "evwell" / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    environment.filters["number"] = number
    environment.filters["index"] = lambda row: ", ".join(number(value) for value in row)
    slews, loads = delay_index()
    size = f"{len(slews)}x{len(loads)}"
    return environment.get_template("liberty.lib.j2").render(
        library=f"{library}_{corner.name}", kit=library == "kit", corner=corner, cells=cells, slews=slews,
        loads=loads, window=VNW_WINDOW_V, bias=bias_text(corner), rule=THREE_VIEWS_RULE,
        table_name=f"delay_{size}", power_name=f"energy_{size}", delay_pct=round(DELAY_LEVEL * 100),
        slew_pct=[round(level * 100) for level in SLEW_LEVELS])


def bias_text(corner):
    if not corner.vnw_trim:
        return "VNW = VDD"
    return f"VNW = VDD {'+' if corner.vnw_trim > 0 else '-'} {abs(corner.vnw_trim):g} V = {number(corner.vnw)} V"


def number(value):
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def accept(text, path, cells):
    """Write the library only when liberty-parser reads it back with every cell and table as meant."""
    path = Path(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CharacteriseError(f"liberty-parser cannot read the library for {path}: {error}") from error
    groups = {group.args[0]: group for group in library.get_groups("cell")}
    for figures in cells:
        if figures["name"] not in groups:
            raise CharacteriseError(f"{path}: cell {figures['name']} is missing when read back")
        compare_cell(groups[figures["name"]], figures, path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(path)


def compare_cell(group, figures, path):
    where = f"{path}: {figures['name']}"
    if not math.isclose(float(group["area"]), figures["area"], rel_tol=1e-5):
        raise CharacteriseError(f"{where}: the area reads back as {group['area']}")
    pins = {pin.args[0]: pin for pin in group.get_groups("pin")}
    for output in figures["outputs"]:
        if output["timings"] and pins[output["name"]]["max_capacitance"] is None:
            raise CharacteriseError(f"{where}: {output['name']} has no max_capacitance when read back")
        for timing in output["timings"]:
            found = next((item for item in pins[output["name"]].get_groups("timing")
                          if item["related_pin"] == timing["related"]), None)
            if found is None:
                raise CharacteriseError(f"{where}: no timing from {timing['related']} when read back")
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                read = found.get_groups(table)[0].get_array("values")
                if read.shape != (len(delay_index()[0]), len(output["loads"])):
                    raise CharacteriseError(f"{where}: {table} reads back as {read.shape[0]} x {read.shape[1]}")
                last = found.get_groups(table)[0].get_array("index_2")[0][-1]
                most = float(pins[output["name"]]["max_capacitance"])
                if not math.isclose(most, last, rel_tol=1e-5):
                    raise CharacteriseError(f"{where}: {output['name']} has max_capacitance {most:g} pF, and its "
                                            f"{table} table ends at {last:g} pF")
                for row, expected in zip(read.tolist(), timing[table]):
                    for got, want in zip(row, expected):
                        if not math.isclose(got, want, rel_tol=1e-5, abs_tol=1e-9):
                            raise CharacteriseError(f"{where}: {table} reads back {got} for {want}")


def library_cells(root=ROOT):
    """The cells that our views hold, as the signoff configuration and the pending list give them."""
    return project.liberty_cells(project.read_config(root), project.read_pending(Path(root) / "signoff" / "pending"))


# WRITTEN VIEWS, as make lib leaves them
def check_views(paths, root=ROOT, library="evwell", names=None):
    """Each view exists, reads back, states its corner's VNW and holds every cell named, by default every cell
    of the library."""
    known = read_corners(root)
    names = library_cells(root) if names is None else names
    for path in map(Path, paths):
        found = re.fullmatch(rf"{library}_(\w+)\.lib", path.name)
        if not found:
            raise CharacteriseError(f"{path}: not a view of {library}")
        corner, = corners(known, [found.group(1)])
        if not path.is_file():
            raise CharacteriseError(f"{path}: the view of corner {corner.name} is missing")
        text = path.read_text()
        try:
            parsed = parse_liberty(text)
        except Exception as error:
            raise CharacteriseError(f"{path}: liberty-parser cannot read it: {error}") from error
        if parsed.args[0] != f"{library}_{corner.name}":
            raise CharacteriseError(f"{path}: the library is named {parsed.args[0]}, not {library}_{corner.name}")
        if f"evwell, {bias_text(corner)}," not in str(parsed["comment"]):
            raise CharacteriseError(f"{path}: the comment does not state {bias_text(corner)}")
        held = {group.args[0] for group in parsed.get_groups("cell")}
        missing = [name for name in names if name not in held]
        if missing:
            raise CharacteriseError(f"{path}: no cell {', '.join(missing)}")
        print(f"{path}: {bias_text(corner)}, {len(held)} cells")


# RUNNING
def workers():
    return len(os.sched_getaffinity(0))


def run_job(job, folder):
    began = time.monotonic()
    text, returncode, log = ngspice.run(job.deck, folder, CharacteriseError)
    if returncode != 0:
        raise CharacteriseError(f"{job.cell} {job.corner} {job.name}: ngspice exited with {returncode}, see {log}")
    try:
        job.result = job.read(text, log)
    except CharacteriseError as error:
        raise CharacteriseError(f"{job.cell} {job.corner} {job.name}: {error}") from error
    job.seconds = time.monotonic() - began
    return job


def run_jobs(placed, pool):
    """Each (job, folder) in a pool of workers; the first failure cancels the jobs not started."""
    executor = ThreadPoolExecutor(max_workers=pool)
    try:
        futures = [executor.submit(run_job, job, folder) for job, folder in placed]
        for future in as_completed(futures):
            future.result()
    finally:
        executor.shutdown(wait=True, cancel_futures=True)


def characterise(names, corner_names, out, root=ROOT, run_folder=None, extracted="build/extracted", pool=None,
                 library="evwell"):
    """library "kit" takes the kit's own cells as the kit ships them."""
    root = Path(root)
    chosen = corners(read_corners(root), corner_names)
    reader = read_kit_cell if library == "kit" else read_cell
    cells = [reader(name, root, extracted) for name in names]
    run_folder = Path(run_folder or root / "build" / "char")
    planned = [(cell, corner, job) for corner in chosen for cell in cells for job in jobs(cell, corner)]
    planned.sort(key=lambda item: -item[2].runs)
    for corner in chosen:
        (Path(out) / f"{library}_{corner.name}.lib").unlink(missing_ok=True)

    began = time.monotonic()
    run_jobs([(job, run_folder / corner.name / cell.name / job.name) for cell, corner, job in planned],
             pool or workers())
    wall = time.monotonic() - began

    written = []
    for corner in chosen:
        figures = []
        for cell in cells:
            done = [job for item_cell, item_corner, job in planned if item_cell is cell and item_corner is corner]
            figures.append(assemble(cell, corner, done))
            print(f"{cell.name} {corner.name}: {len(done)} ngspice processes, {sum(job.runs for job in done)} runs, "
                  f"{sum(job.seconds for job in done):.1f} s")
        path = Path(out) / f"{library}_{corner.name}.lib"
        accept(render(corner, figures, library), path, figures)
        written.append(path)
    total_runs = sum(job.runs for _, _, job in planned)
    print(f"total: {len(planned)} ngspice processes, {total_runs} runs, "
          f"{sum(job.seconds for _, _, job in planned):.1f} s of ngspice, {wall:.1f} s on {pool or workers()} workers")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.characterise")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--cells", nargs="+")
    parser.add_argument("--kit", nargs="+", metavar="CELL", help="kit cells as the kit ships them, into build/kit")
    parser.add_argument("--out")
    parser.add_argument("--check", action="store_true", help="the arguments are written views to check")
    args = parser.parse_args(argv)
    if args.kit and args.cells:
        parser.error("--cells and --kit go into different libraries; give one")
    if args.check and args.kit:
        parser.error("--check reads our own views; --kit has none")
    try:
        delay_index()
        if args.check:
            check_views(args.corners, names=args.cells)
        elif args.kit:
            characterise(args.kit, args.corners, ROOT / (args.out or "build/kit"), library="kit")
        else:
            characterise(args.cells or library_cells(ROOT), args.corners, ROOT / (args.out or "build/lib"))
    except (CharacteriseError, cdl.CdlError, logic.LogicError, project.ProjectError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
