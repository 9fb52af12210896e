import json
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, CanardError

DEFAULT_SIZING = ROOT / "build" / "sizing" / "stage.json"
# the kit's smallest cap_cmim side (MIM.a, 1.14 um) and largest area (MIM.g, 5625 um2)
MIM_MIN_UM = 1.14
MIM_MAX_AREA_UM2 = 5625.0


@dataclass(frozen=True)
class Array:
    unit_um: float
    n_cs1: int
    n_cs2: int
    n_cf: int

    @property
    def units_cs(self):
        return self.n_cs1 + self.n_cs2

    def groups(self):
        """Unit counts of the six groups, both sides of the differential stage."""
        return {f"{part}_{side}": count for side in ("p", "n")
                for part, count in (("cs1", self.n_cs1), ("cs2", self.n_cs2), ("cf", self.n_cf))}


def array(path=None):
    path = Path(path or DEFAULT_SIZING)
    try:
        text = path.read_text()
    except OSError as error:
        raise CanardError(f"sizing result {path}: {error.strerror} (make size writes it)") from None
    try:
        table = json.loads(text)
    except ValueError as error:
        raise CanardError(f"sizing result {path}: not JSON ({error})") from None
    section = table.get("array") if isinstance(table, dict) else None
    if not isinstance(section, dict):
        raise CanardError(f"sizing result {path}: no array entry")
    known = {"unit_um": float, "n_cs1": int, "n_cs2": int, "n_cf": int}
    values = {}
    for key, kind in known.items():
        if key not in section:
            raise CanardError(f"sizing result {path}: missing key array.{key}")
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise CanardError(f"sizing result {path}: array.{key} = {value!r} is not {'an integer' if kind is int else 'a number'}")
        values[key] = kind(value)
    if values["unit_um"] < MIM_MIN_UM or values["unit_um"] ** 2 > MIM_MAX_AREA_UM2:
        raise CanardError(f"sizing result {path}: array.unit_um = {values['unit_um']} lies outside the kit's cap_cmim "
                          f"({MIM_MIN_UM} um side to {MIM_MAX_AREA_UM2} um2)")
    for key in ("n_cs1", "n_cs2", "n_cf"):
        if values[key] < 1:
            raise CanardError(f"sizing result {path}: array.{key} = {values[key]} must be at least 1")

    # radix 2 with Cs in equal halves
    if values["n_cs2"] != values["n_cs1"]:
        raise CanardError(f"sizing result {path}: array.n_cs2 = {values['n_cs2']} differs from "
                          f"array.n_cs1 = {values['n_cs1']} (Cs is split into equal halves)")
    if values["n_cf"] != values["n_cs1"] + values["n_cs2"]:
        raise CanardError(f"sizing result {path}: array.n_cf = {values['n_cf']} is not "
                          f"n_cs1 + n_cs2 = {values['n_cs1'] + values['n_cs2']} (the stage is radix 2)")
    return Array(**values)
