import os
from pathlib import Path


def root(error):
    """The ihp-sg13g2 tree under $PDK_ROOT; error is the caller's exception class."""
    found = os.environ.get("PDK_ROOT")
    if not found:
        raise error("PDK_ROOT is not set")
    return Path(found) / "ihp-sg13g2"


def stdcell(error, *parts):
    """A file of the kit's standard-cell library."""
    path = root(error).joinpath("libs.ref", "sg13g2_stdcell", *parts)
    if not path.is_file():
        raise error(f"{path}: no such file")
    return path
