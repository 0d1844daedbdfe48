import re
import tomllib
from pathlib import Path


class ProjectError(Exception):
    pass


# PENDING LIST
def read_pending(path):
    """Each row of the pending list as (key, reason, where)."""
    path = Path(path)
    if not path.is_file():
        raise ProjectError(f"{path}: no pending list")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        if len(reason.split()) < 3:
            raise ProjectError(f"{path}:{number}: row {key} needs a reason of three words or more")
        found.append((key, reason.strip(), f"{path}:{number}"))
    return found


def match_rows(pending_rows, figure):
    """The match:<cell>:<figure> rows of one figure as cell -> (reason, where)."""
    found = {}
    for key, reason, where in pending_rows:
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == "match" and parts[2] == figure:
            found[parts[1]] = (reason, where)
    return found


# a cell of the library whose views do not hold it yet, named by its pending liberty row
LIBERTY_LATER = re.compile(r"evwell:liberty:([^/*]+)/\*/present")


def liberty_cells(config, pending_rows):
    """The library's cells that its Liberty holds: all but those whose absence from every view the pending list
    states."""
    later = {found.group(1) for key, _, _ in pending_rows if (found := LIBERTY_LATER.fullmatch(key))}
    return [cell for cell in config.get("library", {}).get("cells", []) if cell not in later]


# SIGNOFF CONFIGURATION, its includes joined
def read_config(root, config="signoff/evwell.toml"):
    path = Path(root) / config
    if not path.is_file():
        raise ProjectError(f"{path}: no signoff configuration")
    with path.open("rb") as handle:
        found = tomllib.load(handle)
    for include in [found.get("include")] if isinstance(found.get("include"), str) else found.get("include", []):
        with (Path(root) / include).open("rb") as handle:
            part = tomllib.load(handle)
        for key, value in part.items():
            if isinstance(value, list):
                found[key] = value + found.get(key, [])
            else:
                found.setdefault(key, value)
    return found
