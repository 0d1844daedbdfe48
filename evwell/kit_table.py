import argparse
import math
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from evwell import characterise, kit

ROOT = Path(__file__).resolve().parent.parent

# OUR CELL TO THE KIT CELL OF THE SAME FUNCTION AND DRIVE
PAIRS = {"ev_inv_1": "sg13g2_inv_1", "ev_inv_4": "sg13g2_inv_4", "ev_buf_2": "sg13g2_buf_2"}

# COMPARISON POINT, the kit's second slew and its second load times the drive
POINT_SLEW_NS = characterise.KIT_SLEWS_NS[1]
POINT_LOAD_PF = characterise.KIT_LOADS_PF[1]
INDEX_MATCH = 1e-6    # relative, as index values are read back from printed Liberty
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class KitTableError(Exception):
    pass


# READING LIBERTY
def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise KitTableError(f"{path}: no such Liberty file")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise KitTableError(f"{path}: liberty-parser cannot read it: {error}") from error


def cell_group(library, name, where):
    group = next((group for group in library.get_groups("cell") if group.args[0] == name), None)
    if group is None:
        raise KitTableError(f"{where}: no cell {name}")
    return group


def text(value):
    return str(value).strip('"')


def pins(group, direction):
    return [pin for pin in group.get_groups("pin") if text(pin["direction"]) == direction]


def only(items, what, where):
    if len(items) != 1:
        raise KitTableError(f"{where}: {len(items)} {what}, the table takes one")
    return items[0]


def figures(library, name, where):
    """The figures of one single-input, single-output cell: tables with their indexes, and scalars."""
    group = cell_group(library, name, where)
    where = f"{where}: {name}"
    pin = only(pins(group, "input"), "inputs", where)
    output = only(pins(group, "output"), "outputs", where)
    timing = only(output.get_groups("timing"), "timing groups", where)
    power = only(output.get_groups("internal_power"), "internal power groups", where)
    found = {"area": float(group["area"]), "capacitance": float(pin["capacitance"])}
    for table in TABLES:
        found[table] = lookup(timing, table, where)
    for table in ("rise_power", "fall_power"):
        found[table] = lookup(power, table, where)
    states = [float(item["value"]) for item in group.get_groups("leakage_power") if "when" in item]
    if not states:
        raise KitTableError(f"{where}: no leakage state with a when")
    found["leakage"] = sum(states) / len(states)
    return found


def lookup(group, table, where):
    found = group.get_groups(table)
    if len(found) != 1:
        raise KitTableError(f"{where}: {len(found)} {table} tables")
    found = found[0]
    return {"slews": [float(value) for value in found.get_array("index_1")[0]],
            "loads": [float(value) for value in found.get_array("index_2")[0]],
            "values": found.get_array("values").tolist()}


# FIGURES AT THE POINT
def point_load(cell):
    """pF, the second kit load at the cell's drive, rounded as the characteriser rounds its loads."""
    return round(POINT_LOAD_PF * characterise.drive_of(cell), 6)


def position(index, value, what, where):
    found = [number for number, item in enumerate(index) if math.isclose(item, value, rel_tol=INDEX_MATCH)]
    if not found:
        raise KitTableError(f"{where}: no {what} of {value:g} in the index {', '.join(f'{item:g}' for item in index)}")
    return found[0]


def filled(table):
    return len(table["values"]) == len(table["slews"]) and all(len(row) == len(table["loads"])
                                                                for row in table["values"])


def value_at(table, slew, load, where):
    """The table's value at a slew (ns) and load (pF) of its index."""
    if not filled(table):
        raise KitTableError(f"{where}: the table does not fill its index")
    return table["values"][position(table["slews"], slew, "slew", where)][position(table["loads"], load, "load", where)]


def at_point(found, cell, where):
    load = point_load(cell)
    value = {table: value_at(found[table], POINT_SLEW_NS, load, f"{where}: {cell} {table}")
             for table in TABLES + ("rise_power", "fall_power")}
    return [
        ("cell_rise", "ps", value["cell_rise"] * 1e3),
        ("cell_fall", "ps", value["cell_fall"] * 1e3),
        ("rise_transition", "ps", value["rise_transition"] * 1e3),
        ("fall_transition", "ps", value["fall_transition"] * 1e3),
        ("input capacitance", "fF", found["capacitance"] * 1e3),
        ("rise plus fall internal energy", "fJ", (value["rise_power"] + value["fall_power"]) * 1e3),
        ("leakage, mean of the states", "pW", found["leakage"]),
        ("area", "µm²", found["area"]),
    ]


def ratio(ours, theirs, where):
    if theirs <= 0:
        raise KitTableError(f"{where}: no ratio over {theirs:g}")
    return ours / theirs


# WHOLE TABLES
def table_ratios(ours, theirs, where):
    """Median, least and greatest of ours over theirs, point by point, at the points of their index only.

    Our index is the kit's grid with points between, so each of the kit's points must be one of ours.
    """
    if not (filled(ours) and filled(theirs)):
        raise KitTableError(f"{where}: the tables do not fill their index")
    ratios = []
    for row, slew in enumerate(theirs["slews"]):
        for column, load in enumerate(theirs["loads"]):
            mine = value_at(ours, slew, load, f"{where}, ours at a point of the kit")
            ratios.append(ratio(mine, theirs["values"][row][column], where))
    return statistics.median(ratios), min(ratios), max(ratios)


# REPORT
def kit_liberty(corner):
    if corner not in characterise.KIT_LIBERTY:
        raise KitTableError(f"no kit Liberty for corner {corner}")
    return kit.stdcell(KitTableError, "lib", characterise.KIT_LIBERTY[corner])


def report(corners, ours_folder, kit_folder):
    lines = ["| corner | figure | ours | kit cell, our characteriser | kit's Liberty | ours over kit cell, "
             "our characteriser |", "|---|---|---|---|---|---|"]
    spread = ["| corner | kit cell | table | median | least | greatest |", "|---|---|---|---|---|---|"]
    for corner in corners:
        paths = (Path(ours_folder) / f"evwell_{corner}.lib", Path(kit_folder) / f"kit_{corner}.lib",
                 kit_liberty(corner))
        ours, kit_ours, kit_shipped = (read_library(path) for path in paths)
        for cell, kit_cell in PAIRS.items():
            mine = figures(ours, cell, paths[0])
            kits_ours = figures(kit_ours, kit_cell, paths[1])
            kits = figures(kit_shipped, kit_cell, paths[2])
            lines.append(f"| {corner} | **{cell}** against {kit_cell} | | | | |")
            for (figure, unit, value), (_, _, on_ours), (_, _, shipped) in zip(
                    at_point(mine, cell, paths[0]), at_point(kits_ours, kit_cell, paths[1]),
                    at_point(kits, kit_cell, paths[2])):
                lines.append(f"| {corner} | {figure} | {value:.4g} {unit} | {on_ours:.4g} {unit} | "
                             f"{shipped:.4g} {unit} | {ratio(value, on_ours, f'{cell} {figure}'):.2f} |")
            for table in TABLES:
                median, least, greatest = table_ratios(kits_ours[table], kits[table], f"{kit_cell} {corner} {table}")
                spread.append(f"| {corner} | {kit_cell} | {table} | {median:.3f} | {least:.3f} | {greatest:.3f} |")
    return "\n".join(lines) + "\n\n" + "\n".join(spread) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.kit_table")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--ours", default=str(ROOT / "lib"))
    parser.add_argument("--kit", default=str(ROOT / "build" / "kit"))
    args = parser.parse_args(argv)
    try:
        print(report(args.corners, args.ours, args.kit), end="")
    except KitTableError as error:
        print(f"kit_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
