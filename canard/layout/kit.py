import json
import os
import re
from functools import lru_cache
from pathlib import Path

from .. import KIT, CanardError


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CanardError("PDK_ROOT is not set: the kit's files can't be found")
    path = Path(root, kit)
    if not path.is_dir():
        raise CanardError(f"kit {kit} is not under PDK_ROOT ({root})")
    return path


@lru_cache(maxsize=None)
def layers(kit=KIT):
    """{'Metal5.drawing': (67, 0), 'Metal5.text': (67, 25), ...} from the kit's .lyp."""
    path = kit_root(kit) / "libs.tech/klayout/tech/sg13g2.lyp"
    try:
        text = path.read_text()
    except OSError:
        raise CanardError(f"kit {kit}: no layer properties file {path}") from None
    found = {}
    for name, layer, datatype in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)", text):
        found.setdefault(name, (int(layer), int(datatype)))
    return found


def layer(name, kit=KIT):
    try:
        return layers(kit)[name]
    except KeyError:
        raise CanardError(f"kit {kit}: no layer {name} in its layer properties") from None


@lru_cache(maxsize=None)
def _rules(kit=KIT):
    path = kit_root(kit) / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError):
        raise CanardError(f"kit {kit}: no readable technology parameters in {path}") from None


def rule(name, kit=KIT):
    """A rule value in um, such as rule('TV2_c'), the TopMetal1 enclosure of TopVia2."""
    try:
        return float(_rules(kit)[name])
    except (KeyError, TypeError, ValueError):
        raise CanardError(f"kit {kit}: no rule {name} in its technology parameters") from None


def length(name, kit=KIT):
    """A PCell default or limit in um that the kit writes with a unit, such as length('ptap1_minLW') from '0.78u'."""
    value = _rules(kit).get(name)
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3}
    if isinstance(value, str) and value[-1:] in scale:
        try:
            return float(value[:-1]) * scale[value[-1]]
        except ValueError:
            pass
    raise CanardError(f"kit {kit}: no length {name} in its technology parameters (found {value!r})")
