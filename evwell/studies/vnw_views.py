import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from evwell import characterise

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ("ev_inv_1", "ev_buf_2")
SLEW_NS = 0.0966
VIEWS = (("vnw_low", "VDD − 0.3 V"), ("", "VDD"), ("vnw_high", "VDD + 0.3 V"))
TABLES = ("cell_rise", "cell_fall")


class ViewError(Exception):
    pass


# LOOKUP BY VALUE
def delay_at(path, cell, table, slew_ns, load_pf):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such view")
    library = parse_liberty(path.read_text())
    group = next((item for item in library.get_groups("cell") if item.args[0] == cell), None)
    if group is None:
        raise ViewError(f"{path}: no cell {cell}")
    output = next(pin for pin in group.get_groups("pin") if str(pin["direction"]) == "output")
    found = output.get_groups("timing")[0].get_groups(table)[0]
    slews, loads = list(found.get_array("index_1")[0]), list(found.get_array("index_2")[0])
    row = next((i for i, value in enumerate(slews) if abs(value - slew_ns) < 1e-9), None)
    column = next((j for j, value in enumerate(loads) if abs(value - load_pf) < 1e-9), None)
    if row is None or column is None:
        raise ViewError(f"{path}: {cell} {table} has no point at {slew_ns:g} ns and {load_pf:g} pF")
    return float(found.get_array("values")[row][column])


def view(folder, corner, trim):
    return Path(folder) / f"evwell_{corner}{'_' + trim if trim else ''}.lib"


# TABLE
def figures(folder):
    """(corner, cell, table, delay at each VNW of VIEWS in ps) at 96.6 ps and the second kit load."""
    found = []
    for corner in ("tt", "ss"):
        for cell in CELLS:
            load = round(characterise.KIT_LOADS_PF[1] * characterise.drive_of(cell), 6)
            for table in TABLES:
                found.append((corner, cell, table, [delay_at(view(folder, corner, trim), cell, table, SLEW_NS, load) * 1e3
                                                    for trim, _ in VIEWS]))
    return found


def lines(folder):
    text = ["| corner | cell | delay | " + " | ".join(f"VNW = {name}" for _, name in VIEWS)
            + " | change at − 0.3 V | change at + 0.3 V |", "|---" * 8 + "|"]
    for corner, cell, table, (low, middle, high) in figures(folder):
        text.append(f"| {corner} | {cell} | {table} | {low:.1f} ps | {middle:.1f} ps | {high:.1f} ps | "
                    f"{low / middle - 1:+.1%} | {high / middle - 1:+.1%} |")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.studies.vnw_views")
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    args = parser.parse_args(argv)
    try:
        print("\n".join(lines(args.lib)))
    except ViewError as error:
        print(f"vnw views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
