import argparse
import csv
import fnmatch
import json
import re
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import klayout.lay as lay

from evwell import cdl, characterise, kit, kit_table, logic, matching, project, template
from evwell.cdl import CdlError
from evwell.characterise import CharacteriseError
from evwell.kit_table import KitTableError
from evwell.logic import LogicError
from evwell.matching import MatchError
from evwell.project import ProjectError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/evwell.toml"
PENDING = "signoff/pending"
REPORT = "build/signoff/evwell"
OUT = "doc/cells"
KIT_FOLDER = "build/kit"
COMMAND = "make datasheets"

# KIT CELL OF THE SAME FUNCTION AND DRIVE, those of kit_table.PAIRS also on our characteriser
KIT_CELLS = {**kit_table.PAIRS, "ev_tiehi": "sg13g2_tiehi", "ev_tielo": "sg13g2_tielo", "ev_fill_1": "sg13g2_fill_1"}

# PORTS
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
SUPPLY_MEANINGS = {
    "VDD": "supply rail on Metal1 along the top edge",
    "VNW": "NWell bias on a Metal2 track, tied to the ntap",
    "VSS": "ground rail on Metal1 along the bottom edge, tied to the ptap",
}
BODIES = {"VNW": "PMOS", "VSS": "NMOS"}

# LIBERTY TABLES AT THE POINT, name, edge and figure
EDGES = (
    ("cell_rise", "rising", "delay"),
    ("cell_fall", "falling", "delay"),
    ("rise_transition", "rising", "slew"),
    ("fall_transition", "falling", "slew"),
)

# PICTURE
PIXELS_PER_UM = 80         # one scale for every cell, so the pictures compare
MARGIN_UM = 0.2

TRIAL_BENCH = "body_bias"  # its rows run at VNW = 0, outside the window
WHOLE_SITES = 1e-6         # width over the site width may miss a whole number by this


class DatasheetError(Exception):
    pass


@dataclass
class Arc:
    pin: str
    output: str
    slew: float            # ns
    load: float            # pF
    values: dict           # table name to ns


@dataclass
class Figures:
    area: float
    capacitance: dict      # input pin to pF
    states: list           # (when, pW)
    leakage: float         # pW, the cell's own figure
    arcs: list


@dataclass
class Report:
    folder: Path
    shown: str             # the folder as the datasheet names it
    name: str
    version: str
    verdict: str
    written: str
    values: dict = field(default_factory=dict)     # row to [(where, value, unit)]
    status: dict = field(default_factory=dict)     # row to its verdict in words


# SCHEMATIC, MODEL AND LEF
def summary(path, cell):
    """The text of the schematic's title line, '* <cell>, <summary>'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no schematic")
    lines = path.read_text().splitlines()
    found = re.fullmatch(rf"\*\s*{re.escape(cell)},\s*(.+)", lines[0].strip()) if lines else None
    if not found:
        raise DatasheetError(f"{path}: the first line must read '* {cell}, <summary>'")
    return found.group(1)


def ports(root, cell):
    """Port, direction and meaning, in the order of the schematic's .subckt line."""
    schematic = cdl.read(Path(root) / "cells" / f"{cell}.cdl", cell)
    _, _, functions = logic.read_model(Path(root) / "cells" / f"{cell}.v", cell)
    found = []
    for port in schematic.ports:
        if port not in schematic.directions:
            raise DatasheetError(f"{cell}: *.PININFO gives no direction for {port}")
        direction = DIRECTIONS[schematic.directions[port]]
        if direction == "output":
            if port not in functions:
                raise DatasheetError(f"{cell}: the Verilog model does not drive {port}")
            meaning = f"output, {port} = {logic.liberty(functions[port])}"
        elif direction == "input":
            driven = [output for output, tree in functions.items() if port in logic.pins(tree)]
            meaning = f"input of {', '.join(driven)}" if driven else "input"
        elif port in SUPPLY_MEANINGS:
            meaning = SUPPLY_MEANINGS[port]
            if port in BODIES and schematic.devices:
                meaning += f" and every {BODIES[port]} body"
        else:
            raise DatasheetError(f"{cell}: no meaning known for the port {port}")
        found.append((port, direction, meaning))
    return found, functions, len(schematic.devices)


def sites(width, where):
    count = width / template.SITE_WIDTH
    if abs(count - round(count)) > WHOLE_SITES:
        raise DatasheetError(f"{where}: {width} µm is not a whole number of {template.SITE_WIDTH} µm sites")
    return round(count)


def kit_lef():
    return kit.stdcell(DatasheetError, "lef", "sg13g2_stdcell.lef")


# LIBERTY
def cell_figures(library, cell, where):
    group = kit_table.cell_group(library, cell, where)
    where = f"{where}: {cell}"
    capacitance = {kit_table.text(pin.args[0]): float(pin["capacitance"]) for pin in kit_table.pins(group, "input")}
    states = [(kit_table.text(item["when"]), float(item["value"]))
              for item in group.get_groups("leakage_power") if "when" in item]
    arcs = []
    for output in kit_table.pins(group, "output"):
        for timing in output.get_groups("timing"):
            tables = {name: kit_table.lookup(timing, name, where) for name, _, _ in EDGES}
            indexes = {(tuple(table["slews"]), tuple(table["loads"])) for table in tables.values()}
            if len(indexes) != 1:
                raise DatasheetError(f"{where}: the tables of one arc have different indexes")
            slew, load = kit_table.POINT_SLEW_NS, kit_table.point_load(cell)
            arcs.append(Arc(kit_table.text(timing["related_pin"]), kit_table.text(output.args[0]), slew, load,
                            {name: kit_table.value_at(table, slew, load, f"{where} {name}")
                             for name, table in tables.items()}))
    leakage = float(group["cell_leakage_power"])
    if states and abs(leakage - max(value for _, value in states)) > characterise.LEAKAGE_RESOLUTION_PW:
        raise DatasheetError(f"{where}: cell_leakage_power {leakage:g} pW is not the largest of its states")
    return Figures(float(group["area"]), capacitance, states, leakage, arcs)


def thresholds(library, where):
    """Delay and slew levels of a library, in percent of VDD."""
    names = ("input_threshold_pct_rise", "output_threshold_pct_rise", "slew_lower_threshold_pct_rise",
             "slew_upper_threshold_pct_rise")
    try:
        return tuple(float(library[name]) for name in names)
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{where}: no delay and slew thresholds") from error


def committed(root, path):
    """The commit that last changed a committed file, and its date."""
    relative = Path(path).resolve().relative_to(Path(root).resolve())
    try:
        changed = subprocess.run(["git", "status", "--porcelain", "--", str(relative)], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
        last = subprocess.run(["git", "log", "-1", "--format=%h %cs", "--", str(relative)], cwd=root,
                              capture_output=True, text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{relative}: git cannot name its commit: {error}") from error
    if changed:
        raise DatasheetError(f"{relative} has changes that are not committed, so no commit names its run")
    if len(last) != 2:
        raise DatasheetError(f"{relative} is in no commit")
    return last[0], last[1]


def file_date(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")


@dataclass
class Sources:
    """Both libraries of each corner, read once for every cell."""
    root: Path
    corners: list                                   # characterise.Corner
    thresholds: tuple = ()                          # delay in, delay out, slew low and high, percent
    ours: dict = field(default_factory=dict)        # corner name to (path, library, commit, date)
    kits: dict = field(default_factory=dict)        # corner name to (path, library, date)
    views: dict = field(default_factory=dict)       # corner name to [(characterise.Corner, path)], by VNW


def sources(root, config, kit_folder):
    root = Path(root)
    names = list(dict.fromkeys(corner["name"] for corner in config.get("corner", []) if "process" in corner))
    found = Sources(root, characterise.corners(config, names))
    for corner in found.corners:
        path = root / "lib" / f"evwell_{corner.name}.lib"
        library = kit_table.read_library(path)
        found.ours[corner.name] = (path, library, *committed(root, path))
        path = Path(kit_folder) / f"kit_{corner.name}.lib"
        if not path.is_file():
            raise DatasheetError(f"{path}: no kit Liberty; run make kit-lib")
        found.kits[corner.name] = (path, kit_table.read_library(path), file_date(path))
    levels = {thresholds(library, path) for path, library, *_ in [*found.ours.values(), *found.kits.values()]}
    if len(levels) != 1:
        raise DatasheetError(f"the libraries measure delay and slew at different levels: {sorted(levels)}")
    found.thresholds = levels.pop()
    found.views = views(root, found.corners)
    return found


def views(root, corners):
    """The view at VNW = VDD of each corner and its trimmed views, the same process, VDD and temperature."""
    known = characterise.read_corners(root)
    every = characterise.corners(known, [corner["name"] for corner in known["corner"]])
    found = {}
    for corner in corners:
        trimmed = [view for view in every if view.vnw_trim and (view.section, view.vdd, view.temp) ==
                   (corner.section, corner.vdd, corner.temp)]
        if not (any(view.vnw_trim < 0 for view in trimmed) and any(view.vnw_trim > 0 for view in trimmed)):
            raise DatasheetError(f"corner {corner.name} needs a view with VNW below VDD and one above, "
                                 f"and has {', '.join(view.name for view in trimmed) or 'neither'}")
        found[corner.name] = []
        for view in sorted([corner] + trimmed, key=lambda view: view.vnw_trim):
            path = root / "lib" / f"evwell_{view.name}.lib"
            if not path.is_file():
                raise DatasheetError(f"{path}: no Liberty for the view {view.name}; run make lib")
            found[corner.name].append((view, path))
    return found


def shown(path, root):
    path = Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


# SIGNOFF REPORT
def read_report(folder, shown=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no report folder; run signoff run {CONFIG} first")
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no report.json; the datasheets need a report of signoff run, "
                             "and signoff sim leaves none")
    try:
        found = json.loads(path.read_text())
        spec = found["checks"]["spec"]
        report = Report(folder, shown or str(folder), str(found["name"]), str(found["version"]), str(found["verdict"]),
                        datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC"))
        for item in spec.get("items", []):
            words = {"pass": "met", "fail": "not met"}.get(item["status"], str(item["status"]))
            report.status[item["name"]] = words + (f", pending ({item['pending']})" if item.get("pending") else "")
        for note in spec.get("notes", []):
            stretch = re.match(r"stretch row ([\w.-]+), ([^:]+):", note)
            if stretch:
                report.status[stretch.group(1)] = f"{stretch.group(2)} (stretch)"
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: cannot read the report's spec check: {error!r}") from error

    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise DatasheetError(f"{table}: no spec table in the report")
    with table.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
            raise DatasheetError(f"{table}: not signoff's spec table, the header is {reader.fieldnames}")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{table}:{number}: cannot read the value {line['value']!r}") from None
            report.values.setdefault(line["row"], []).append((line["where"], value, line["unit"] or ""))
    return report


def open_reason(spec, pending, name):
    """The pending row that keeps a spec row open, if any."""
    bench = spec["figure"].split(".")[0]
    for key, reason, _ in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(f"{name}:spec:{spec['name']}", key):
            return reason
        if len(parts) == 4 and parts[0] == "todo" and parts[2:] == ["bench", bench]:
            return reason
    return None


def limit(spec, unit):
    parts = [f"at least {spec['min']:g}"] if "min" in spec else []
    parts += [f"at most {spec['max']:g}"] if "max" in spec else []
    return (", ".join(parts) + (f" {unit}" if unit else "")) if parts else "no limit"


def bench_rows(cell, config, report, pending):
    """Each spec row of the cell with its values. A row without values must be open on the pending list."""
    found = []
    for spec in config.get("spec", []):
        if spec.get("cell") != cell:
            continue
        values = report.values.get(spec["name"], [])
        if values:
            if spec["name"] not in report.status:
                raise DatasheetError(f"{report.folder}: values but no verdict for the spec row {spec['name']}")
            found.append((spec, values, report.status[spec["name"]]))
            continue
        reason = open_reason(spec, pending, report.name)
        if reason is None:
            raise DatasheetError(f"{report.folder}: no values for the spec row {spec['name']} of {cell}, "
                                 f"and no pending row keeps it open")
        found.append((spec, [], f"not measured, pending ({reason})"))
    return found


# PICTURE
def layer_properties():
    found = sorted((kit.root(DatasheetError) / "libs.tech" / "klayout" / "tech").glob("*.lyp"))
    return found[0] if found else None


def picture(gds, png, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no layout; run make cells")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), 0)
    top = view.active_cellview().cell
    if top is None or top.name != cell:
        raise DatasheetError(f"{gds}: the top cell is not {cell}")
    properties = layer_properties()
    if properties:
        view.load_layer_props(str(properties))
    view.max_hier()
    box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    view.save_image_with_options(str(png), round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM),
                                 0, 0, 0, box, False)


# WRITING
def number(value):
    return f"{value:.4g}"


def table(header, lines):
    return [f"| {' | '.join(header)} |", "|" + "---|" * len(header)] + [f"| {' | '.join(line)} |" for line in lines]


def vnw_text(view):
    trim = f" {'+' if view.vnw_trim > 0 else '−'} {abs(view.vnw_trim):g} V" if view.vnw_trim else ""
    return f"VDD{trim} = {view.vnw:.4g} V"


def window_lines(trial, found):
    window = f"{characterise.VNW_WINDOW_V:g} V"
    lines = [f"VNW must stay within VDD − {window} and VDD + {window} at all times, power-up included, so that no "
             f"PMOS source junction is forward-biased by more than {window} (design review, finding R7). A block "
             "must sequence or clamp its VNW source. Every figure below is taken at VNW = VDD unless its row "
             "says otherwise.", "", characterise.THREE_VIEWS_RULE, "",
             "The views of each corner are written by `make lib`:", ""]
    lines += table(["corner", "VNW", "Liberty"],
                   [[name, vnw_text(view), f"`{shown(path, found.root)}`"]
                    for name, listed in found.views.items() for view, path in listed])
    if trial:
        lines += ["", "The body-bias trial at VNW = 0 and VDD = 0.5 V (the body_bias rows below) is a simulation "
                      "study outside this window, not a condition of use."]
    return lines


def size_lines(root, cell):
    width, height = characterise.lef_size(Path(root) / "lef" / f"{cell}.lef", cell)
    area = characterise.lef_area(Path(root) / "lef" / f"{cell}.lef", cell)
    count = sites(width, f"lef/{cell}.lef")
    kit_cell = KIT_CELLS.get(cell)
    if kit_cell is None:
        return [f"{cell} is {count} sites wide ({width:g} µm) and {height:g} µm tall, {area:.4g} µm² in "
                f"`lef/{cell}.lef`. The kit has no cell of this kind, so there is no kit area to compare with."]
    kit_width, kit_height = characterise.lef_size(kit_lef(), kit_cell)
    kit_area = characterise.lef_area(kit_lef(), kit_cell)
    return [f"The sizes are taken from `lef/{cell}.lef` and from the kit's `sg13g2_stdcell.lef`. {kit_cell} is the "
            "kit cell of the same function and drive.", ""] + table(
        ["figure", cell, f"{kit_cell} (kit)"],
        [["width", f"{width:g} µm, {count} site{'s' if count > 1 else ''}", f"{kit_width:g} µm"],
         ["height", f"{height:g} µm", f"{kit_height:g} µm"],
         ["area", f"{area:.4g} µm²", f"{kit_area:.4g} µm²"],
         ["area over the kit cell's", f"{kit_table.ratio(area, kit_area, cell):.2f}", ""]])


def liberty_lines(cell, found):
    kit_cell = kit_table.PAIRS.get(cell)
    ours = {name: cell_figures(library, cell, path) for name, (path, library, _, _) in found.ours.items()}
    kits = ({name: cell_figures(library, kit_cell, path) for name, (path, library, _) in found.kits.items()}
            if kit_cell else {})
    lines = ["Our figures are read from the committed Liberty, written by `make lib`:", ""]
    for name, (path, _, commit, date) in found.ours.items():
        lines.append(f"- `{shown(path, found.root)}`, last changed in commit {commit} of {date}")
    if kit_cell:
        lines += ["", f"{kit_cell} is the kit's cell characterised by our own characteriser and extraction, "
                      "so the two columns compare like with like:", ""]
        for name, (path, _, date) in found.kits.items():
            lines.append(f"- `{shown(path, found.root)}`, from `make kit-lib` of {date}")
    elif cell in KIT_CELLS:
        lines += ["", f"{KIT_CELLS[cell]} was not run on our characteriser, so no kit figures are given."]
    conditions = ", ".join(f"{corner.name} is {corner.section} at {corner.vdd:.2f} V and {corner.temp:g} °C"
                           for corner in found.corners)
    lines += ["", f"Corners: {conditions}, with VNW = VDD.", ""]

    columns = [cell] + ([f"{kit_cell}, our characteriser"] if kit_cell else [])

    capacitance = []
    for name in ours:
        for pin, value in ours[name].capacitance.items():
            line = [name, pin, number(value * 1e3)]
            if kit_cell:
                if pin not in kits[name].capacitance:
                    raise DatasheetError(f"{kit_cell} has no input {pin} at {name}")
                line.append(number(kits[name].capacitance[pin] * 1e3))
            capacitance.append(line)
    if capacitance:
        lines += ["### Input capacitance", ""] + table(["corner", "pin"] + [f"{column} (fF)" for column in columns],
                                                      capacitance) + [""]

    leakage = []
    for name in ours:
        kit_states = dict(kits[name].states) if kit_cell else {}
        if kit_cell and set(kit_states) != {when for when, _ in ours[name].states}:
            raise DatasheetError(f"{kit_cell} and {cell} have different leakage states at {name}")
        for when, value in ours[name].states:
            leakage.append([name, f"`{when}`", number(value)] + ([number(kit_states[when])] if kit_cell else []))
        leakage.append([name, "cell", number(ours[name].leakage)] + ([number(kits[name].leakage)] if kit_cell else []))
    largest = ", the largest of its states" if any(item.states for item in ours.values()) else ""
    lines += ["### Leakage", "", f"The cell's figure is its `cell_leakage_power`{largest}.", ""]
    lines += table(["corner", "state"] + [f"{column} (pW)" for column in columns], leakage)

    if not any(item.arcs for item in ours.values()):
        return lines + ["", f"{cell} has no timing arcs."]
    timing, points = [], set()
    for name in ours:
        for arc in ours[name].arcs:
            points.add((arc.slew, arc.load))
            match = None
            if kit_cell:
                match = next((item for item in kits[name].arcs
                              if (item.pin, item.output) == (arc.pin, arc.output)), None)
                if match is None:
                    raise DatasheetError(f"{kit_cell} has no arc {arc.pin} to {arc.output} at {name}")
                if (match.slew, match.load) != (arc.slew, arc.load):
                    raise DatasheetError(f"{kit_cell} and {cell} are tabled at different points at {name}")
            for table_name, edge, kind in EDGES:
                line = [name, f"{arc.pin} to {arc.output}", f"{kind}, {arc.output} {edge}",
                        number(arc.values[table_name] * 1e3)]
                if match:
                    line += [number(match.values[table_name] * 1e3),
                             f"{kit_table.ratio(arc.values[table_name], match.values[table_name], cell):.2f}"]
                timing.append(line)
    point = "; ".join(f"input slew {slew * 1e3:.4g} ps and load {load * 1e3:.4g} fF" for slew, load in sorted(points))
    into, out, low, high = found.thresholds
    lines += ["", "### Timing", "",
              f"Delay is taken from input {into:g} % to output {out:g} % and slew from {low:g} % to {high:g} %, at "
              f"{point}. This is the kit's second slew and its second load at the cell's drive, a point of "
              "every table.", ""]
    header = ["corner", "arc", "figure", f"{cell} (ps)"]
    if kit_cell:
        header += [f"{kit_cell}, our characteriser (ps)", "ours over kit"]
    return lines + table(header, timing)


def matching_lines(cell, found):
    """The library's edge matching figure in every view, beside the kit cell's at VNW = VDD."""
    kit_cell = kit_table.PAIRS.get(cell)
    lines = []
    for name, listed in found.views.items():
        kit = {}
        if kit_cell:
            kit = matching.read_view(found.kits[name][0])[1].get(kit_cell)
            if not kit:
                raise DatasheetError(f"{found.kits[name][0]}: {kit_cell} has no timing with both edges")
        for view, path in listed:
            for arc, pct in matching.read_view(path)[1].get(cell, {}).items():
                line = [name, vnw_text(view), arc, f"{pct:.2f}"]
                if kit_cell and not view.vnw_trim and arc not in kit:
                    raise DatasheetError(f"{kit_cell} has no arc {arc} at {name}")
                if kit_cell:
                    line.append("" if view.vnw_trim else f"{kit[arc]:.2f}")
                lines.append(line)
    if not lines:
        return []
    header = ["corner", "VNW", "arc", f"{cell} (%)"] + ([f"{kit_cell}, our characteriser (%)"] if kit_cell else [])
    return ["", "### Edge matching", "",
            "The figure is the median over the whole delay table of the difference of cell_rise and cell_fall "
            f"over their mean. The library's limit is {matching.LIMIT_PCT:g} % in every view, and a cell past it "
            "stays in the library with a `match:` row in `signoff/pending`. A kit cell has no separate NWell, so it "
            "has no trimmed view.", ""] + table(header, lines)


def bench_lines(cell, config, report, pending):
    found = bench_rows(cell, config, report, pending)
    if not found:
        return ["No testbench row of the specification names this cell."]
    lines = [f"These figures come from signoff's spec table in `{report.shown}`, a report of signoff "
             f"{report.version} with the verdict {report.verdict}, written at {report.written}. The report gives no "
             "time of its own, so that is the time of its `report.json`. Stretch rows are goals and gate nothing.", ""]
    body = []
    for spec, values, status in found:
        unit = values[0][2] if values else spec.get("unit", "")
        head = [f"`{spec['name']}`", spec.get("about", ""), limit(spec, unit)]
        if not values:
            body.append(head + ["", "", status])
        for index, (where, value, unit) in enumerate(values):
            body.append((head if index == 0 else ["", "", ""]) + [where, f"{number(value)} {unit}".strip(),
                                                                  status if index == 0 else ""])
    return lines + table(["row", "measures", "limit", "where", "value", "status"], body)


def sheet(cell, found, config, bench):
    """The whole datasheet, with bench as the lines of its testbench section."""
    root = found.root
    port_list, functions, devices = ports(root, cell)
    text = summary(root / "cells" / f"{cell}.cdl", cell)
    function = ", ".join(f"{output} = {logic.liberty(tree)}" for output, tree in functions.items())
    trial = any(spec.get("cell") == cell and spec["figure"].split(".")[0] == TRIAL_BENCH
                for spec in config.get("spec", []))
    wells = ("a closed ntap ring on VNW around the PMOS and a closed ptap ring on VSS around the NMOS. Every PMOS body "
             "is VNW and every NMOS body is VSS." if devices else
             "an ntap band on VNW and a ptap band on VSS. The cell holds no transistors.")
    colours = "the kit's layer colours" if layer_properties() else "KLayout's default colours"
    lines = [f"# {cell}", "",
             f"This datasheet is generated by `evwell/datasheet.py` with `{COMMAND}` and is not to be edited. "
             "Change the generator or its inputs and run it again.", "",
             f"{cell}, {text}. The cell follows the evwell template, with VDD and VSS rails on Metal1, the VNW "
             f"track on Metal2, {wells}", "",
             f"![Layout of {cell}]({cell}.png)", "",
             f"The picture is drawn by KLayout from `build/gds/{cell}.gds` with {colours}.", "",
             "## Ports", ""]
    lines += table(["port", "direction", "meaning"], [list(port) for port in port_list])
    lines += ["", "## Function and size", "",
              f"Function: {function or 'none, the cell has no logic'} (`cells/{cell}.v`).", ""]
    lines += size_lines(root, cell)
    lines += ["", "## VNW window", ""] + window_lines(trial, found)
    lines += ["", "## Liberty figures", ""] + liberty_lines(cell, found) + matching_lines(cell, found)
    lines += ["", "## Testbench figures", ""] + list(bench)
    return "\n".join(lines) + "\n"


def write(cells, root, config, name, report, out, kit_folder):
    """Every datasheet with its picture, report being the signoff run's folder relative to root."""
    root, out = Path(root), Path(out)
    report = read_report(root / report, str(report))
    if report.name != name:
        raise DatasheetError(f"{report.folder}: a report of {report.name}, not of {name}")
    pending = project.read_pending(root / PENDING)
    found = sources(root, config, kit_folder)
    texts = {cell: sheet(cell, found, config, bench_lines(cell, config, report, pending)) for cell in cells}
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (out / f"{cell}.md").write_text(text)
        picture(root / "build" / "gds" / f"{cell}.gds", out / f"{cell}.png", cell)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.datasheet")
    parser.add_argument("cells", nargs="*", help="default: every cell of [library] cells that the Liberty holds")
    parser.add_argument("--report", default=REPORT, help="signoff's report folder")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--kit", default=KIT_FOLDER, help="folder of the kit cells on our characteriser")
    args = parser.parse_args(argv)
    try:
        config = project.read_config(ROOT, args.config)
        library = project.liberty_cells(config, project.read_pending(ROOT / "signoff" / "pending"))
        unknown = [cell for cell in args.cells if cell not in library]
        if unknown:
            raise DatasheetError(f"{', '.join(unknown)} not among the cells that the Liberty of {args.config} holds")
        report = write(args.cells or library, ROOT, config, config.get("name", Path(args.config).stem), args.report,
                       ROOT / args.out, ROOT / args.kit)
    except (DatasheetError, KitTableError, CharacteriseError, CdlError, LogicError, ProjectError, MatchError,
            OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {len(args.cells or library)} datasheets in {args.out} from {report.shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
