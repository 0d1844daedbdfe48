import argparse
import os
import re
import sys
from pathlib import Path

from evwell import ngspice

ROOT = Path(__file__).resolve().parent.parent

# LEVELS, shares of VDD (the thesis, annex III)
DELAY_INPUT = 0.5
DELAY_RISE_OUTPUT = 0.9
DELAY_FALL_OUTPUT = 0.1
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
GAIN = -1.0
EDGE_NUMBER = 2            # the thesis measures the second edge of the pulse train

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# FILES THAT THE DECKS WRITE, with their columns after the scale
INVERTER_DC = ("thesis_dc.txt", ("v(vdd)", "v(in)", "v(out)", "v(out_kit)"))
INVERTER_TRAN = ("thesis_tran.txt", ("v(vdd)", "v(in)", "v(out)", "v(out_kit)", "p_dut", "p_kit",
                                     "v(fast)", "v(out_fast)", "v(out_kit_fast)"))
BIAS_TRAN = ("bias_tran.txt", ("v(vdd)", "v(in)", "v(out_normal)", "v(out_inverted)", "v(out_kit)",
                               "p_normal", "p_inverted", "p_kit"))


class BenchError(Exception):
    pass


# READING WRDATA
def read_columns(path, names):
    """A wrdata file written with wr_vecnames and wr_singlescale, by column name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file; the deck did not write it")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise BenchError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(names)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BenchError(f"{path}:{number}: cannot read '{line.strip()[:80]}'")
        for name, word in zip(header, words):
            columns[name].append(float(word))
    scale = columns[header[0]]
    if len(scale) < 3:
        raise BenchError(f"{path}: {len(scale)} rows, too few for a sweep")
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"{path}: the {header[0]} column goes backwards")
    columns["scale"] = scale
    return columns


# WAVEFORM MEASURES
def crossings(x, y, level, edge):
    """Every x at which y passes level in the given direction, by linear interpolation."""
    if edge not in ("rise", "fall", "either"):
        raise BenchError(f"no edge {edge}")
    found = []
    for index in range(1, len(x)):
        before, after = y[index - 1], y[index]
        rising = before < level <= after
        falling = before > level >= after
        if (rising and edge != "fall") or (falling and edge != "rise"):
            share = (level - before) / (after - before)
            found.append(x[index - 1] + share * (x[index] - x[index - 1]))
    return found


def supply(columns, where):
    vdd = max(columns["v(vdd)"])
    if vdd <= 0:
        raise BenchError(f"{where}: VDD is {vdd:g} V")
    return vdd


def transfer(vin, vout, vdd, where):
    """Voh, Vol, Vil, Vih and Vth of an inverting DC sweep, over VDD."""
    gain_x, gain = [], []
    for index in range(1, len(vin)):
        step = vin[index] - vin[index - 1]
        if step <= 0:
            raise BenchError(f"{where}: the input sweep does not rise at {vin[index]:g} V")
        gain_x.append((vin[index] + vin[index - 1]) / 2)
        gain.append((vout[index] - vout[index - 1]) / step)
    unity = crossings(gain_x, gain, GAIN, "either")
    if len(unity) != 2:
        raise BenchError(f"{where}: the gain passes {GAIN:g} {len(unity)} times, where Vil and Vih need two")
    equal = crossings(vin, [output - input for input, output in zip(vin, vout)], 0.0, "fall")
    if len(equal) != 1:
        raise BenchError(f"{where}: the output equals the input {len(equal)} times, where Vth needs one")
    return {"voh": max(vout) / vdd, "vol": min(vout) / vdd, "vil": unity[0] / vdd, "vih": unity[1] / vdd,
            "vth": equal[0] / vdd}


def nth(found, number, what):
    if len(found) < number:
        raise BenchError(f"{what} happens {len(found)} times, fewer than {number}")
    return found[number - 1]


def first_after(found, start, what):
    later = [time for time in found if time > start]
    if not later:
        raise BenchError(f"{what} does not happen after {start * 1e9:.4g} ns")
    return later[0]


def trigger(time, vin, vdd, output_edge, number):
    """The number-th input edge at 50 % that moves the output this way, and the input edge before it.

    The output's edge is looked for after the earlier input edge, not after the trigger, so that an output
    that passes its level before the input reaches 50 % gives a negative delay rather than the next period's.
    """
    opposite = {"rise": "fall", "fall": "rise"}
    if output_edge not in opposite:
        raise BenchError(f"no output edge {output_edge}")
    input_edge = opposite[output_edge]
    moment = nth(crossings(time, vin, DELAY_INPUT * vdd, input_edge), number, f"the input {input_edge}")
    earlier = [edge for edge in crossings(time, vin, DELAY_INPUT * vdd, output_edge) if edge < moment]
    return moment, earlier[-1] if earlier else time[0]


def delay(time, vin, vout, vdd, output_edge, number=EDGE_NUMBER):
    """Input 50 % to output 90 % rising or 10 % falling, on the number-th input edge; seconds."""
    moment, after = trigger(time, vin, vdd, output_edge, number)
    level = DELAY_RISE_OUTPUT if output_edge == "rise" else DELAY_FALL_OUTPUT
    target = first_after(crossings(time, vout, level * vdd, output_edge), after,
                         f"the output {output_edge} through {level:.0%}")
    return target - moment


def transition(time, vin, vout, vdd, output_edge, number=EDGE_NUMBER):
    """10 % to 90 % of the output edge that the number-th input edge causes; seconds."""
    _, after = trigger(time, vin, vdd, output_edge, number)
    start, end = (EDGE_LOW, EDGE_HIGH) if output_edge == "rise" else (EDGE_HIGH, EDGE_LOW)
    finish = first_after(crossings(time, vout, end * vdd, output_edge), after,
                         f"the output {output_edge} through {end:.0%}")
    begun = [moment for moment in crossings(time, vout, start * vdd, output_edge) if after < moment < finish]
    if not begun:
        raise BenchError(f"the output {output_edge} does not pass {start:.0%} before {finish * 1e9:.4g} ns")
    return finish - begun[-1]


def average(time, values):
    span = time[-1] - time[0]
    if span <= 0:
        raise BenchError("the run has no length")
    area = sum((time[index] - time[index - 1]) * (values[index] + values[index - 1]) / 2
               for index in range(1, len(time)))
    return area / span


def ratio(ours, kits, what):
    if kits <= 0:
        raise BenchError(f"the kit cell's {what} is {kits:g}")
    return ours / kits


# FIGURES OF EACH BENCH
def inverter_figures(folder):
    folder = Path(folder)
    dc = read_columns(folder / INVERTER_DC[0], INVERTER_DC[1])
    tran = read_columns(folder / INVERTER_TRAN[0], INVERTER_TRAN[1])
    vdd = supply(dc, INVERTER_DC[0])
    time, vin = tran["scale"], tran["v(in)"]
    figures = transfer(dc["v(in)"], dc["v(out)"], vdd, "ev_inv_1")
    kit = transfer(dc["v(in)"], dc["v(out_kit)"], vdd, "sg13g2_inv_1")

    for prefix, out, power in (("", "v(out)", "p_dut"), ("kit_", "v(out_kit)", "p_kit")):
        figures[f"{prefix}trise_ns"] = transition(time, vin, tran[out], vdd, "rise") * 1e9
        figures[f"{prefix}tfall_ns"] = transition(time, vin, tran[out], vdd, "fall") * 1e9
        figures[f"{prefix}delay_rise_ns"] = delay(time, vin, tran[out], vdd, "rise") * 1e9
        figures[f"{prefix}delay_fall_ns"] = delay(time, vin, tran[out], vdd, "fall") * 1e9
        figures[f"{prefix}pavg_nw"] = average(time, tran[power]) * 1e9
    figures.update({f"kit_{name}": value for name, value in kit.items()})
    figures["pavg_vs_kit"] = ratio(figures["pavg_nw"], figures["kit_pavg_nw"], "average power")

    fast = {}
    for name, out in (("dut", "v(out_fast)"), ("kit", "v(out_kit_fast)")):
        fast[name] = sum(delay(time, tran["v(fast)"], tran[out], vdd, edge) for edge in ("rise", "fall"))
    figures["fast_delay_sum_ps"] = fast["dut"] * 1e12
    figures["kit_fast_delay_sum_ps"] = fast["kit"] * 1e12
    figures["delay_vs_kit"] = ratio(fast["dut"], fast["kit"], "delay sum at 50 ps edges")
    return figures


def bias_figures(folder):
    folder = Path(folder)
    tran = read_columns(folder / BIAS_TRAN[0], BIAS_TRAN[1])
    vdd = supply(tran, BIAS_TRAN[0])
    time, vin = tran["scale"], tran["v(in)"]
    figures = {}
    for name in ("normal", "inverted", "kit"):
        out = tran[f"v(out_{name})"]
        figures[f"trise_ns_{name}"] = transition(time, vin, out, vdd, "rise") * 1e9
        figures[f"tfall_ns_{name}"] = transition(time, vin, out, vdd, "fall") * 1e9
        figures[f"pavg_nw_{name}"] = average(time, tran[f"p_{name}"]) * 1e9
    if figures["pavg_nw_normal"] <= 0:
        raise BenchError(f"the power at VNW = VDD is {figures['pavg_nw_normal']:g} nW")
    figures["pavg_increase_pct"] = 100 * (figures["pavg_nw_inverted"] / figures["pavg_nw_normal"] - 1)
    figures["trise_gain"] = figures["trise_ns_normal"] / figures["trise_ns_inverted"]
    figures["tfall_gain"] = figures["tfall_ns_normal"] / figures["tfall_ns_inverted"]
    return figures


BENCHES = {"thesis_inv": inverter_figures, "body_bias": bias_figures}


# RUNNING A DECK OUTSIDE SIGNOFF
def simulate(bench, section, vdd, temp, netlists, folder, deck=None):
    """The bench's deck with the models and netlists that signoff would give it; its figures."""
    deck = Path(deck or ROOT / "benches" / f"{bench}.sp")
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")
    lines = deck.read_text().splitlines()
    header = [lines[0], f".lib cornerMOSlv.lib {section}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise BenchError(f"{netlist}: no netlist")
        header.append(f".include {Path(netlist).resolve()}")
    text, returncode, log = ngspice.run("\n".join(header + lines[1:]) + "\n", folder, BenchError)
    if returncode != 0:
        raise BenchError(f"{bench} at {section}: ngspice exited with {returncode}, see {log}")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise BenchError(f"{bench} at {section}: {errors[0].strip()}, see {log}")
    return BENCHES[bench](folder)


# MAIN, as signoff's post script
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evwell.thesis")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="the run folder; default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("thesis: no run folder; give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](folder)
    except BenchError as error:
        print(f"thesis: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
