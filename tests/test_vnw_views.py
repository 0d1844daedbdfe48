import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from evwell import characterise, ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "ev_inv_1.spice"
BUILT = ROOT / "build" / "lib"

# SS CORNER AND THE POINT
VDD = 1.08
TEMP = 125
TRIM = 0.3
SLEW_NS = 0.0966           # 20-80 %, an inner point of the kit's grid
LOAD_PF = 0.0234
SMALL_INDEX = ((0.0186, SLEW_NS), (0.001, LOAD_PF))
TOLERANCE = 0.05


def position(values, wanted):
    found = [number for number, value in enumerate(values) if math.isclose(value, wanted, rel_tol=1e-6)]
    assert len(found) == 1, f"{wanted:g} is not in the index {list(values)}"
    return found[0]


def cell_rise(path, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """ev_inv_1's A to Y cell_rise (ns) at a point of the view's own index."""
    library = parse_liberty(Path(path).read_text())
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "ev_inv_1")
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "Y")
    timing = next(group for group in pin.get_groups("timing") if group["related_pin"] == "A")
    table = timing.get_groups("cell_rise")[0]
    row = position(table.get_array("index_1")[0], slew_ns)
    column = position(table.get_array("index_2")[0], load_pf)
    return float(table.get_array("values")[row][column])


def plain_rise(folder, vnw, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """50 % delay (ns) of Y rising in one transient of the extracted inverter, the input falling along a
    straight ramp whose 20-80 % time is slew_ns."""
    found = re.search(r"^\.subckt\s+ev_inv_1\s+(.*)$", NETLIST.read_text(), re.M | re.I)
    assert found, f"{NETLIST}: no .subckt ev_inv_1"
    nets = {"A": "a", "Y": "y", "VDD": "vdd", "VNW": "vnw", "VSS": "0"}
    ramp_ns = slew_ns / 0.6
    deck = (f"* ev_inv_1 rising output at VNW = {vnw:g} V, ss\n"
            f".lib cornerMOSlv.lib mos_ss\n.include {NETLIST}\n.temp {TEMP}\n"
            f"vvdd vdd 0 {VDD}\nvvnw vnw 0 {vnw:g}\n"
            f"va a 0 pwl(0 {VDD} 0.5n {VDD} {0.5 + ramp_ns:.6f}n 0)\n"
            f"xdut {' '.join(nets[port] for port in found.group(1).split())} ev_inv_1\n"
            f"cload y 0 {load_pf}p\n"
            ".tran 0.2p 3n 0 0.2p\n"
            f".meas tran delay trig v(a) val={VDD / 2:g} fall=1 targ v(y) val={VDD / 2:g} rise=1\n.end\n")
    text, returncode, log = ngspice.run(deck, folder)
    assert returncode == 0, log
    delay = re.search(r"^delay\s*=\s*(\S+)", text, re.M)
    assert delay, f"no delay measured, see {log}"
    return float(delay.group(1)) * 1e9


# SECOND SIMULATION, VNW = VDD AND VDD + 0.3 V
@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST}: run make extract first"
    folder = tmp_path_factory.mktemp("plain")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {offset: pool.submit(plain_rise, folder / f"vnw_{offset:+g}", VDD + offset) for offset in (0, TRIM)}
    return {offset: run.result() for offset, run in runs.items()}


# VIEWS FROM THE CHARACTERISER ITSELF
# The built views come from the characteriser as it was at the last make lib. Characterise ev_inv_1 again on
# a 2 x 2 index, so that a change to the trim in the characteriser shows here.
@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fresh")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "delay_index", lambda: SMALL_INDEX)
        written = characterise.characterise(["ev_inv_1"], ["ss", "ss_vnw_high"], folder / "lib",
                                            run_folder=folder / "run", pool=2)
    return {re.sub(r"^evwell_", "", path.stem): path for path in written}


def check_against_plain(views, plain):
    nominal, high = cell_rise(views["ss"]), cell_rise(views["ss_vnw_high"])
    assert high == pytest.approx(plain[TRIM], rel=TOLERANCE)
    assert nominal == pytest.approx(plain[0], rel=TOLERANCE)
    assert plain[TRIM] > plain[0]
    assert high > nominal


def test_fresh_trimmed_view_against_a_plain_transient(fresh, plain):
    check_against_plain(fresh, plain)


def test_built_trimmed_view_against_a_plain_transient(plain):
    views = {name: BUILT / f"evwell_{name}.lib" for name in ("ss", "ss_vnw_high")}
    for path in views.values():
        assert path.is_file(), f"{path}: run make lib first"
    check_against_plain(views, plain)
