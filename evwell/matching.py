import argparse
import statistics
import sys
from functools import lru_cache
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from evwell import project

LIMIT_PCT = 5.0
FIGURE = "edge_match"


class MatchError(Exception):
    pass


# READING LIBERTY
def text(value):
    return str(value).strip('"')


def table(timing, name, where):
    """Values and index of one table; a scalar table has no index."""
    found = timing.get_groups(name)
    if len(found) != 1:
        raise MatchError(f"{where}: {len(found)} {name} tables")
    group = found[0]
    try:
        values = numpy.array(group.get_array("values"), dtype=float)
        index = tuple(tuple(float(value) for value in group.get_array(key)[0])
                      for key in ("index_1", "index_2") if group.get(key) is not None)
    except (TypeError, ValueError, IndexError) as error:
        raise MatchError(f"{where}: cannot read {name}: {error}") from error
    if values.size == 0:
        raise MatchError(f"{where}: {name} has no values")
    if index and values.shape != tuple(len(axis) for axis in index[:values.ndim]):
        raise MatchError(f"{where}: {name} holds {values.shape} values for an index of "
                         f"{' by '.join(str(len(axis)) for axis in index)}")
    return values, index


def median_pct(rise, fall, where):
    """Median over the table of |rise - fall| over their mean, %."""
    (rise, rise_index), (fall, fall_index) = rise, fall
    if rise.shape != fall.shape or rise_index != fall_index:
        raise MatchError(f"{where}: cell_rise and cell_fall are on different indexes")
    mean = (rise + fall) / 2
    if (mean <= 0).any():
        raise MatchError(f"{where}: a rise and fall pair has no positive mean")
    return float(statistics.median((100.0 * abs(rise - fall) / mean).ravel()))


def read_view(path):
    """The view's name and each cell's median mismatch per output and related pin."""
    path = Path(path)
    if not path.is_file():
        raise MatchError(f"{path}: no such Liberty file")
    stat = path.stat()
    return parsed(path.resolve(), stat.st_mtime_ns, stat.st_size)


# the project's row test reads the same six views many times
@lru_cache(maxsize=64)
def parsed(path, mtime_ns, size):
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise MatchError(f"{path}: liberty-parser cannot read it: {error}") from error
    view = text(library.args[0]) if library.args else path.stem
    cells = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        found = cells.setdefault(name, {})
        for pin in cell.get_groups("pin"):
            if text(pin["direction"]) != "output":
                continue
            for timing in pin.get_groups("timing"):
                edges = [edge for edge in ("cell_rise", "cell_fall") if timing.get_groups(edge)]
                if not edges:
                    continue
                if timing["related_pin"] is None:
                    raise MatchError(f"{path}: {name} {text(pin.args[0])}: a timing group with no related_pin")
                arc = f"{text(pin.args[0])} from {text(timing['related_pin'])}"
                where = f"{path}: {name} {arc}"
                if arc in found:
                    raise MatchError(f"{where}: a second timing group of the same arc")
                if len(edges) == 1:
                    other = "cell_fall" if edges[0] == "cell_rise" else "cell_rise"
                    raise MatchError(f"{where}: {edges[0]} has no {other}")
                found[arc] = median_pct(table(timing, "cell_rise", where), table(timing, "cell_fall", where), where)
    return view, cells


# FIGURE OF EACH CELL
def figures(paths):
    """Per cell, every view's figures, and its worst as (%, view, arc); the first seen wins a tie."""
    views = {}
    for path in paths:
        view, cells = read_view(path)
        if view in views:
            raise MatchError(f"{path}: the view {view} is given twice")
        views[view] = cells
    worst = {}
    for view, cells in views.items():
        for cell, arcs in cells.items():
            for arc, pct in arcs.items():
                if cell not in worst or pct > worst[cell][0]:
                    worst[cell] = (pct, view, arc)
    return views, worst


def row_problems(worst, pending_rows):
    """Each match row of this figure agrees with the views: a cell past the limit has a row that gives its
    figure and view, and a row names a cell that is past it."""
    listed = project.match_rows(pending_rows, FIGURE)
    problems = []
    for cell, (pct, view, arc) in worst.items():
        if pct <= LIMIT_PCT:
            continue
        if cell not in listed:
            problems.append(f"{cell}: {FIGURE} is {pct:.1f} % at {view} ({arc}), past {LIMIT_PCT:g} %, "
                            f"and signoff/pending has no match:{cell}:{FIGURE} row")
            continue
        reason, where = listed[cell]
        if f"{pct:.1f} %" not in reason or view not in reason:
            problems.append(f"{where}: match:{cell}:{FIGURE} must give {pct:.1f} % at {view}")
    for cell, (reason, where) in listed.items():
        if cell not in worst:
            problems.append(f"{where}: match:{cell}:{FIGURE} names a cell that no view times")
        elif worst[cell][0] <= LIMIT_PCT:
            problems.append(f"{where}: {cell} meets {FIGURE} at {worst[cell][0]:.1f} % in every view, "
                            f"so the row must go")
    return problems


def report(views, worst):
    names = list(views)
    lines = ["| cell | " + " | ".join(names) + " | worst |", "|---" * (len(names) + 2) + "|"]
    for cell, (pct, view, arc) in worst.items():
        cells = [" ".join(f"{views[name][cell][item]:.2f}" for item in views[name].get(cell, {})) or "-"
                 for name in names]
        lines.append(f"| {cell} | " + " | ".join(cells) + f" | {pct:.2f} % at {view} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.matching")
    parser.add_argument("views", nargs="+", help="Liberty files")
    parser.add_argument("--pending", help="the pending list whose match rows must agree")
    args = parser.parse_args(argv)
    try:
        views, worst = figures(args.views)
        problems = row_problems(worst, project.read_pending(args.pending)) if args.pending else []
    except (MatchError, project.ProjectError) as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    print(f"median of |cell_rise - cell_fall| over their mean, %, limit {LIMIT_PCT:g} %")
    print(report(views, worst))
    for problem in problems:
        print(f"matching: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
