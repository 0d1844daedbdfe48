#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECKS = {
    "case1": "case1_vnw_trim.sp",
    "case2": "case2_fast_edges.sp",
    "case3": "case3_setup_pushout.sp",
}


class RunError(Exception):
    pass


# RUN FOLDER

def spice_copy(cdl):
    lines = []
    for line in cdl.read_text().splitlines():
        if line.startswith(("M", "m")):
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(name, out):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RunError(f"{spiceinit}: no such file")

    folder = out / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(HERE / DECKS[name], folder)
    # ngspice sets OpenMP to its own num_threads, 2 unless set, and ignores OMP_NUM_THREADS.
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    if name == "case1":
        (folder / "ev_inv_1.spice").write_text(spice_copy(ROOT / "cells" / "ev_inv_1.cdl"))
    return folder


def simulate(name, out):
    folder = prepare(name, out)

    # The kit .spiceinit builds its OSDI paths from $PDK, which may name another kit here.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(
            ["ngspice", "-b", DECKS[name]],
            cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
        )
    text = (folder / "ngspice.log").read_text()
    if done.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {done.returncode}, see {folder}/ngspice.log")
    return results(name, text, folder)


def results(name, text, folder):
    rows = []
    for line in text.splitlines():
        if not line.startswith("RESULT "):
            continue
        row = {}
        for key, value in re.findall(r"(\w+)=(\S*)", line):
            if not value:
                raise RunError(f"{name}: no value for {key}, see {folder}/ngspice.log")
            try:
                row[key] = float(value)
            except ValueError:
                row[key] = value
        rows.append(row)
    if not rows:
        raise RunError(f"{name}: no results, see {folder}/ngspice.log")
    return rows


# REPORTS

def change(value, reference):
    return 100.0 * (value / reference - 1.0)


def report_case1(rows):
    print("case 1: ev_inv_1 at ss, 1.08 V, 125 C, input 50 ps 20-80 %, delays 50 % to 50 %")
    nominal = next(row for row in rows if row["vnw_offset"] == 0)
    print(f"{'VNW - VDD':>9} {'PMOS Vth':>9} {'dVth':>8}  {'load':<6} "
          f"{'rise':>8} {'change':>7} {'fall':>8} {'change':>7}")
    for row in rows:
        for load in ("cap", "fo1"):
            rise, fall = row[f"rise_{load}"], row[f"fall_{load}"]
            print(f"{row['vnw_offset']:>+7.1f} V {row['vth'] * 1e3:>6.1f} mV "
                  f"{(row['vth'] - nominal['vth']) * 1e3:>+5.1f} mV  "
                  f"{'10 fF' if load == 'cap' else 'FO1':<6} "
                  f"{rise * 1e12:>5.1f} ps {change(rise, nominal[f'rise_{load}']):>+6.1f}% "
                  f"{fall * 1e12:>5.1f} ps {change(fall, nominal[f'fall_{load}']):>+6.1f}%")


def report_case2(rows):
    print("case 2: inverters at tt, 1.2 V, 25 C, rise 50 % to 90 %, fall 50 % to 10 %")
    sums = {(row["edge"], row["load"], row["cell"]): row["rise"] + row["fall"] for row in rows}
    print(f"{'edges':<6} {'load':<24} {'kit sum':>9} {'slow sum':>9} {'ratio':>6} "
          f"{'stack sum':>10} {'ratio':>6}")
    for edge in ("3n", "50p"):
        for load, label in (("copy", "copy of itself + 10 fF"), ("fixed", "10 fF")):
            kit = sums[(edge, load, "kit")]
            slow = sums[(edge, load, "slow")]
            stack = sums[(edge, load, "stack")]
            print(f"{edge + 's':<6} {label:<24} {kit * 1e12:>6.1f} ps {slow * 1e12:>6.1f} ps "
                  f"{slow / kit:>6.2f} {stack * 1e12:>7.1f} ps {stack / kit:>6.2f}")


def report_case3(rows):
    print("case 3: sg13g2_dfrbp_1 at tt, 1.2 V, 25 C, CLK and D 50 ps 20-80 %, Q 5 fF, "
          "12 bisection steps")
    points = {row["point"]: row for row in rows}
    generous = points["generous"]["clkq"]
    print("passing bisection steps:")
    for row in rows:
        if row["point"] == "pass":
            print(f"  setup {row['setup'] * 1e12:6.1f} ps  CLK-to-Q {row['clkq'] * 1e12:6.1f} ps")
    for point, label in (
        ("generous", "generous setup"),
        ("least", f"least setup that captures, fails at {points['least']['fail'] * 1e12:.1f} ps"),
        ("pushout", "CLK-to-Q at most 10 % above the generous value"),
    ):
        row = points[point]
        print(f"setup {row['setup'] * 1e12:6.1f} ps  CLK-to-Q {row['clkq'] * 1e12:6.1f} ps "
              f"({row['clkq'] / generous:.2f} x)  {label}")


REPORTS = {"case1": report_case1, "case2": report_case2, "case3": report_case3}


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", metavar="case", help="case1, case2 or case3")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "review")
    args = parser.parse_args()
    cases = args.cases or list(DECKS)
    for name in cases:
        if name not in DECKS:
            parser.error(f"unknown case {name}")
    out = args.out.resolve()

    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {name: pool.submit(simulate, name, out) for name in cases}
    failed = False
    for name in cases:
        try:
            rows = futures[name].result()
        except RunError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        REPORTS[name](rows)
        print()
    print(f"runs in {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
