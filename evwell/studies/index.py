import argparse
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from evwell import characterise, project
from evwell.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ("ev_inv_1", "ev_inv_4")
CORNER = "ss"
FOLDER = ROOT / "build" / "studies" / "delay_index"
NOTE = ROOT / "doc" / "results" / "delay_index.md"

# LIMITS, counts and shares
MISS_SHARE = 0.03          # interpolation may miss a fresh run by this share
ROUNDS = 4                 # refinements at most
CHUNK = 32                 # points in one ngspice process
DIGITS = 4                 # significant digits of a new index point
TABLES = ("delay", "slew")


# PROBES BETWEEN THE POINTS
def midpoint(low, high):
    return float(f"{(low + high) / 2:.{DIGITS}g}")


def probes(slews, loads):
    """Every point halfway along one axis between two index points, on the other axis's points and halfway."""
    found = []
    for i in range(len(slews) - 1):
        middle = midpoint(slews[i], slews[i + 1])
        found += [("slew", i, None, middle, load) for load in loads]
    for j in range(len(loads) - 1):
        middle = midpoint(loads[j], loads[j + 1])
        found += [("load", None, j, slew, middle) for slew in slews]
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            found.append(("centre", i, j, midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1])))
    return found


def bilinear(slews, loads, table, slew, load):
    """Linear in each axis between the enclosing index points, as a timing tool reads a table."""
    i = max(index for index in range(len(slews) - 1) if slews[index] <= slew)
    j = max(index for index in range(len(loads) - 1) if loads[index] <= load)
    s = (slew - slews[i]) / (slews[i + 1] - slews[i])
    t = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - s) * (1 - t) * table[(slews[i], loads[j])] + s * (1 - t) * table[(slews[i + 1], loads[j])]
            + (1 - s) * t * table[(slews[i], loads[j + 1])] + s * t * table[(slews[i + 1], loads[j + 1])])


def missed(interpolated, fresh):
    return abs(interpolated - fresh) > MISS_SHARE * abs(fresh)


def judge(slews, loads, found):
    """Every probe of every cell, edge and table, largest share of a miss first: (share, probe, where, missed,
    interpolated, fresh)."""
    judged = []
    for (name, edge), values in found.items():
        drive = characterise.drive_of(name)
        for part, table in enumerate(TABLES):
            by_point = {(slew, load): values[(slew, round(load * drive, 9))][part] for slew in slews for load in loads}
            for probe in probes(slews, loads):
                _, _, _, slew, load = probe
                fresh = values[(slew, round(load * drive, 9))][part]
                interpolated = bilinear(slews, loads, by_point, slew, load)
                share = abs(interpolated - fresh) / max(abs(fresh), 1e-12)
                judged.append((share, probe, f"{name} {edge} {table}", missed(interpolated, fresh),
                               interpolated, fresh))
    return sorted(judged, key=lambda item: -item[0])


def refine(slews, loads, judged):
    """The index with a point added halfway in each interval where a probe along that axis missed. A probe
    at a centre splits the axes whose own probes in its intervals missed too, or both where none did."""
    misses = [probe for _, probe, _, miss, _, _ in judged if miss]
    slew_gaps = {i for kind, i, _, _, _ in misses if kind == "slew"}
    load_gaps = {j for kind, _, j, _, _ in misses if kind == "load"}
    for kind, i, j, _, _ in misses:
        if kind == "centre" and i not in slew_gaps and j not in load_gaps:
            slew_gaps.add(i)
            load_gaps.add(j)
    new_slews = sorted(set(slews) | {midpoint(slews[i], slews[i + 1]) for i in slew_gaps})
    new_loads = sorted(set(loads) | {midpoint(loads[j], loads[j + 1]) for j in load_gaps})
    return tuple(new_slews), tuple(new_loads)


# SIMULATION
def simulate(cells, corner, points, folder, workers):
    """Delay and slew at each wanted (cell, edge, slew, load), in processes of CHUNK points."""
    planned = []
    for cell in cells:
        arc, = characterise.arcs(cell)
        for edge in ("rise", "fall"):
            wanted = sorted({(slew, load) for name, point_edge, slew, load in points
                             if name == cell.name and point_edge == edge})
            for start in range(0, len(wanted), CHUNK):
                keyed = [(f"p{number}", slew, load) for number, (slew, load) in enumerate(wanted[start:start + CHUNK])]
                job = characterise.Job(cell.name, corner.name, f"{edge}_{start // CHUNK}",
                                       characterise.table_deck(cell, corner, arc, edge, keyed), len(keyed),
                                       characterise.read_points(cell, corner, edge, [key for key, _, _ in keyed]))
                planned.append((cell, edge, keyed, job))
    characterise.run_jobs([(job, folder / cell.name / job.name) for cell, _, _, job in planned], workers)

    found = {}
    for cell, edge, keyed, job in planned:
        for key, slew, load in keyed:
            delay, slew_ns, _ = job.result[key]
            found[(cell.name, edge, slew, load)] = (delay, slew_ns)
    return found, sum(job.seconds for *_, job in planned), len(planned)


def wanted_points(cells, slews, loads):
    points = set()
    for cell in cells:
        for edge in ("rise", "fall"):
            grid = [(slew, load) for slew in slews for load in loads]
            between = [(slew, load) for _, _, _, slew, load in probes(slews, loads)]
            points |= {(cell.name, edge, slew, round(load * cell.drive, 9)) for slew, load in grid + between}
    return points


def study(names=CELLS, corner_name=CORNER, folder=FOLDER, workers=None, root=ROOT):
    cells = [characterise.read_cell(name, root) for name in names]
    corner, = characterise.corners(characterise.read_corners(root), [corner_name])
    slews, loads = characterise.KIT_SLEWS_NS, characterise.KIT_LOADS_PF
    workers = workers or characterise.workers()
    done, rounds, seconds, processes = {}, [], 0.0, 0
    for number in range(ROUNDS + 1):
        missing = wanted_points(cells, slews, loads) - set(done)
        found, spent, count = simulate(cells, corner, missing, Path(folder) / f"round_{number}", workers)
        done.update(found)
        seconds, processes = seconds + spent, processes + count
        by_table = {}
        for (name, edge, slew, load), value in done.items():
            by_table.setdefault((name, edge), {})[(slew, load)] = value
        judged = judge(slews, loads, by_table)
        misses = sum(1 for item in judged if item[3])
        rounds.append({"slews": slews, "loads": loads, "probes": len(judged), "misses": misses,
                       "worst": judged[0], "worst_miss": next((item for item in judged if item[3]), None),
                       "runs": len(missing)})
        print(f"round {number}: {len(slews)} x {len(loads)}, {len(judged)} probes, {misses} missed, "
              f"largest {judged[0][0]:.1%} at {judged[0][2]}")
        if not misses or number == ROUNDS:
            break
        slews, loads = refine(slews, loads, judged)
    return {"corner": corner, "cells": names, "rounds": rounds, "seconds": seconds, "processes": processes,
            "runs": len(done), "workers": workers}


# NOTES
def describe(item):
    share, (kind, _, _, slew, load), where, _, interpolated, fresh = item
    return (f"{share:.1%} ({where}, {slew:g} ns and {load * 1e3:g} fF of the drive-1 loads, "
            f"{interpolated * 1e3:.1f} ps against {fresh * 1e3:.1f} ps)")


def index_text(result, when):
    last = result["rounds"][-1]
    return ("# Generated by evwell/studies/index.py (make index-study); do not edit.\n"
            f"# Chosen on {when} from {' and '.join(result['cells'])} at {result['corner'].name}; "
            "doc/results/delay_index.md gives the run.\n"
            f"slews_ns = [{', '.join(f'{value:g}' for value in last['slews'])}]\n"
            f"# drive 1; each cell's loads are these times its drive\n"
            f"loads_pf = [{', '.join(f'{value:g}' for value in last['loads'])}]\n")


def note_text(result, when, wall, command):
    first, last = result["rounds"][0], result["rounds"][-1]
    lines = ["# Delay index study", "",
             f"Generated by evwell/studies/index.py (`{command}`) on {when}; do not edit.", "",
             f"We simulated {' and '.join(result['cells'])} at {result['corner'].name} on their extracted netlists, "
             "with the characteriser's own decks, at every index point and at every point halfway between two "
             "index points along one axis or both. Each delay and slew table, rising and falling, was interpolated "
             "linearly in slew and load, as a timing tool reads it, and compared with the fresh run. A probe misses "
             f"when it is more than {MISS_SHARE:.0%} off. Where a probe "
             "misses, a point is added halfway in that interval, and the study runs again on the new index, at "
             f"most {ROUNDS} times.", "",
             "| round | slews | loads | probes | missed | runs | largest error |", "|---|---|---|---|---|---|---|"]
    for number, item in enumerate(result["rounds"]):
        lines.append(f"| {number} | {len(item['slews'])} | {len(item['loads'])} | {item['probes']} | "
                     f"{item['misses']} | {item['runs']} | {describe(item['worst'])} |")
    lines += ["", "## Index", "",
              f"- Slews (ns): {', '.join(f'{value:g}' for value in last['slews'])}",
              f"- Loads of a drive-1 cell (pF), times the drive for others: "
              f"{', '.join(f'{value:g}' for value in last['loads'])}", "",
              "## Result", "",
              f"- On the kit's 7 x 7 grid the largest error was {describe(first['worst'])}.",
              f"- On the chosen index it is {describe(last['worst'])}."]
    if last["misses"]:
        lines.append(f"- {last['misses']} probes still miss after {ROUNDS} refinements; the worst is "
                     f"{describe(last['worst_miss'])}.")
    lines += [f"- {result['runs']} runs in {result['processes']} ngspice processes, {result['seconds']:.0f} s of "
              f"ngspice, {wall:.0f} s on {result['workers']} workers.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.studies.index")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        result = study(workers=args.workers)
    except (CharacteriseError, project.ProjectError) as error:
        print(f"index study: {error}", file=sys.stderr)
        return 1
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    characterise.INDEX_FILE.write_text(index_text(result, when))
    NOTE.write_text(note_text(result, when, time.monotonic() - began, "make index-study"))
    print(f"wrote {characterise.INDEX_FILE.relative_to(ROOT)} and {NOTE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
