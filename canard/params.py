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


def _section(path, name):
    path = Path(path or DEFAULT_SIZING)
    try:
        text = path.read_text()
    except OSError as error:
        raise CanardError(f"sizing result {path}: {error.strerror} (make size writes it)") from None
    try:
        table = json.loads(text)
    except ValueError as error:
        raise CanardError(f"sizing result {path}: not JSON ({error})") from None
    section = table.get(name) if isinstance(table, dict) else None
    if not isinstance(section, dict):
        raise CanardError(f"sizing result {path}: no {name} entry")
    return path, section


def array(path=None):
    path, section = _section(path, "array")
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


# comparator bank: device roles of one comparator, in the order the schematic lists them
COMPARATOR_ROLES = ("tail", "ip", "in", "rn", "rp", "lnp", "lnn", "lpp", "lpn", "sxp", "sxn", "sdp", "sdn",
                    "bpp", "bnp", "bpn", "bnn", "gpa", "gpb", "gna", "gnb", "hpa", "hpb", "hna", "hnb")
COMPARATORS = 5
# the kit's shortest lv channel and narrowest finger
MOS_L_MIN_UM = 0.13
MOS_W_MIN_UM = 0.15
MOS_FINGER_MAX_UM = 10.0


@dataclass(frozen=True)
class Device:
    kind: str
    w_um: float
    l_um: float
    ng: int

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"


@dataclass(frozen=True)
class Comparator:
    vcm: float
    devices: dict

    def for_comparator(self, k):
        """Device sizes of comparator k of the bank; all five are alike."""
        if not 0 <= k < COMPARATORS:
            raise CanardError(f"comparator bank: no comparator {k} of {COMPARATORS}")
        return dict(self.devices)


def _entry(path, where, entry, kinds, extra=(), positive=False):
    """(kind, w_um, l_um, ng, *extra) of a device entry of the sizing result, its kind one of kinds, its
    numbers above 0 where positive, its length and finger width within the kit's."""
    if not isinstance(entry, dict):
        raise CanardError(f"sizing result {path}: missing key {where}")
    keys = ("kind", "w_um", "l_um", "ng") + extra
    for key in keys:
        if key not in entry:
            raise CanardError(f"sizing result {path}: missing key {where}.{key}")
    kind, w, l, ng = (entry[key] for key in keys[:4])
    if kind not in kinds:
        raise CanardError(f"sizing result {path}: {where}.kind = {kind!r} is not {' or '.join(kinds)}")
    for key in ("w_um", "l_um") + extra:
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (positive and not value > 0):
            raise CanardError(f"sizing result {path}: {where}.{key} = {value!r} is not a {'positive ' if positive else ''}number")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise CanardError(f"sizing result {path}: {where}.ng = {ng!r} is not a positive integer")
    if l < MOS_L_MIN_UM - 1e-9:
        raise CanardError(f"sizing result {path}: {where}.l_um = {l} is under the kit's {MOS_L_MIN_UM} um")
    if not MOS_W_MIN_UM - 1e-9 <= w / ng <= MOS_FINGER_MAX_UM + 1e-9:
        raise CanardError(f"sizing result {path}: {where} has fingers of {w / ng:g} um, outside "
                          f"{MOS_W_MIN_UM} to {MOS_FINGER_MAX_UM} um")
    return (kind, float(w), float(l), ng) + tuple(float(entry[key]) for key in extra)


def _device(path, where, entry, kinds):
    return Device(*_entry(path, where, entry, kinds))


def comparator(path=None):
    path, section = _section(path, "comparator")
    vcm = section.get("vcm")
    if isinstance(vcm, bool) or not isinstance(vcm, (int, float)) or not 0 < vcm < 1.08:
        raise CanardError(f"sizing result {path}: comparator.vcm = {vcm!r} is not a voltage between 0 and 1.08 V")
    given = section.get("devices")
    if not isinstance(given, dict):
        raise CanardError(f"sizing result {path}: no comparator.devices entry")
    if extra := sorted(set(given) - set(COMPARATOR_ROLES)):
        raise CanardError(f"sizing result {path}: unknown device comparator.devices.{extra[0]}")
    devices = {}
    for role in COMPARATOR_ROLES:
        devices[role] = _device(path, f"comparator.devices.{role}", given.get(role), ("nmos", "pmos"))
    for a, b in (("ip", "in"), ("rn", "rp"), ("lnp", "lnn"), ("lpp", "lpn"), ("sxp", "sxn"), ("sdp", "sdn"),
                 ("bpp", "bpn"), ("bnp", "bnn"), ("gpa", "hpa"), ("gpb", "hpb"), ("gna", "hna"), ("gnb", "hnb")):
        if devices[a] != devices[b]:
            raise CanardError(f"sizing result {path}: comparator.devices.{a} and .{b} form a pair and must be alike")
    if devices["ip"].ng % 2 or devices["rn"].ng % 2:
        raise CanardError(f"sizing result {path}: the input and reference pairs need an even finger count "
                          "for their common-centroid rows")
    return Comparator(float(vcm), devices)


# the stage's switches and the kind each one is drawn as: an NMOS, a PMOS, or a transmission gate
SWITCH_KINDS = {"sample_s": "tg", "sample_f": "tg", "reset": "nmos", "dac_p": "pmos", "dac_c": "tg", "dac_n": "nmos",
                "flip": "tg", "short": "tg"}


def switches(path=None):
    """{switch: Device} of the stage's switches; a transmission gate's NMOS and PMOS are both this size."""
    path, section = _section(path, "switches")
    given = section.get("devices")
    if not isinstance(given, dict):
        raise CanardError(f"sizing result {path}: no switches.devices entry")
    out = {}
    for name, kind in SWITCH_KINDS.items():
        out[name] = _device(path, f"switches.devices.{name}", given.get(name), (kind,))
    return out


@dataclass(frozen=True)
class Stack:
    """A device of the opamp as the sizing study drew it, with the current it carries."""
    kind: str
    w_um: float
    l_um: float
    ng: int
    current_ua: float


@dataclass(frozen=True)
class Opamp:
    version: str
    devices: dict
    boosters: dict  # {"ncasc" or "pcasc": {role: Stack}}


OPAMP_ROLES = ("input", "tail", "sink", "source", "ncasc", "pcasc")
BOOSTER_ROLES = {"ncasc": ("input", "tail", "sink", "source", "ncasc"), "pcasc": ("input", "tail", "sink", "source", "pcasc")}


def _stack(path, where, entry):
    return Stack(*_entry(path, where, entry, ("nmos", "pmos"), extra=("current_ua",), positive=True))


def opamp(path=None):
    path, section = _section(path, "opamp")
    version = section.get("version")
    if version not in ("pmos_input", "nmos_input"):
        raise CanardError(f"sizing result {path}: opamp.version = {version!r} is not pmos_input or nmos_input")
    devices = {role: _stack(path, f"opamp.devices.{role}", (section.get("devices") or {}).get(role))
               for role in OPAMP_ROLES}
    boosters = {}
    for booster, roles in BOOSTER_ROLES.items():
        given = ((section.get("boosters") or {}).get(booster) or {}).get("devices") or {}
        boosters[booster] = {role: _stack(path, f"opamp.boosters.{booster}.devices.{role}", given.get(role))
                             for role in roles}
    return Opamp(version, devices, boosters)
