"""CANARD: Capacitor And Amplifier Residue Designer (IHP SG13G2)."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_SPEC = ROOT / "spec" / "stage.toml"
KIT = "ihp-sg13g2"


class CanardError(Exception):
    """A step that cannot run: the message names what is missing or wrong."""


def kit_from_environment(environ=os.environ):
    """KIT, the one kit CANARD runs on, once PDK is found to name no absent kit.

    PDK may be unset, name KIT, or name another kit installed under PDK_ROOT, which on a machine
    holding several kits is that machine's default for other work: ngspice is always given PDK=KIT
    and klayout the kit's own folder. A PDK naming no folder under PDK_ROOT is a mistaken kit name
    and fails. Without PDK_ROOT no kit can be found, and the first kit file looked up fails naming it.
    """
    name = environ.get("PDK", "")
    root = environ.get("PDK_ROOT")
    if name in ("", KIT) or not root:
        return KIT
    if name in (".", "..") or "/" in name or not Path(root, name).is_dir():
        raise CanardError(f"PDK {name!r} names no kit under PDK_ROOT ({root}): CANARD runs on the kit {KIT} "
                          f"(set PDK={KIT} or unset PDK)")
    return KIT


# every entry point imports this package first: the canard command, the benches and the layout
# generator inside klayout
try:
    kit_from_environment()
except CanardError as error:
    print(f"canard: {error}", file=sys.stderr)
    raise SystemExit(2) from None
