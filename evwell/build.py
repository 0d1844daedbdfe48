import argparse
import importlib
import sys
from pathlib import Path

from evwell import cdl, lef, magic_devices
from evwell.layout import LayoutError

FAMILIES = {"ev_inv_1": "inv", "ev_inv_4": "inv", "ev_buf_2": "buf", "ev_tiehi": "tie", "ev_tielo": "tie",
            "ev_dff_qqn": "dff",
            "ev_tap_bias": "bias", "ev_fill_1": "bias"}


def build(name, root=Path("."), out=Path("build")):
    schematic = cdl.read(root / "cells" / f"{name}.cdl", name)
    family = importlib.import_module(f"evwell.cells.{FAMILIES[name]}")
    generated = None
    if schematic.devices:
        generated = magic_devices.run(schematic, out / "magic" / name, bare=getattr(family, "BARE", None))
    cell = family.draw(schematic, generated)
    gds = cell.write(out / "gds" / f"{name}.gds")
    lef.write_cell(gds, name, schematic.ports, out / "lef" / f"{name}.lef", schematic.directions)
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.build")
    parser.add_argument("cells", nargs="*", help="cells to draw; all when none is named")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = args.cells or sorted(FAMILIES)
    unknown = [name for name in names if name not in FAMILIES]
    if unknown:
        print(f"evwell: no generator for {', '.join(unknown)}", file=sys.stderr)
        return 2
    lef.write_site(out / "lef" / "evwell_site.lef")
    for name in names:
        try:
            print(f"evwell: drew {build(name, out=out)}")
        except (cdl.CdlError, magic_devices.MagicError, LayoutError, lef.LefError) as error:
            print(f"evwell: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
