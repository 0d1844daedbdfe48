import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from evwell import characterise, ngspice
from evwell.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/characterise"
KIT_TT = ROOT / "build" / "kit" / "kit_tt.lib"
NETLIST = ROOT / "build" / "extracted" / "sg13g2_inv_1.spice"


def built(path):
    assert path.is_file(), f"{path} is missing; make test builds it through make kit-lib"
    return path


def kit_run_table(cell, output, table):
    library = parse_liberty(built(KIT_TT).read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    pin = next(pin for pin in group.get_groups("pin") if pin.args[0] == output)
    return pin.get_groups("timing")[0].get_groups(table)[0]


# ONE POINT AGAINST A PLAIN TRANSIENT
def plain_delays(tmp_path, slew_ns, load_pf):
    """Both 50 % delays of the kit inverter from one pulse, at a fixed 0.5 ps step."""
    ports = re.search(r"^\.subckt sg13g2_inv_1 (.*)$", built(NETLIST).read_text(), re.M).group(1).split()
    assert ports == ["Y", "A", "VDD", "VSS"]
    ramp = slew_ns / 0.6
    deck = (f"* sg13g2_inv_1 at one table point\n.lib cornerMOSlv.lib mos_tt\n.include {NETLIST}\n.temp 25\n"
            f"vdd vdd 0 1.2\n"
            f"vin a 0 pwl(0 0 1n 0 {1 + ramp:.6f}n 1.2 4n 1.2 {4 + ramp:.6f}n 0)\n"
            f"x1 y a vdd 0 sg13g2_inv_1\nc1 y 0 {load_pf}p\n"
            ".control\ntran 0.5p 7n 0 0.5p\n"
            "meas tran fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1\n"
            "meas tran rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1\n"
            'echo "delays $&rise $&fall"\n.endc\n.end\n')
    text, returncode, log = ngspice.run(deck, tmp_path / "plain")
    assert returncode == 0, log
    found = re.search(r"^delays (\S+) (\S+)$", text, re.M)
    assert found, log
    return float(found.group(1)) * 1e9, float(found.group(2)) * 1e9


def test_kit_delay_against_a_plain_transient(tmp_path):
    rise_table = kit_run_table("sg13g2_inv_1", "Y", "cell_rise")
    fall_table = kit_run_table("sg13g2_inv_1", "Y", "cell_fall")

    # the kit grid's second slew and load, wherever the delay index places them
    slew, load = characterise.KIT_SLEWS_NS[1], characterise.KIT_LOADS_PF[1]
    row = list(rise_table.get_array("index_1")[0]).index(slew)
    column = list(rise_table.get_array("index_2")[0]).index(load)
    table_rise = rise_table.get_array("values")[row][column]
    table_fall = fall_table.get_array("values")[row][column]
    assert abs(table_rise - table_fall) > 0.1 * table_fall, "the edges must differ for a swap to show"

    plain_rise, plain_fall = plain_delays(tmp_path, slew, load)
    assert table_rise == pytest.approx(plain_rise, rel=0.05)
    assert table_fall == pytest.approx(plain_fall, rel=0.05)


# KIT CELLS AS THE KIT SHIPS THEM
def test_kit_cell_run_on_a_small_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "delay_index", lambda: ((0.0186, 0.0966), (0.001, 0.0234)))
    built(NETLIST)
    path, = characterise.characterise(["sg13g2_inv_1"], ["tt"], tmp_path / "kit", run_folder=tmp_path / "run",
                                      library="kit")
    assert path == tmp_path / "kit" / "kit_tt.lib"
    text = path.read_text()
    assert "library (kit_tt)" in text
    assert "VNW" not in text
    deck = (tmp_path / "run" / "tt" / "sg13g2_inv_1" / "A_Y_rise" / "bench.sp").read_text()
    assert "vvdd vdd 0 1.2" in deck and "vvnw" not in deck
    assert "xdut out in vdd 0 sg13g2_inv_1" in deck

    cell = next(group for group in parse_liberty(text).get_groups("cell") if group.args[0] == "sg13g2_inv_1")
    assert float(cell["area"]) == pytest.approx(5.4432)
    timing = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "Y").get_groups("timing")[0]
    assert str(timing["timing_sense"]) == "negative_unate"
    assert (timing.get_groups("cell_fall")[0].get_array("values") > 0).all()


def test_cell_the_kit_lacks_is_refused(tmp_path, capsys):
    with pytest.raises(CharacteriseError, match="the kit has no cell nokit_inv_1"):
        characterise.read_kit_cell("nokit_inv_1")
    assert characterise.main(["tt", "--kit", "nokit_inv_1", "--out", str(tmp_path)]) == 1
    assert "the kit has no cell nokit_inv_1" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case, message", [
    ("kit_wrong_pins", r"signal pins \['Z', 'A'\] differ from the kit Liberty's"),
    ("kit_no_subckt", "no .subckt sg13g2_inv_1"),
    ("nowhere", "no extracted netlist"),
])
def test_kit_netlist_that_does_not_fit_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_kit_cell("sg13g2_inv_1", ROOT, f"{CASES}/{case}")


def test_kit_liberty_of_an_unknown_process_fails():
    with pytest.raises(CharacteriseError, match="no Liberty for process nokit"):
        characterise.kit_library("nokit")


def test_kit_and_own_cells_are_not_mixed(capsys):
    with pytest.raises(SystemExit):
        characterise.main(["tt", "--kit", "sg13g2_inv_1", "--cells", "ev_inv_1"])
    assert "give one" in capsys.readouterr().err


def test_cell_without_supply_is_refused():
    cell = characterise.Cell("sg13g2_case_1", ["Y", "A"], ["A"], ["Y"], {}, 1.0, 1, Path("none.spice"))
    with pytest.raises(CharacteriseError, match="no VDD port"):
        characterise.header(cell, characterise.Corner("tt", "mos_tt", 1.2, 25.0), "case")
