"""Reads the design file (spec/stage.toml by default). A missing or garbled key fails, naming the key."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import DEFAULT_SPEC, CanardError

# The kit's smallest cap_cmim side (MIM.a, 1.14 um) and largest area (MIM.g, 5625 um2).
MIM_MIN_UM = 1.14
MIM_MAX_AREA_UM2 = 5625.0


@dataclass(frozen=True)
class Array:
    unit_um: float
    n_cs1: int
    n_cs2: int
    n_cf: int

    def groups(self):
        """Unit counts of the six groups, both sides of the differential stage."""
        return {f"{part}_{side}": count for side in ("p", "n")
                for part, count in (("cs1", self.n_cs1), ("cs2", self.n_cs2), ("cf", self.n_cf))}


def load(path=None):
    path = Path(path or DEFAULT_SPEC)
    try:
        text = path.read_text()
    except OSError as error:
        raise CanardError(f"design file {path}: {error.strerror}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CanardError(f"design file {path}: not TOML ({error})") from None
    return table, path


def array(path=None):
    table, path = load(path)
    section = table.get("array")
    if not isinstance(section, dict):
        raise CanardError(f"design file {path}: no [array] table")
    known = {"unit_um": float, "n_cs1": int, "n_cs2": int, "n_cf": int}
    if extra := sorted(set(section) - set(known)):
        raise CanardError(f"design file {path}: unknown key array.{extra[0]}")
    values = {}
    for key, kind in known.items():
        if key not in section:
            raise CanardError(f"design file {path}: missing key array.{key}")
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise CanardError(f"design file {path}: array.{key} = {value!r} is not {'an integer' if kind is int else 'a number'}")
        values[key] = kind(value)
    if values["unit_um"] < MIM_MIN_UM or values["unit_um"] ** 2 > MIM_MAX_AREA_UM2:
        raise CanardError(f"design file {path}: array.unit_um = {values['unit_um']} lies outside the kit's cap_cmim "
                          f"({MIM_MIN_UM} um side to {MIM_MAX_AREA_UM2} um2)")
    for key in ("n_cs1", "n_cs2", "n_cf"):
        if values[key] < 1:
            raise CanardError(f"design file {path}: array.{key} = {values[key]} must be at least 1")
    return Array(**values)
