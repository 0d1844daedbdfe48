import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3}   # to um; a bare number is in metres


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # nmos or pmos
    drain: str
    gate: str
    source: str
    body: str
    w: float           # um, whole device
    l: float           # um
    ng: int = 1
    m: int = 1
    where: str = field(default="", compare=False)


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)

    def of_kind(self, kind):
        return [device for device in self.devices if device.kind == kind]


def microns(text, where):
    """A size in um: a plain number with u, n or m, or a number in metres written with an exponent."""
    found = re.fullmatch(r"([0-9]*\.?[0-9]+)(e-?[0-9]+)?([unm]?)", text.lower())
    if not found or (found.group(2) and found.group(3)):
        raise CdlError(f"{where}: cannot read the size '{text}'")
    if found.group(2):
        return round(float(found.group(1) + found.group(2)) * 1e6, 4)
    return round(float(found.group(1)) * SCALE[found.group(3)], 4)


def read(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such schematic")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.upper().startswith("*.PININFO"):
            lines.append((number, text[1:]))
        elif text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((number, text))

    schematic, opened = None, None
    for number, text in lines:
        where = f"{path}:{number}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 3:
                raise CdlError(f"{where}: .subckt needs a name and ports")
            if schematic is not None:
                raise CdlError(f"{where}: a second .subckt before .ends")
            schematic, opened = Schematic(words[1], words[2:]), number
        elif head == ".ends":
            if schematic is None:
                raise CdlError(f"{where}: .ends without .subckt")
            if cell is None or schematic.name == cell:
                return check(schematic, path)
            schematic = None
        elif head.startswith("m"):
            if schematic is None:
                raise CdlError(f"{where}: a device outside .subckt")
            schematic.devices.append(device(words, where))
        elif head == ".pininfo":
            if schematic is None:
                raise CdlError(f"{where}: .PININFO outside .subckt")
            for word in words[1:]:
                port, _, direction = word.partition(":")
                if port not in schematic.ports or direction.upper() not in ("I", "O", "B"):
                    raise CdlError(f"{where}: cannot read the pin '{word}'")
                schematic.directions[port] = direction.upper()
        else:
            raise CdlError(f"{where}: cannot read '{text}'")
    if schematic is not None:
        raise CdlError(f"{path}:{opened}: .subckt {schematic.name} has no .ends")
    raise CdlError(f"{path}: no .subckt {cell or ''}".rstrip())


def device(words, where):
    if len(words) < 6:
        raise CdlError(f"{where}: a MOSFET needs drain, gate, source, body and model")
    name, drain, gate, source, body, model = words[:6]
    if model not in MODELS:
        raise CdlError(f"{where}: unknown model '{model}'")
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise CdlError(f"{where}: cannot read '{word}'")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise CdlError(f"{where}: {name} has no {key}")
    try:
        ng = int(values.get("ng", "1"))
        m = int(values.get("m", "1"))
    except ValueError:
        raise CdlError(f"{where}: ng and m must be whole numbers") from None
    if ng < 1 or m < 1:
        raise CdlError(f"{where}: ng and m must be at least 1")
    return Device(name, MODELS[model], drain, gate, source, body,
                  microns(values["w"], where), microns(values["l"], where), ng, m, where)


def check(schematic, path):
    ports = set(schematic.ports)
    for port in ("VDD", "VNW", "VSS"):
        if port not in ports:
            raise CdlError(f"{path}: {schematic.name} has no {port} port")
    for item in schematic.devices:
        body = "VNW" if item.kind == "pmos" else "VSS"
        if item.body != body:
            raise CdlError(f"{item.where}: {item.name} body is {item.body}, evwell ties every {item.kind} body to {body}")
    return schematic
