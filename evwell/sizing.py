import argparse
import math
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from scipy import optimize

from evwell import capacitance, cdl, characterise, kit, logic, ngspice
from evwell import template as tp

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


TARGETS = {
    "ev_inv_1": Target("ev_inv_1", "sg13g2_inv_1", "gate", 10.0),
    "ev_inv_4": Target("ev_inv_4", "sg13g2_inv_4", "gate", 40.0),
    "ev_buf_2": Target("ev_buf_2", "sg13g2_buf_2", "gate", 20.0, budget=800, inverting=False,
                       fingers={"MN1": 2, "MP1": 2}),
    "ev_tiehi": Target("ev_tiehi", "sg13g2_tiehi", "tiehi", 10.0, match_pct=0.0, fingers={"MP1": 2}),
    "ev_tielo": Target("ev_tielo", "sg13g2_tielo", "tielo", 10.0, match_pct=0.0, fingers={"MN1": 2}),
}


@dataclass
class Figures:
    power: float              # W, the cell's own supplies
    delays: dict              # edge of the output (rise, fall) -> s; a tie cell's recovery
    sizes: tuple = ()
    matches: dict = field(default_factory=dict)   # (corner, part, point) -> rise and fall mismatch, %
    capacitance: dict = field(default_factory=dict)   # (corner, input) -> fF on the schematic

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
        rise, fall = self.delays["rise"], self.delays["fall"]
        return 200.0 * abs(rise - fall) / (rise + fall)


@dataclass(frozen=True)
class Bounds:
    delay: float              # s, every edge
    match_pct: float          # 0 for no pull
    power: float              # W, the kit cell's, to scale the objective
    capacitance: dict = field(default_factory=dict)   # (corner, input) -> the kit twin's extracted fF
    wiring: dict = field(default_factory=dict)        # corner -> fF that the template adds to each input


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
    every input."""
    over = {edge: delay / bounds.delay for edge, delay in figures.delays.items() if delay > bounds.delay}
    over |= {f"{pin} at {corner}": ratio for (corner, pin), ratio in loading(figures, bounds).items() if ratio > 1}
    return over


def unmatched(figures, bounds):
    """Each mismatch past its weak bound, over that bound: the bench point's, and the median over the table
    points of the output and of every stage at each corner."""
    if not bounds.match_pct:
        return {}
    found = {("bench", "out"): (figures.mismatch_pct, bounds.match_pct)}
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
def split(total, kind):
    """Finger count and finger width on the grid for a total width: as few fingers as the band allows."""
    count = max(1, math.ceil(total / FINGER_MOST[kind] - 1e-9))
    width = round(round(total / count / tp.GRID) * tp.GRID, 4)
    return count, max(width, FINGER_LEAST)


def resized(schematic, totals):
    """Each device with its finger count and finger width, from new total widths keyed by name."""
    devices = []
    for device in schematic.devices:
        if device.name in totals:
            devices.append((device, *split(totals[device.name], device.kind)))
        else:
            devices.append((device, device.ng, device.w / device.ng))
    return devices


def device_lines(schematic, totals, prefix=""):
    lines = []
    for device, count, width in resized(schematic, totals):
        model = "sg13_lv_nmos" if device.kind == "nmos" else "sg13_lv_pmos"
        lines.append(f"{prefix}{device.name} {device.drain} {device.gate} {device.source} {device.body} {model} "
                     f"w={round(width * count, 4):g}u l={device.l:g}u ng={count} m={device.m}")
    return lines


def spice_subckt(schematic, totals=None):
    lines = [f".subckt {schematic.name} {' '.join(schematic.ports)}"] + device_lines(schematic, totals or {}, "X")
    return "\n".join(lines + [".ends"]) + "\n"


def kit_ports(name):
    """Port order of a kit cell, from the kit's SPICE netlist."""
    text = kit_netlist().read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise SizingError(f"the kit has no cell {name}")
    return found.group(1).split()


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


# SIMULATION
def simulate(deck, folder, binary="ngspice"):
    """One ngspice run in its own folder; every .meas must succeed."""
    text, returncode, log = ngspice.run(deck, folder, SizingError, binary)
    return measures(deck, text, returncode, log)


def measures(deck, text, returncode, log):
    wanted = re.findall(r"^\.meas\s+tran\s+(\w+)", deck, re.M | re.I)
    if returncode != 0:
        raise SizingError(f"ngspice exited with {returncode}, see {log}")
    failed = re.findall(r"^\s*\.meas\S*\s+\S+\s+(\w+).*failed!", text, re.M | re.I)
    if failed:
        raise SizingError(f"measure {', '.join(failed)} failed, see {log}")
    found = {}
    for name in wanted:
        match = re.search(rf"^{name}\s*=\s*({NUMBER})(?:\s|$)", text, re.M | re.I)
        if not match:
            raise SizingError(f"no value for measure {name}, see {log}")
        found[name.lower()] = float(match.group(1))
    return found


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
    subckt = spice_subckt(schematic, totals)
    result = run_decks(target, schematic, subckt, schematic.ports, schematic.name, stage_nodes(target, schematic),
                       folder, bounds, capacitance_jobs(target, schematic, subckt, folder))
    result.sizes = tuple(sorted(totals.items()))
    return result


def reference(target, schematic, folder):
    """The kit cell of the same function and drive on the same benches: bounds and power scale. Its stages
    are not timed, because its inner nets are not read from the kit's netlist. Its input capacitance is its
    extracted cell's on our characteriser."""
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
        found.append((device.name, FINGER_LEAST, round(most * FINGER_MOST[device.kind], 4)))
    return found


def snapped(schematic, totals):
    return {device.name: round(count * width, 4) for device, count, width in resized(schematic, totals)}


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
    space = ranges(target, schematic)
    names = [name for name, _, _ in space]
    seen, counts = {}, {"runs": 0, "calls": 0}

    def figures_at(widths):
        totals = snapped(schematic, dict(zip(names, widths)))
        key = tuple(totals[name] for name in names)
        if key not in seen:
            counts["runs"] += 1
            seen[key] = evaluate(target, schematic, totals, out / f"run_{counts['runs']:04d}", bounds)
        return seen[key]

    def objective(widths):
        counts["calls"] += 1
        return cost(figures_at(widths), bounds)

    start_widths = [min(max(device.w, least), most) for device, (_, least, most) in zip(schematic.devices, space)]
    start = figures_at(start_widths)
    annealing = max(1, round(ANNEALING_SHARE * budget))
    optimize.dual_annealing(objective, [(least, most) for _, least, most in space], seed=seed,
                            maxfun=annealing, no_local_search=True, x0=start_widths)
    chosen = best(seen.values(), bounds)
    refine(objective, [dict(chosen.sizes)[name] for name in names], space, budget - counts["calls"])
    chosen = best(seen.values(), bounds)
    return Result(dict(chosen.sizes), chosen, kit, bounds, counts["runs"], counts["calls"],
                  time.monotonic() - began, start)


def refine(objective, widths, space, calls):
    """Compass search: try each width a step up and down, keep any gain, halve the step when none."""
    here, lowest, step = list(widths), None, PATTERN_STEP
    if calls <= 0:
        return here
    lowest, calls = objective(here), calls - 1
    while step >= tp.GRID - 1e-9 and calls > 0:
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
def report(target, schematic, result):
    lines = [f"{target.cell}: sized at {CORNER}, {VDD} V, {TEMP} C, input slew {SLEW_NS * 1e3:.0f} ps, "
             f"load {target.load_ff:g} fF" + (" and an identical copy" if target.kind == "gate" else "")]
    lines.append(f"runs {result.runs}, objective calls {result.calls}, {result.seconds:.1f} s")
    lines.append(f"bound on every edge {result.bounds.delay * 1e12:.2f} ps "
                 f"({target.delay_factor:g} x {target.kit}'s slower edge)")
    for (corner, pin), value in result.bounds.capacitance.items():
        lines.append(f"bound on {pin} at {corner}: schematic plus {result.bounds.wiring[corner]:.3f} fF of wiring "
                     f"within {CAPACITANCE_BOUND:g} x {target.kit}'s extracted {value:.3f} fF")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.sizing")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--budget", type=int, help="objective calls; default from the cell's target")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--wiring", action="store_true", help="measure the template's wiring on the built cells")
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
