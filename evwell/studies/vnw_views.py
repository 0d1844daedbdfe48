import argparse
import sys
from pathlib import Path

from evwell import kit_table

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ("ev_inv_1", "ev_buf_2")
VIEWS = (("vnw_low", "VDD − 0.3 V"), ("", "VDD"), ("vnw_high", "VDD + 0.3 V"))
TABLES = ("cell_rise", "cell_fall")


# LOOKUP BY VALUE
def delay_at(path, cell, table, slew_ns, load_pf):
    where = f"{path}: {cell}"
    group = kit_table.cell_group(kit_table.read_library(path), cell, path)
    output = kit_table.only(kit_table.pins(group, "output"), "outputs", where)
    timing = kit_table.only(output.get_groups("timing"), "timing groups", where)
    return kit_table.value_at(kit_table.lookup(timing, table, where), slew_ns, load_pf, f"{where} {table}")


def view(folder, corner, trim):
    return Path(folder) / f"evwell_{corner}{'_' + trim if trim else ''}.lib"


# TABLE
def figures(folder):
    """(corner, cell, table, delay at each VNW of VIEWS in ps) at 96.6 ps and the second kit load."""
    found = []
    for corner in ("tt", "ss"):
        for cell in CELLS:
            slew, load = kit_table.POINT_SLEW_NS, kit_table.point_load(cell)
            for table in TABLES:
                found.append((corner, cell, table, [delay_at(view(folder, corner, trim), cell, table, slew, load) * 1e3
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
    except kit_table.KitTableError as error:
        print(f"vnw views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
