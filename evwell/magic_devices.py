import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from evwell import kit

GENERATORS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TAPS = ("ntap1", "ptap1")

# Gate contact towards the middle of the cell only, and no Via1 stacks: the defaults put a poly
# contact at both gate ends, which shorts the gate to a rail, and land Metal2 beside the VNW track.
OPTIONS = {
    "nmos": {"topc": 1, "botc": 0, "viasrc": 0, "viadrn": 0, "viagate": 0},
    "pmos": {"topc": 0, "botc": 1, "viasrc": 0, "viadrn": 0, "viagate": 0},
}

# A gate net that drives a fingered device gets no gate contact from Magic, whose pad on every finger
# leaves no room for drain straps between them. The cell joins those gates on a poly bar and contacts it.
NO_PAD = {"topc": 0, "botc": 0}

RING_NOTE = ("rings: Magic's sg13g2 tech has no ntap1 or ptap1 generator; the SG13_dev ntap1 PCell draws nBuLay, "
             "which breaks NBL.a and NBL.c in a ring, so the rings are closed Activ loops with contact rows and "
             "Metal1 drawn in klayout.db")


class MagicError(Exception):
    pass


@dataclass
class Generated:
    gds: Path
    log: Path
    cells: dict   # device name -> Magic cell name
    generators: dict


def magicrc():
    path = kit.root(MagicError) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic set-up for ihp-sg13g2 at {path}")
    return path


def padless(schematic):
    """Names of the devices whose gate net also drives a device with more than one finger."""
    fingered = {device.gate for device in schematic.devices if device.ng > 1}
    return {device.name for device in schematic.devices if device.gate in fingered}


def device_options(device, pad=True):
    options = {"w": device.w / device.ng, "l": device.l, "nf": device.ng, "m": device.m}
    options.update(OPTIONS[device.kind])
    if not pad:
        options.update(NO_PAD)
    return [(key, f"{value:g}" if isinstance(value, float) else value) for key, value in options.items()]


def render(schematic, gds, bare=None):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("evwell", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    bare = padless(schematic) if bare is None else bare
    devices = [{"name": device.name, "instance": device.name.lower(), "generator": GENERATORS[device.kind],
                "options": device_options(device, device.name not in bare)} for device in schematic.devices]
    generators = {kind: {"generator": name} for kind, name in GENERATORS.items()}
    return environment.get_template("devices.tcl.j2").render(
        cell=schematic.name, top=f"{schematic.name}_devices", gds=gds, devices=devices,
        generators=generators, taps=TAPS)


def run(schematic, folder, magic="magic", bare=None):
    """Device cells of one schematic; bare names the devices that get no gate pad, by default padless()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = shutil.which(magic)
    if binary is None:
        raise MagicError(f"Magic is not installed: '{magic}' is not on PATH")
    rc = magicrc()
    gds = folder / f"{schematic.name}_devices.gds"
    script = folder / f"{schematic.name}_devices.tcl"
    log = folder / f"{schematic.name}_devices.log"
    bare = padless(schematic) if bare is None else set(bare)
    script.write_text(render(schematic, gds.name, bare))
    if gds.exists():
        gds.unlink()
    done = subprocess.run([binary, "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = done.stdout + done.stderr
    cells, generators = {}, {}
    for line in text.splitlines():
        if line.startswith("EVWELL device "):
            words = line.split()
            cells[words[2]] = words[-1].split("=", 1)[1]
        elif line.startswith("EVWELL generator "):
            words = line.split()
            generators[words[2]] = " ".join(words[3:])
    notes = [f"generator {kind}: {how}" for kind, how in generators.items()] + [RING_NOTE]
    log.write_text(text + "\n" + "\n".join(notes) + "\n")
    if done.returncode != 0 or not gds.is_file():
        raise MagicError(f"Magic failed for {schematic.name}; see {log}")
    # A second device with the same options reuses Magic's cell, and Magic then names the top cell as its
    # cell, so such a device takes the cell of the first one.
    top = f"{schematic.name}_devices"
    first = {}
    for device in schematic.devices:
        options = (device.kind, tuple(device_options(device, device.name not in bare)))
        if cells.get(device.name) == top:
            cells[device.name] = first.get(options, top)
        elif device.name in cells:
            first.setdefault(options, cells[device.name])
    missing = [device.name for device in schematic.devices
               if not re.fullmatch(r"\S+", cells.get(device.name, "")) or cells[device.name] == top]
    if missing:
        raise MagicError(f"Magic made no cell for {', '.join(missing)}; see {log}")
    return Generated(gds, log, cells, generators)
