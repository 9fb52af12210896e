"""Reading SPICE netlists: one subcircuit's ports and body."""

import re
from pathlib import Path

from . import CanardError


def subckt(path, cell, what="netlist"):
    """(ports, body, whole text) of subcircuit `cell` in a SPICE file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CanardError(f"{what} {path}: {error.strerror}") from None
    text = text.replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise CanardError(f"{what} {path}: no subcircuit {cell} ending in .ends")
    return match[1].split(), match[2], text
