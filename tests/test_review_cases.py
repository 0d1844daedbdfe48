import functools
import importlib.util
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from evwell import characterise

KIT_LIB = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
ALPHA = 1.3   # alpha-power law exponent of a 130 nm device


def load_runner():
    spec = importlib.util.spec_from_file_location("review_run", "benches/review/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def review(tmp_path_factory):
    runner = load_runner()
    out = tmp_path_factory.mktemp("review")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(runner.simulate, name, out) for name in ("case3", "case1", "case2")}
    return {name: future.result() for name, future in futures.items()}


@functools.cache
def read_library(path):
    return parse_liberty(Path(path).read_text())


def kit_table(corner_file, cell, pin, related, table):
    return library_table(KIT_LIB / corner_file, cell, pin, related, table)


def library_table(path, cell, pin, related, table):
    library = read_library(path)
    found = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    output = next(group for group in found.get_groups("pin") if group.args[0] == pin)
    timing = next(group for group in output.get_groups("timing") if group["related_pin"] == related)
    values = timing.get_groups(table)[0]
    return values.get_array("index_1")[0], values.get_array("index_2")[0], values.get_array("values")


def interpolate(table, slew_ns, load_pf):
    slews, loads, values = table
    across = [np.interp(load_pf, loads, row) for row in values]
    return float(np.interp(slew_ns, slews, across))


# SECOND SOURCES FOR THE REVIEW FIGURES
# ev_inv_1's devices are within 19 % of sg13g2_inv_1's, so at VNW = VDD its delay must sit near the
# kit's own table at the same slew and load.
def test_inverter_delay_against_kit_liberty(review):
    nominal = next(row for row in review["case1"] if row["vnw_offset"] == 0)
    for table, measured in (("cell_rise", nominal["rise_cap"]), ("cell_fall", nominal["fall_cap"])):
        kit = interpolate(kit_table("sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_inv_1", "Y", "A", table), 0.05, 0.01)
        assert 0.75 < measured * 1e9 / kit < 1.33, table


def test_trimmed_delay_against_alpha_power_law(review):
    rows = {row["vnw_offset"]: row for row in review["case1"]}
    vdd, nominal = 1.08, rows[0]
    for offset in (-0.3, 0.3):
        measured = rows[offset]["rise_cap"] / nominal["rise_cap"] - 1
        hand = ((vdd - nominal["vth"]) / (vdd - rows[offset]["vth"])) ** ALPHA - 1
        assert np.sign(measured) == np.sign(hand) == np.sign(offset)
        assert 0.67 < measured / hand < 1.5, offset


def test_thesis_delay_sum_against_kit_liberty(review):
    # 50 to 90 % of a near-linear edge is the 50 % delay plus two thirds of the 20 to 80 % slew
    row = {(r["edge"], r["load"], r["cell"]): r for r in review["case2"]}[("50p", "fixed", "kit")]
    slew_in = 0.05 * 0.6
    hand = 0.0
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        lib = "sg13g2_stdcell_typ_1p20V_25C.lib"
        hand += interpolate(kit_table(lib, "sg13g2_inv_1", "Y", "A", delay), slew_in, 0.01)
        hand += 2 / 3 * interpolate(kit_table(lib, "sg13g2_inv_1", "Y", "A", transition), slew_in, 0.01)
    assert 0.7 < (row["rise"] + row["fall"]) * 1e9 / hand < 1.4


def test_flip_flop_clk_to_q_against_kit_liberty(review):
    generous = next(row for row in review["case3"] if row["point"] == "generous")
    kit = interpolate(kit_table("sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_dfrbp_1", "Q", "CLK", "cell_rise"),
                      0.05, 0.005)
    assert 0.75 < generous["clkq"] * 1e9 / kit < 1.33


# CASES OF THE SECOND PLAN REVIEW
def test_timing_covers_trimmed_vnw(review):
    cells = characterise.library_cells(Path("."))
    for folder in ("lib", "build/lib"):
        for process in ("tt", "ss"):
            for side, sign in (("low", "-"), ("high", "+")):
                path = Path(folder) / f"evwell_{process}_vnw_{side}.lib"
                assert path.is_file(), f"{path}: no trimmed view"
                library = read_library(path)
                assert f"VNW = VDD {sign} 0.3 V" in str(library["comment"]), path
                held = {group.args[0] for group in library.get_groups("cell")}
                assert not set(cells) - held, f"{path}: no {', '.join(sorted(set(cells) - held))}"

    deck = {row["vnw_offset"]: row["rise_cap"] for row in review["case1"]}
    views = {-0.3: "ss_vnw_low", 0: "ss", 0.3: "ss_vnw_high"}
    for folder in ("lib", "build/lib"):
        liberty = {offset: interpolate(library_table(Path(folder) / f"evwell_{view}.lib", "ev_inv_1", "Y", "A",
                                                     "cell_rise"), 0.05, 0.01)
                   for offset, view in views.items()}
        for offset in (-0.3, 0.3):
            shift, expected = liberty[offset] / liberty[0] - 1, deck[offset] / deck[0] - 1
            assert np.sign(shift) == np.sign(expected), (folder, offset)
            assert 0.5 < shift / expected < 2, (folder, offset)


def delay_sums(review):
    return {(r["edge"], r["load"], r["cell"]): r["rise"] + r["fall"] for r in review["case2"]}


def test_stacked_inverter_is_five_times_slower(review):
    sums = delay_sums(review)
    assert sums[("50p", "fixed", "stack")] / sums[("50p", "fixed", "kit")] > 5


# CASES OF THE SECOND PLAN REVIEW THAT STILL FAIL
@pytest.mark.miss("review_setup_pushout")
def test_setup_by_capture_keeps_clk_to_q(review):
    points = {row["point"]: row for row in review["case3"]}
    assert points["least"]["clkq"] <= 1.1 * points["generous"]["clkq"]
