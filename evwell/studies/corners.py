import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor, as_completed
from datetime import datetime, timezone
from pathlib import Path

from evwell import characterise, kit, thesis

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = "thesis_inv"
LIMITS = ROOT / "signoff" / "evwell.limits.toml"
CONDITIONS = "tt"          # the locked corner whose VDD and temperature every section runs at
NETLISTS = (ROOT / "build" / "extracted" / "ev_inv_1.spice", ROOT / "build" / "extracted" / "sg13g2_inv_1.spice")
FOLDER = ROOT / "build" / "studies" / "corner_map"
NOTE = ROOT / "doc" / "results" / "corner_map.md"
CELLS = (("ev_inv_1", ""), ("sg13g2_inv_1", "kit_"))

# THE THESIS CORNERS (the thesis, table 3.2) AND THEIR SECTIONS
Corner = namedtuple("Corner", "name meaning nmos pmos section")
THESIS_CORNERS = (
    Corner("tm", "typical mean", "typical", "typical", "mos_tt"),
    Corner("ws", "worst-case speed", "slow", "slow", "mos_ss"),
    Corner("wp", "worst-case power", "fast", "fast", "mos_ff"),
    Corner("wz", "worst-case zero", "slow", "fast", "mos_sf"),
    Corner("wo", "worst-case one", "fast", "slow", "mos_fs"),
)

# FIGURES IN THE NOTE, name, heading and format
JUDGED = (
    ("voh", "Voh", "{:.4f}"),
    ("vol", "Vol", "{:.4f}"),
    ("vil", "Vil", "{:.4f}"),
    ("vih", "Vih", "{:.4f}"),
    ("vth", "Vth", "{:.4f}"),
    ("trise_ns", "rise (ns)", "{:.3f}"),
    ("tfall_ns", "fall (ns)", "{:.3f}"),
    ("delay_rise_ns", "rise delay (ns)", "{:.3f}"),
    ("delay_fall_ns", "fall delay (ns)", "{:.3f}"),
)
SHOWN = (
    ("pavg_nw", "Pavg (nW)", "{:.1f}"),
    ("fast_delay_sum_ps", "delay sum, 50 ps edges (ps)", "{:.1f}"),
)
HEADINGS = {name: heading for name, heading, _ in JUDGED + SHOWN}

Limit = namedtuple("Limit", "row least most unit")


class CornerError(Exception):
    pass


# THE KIT'S SECTIONS
def kit_models():
    return kit.root(CornerError) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def kit_sections(path):
    """Every .LIB section of a cornerMOSlv file, with the comment line just above it."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such file")
    sections = {}
    comment = ""
    for line in path.read_text().splitlines():
        text = line.strip()
        if text.startswith("*"):
            words = text.strip("* ")
            if words:
                comment = words
            continue
        found = re.match(r"\.lib\s+(\S+)\s*$", text, re.I)
        if found:
            sections[found.group(1).lower()] = comment
        if text:
            comment = ""
    return sections


def speeds(comment):
    """The NMOS and PMOS speeds that a section's comment gives, as ("slow", "fast") and the like."""
    if comment.lower() == "typical":
        return "typical", "typical"
    found = re.fullmatch(r"(slow|fast) n, (slow|fast) p", comment, re.I)
    if not found:
        return None
    return found.group(1).lower(), found.group(2).lower()


def check_mapping(corners, sections, where):
    for corner in corners:
        if corner.section not in sections:
            raise CornerError(f"{where}: no section {corner.section} for the thesis corner {corner.name}")
        comment = sections[corner.section]
        said = speeds(comment)
        if said is None:
            raise CornerError(f"{where}: cannot read the speeds in the comment '{comment}' on {corner.section}")
        if said != (corner.nmos, corner.pmos):
            raise CornerError(f"{where}: {corner.section} is '{comment}', but the thesis corner {corner.name} "
                              f"needs {corner.nmos} NMOS and {corner.pmos} PMOS")


# LOCKED LIMITS AND CONDITIONS
def read_locked(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no locked specification")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from error


def read_limits(path, names=tuple(name for name, _, _ in JUDGED)):
    """The binding row of each figure of the thesis inverter bench, found by its figure name."""
    rows = read_locked(path).get("spec", [])
    limits = {}
    for name in names:
        binding = [row for row in rows if row.get("figure") == f"{BENCH}.{name}" and not row.get("stretch")
                   and not row.get("at")]
        if len(binding) != 1:
            raise CornerError(f"{path}: {len(binding)} binding rows of {BENCH}.{name}, where the study needs one")
        row = binding[0]
        if row.get("min") is None and row.get("max") is None:
            raise CornerError(f"{path}: row {row.get('name')} sets no limit")
        limits[name] = Limit(row.get("name"), row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def read_conditions(path, corner=CONDITIONS):
    found = [row for row in read_locked(path).get("corner", []) if row.get("name") == corner]
    if len(found) != 1 or "vdd" not in found[0] or "temp" not in found[0]:
        raise CornerError(f"{path}: no corner {corner} with vdd and temp")
    return float(found[0]["vdd"]), float(found[0]["temp"])


def meets(value, limit):
    return (limit.least is None or value >= limit.least) and (limit.most is None or value <= limit.most)


def limit_text(limit):
    unit = f" {limit.unit}" if limit.unit else ""
    if limit.least is not None and limit.most is not None:
        return f"{limit.least:g} to {limit.most:g}{unit}"
    if limit.most is not None:
        return f"at most {limit.most:g}{unit}"
    return f"at least {limit.least:g}{unit}"


def missed(results, limits, prefix=""):
    """Every (section, figure, value) of one cell outside its limit, in the order of the sections."""
    return [(section, name, figures[prefix + name]) for section, figures in results.items()
            for name, _, _ in JUDGED if not meets(figures[prefix + name], limits[name])]


def greatest(results, name):
    return max(results, key=lambda section: results[section][name])


def rises_with_pmos(results, prefix=""):
    """Whether Vth climbs from the fast-n slow-p section through typical to the slow-n fast-p one."""
    low, middle, high = (section_of(name) for name in ("wo", "tm", "wz"))
    return results[low][prefix + "vth"] < results[middle][prefix + "vth"] < results[high][prefix + "vth"]


def section_of(name):
    return next(corner.section for corner in THESIS_CORNERS if corner.name == name)


# RUNNING THE BENCH
def check_netlists(netlists):
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise CornerError(f"{netlist}: no netlist; make extract or make kit-lib writes it")


def run_one(simulate, section, vdd, temp, netlists, folder):
    began = time.monotonic()
    try:
        figures = simulate(BENCH, section, vdd, temp, netlists, folder)
    except thesis.BenchError as error:
        raise CornerError(f"{section}: {error}") from error
    return figures, time.monotonic() - began


def run_sections(sections, vdd, temp, netlists, folder, simulate=thesis.simulate, pool=None):
    """Figures and run seconds of each section, one ngspice process each in folder/<section>."""
    check_netlists(netlists)
    done = {}
    executor = ThreadPoolExecutor(max_workers=pool or min(len(sections), characterise.workers()))
    try:
        futures = {executor.submit(run_one, simulate, section, vdd, temp, netlists, Path(folder) / section): section
                   for section in sections}
        for future in as_completed(futures):
            done[futures[future]] = future.result()
    finally:
        executor.shutdown(wait=True, cancel_futures=True)
    return {section: done[section] for section in sections}


# FACTS OF THE RUN
def ngspice_version():
    binary = shutil.which("ngspice")
    if binary is None:
        raise CornerError("ngspice is not on PATH")
    done = subprocess.run([binary, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not found:
        raise CornerError("ngspice -v names no version")
    return found.group(1)


def commit(keep_out=()):
    """HEAD, and how many files differ from it; keep_out lists files whose changes do not count."""
    git = ["git", "-C", str(ROOT)]
    try:
        head = subprocess.run([*git, "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run([*git, "status", "--porcelain", "--untracked-files=all"], capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CornerError(f"git cannot name the commit: {error}") from error
    ignored = {display(Path(path).resolve()) for path in keep_out}
    changed = [line[3:] for line in status.splitlines() if line[3:] not in ignored]
    return head, len(changed)


def display(path):
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root and path.is_absolute() and path.is_relative_to(pdk_root):
        return f"$PDK_ROOT/{path.relative_to(pdk_root)}"
    return str(path)


def command(argv):
    python = Path(sys.executable)
    shown = display(python) if python.is_relative_to(ROOT) else "python"
    return " ".join([shown, "-m", "evwell.studies.corners", *argv])


# THE NOTE
def render(results, limits, sections, conditions, run):
    vdd, temp = conditions
    lines = [
        "# Corner map",
        "",
        f"This note is generated by `evwell/studies/corners.py` with `{run['command']}`. "
        "Change the study and run it again rather than editing the note.",
        "",
        "We run the thesis inverter bench (`benches/thesis_inv.sp`, the thesis's annex III) at the five process "
        "sections of the kit's `cornerMOSlv.lib` that stand for the thesis's five model corners. ev_inv_1 is "
        "simulated from its extracted netlist beside sg13g2_inv_1, in the same deck and on supplies of its own. "
        f"VDD is held at {vdd:g} V and the temperature at {temp:g} °C at every section, the conditions of our "
        f"{CONDITIONS} corner, so that only the process moves. The thesis's sweep of voltage and temperature "
        "is later work.",
        "",
        "## Mapping",
        "",
        "| thesis corner | meaning in the thesis (table 3.2) | cornerMOSlv section | kit's comment on the section |",
        "|---|---|---|---|",
    ]
    for corner in THESIS_CORNERS:
        lines.append(f"| {corner.name} | {meaning(corner)} | {corner.section} | {sections[corner.section]} |")
    sf, fs = section_of("wz"), section_of("wo")
    lines += [
        "",
        f"The kit's file gives the NMOS speed first. Its comment on {sf} is \"{sections[sf]}\" and on {fs} "
        f"\"{sections[fs]}\", which is the order the thesis's wz and wo corners need. The study checks every "
        "row of this table against the kit's comments before it runs.",
        "",
        "## Figures",
        "",
        "Levels are shares of VDD. Edges are taken from 10 to 90 %, and delays from the input at 50 % to the "
        "output at 90 % rising or 10 % falling, on the second input edge. Pavg is the cell's own average power "
        "over 1 µs. The delay sum adds both delays of the second pulse in the same deck, which has 50 ps edges "
        "and 10 fF on each cell. The limits are those of the locked rows in `signoff/evwell.limits.toml` (the "
        "thesis, table 4.2). sg13g2_inv_1 is judged against them too, for comparison only.",
        "",
    ]
    headings = ["section", "cell", *HEADINGS.values(), "limits missed"]
    lines += [table_row(headings), table_row(["---"] * len(headings))]
    lines.append(table_row(["limit", "", *(limit_text(limits[name]) for name, _, _ in JUDGED), "", "", ""]))
    for section, figures in results.items():
        for cell, prefix in CELLS:
            values = [form.format(figures[prefix + name]) for name, _, form in JUDGED + SHOWN]
            misses = [HEADINGS[name] for name, _, _ in JUDGED if not meets(figures[prefix + name], limits[name])]
            lines.append(table_row([section, cell, *values, ", ".join(misses) or "none"]))

    lines += ["", "## Findings", ""]
    judged = len(results) * len(JUDGED)
    for cell, prefix in CELLS:
        lines.append(f"- {misses_sentence(cell, missed(results, limits, prefix), judged, limits)}")
    if all(section in results for section in (sf, section_of("tm"), fs)):
        lines.append(f"- {vth_sentence(results)}")
    if all(section in results for section in (section_of("ws"), section_of("wp"))):
        lines.append(f"- {extremes_sentence(results)}")

    lines += [
        "",
        "## Run",
        "",
        "| item | value |",
        "|---|---|",
        f"| command | `{run['command']}` |",
        f"| date | {run['date']} |",
        f"| commit | {run['commit']} |",
        f"| simulator | ngspice {run['ngspice']}, one process with one thread per section |",
        f"| models | `{display(run['models'])}` |",
        f"| netlists | {', '.join(f'`{display(netlist)}`' for netlist in run['netlists'])} |",
        f"| run folders | `{display(run['folder'])}/<section>/` |",
        f"| wall time | {run['wall']:.1f} s on {run['workers']} workers, {run['summed']:.1f} s summed over the "
        "sections |",
        "",
    ]
    return "\n".join(lines)


def table_row(cells):
    return "| " + " | ".join(cells) + " |"


def meaning(corner):
    if corner.nmos == corner.pmos == "typical":
        return corner.meaning
    if corner.nmos == corner.pmos:
        return f"{corner.meaning}, {corner.nmos} NMOS and PMOS"
    return f"{corner.meaning}, {corner.pmos} PMOS and {corner.nmos} NMOS"


def misses_sentence(cell, misses, judged, limits):
    if not misses:
        return f"{cell} meets every table 4.2 limit at every section."
    listed = [f"{HEADINGS[name]} at {section} ({value:.4g}, limit {limit_text(limits[name])})"
              for section, name, value in misses]
    return f"{cell} misses {len(misses)} of its {judged} table 4.2 limits: " + ", ".join(listed) + "."


def vth_sentence(results):
    low, middle, high = (section_of(name) for name in ("wo", "tm", "wz"))
    ours, kits = (", ".join(f"{results[section][prefix + 'vth']:.3f} at {section}" for section in (low, middle, high))
                  for _, prefix in CELLS)
    text = f"Vth of {CELLS[0][0]} is {ours}, and that of {CELLS[1][0]} is {kits}."
    if all(rises_with_pmos(results, prefix) for _, prefix in CELLS):
        return text + " It rises as the PMOS gains on the NMOS, as the kit's comments lead us to expect."
    return text + (f" It does not rise from {low} through {middle} to {high} for both cells, so the kit's "
                   "comments and its models do not agree on this bench.")


def extremes_sentence(results):
    slow, hungry = greatest(results, "fast_delay_sum_ps"), greatest(results, "pavg_nw")
    text = (f"ev_inv_1 is slowest at {slow} ({results[slow]['fast_delay_sum_ps']:.1f} ps delay sum at "
            f"50 ps edges) and takes the most power at {hungry} ({results[hungry]['pavg_nw']:.1f} nW).")
    if (slow, hungry) == (section_of("ws"), section_of("wp")):
        return text + " These are the sections of the thesis's ws and wp corners, as their names expect."
    return text + (f" The thesis's names would put the slowest at {section_of('ws')} (ws) and the most power "
                   f"at {section_of('wp')} (wp).")


# THE STUDY
def study(argv=(), folder=FOLDER, note=NOTE, limits_path=LIMITS, models=None, netlists=NETLISTS,
          simulate=thesis.simulate, pool=None):
    models = Path(models or kit_models())
    sections = kit_sections(models)
    check_mapping(THESIS_CORNERS, sections, display(models))
    limits = read_limits(limits_path)
    conditions = read_conditions(limits_path)
    head, changed = commit(keep_out=[note])
    started = datetime.now(timezone.utc)

    size = pool or min(len(THESIS_CORNERS), characterise.workers())
    began = time.monotonic()
    runs = run_sections([corner.section for corner in THESIS_CORNERS], *conditions, netlists, folder,
                        simulate=simulate, pool=size)
    wall = time.monotonic() - began

    results = {section: figures for section, (figures, _) in runs.items()}
    run = {
        "command": command(argv),
        "date": started.strftime("%Y-%m-%d %H:%M UTC"),
        "commit": head + (f", with uncommitted changes in {changed} file{'s' * (changed > 1)}" if changed else ""),
        "ngspice": ngspice_version(),
        "models": models,
        "netlists": netlists,
        "folder": folder,
        "wall": wall,
        "workers": size,
        "summed": sum(seconds for _, seconds in runs.values()),
    }
    text = render(results, limits, sections, conditions, run)
    note = Path(note)
    note.parent.mkdir(parents=True, exist_ok=True)
    draft = note.with_name(note.name + ".part")
    draft.write_text(text)
    draft.replace(note)
    return results, run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.studies.corners")
    parser.add_argument("--folder", default=str(FOLDER), help="run folders, one per section")
    parser.add_argument("--note", default=str(NOTE))
    args = parser.parse_args(argv)
    given = sys.argv[1:] if argv is None else list(argv)
    try:
        results, run = study(given, Path(args.folder), Path(args.note))
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    for section, figures in results.items():
        print(f"{section}: vth {figures['vth']:.4f}, delay sum {figures['fast_delay_sum_ps']:.1f} ps, "
              f"pavg {figures['pavg_nw']:.1f} nW")
    print(f"{display(args.note)}: {run['wall']:.1f} s on {run['workers']} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
