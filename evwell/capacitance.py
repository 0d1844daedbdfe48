import argparse
import re
import sys
from pathlib import Path

from evwell import characterise, kit_table, project

BOUND = 1.3           # times the kit twin's input capacitance
FIGURE = "input_capacitance"


class CapacitanceError(Exception):
    pass


# READING LIBERTY
def read_view(path):
    """The library's name and each cell's input pins with their capacitance (pF)."""
    try:
        library = kit_table.read_library(path)
    except kit_table.KitTableError as error:
        raise CapacitanceError(str(error)) from error
    if not library.args:
        raise CapacitanceError(f"{path}: the library has no name")
    cells = {}
    for cell in library.get_groups("cell"):
        name = kit_table.text(cell.args[0])
        cells[name] = {}
        for pin in cell.get_groups("pin"):
            if kit_table.text(pin["direction"]) != "input":
                continue
            where = f"{path}: {name} {kit_table.text(pin.args[0])}"
            if pin["capacitance"] is None:
                raise CapacitanceError(f"{where}: no capacitance")
            try:
                value = float(pin["capacitance"])
            except (TypeError, ValueError) as error:
                raise CapacitanceError(f"{where}: cannot read the capacitance {pin['capacitance']}") from error
            if not value > 0:
                raise CapacitanceError(f"{where}: a capacitance of {value:g} pF")
            cells[name][kit_table.text(pin.args[0])] = value
    return kit_table.text(library.args[0]), cells


# KIT VIEW OF EACH CORNER
def kit_corner(view, known):
    """The corner at VNW = VDD of the same process, supply and temperature, whose kit view a view is held to."""
    found = re.fullmatch(r"evwell_(\w+)", view)
    if not found:
        raise CapacitanceError(f"{view} is not a view of evwell")
    try:
        corner, = characterise.corners(known, [found.group(1)])
        candidates = characterise.corners(known, [item["name"] for item in known.get("corner", [])])
    except characterise.CharacteriseError as error:
        raise CapacitanceError(f"{view}: {error}") from error
    for other in candidates:
        if (other.section, other.vdd, other.temp, other.vnw_trim) == (corner.section, corner.vdd, corner.temp, 0.0):
            return other.name
    raise CapacitanceError(f"{view}: no corner at VNW = VDD with {corner.section}, {corner.vdd:g} V and "
                           f"{corner.temp:g} C")


# FIGURE OF EACH CELL
def figures(views, kit_folder, known, twins=kit_table.PAIRS):
    """Each cell's worst input over every view as (ratio, view, pin, ours pF, kit pF); the first seen wins a
    tie. A cell without inputs has no figure."""
    worst = {}
    kits = {}
    seen = set()
    for path in views:
        view, cells = read_view(path)
        if view in seen:
            raise CapacitanceError(f"{path}: the view {view} is given twice")
        seen.add(view)
        base = kit_corner(view, known)
        if base not in kits:
            kits[base] = read_view(Path(kit_folder) / f"kit_{base}.lib")[1]
        for cell, pins in cells.items():
            if not pins:
                continue
            if cell not in twins:
                raise CapacitanceError(f"{path}: {cell} has inputs and no kit twin")
            twin = twins[cell]
            if twin not in kits[base]:
                raise CapacitanceError(f"{Path(kit_folder) / f'kit_{base}.lib'}: no cell {twin}, the twin of {cell}")
            for pin, ours in pins.items():
                if pin not in kits[base][twin]:
                    raise CapacitanceError(f"{cell} {pin}: {twin} has no input {pin} in kit_{base}")
                theirs = kits[base][twin][pin]
                ratio = ours / theirs
                if cell not in worst or ratio > worst[cell][0]:
                    worst[cell] = (ratio, view, pin, ours, theirs)
    return worst


def row_problems(worst, pending_rows, twins=kit_table.PAIRS):
    """Each input_capacitance row agrees with the views: a cell past the bound has a row that gives its
    figure and view, and a row names a cell that is past it."""
    listed = project.match_rows(pending_rows, FIGURE)
    problems = []
    for cell, (ratio, view, pin, ours, theirs) in worst.items():
        if ratio <= BOUND:
            continue
        said = f"{ratio:.2f} times"
        if cell not in listed:
            problems.append(f"{cell}: {pin} is {said} {twins[cell]}'s at {view} ({ours * 1e3:.2f} against "
                            f"{theirs * 1e3:.2f} fF), past {BOUND:g} times, and signoff/pending has no "
                            f"match:{cell}:{FIGURE} row")
            continue
        reason, where = listed[cell]
        if said not in reason or view not in reason:
            problems.append(f"{where}: match:{cell}:{FIGURE} must give {said} at {view}")
    for cell, (reason, where) in listed.items():
        if cell not in worst:
            problems.append(f"{where}: match:{cell}:{FIGURE} names a cell that no view gives an input")
        elif worst[cell][0] <= BOUND:
            problems.append(f"{where}: {cell} is within {BOUND:g} times its kit twin's input capacitance in every "
                            f"view ({worst[cell][0]:.2f} at most), so the row must go")
    return problems


def report(worst, twins=kit_table.PAIRS):
    lines = ["| cell | kit twin | worst input | view | ours (fF) | kit (fF) | ratio |", "|---" * 7 + "|"]
    for cell, (ratio, view, pin, ours, theirs) in worst.items():
        lines.append(f"| {cell} | {twins[cell]} | {pin} | {view} | {ours * 1e3:.3f} | {theirs * 1e3:.3f} | "
                     f"{ratio:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.capacitance")
    parser.add_argument("views", nargs="+", help="Liberty files of evwell")
    parser.add_argument("--kit", default=str(characterise.ROOT / "build" / "kit"),
                        help="folder of the kit cells on our characteriser")
    parser.add_argument("--pending", help="the pending list whose input_capacitance rows must agree")
    args = parser.parse_args(argv)
    try:
        worst = figures(args.views, args.kit, characterise.read_corners())
        problems = row_problems(worst, project.read_pending(args.pending)) if args.pending else []
    except (CapacitanceError, characterise.CharacteriseError, project.ProjectError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    print(f"input capacitance over the kit twin's on our characteriser, bound {BOUND:g} times")
    print(report(worst))
    for problem in problems:
        print(f"capacitance: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
