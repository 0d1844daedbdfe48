import json
import re
import sys
import tomllib
from pathlib import Path

from evwell import capacitance, characterise, matching, project

KINDS = ("cell", "block", "liberty", "bench", "study", "doc", "rules", "fault")
MISS_MARK = re.compile(r"""pytest\.mark\.miss\(\s*["']([\w.-]+)["']""")


class RowError(Exception):
    pass


def built(kind, name, root, config):
    """Whether the item that a todo: row names exists in the project."""
    root = Path(root)
    library = config.get("library", {})
    if kind == "cell":
        names = set(library.get("cells", [])) | {cell.get("name") for cell in config.get("cell", [])}
        return name in names
    if kind == "bench":
        return name in {bench.get("name") for bench in config.get("bench", [])}
    if kind == "fault":
        return name in {fault.get("name") for fault in config.get("fault", [])}
    if kind == "liberty":
        return any(corner.get("name") == name and corner.get("lib") for corner in config.get("corner", []))
    if kind == "block":
        return bool(config.get("routed"))
    if kind == "rules":
        deck = root / "rules" / "evwell.lydrc"
        rule = name.upper().replace("_", ".", 1)
        return deck.is_file() and rule in deck.read_text()
    if kind == "study":
        return (root / "doc" / "results" / f"{name}.md").is_file()
    if kind == "doc":
        if name == "datasheets":
            return any((root / "doc" / "cells").glob("*.md"))
        return any((root / "doc").glob(f"{name}.*"))
    raise RowError(f"unknown kind {kind}")


def miss_marks(tests):
    """Cases marked miss in the test files, leaving out the inputs under cases/."""
    marks = {}
    for path in sorted(Path(tests).rglob("*.py")):
        if path.relative_to(tests).parts[0] == "cases":
            continue
        for name in MISS_MARK.findall(path.read_text()):
            marks.setdefault(name, str(path))
    return marks


def figure_values(report):
    values = {}
    for key, value in report.get("figures", {}).items():
        if isinstance(value, (int, float)):
            values[key] = value
    return values


def stale(root=".", pending="signoff/pending", tests="tests", report=None):
    """Every own row that disagrees with the project, as one message each."""
    root = Path(root)
    config = project.read_config(root)
    rows = project.read_pending(root / pending)
    marks = miss_marks(root / tests)
    problems, listed_misses = [], set()
    stretch = {(spec.get("cell"), spec.get("figure")): spec for spec in config.get("spec", []) if spec.get("stretch")}

    for key, reason, where in rows:
        parts = key.split(":")
        if parts[-1] == "*" and len(parts) == 2:
            continue
        head = parts[0]
        if head == "evwell":
            continue
        if head == "todo":
            if len(parts) < 3:
                problems.append(f"{where}: cannot read the row {key}")
            elif parts[1] == "later":
                continue
            elif len(parts) != 4 or parts[2] not in KINDS:
                problems.append(f"{where}: cannot read the row {key}")
            elif built(parts[2], parts[3], root, config):
                problems.append(f"{where}: {key} names a {parts[2]} that is built")
        elif head == "miss":
            name = ":".join(parts[1:])
            listed_misses.add(name)
            if name not in marks:
                problems.append(f"{where}: {key} names no test case marked miss")
        elif head == "match":
            if len(parts) != 3:
                problems.append(f"{where}: cannot read the row {key}")
                continue
            if parts[2] in (matching.FIGURE, capacitance.FIGURE):
                continue
            problems += match_problems(parts[1], parts[2], where, stretch, report or root / "build/signoff/evwell/report.json")
        else:
            problems.append(f"{where}: {key} is no row kind of this project")

    for name, path in marks.items():
        if name not in listed_misses:
            problems.append(f"{path}: the failing case {name} has no miss:{name} row")
    return problems + edge_match_problems(root, config, rows) + input_capacitance_problems(root, config, rows)


def edge_match_problems(root, config, pending_rows):
    """The edge_match rows against the committed views, in both directions."""
    views = sorted((Path(root) / "lib").glob("evwell_*.lib"))
    if not views and config.get("library", {}).get("cells"):
        return [f"{Path(root) / 'lib'}: no Liberty view to hold the {matching.FIGURE} rows against"]
    try:
        _, worst = matching.figures(views)
    except matching.MatchError as error:
        return [f"the {matching.FIGURE} rows: {error}"]
    return matching.row_problems(worst, pending_rows)


def input_capacitance_problems(root, config, pending_rows):
    """The input_capacitance rows against the committed views and the kit cells on our characteriser."""
    views = sorted((Path(root) / "lib").glob("evwell_*.lib"))
    if not views:
        if config.get("library", {}).get("cells"):
            return [f"{Path(root) / 'lib'}: no Liberty view to hold the {capacitance.FIGURE} rows against"]
        return []
    try:
        worst = capacitance.figures(views, Path(root) / "build" / "kit", characterise.read_corners(root))
    except (capacitance.CapacitanceError, characterise.CharacteriseError, project.ProjectError) as error:
        return [f"the {capacitance.FIGURE} rows: {error}"]
    return capacitance.row_problems(worst, pending_rows)


def match_problems(cell, figure, where, stretch, report):
    spec = next((spec for (spec_cell, spec_figure), spec in stretch.items()
                 if spec_cell == cell and spec_figure.split(".")[-1] == figure), None)
    if spec is None:
        return [f"{where}: match:{cell}:{figure} names no stretch row"]
    report = Path(report)
    if not report.is_file():
        return [f"{where}: match:{cell}:{figure} needs the last report, {report} is missing"]
    # signoff keeps a spec row's worst value over every corner as spec.<row>
    value = figure_values(json.loads(report.read_text())).get(f"spec.{spec['name']}")
    if value is None:
        return [f"{where}: the last report holds no spec.{spec['name']} ({spec['figure']})"]
    missed = ("max" in spec and value > spec["max"]) or ("min" in spec and value < spec["min"])
    if not missed:
        return [f"{where}: {cell} meets {spec['name']} in the last report, so the row must go"]
    return []


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = argv[0] if argv else "."
    try:
        problems = stale(root)
    except (RowError, project.ProjectError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
