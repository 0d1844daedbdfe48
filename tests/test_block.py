import re
from pathlib import Path

import pytest

from evwell import project

RESULTS = Path("build/block/results/ihp-sg13g2/evwell_block/base")
SYNTHESISED = RESULTS / "1_2_yosys.v"
FINAL = RESULTS / "6_final.def"
ROUTE_LOG = Path("build/block/logs/ihp-sg13g2/evwell_block/base/5_2_route.log")
SITE_UM = (0.48, 5.46)


def read(path):
    assert path.is_file(), f"{path}: run make block first"
    return path.read_text()


def def_section(text, name):
    match = re.search(rf"^{name} \d+ ;\n(.*?)^END {name}", text, re.MULTILINE | re.DOTALL)
    assert match, f"no {name} section"
    return match[1]


def components(text):
    """Instance name and master of each DEF component, with escapes removed."""
    found = re.findall(r"^\s*- (\S+) (\S+)", def_section(text, "COMPONENTS"), re.MULTILINE)
    return {name.replace("\\", ""): master for name, master in found}


def synthesised_instances(text):
    found = re.findall(r"^\s*(ev_\w+)\s+(\\\S+ |[\w.$\[\]]+)\s*\(", text, re.MULTILINE)
    assert found, "no instance in the synthesised netlist"
    return {name.strip().lstrip("\\"): master for master, name in found}


# ROWS AND CELLS (design review R1)
def test_rows_are_all_on_our_site():
    sites = re.findall(r"^ROW \S+ (\S+) ", read(FINAL), re.MULTILINE)
    assert sites and set(sites) == {"evwell_site"}


def test_every_instance_is_a_library_cell():
    library = set(project.read_config(".")["library"]["cells"])
    masters = set(components(read(FINAL)).values())
    assert masters <= library, f"not ours: {sorted(masters - library)}"


# NOTHING DELETED OR SWAPPED (design review R2)
def test_every_synthesised_instance_keeps_its_master():
    final = components(read(FINAL))
    synthesised = synthesised_instances(read(SYNTHESISED))
    changed = {name: (master, final.get(name)) for name, master in synthesised.items()
               if final.get(name) != master}
    assert not changed, f"deleted or swapped: {changed}"


def test_no_logic_cell_was_added_after_synthesis():
    final = components(read(FINAL))
    synthesised = synthesised_instances(read(SYNTHESISED))
    added = {name: master for name, master in final.items()
             if name not in synthesised and master not in ("ev_tap_bias", "ev_fill_1")}
    assert not added


# VNW
def test_vnw_is_a_fixed_pin_on_its_own_net():
    pins = def_section(read(FINAL), "PINS")
    vnw = re.search(r"^\s*- VNW \+ NET (\S+)(.*?);", pins, re.MULTILINE | re.DOTALL)
    assert vnw and vnw[1] == "VNW"
    assert "+ FIXED" in vnw[2] and "LAYER Metal4" in vnw[2]


def test_vnw_has_a_via_stack_at_every_tap():
    text = read(FINAL)
    taps = sum(master == "ev_tap_bias" for master in components(text).values())
    special = def_section(text, "SPECIALNETS")
    vnw = re.search(r"^\s*- VNW (.*?);", special, re.MULTILINE | re.DOTALL)
    assert vnw
    assert taps > 0
    assert len(re.findall(r"\) Via2_s\b", vnw[1])) == taps
    assert len(re.findall(r"\) Via3_s\b", vnw[1])) == taps


# DESIGN AREA FROM THE DEF AND LEF, against the report that doc/block.md quotes
def cell_area_um2(cell):
    text = read(Path(f"build/lef/{cell}.lef"))
    width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups()
    return float(width) * float(height)


def test_design_area_and_utilisation_from_def_and_lef():
    text = read(FINAL)
    placed = [master for master in components(text).values() if master != "ev_fill_1"]
    area = sum(cell_area_um2(master) for master in placed)
    sites = sum(int(count) for count in re.findall(r"^ROW \S+ \S+ \d+ \d+ \S+ DO (\d+) BY 1 ", text, re.MULTILINE))
    core = sites * SITE_UM[0] * SITE_UM[1]

    reported = re.search(r"Design area (\d+) um\^2 (\d+)% utilization", read(ROUTE_LOG))
    assert reported, f"{ROUTE_LOG}: no design area line"
    assert abs(area - int(reported[1])) <= 1
    assert abs(100 * area / core - int(reported[2])) <= 1


# PARSERS ON A CASE
def test_components_reads_escaped_names():
    text = "COMPONENTS 2 ;\n    - lanes\\[0\\].chain_0 ev_inv_1 + PLACED ( 1 2 ) N ;\n    - x ev_buf_2 ;\nEND COMPONENTS\n"
    assert components(text) == {"lanes[0].chain_0": "ev_inv_1", "x": "ev_buf_2"}


def test_missing_section_fails():
    with pytest.raises(AssertionError, match="no COMPONENTS section"):
        components("DESIGN x ;\nEND DESIGN\n")
