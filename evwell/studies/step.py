import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from evwell import characterise, project
from evwell.characterise import CharacteriseError, Job, StepRule

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ("ev_inv_1", "ev_buf_2")
CORNERS = ("tt", "ss")
EDGES = ("rise", "fall")
FOLDER = ROOT / "build" / "studies" / "step"
NOTE = ROOT / "doc" / "results" / "step_study.md"
REFERENCE = 0.25           # the reference run takes this share of the rule's step

# CRITERION, against each reference run
TIME_SHARE = 0.005         # delay and slew
TIME_NS = 0.2e-3
ENERGY_SHARE = 0.01
ENERGY_PJ = 0.01e-3
FIGURES = ("delay", "slew", "energy")

# CANDIDATES, today's rule and the sweep of design review E4 first; the passing rule of fewest iterations wins
TIGHT = {"reltol": 1e-5, "trtol": 1.0}
CHARGE = {"chgtol": 1e-17}
CANDIDATES = (
    StepRule("today", 1.0, 5.0, span_ps=1.0),
    StepRule("today x2", 2.0, 10.0, span_ps=2.0),
    StepRule("today x4, tight", 4.0, 20.0, span_ps=4.0, **TIGHT),
    StepRule("today x10, tight", 10.0, 50.0, span_ps=10.0, **TIGHT),
    StepRule("edge/10", 1.0, 200.0, edge_share=0.1),
    StepRule("edge/10, tight", 1.0, 200.0, edge_share=0.1, **TIGHT),
    StepRule("edge/10, tight, ramp in 10, at most 20 ps", 1.0, 20.0, edge_share=0.1, ramp_pieces=10, **TIGHT),
    StepRule("edge/10, tight, charge", 1.0, 200.0, edge_share=0.1, **TIGHT, **CHARGE),
    StepRule("edge/10, tight, charge, ramp in 10", 1.0, 200.0, edge_share=0.1, ramp_pieces=10, **TIGHT, **CHARGE),
    StepRule("edge/5, tight, charge, ramp in 10", 1.0, 200.0, edge_share=0.2, ramp_pieces=10, **TIGHT, **CHARGE),
    StepRule("edge/2, tight, charge, ramp in 10", 1.0, 200.0, edge_share=0.5, ramp_pieces=10, **TIGHT, **CHARGE),
    StepRule("edge, tight, charge, ramp in 10", 1.0, 200.0, edge_share=1.0, ramp_pieces=10, **TIGHT, **CHARGE),
    StepRule("200 ps, tight, charge, ramp in 10", 1.0, 200.0, ramp_pieces=10, **TIGHT, **CHARGE),
    StepRule("edge/10, reltol 1e-4, trtol 1, charge, ramp in 10", 1.0, 200.0, edge_share=0.1, ramp_pieces=10,
             reltol=1e-4, trtol=1.0, **CHARGE),
)


class StudyError(Exception):
    pass


@dataclass
class Miss:
    """One figure of one point against its reference: error over allowance, above 1 when it fails."""
    excess: float
    error: float
    value: float
    reference: float
    where: str


# CRITERION
def allowance(figure, reference):
    if figure == "energy":
        return max(ENERGY_SHARE * abs(reference), ENERGY_PJ)
    return max(TIME_SHARE * abs(reference), TIME_NS)


def compare(figure, value, reference, where):
    for number in (value, reference):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise StudyError(f"{where}: {figure} is {number!r}, not a number")
    error = abs(value - reference)
    return Miss(error / allowance(figure, reference), error, value, reference, where)


def judge(tables, *references):
    """Every figure of every point of every table against each reference. Gives, for each figure, the count
    of points past the criterion of any reference and the worst point."""
    past, worst = dict.fromkeys(FIGURES, 0), dict.fromkeys(FIGURES)
    for reference_tables in references:
        if set(tables) != set(reference_tables):
            raise StudyError(f"tables {sorted(set(tables) ^ set(reference_tables))} have no run or no reference")
    for name, table in tables.items():
        for reference_tables in references:
            if set(table) != set(reference_tables[name]):
                raise StudyError(f"{name}: points {sorted(set(table) ^ set(reference_tables[name]))} lack a run "
                                 "or a reference")
        for key, figures in table.items():
            for figure in FIGURES:
                found = []
                for reference_tables in references:
                    reference = reference_tables[name][key]
                    if figure not in figures or figure not in reference:
                        raise StudyError(f"{name} {key}: no {figure}")
                    found.append(compare(figure, figures[figure], reference[figure], f"{name} {key}"))
                largest = max(found, key=lambda item: item.excess)
                past[figure] += largest.excess > 1
                if worst[figure] is None or largest.excess > worst[figure].excess:
                    worst[figure] = largest
    if any(item is None for item in worst.values()):
        raise StudyError("no table to judge")
    return past, worst


def cheapest(results):
    """The passing rule of fewest Newton iterations."""
    passing = [result for result in results if not any(result["past"].values())]
    if not passing:
        raise StudyError("no candidate holds every figure within the criterion")
    return min(passing, key=lambda result: result["iterations"])


# SIMULATION
def iterations(text, count, log):
    """ngspice's Newton iterations over every transient of a process, a cost that does not depend on the
    machine's load."""
    found = re.findall(r"^Transient iterations\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != count or not all(item.isdigit() for item in found):
        raise StudyError(f"{len(found)} iteration counts for {count} transients, see {log}")
    return sum(int(item) for item in found)


def figures_of(cell, corner, edge, leakage_w, keys):
    """Delay and slew (ns) and internal energy (pJ) of each point, as the Liberty would give them, and the
    iterations of the whole table."""
    read_points = characterise.read_points(cell, corner, edge, keys)
    by_key = {key: (slew, load) for key, slew, load in characterise.grid(cell)}

    def read(text, log):
        found = {}
        for key, (delay, slew, supplied) in read_points(text, log).items():
            slew_in, load = by_key[key]
            stop_s = characterise.stop_ns(cell, slew_in / characterise.RAMP_SHARE, load) * 1e-9
            energy = characterise.internal_energy(supplied, corner.vdd, load, stop_s, leakage_w, edge == "rise")
            found[key] = {"delay": delay, "slew": slew, "energy": energy}
        return {"points": found, "iterations": iterations(text, len(keys), log)}
    return read


def leakage(cells, corners, folder, workers):
    """Mean leakage (W) of each cell and corner, as the characteriser takes it off the energy."""
    planned = [(cell, corner, characterise.leakage_job(cell, corner)) for cell in cells for corner in corners]
    characterise.run_jobs([(job, folder / corner.name / cell.name) for cell, corner, job in planned], workers)
    return {(cell.name, corner.name): characterise.mean_leakage_w(job.result) for cell, corner, job in planned}


def tables(rule, cells, corners, leaks):
    """A job for every table of every cell and corner, with the rule given."""
    planned = []
    for cell in cells:
        arc, = characterise.arcs(cell)
        keys = [key for key, _, _ in characterise.grid(cell)]
        for corner in corners:
            for edge in EDGES:
                job = Job(cell.name, corner.name, edge, characterise.table_deck(cell, corner, arc, edge, rule=rule),
                          len(keys), figures_of(cell, corner, edge, leaks[(cell.name, corner.name)], keys))
                planned.append((f"{cell.name} {corner.name} {edge}", job))
    return planned


def study(candidates=CANDIDATES, names=CELLS, corner_names=CORNERS, folder=FOLDER, workers=None, root=ROOT):
    cells = [characterise.read_cell(name, root) for name in names]
    corners = characterise.corners(characterise.read_corners(root), corner_names)
    workers = workers or characterise.workers()
    folder = Path(folder)
    leaks = leakage(cells, corners, folder / "leakage", workers)

    placed, runs = [], {}
    for number, rule in enumerate(candidates):
        for kind, used in (("rule", rule), ("reference", rule.scaled(REFERENCE))):
            for name, job in tables(used, cells, corners, leaks):
                runs[(number, kind, name)] = job
                placed.append((job, folder / f"rule_{number}" / kind / name.replace(" ", "_")))
    placed.sort(key=lambda item: -item[0].runs)
    characterise.run_jobs(placed, workers)

    # every rule against its own quarter step and against the first candidate's, today's rule
    done = {(number, kind): {name: job.result["points"] for (index, which, name), job in runs.items()
                             if index == number and which == kind}
            for number in range(len(candidates)) for kind in ("rule", "reference")}
    results = []
    for number, rule in enumerate(candidates):
        past, worst = judge(done[(number, "rule")], done[(number, "reference")], done[(0, "reference")])
        own = [job for (index, which, _), job in runs.items() if index == number and which == "rule"]
        seconds, count = sum(job.seconds for job in own), sum(job.result["iterations"] for job in own)
        results.append({"rule": rule, "seconds": seconds, "iterations": count, "past": past, "worst": worst})
        print(f"{rule.name}: {count} iterations, {seconds:.1f} s, past {past}")
    return {"results": results, "chosen": cheapest(results), "cells": names, "corners": corner_names,
            "workers": workers}


# NOTES
def terms(rule):
    found = []
    if rule.span_ps is not None:
        found.append(f"{rule.span_ps:g} ps a ns of ramp and tail")
    if rule.edge_share is not None:
        found.append(f"{rule.edge_share:g} of the expected output slew")
    if rule.ramp_share is not None:
        found.append(f"{rule.ramp_share:g} of the input ramp")
    text = ", ".join(found + [f"held between {rule.least_ps:g} and {rule.most_ps:g} ps"])
    if rule.ramp_pieces is not None:
        text += f", input ramp in {rule.ramp_pieces} pieces"
    tolerances = [f"{name} {getattr(rule, name):g}" for name in ("reltol", "trtol", "chgtol")
                  if getattr(rule, name) is not None]
    return text + (f"; {', '.join(tolerances)}" if tolerances else "")


def describe(figure, miss):
    if figure == "energy":
        return f"{miss.error * 1e6:.3g} aJ of {miss.reference * 1e3:.4g} fJ ({miss.where})"
    return f"{miss.error * 1e3:.3g} ps of {miss.reference * 1e3:.4g} ps ({miss.where})"


def rule_text(rule, when):
    lines = ["# Generated by evwell/studies/step.py (make step-study); do not edit.",
             f"# Chosen on {when}; doc/results/step_study.md gives the run.", f'name = "{rule.name}"']
    for name in ("least_ps", "most_ps", "span_ps", "edge_share", "ramp_share", "ramp_pieces", "reltol", "trtol",
                 "chgtol"):
        if getattr(rule, name) is not None:
            lines.append(f"{name} = {getattr(rule, name):g}")
    return "\n".join(lines) + "\n"


def note_text(result, when, wall, command):
    base = result["results"][0]["seconds"]
    chosen = result["chosen"]
    lines = ["# Step study", "",
             f"Generated by evwell/studies/step.py (`{command}`) on {when}; do not edit.", "",
             f"We characterised every point of the rising and falling tables of {' and '.join(result['cells'])} "
             f"at {' and '.join(result['corners'])} with each candidate rule for the largest time step, again "
             f"at {REFERENCE:g} of that rule's step, and compared both with that run and with the first rule's at "
             f"{REFERENCE:g} of its step. A delay or slew passes within {TIME_SHARE:.1%} or "
             f"{TIME_NS * 1e3:g} ps of the reference, and an internal energy within {ENERGY_SHARE:.0%} or "
             f"{ENERGY_PJ * 1e3:g} fJ. The rule of fewest Newton iterations at which every figure passes is chosen, "
             "because the iterations do not depend on what else the machine runs.", "",
             "| rule | terms | Newton iterations | ngspice time | against today's | points past, delay / slew / "
             "energy | worst delay | worst slew | worst energy |", "|---|---|---|---|---|---|---|---|---|"]
    for item in result["results"]:
        past = " / ".join(str(item["past"][figure]) for figure in FIGURES)
        worst = " | ".join(describe(figure, item["worst"][figure]) for figure in FIGURES)
        lines.append(f"| {item['rule'].name} | {terms(item['rule'])} | {item['iterations']} | "
                     f"{item['seconds']:.1f} s | {item['seconds'] / base:.2f} | {past} | {worst} |")
    lines += ["", f"Chosen: {chosen['rule'].name}, {terms(chosen['rule'])}, at {chosen['seconds'] / base:.2f} of "
              f"today's ngspice time and {chosen['iterations'] / result['results'][0]['iterations']:.2f} of its "
              f"iterations. Each table is one ngspice process on {result['workers']} workers, "
              f"{wall:.0f} s in all.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.studies.step")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        characterise.delay_index()
        result = study(workers=args.workers)
    except (CharacteriseError, StudyError, project.ProjectError) as error:
        print(f"step study: {error}", file=sys.stderr)
        return 1
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    characterise.STEP_FILE.write_text(rule_text(result["chosen"]["rule"], when))
    NOTE.write_text(note_text(result, when, time.monotonic() - began, "make step-study"))
    print(f"wrote {characterise.STEP_FILE.relative_to(ROOT)} and {NOTE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
