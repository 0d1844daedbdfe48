import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from evwell import project
from evwell import template as tp
from evwell.layout import DBU, LAYERS

DECK = Path("rules/evwell.lydrc")
CONFIG = Path("signoff/evwell.toml")
ROWS_TOP = "rows"
RULES = ("EV.RING",)   # each must print a summary line for every layout
SUMMARY = re.compile(r"^(?P<rule>EV\.[A-Z]+) (?P<cell>\S+): (?P<counts>.+), (?P<violations>\d+) violations$")
VIOLATION = re.compile(r"^EV\.[A-Z]+ \S")


class RulesError(Exception):
    pass


def library_cells(config=CONFIG):
    try:
        cells = project.read_config(".", config).get("library", {}).get("cells", [])
    except (project.ProjectError, OSError, tomllib.TOMLDecodeError) as error:
        raise RulesError(str(error)) from None
    if not cells:
        raise RulesError(f"{config}: [library] cells is empty")
    return cells


# DECK RUN
def run_deck(gds, log, deck=DECK):
    """Violation lines and summaries of one deck run. Anything short of a complete report raises."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RulesError("klayout is not on PATH, so the rule deck cannot run")
    if not Path(deck).is_file():
        raise RulesError(f"{deck}: no rule deck")
    if not Path(gds).is_file():
        raise RulesError(f"{gds}: no layout to check")
    done = subprocess.run([klayout, "-b", "-r", str(deck), "-rd", f"input={gds}"],
                          capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)

    lines = done.stdout.splitlines()
    summaries = [match for match in map(SUMMARY.match, lines) if match]
    violations = [line for line in lines if VIOLATION.match(line) and not SUMMARY.match(line)]
    last = (done.stderr.strip().splitlines() or ["no message"])[-1]
    if done.returncode not in (0, 1):
        raise RulesError(f"{gds}: the deck stopped with exit {done.returncode} ({last}), see {log}")
    missing = [rule for rule in RULES if rule not in {match["rule"] for match in summaries}]
    if missing:
        raise RulesError(f"{gds}: the deck printed no summary line of {', '.join(missing)} (exit {done.returncode}), "
                         f"see {log}")
    counted = sum(int(match["violations"]) for match in summaries)
    if counted != len(violations) or (done.returncode == 1) != bool(violations):
        raise RulesError(f"{gds}: the deck reported {counted} violations, printed {len(violations)} and exited "
                         f"{done.returncode}, see {log}")
    return violations, [match[0] for match in summaries]


# ROWS OF ABUTTED CELLS
def read_cell(target, name, gds):
    """Copy a cell's layout into target and return it with its width in sites."""
    gds = Path(gds)
    if not gds.is_file():
        raise RulesError(f"{gds}: no layout of {name}")
    source = db.Layout()
    try:
        source.read(str(gds))
    except RuntimeError as error:
        raise RulesError(f"{gds}: {error}") from None
    top = source.cell(name)
    if top is None:
        raise RulesError(f"{gds}: no cell {name}")
    if abs(source.dbu - DBU) > 1e-9:
        raise RulesError(f"{gds}: database unit {source.dbu}, the rows use {DBU}")

    boundary = db.Region(top.begin_shapes_rec(source.layer(*LAYERS["prBoundary"]))).merged()
    if boundary.count() != 1 or not boundary[0].is_box():
        raise RulesError(f"{gds}: {name} needs exactly one prBoundary box")
    box = boundary.bbox()
    width, height = box.width() * DBU, box.height() * DBU
    sites = round(width / tp.SITE_WIDTH)
    if box.left != 0 or box.bottom != 0 or abs(width - sites * tp.SITE_WIDTH) > 1e-6 or sites == 0:
        raise RulesError(f"{gds}: {name}'s prBoundary is not a whole number of {tp.SITE_WIDTH} um sites from the origin")
    if abs(height - tp.HEIGHT) > 1e-6:
        raise RulesError(f"{gds}: {name} is {height:.3f} um tall, the rows are {tp.HEIGHT} um")

    copy = target.create_cell(name)
    copy.copy_tree(top)
    return copy, sites


def orders(names):
    """Every cell unmirrored and mirrored, then the same sequence reversed, then the mirrored ones first,
    so that each pair of neighbours meets in more than one order and flip."""
    both = [(name, mirrored) for name in names for mirrored in (False, True)]
    return [both, both[::-1], both[1::2] + both[0::2]]


def write_rows(cells, path, rows=None):
    """Rows of abutted cells stacked upwards with every second row flipped, so that the first two rows share
    VDD and the second and third share VSS. cells maps each name to its GDS."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(ROWS_TOP)
    placed = {name: read_cell(layout, name, gds) for name, gds in cells.items()}
    height = round(tp.HEIGHT / DBU)
    site = round(tp.SITE_WIDTH / DBU)

    for number, row in enumerate(rows or orders(list(cells))):
        flipped = number % 2 == 1
        y = (number + 1) * height if flipped else number * height
        x = 0
        for name, mirrored in row:
            cell, sites = placed[name]
            width = sites * site
            if mirrored:
                trans = db.Trans(db.Trans.R180 if flipped else db.Trans.M90, x + width, y)
            else:
                trans = db.Trans(db.Trans.M0 if flipped else db.Trans.R0, x, y)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            x += width

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# DRIVER
def check(names, gds_folder, out, deck=DECK, jobs=1):
    """Run the deck on each cell and on their rows, in that order. Returns the report lines and the
    violation count."""
    gds_folder, out = Path(gds_folder), Path(out)
    cells = {name: gds_folder / f"{name}.gds" for name in names}
    missing = [str(gds) for gds in cells.values() if not gds.is_file()]
    if missing:
        raise RulesError(f"no layout at {', '.join(missing)}, run make cells first")

    out.mkdir(parents=True, exist_ok=True)
    for old in [out / "rows.gds", *out.glob("*.log")]:
        old.unlink(missing_ok=True)
    layouts = list(cells.items()) + [(ROWS_TOP, write_rows(cells, out / "rows.gds"))]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = [pool.submit(run_deck, gds, out / f"{name}.log", deck) for name, gds in layouts]
        results = [run.result() for run in runs]

    lines, count = [], 0
    for (name, gds), (violations, summaries) in zip(layouts, results):
        lines += [f"{gds}: {line}" for line in violations + summaries]
        count += len(violations)
    return lines, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.rules")
    parser.add_argument("cells", nargs="*", help="cells to check; the library's cells when none is named")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--gds", default="build/gds", help="folder of the built cells")
    parser.add_argument("--out", default="build/rules", help="run folder for the rows and the deck logs")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    try:
        names = args.cells or library_cells(args.config)
        lines, count = check(names, args.gds, args.out, args.deck, args.jobs)
    except (RulesError, OSError) as error:
        print(f"rules: {error}", file=sys.stderr)
        print("rules: FAIL, the deck did not run to the end")
        return 2
    for line in lines:
        print(line)
    if count:
        print(f"rules: FAIL, {count} violations in {', '.join(names)}, rows included")
        return 1
    print(f"rules: PASS, {', '.join(names)}, rows included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
