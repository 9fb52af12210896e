import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import DEFAULT_SPEC, ROOT, CanardError
from ..gmid.sweep import Corner
from .stage import MIM_MAX_AREA_UM2, MIM_MIN_UM

DEFAULT_LIMITS = ROOT / "signoff" / "stage.limits.toml"
VERSIONS = ("pmos_input", "nmos_input")
# comparator k of the bank and the name of its offset row, cmp_offset_<name>
COMPARATOR_ROWS = ("zero", "pos_quarter", "neg_quarter", "pos_half", "neg_half")
# the comparator's device groups in the design file, and the roles each one sizes
COMPARATOR_GROUPS = {"tail": ("tail",), "latch_n": ("lnp", "lnn"), "latch_p": ("lpp", "lpn"), "reset_d": ("sdp", "sdn"),
                     "reset_x": ("sxp", "sxn"), "buffer_p": ("bpp", "bpn"), "buffer_n": ("bnp", "bnn"),
                     "nor_p": ("gpa", "gpb", "hpa", "hpb"), "nor_n": ("gna", "gnb", "hna", "hnb")}
ROLES = ("tail", "ncasc", "pcasc")
BOOSTER_ROLES = ("input", "tail", "sink", "source", "ncasc", "pcasc")


@dataclass(frozen=True)
class Specification:
    path: Path
    corners: tuple
    loop_gain_db: float
    settling_pct_fs: float
    supply_ma: float
    snr_db: float
    ratio_pct: float
    offset_mv: float
    # {row name: (min, max)} of the five comparators' offset rows, in mV
    cmp_offsets_mv: dict = field(default_factory=dict)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise CanardError(f"specification {self.path}: no corner {name}")


@dataclass(frozen=True)
class Role:
    gm_id: float
    l_um: float


@dataclass(frozen=True)
class Size:
    w_um: float
    l_um: float
    ng: int


@dataclass(frozen=True)
class ComparatorDesign:
    vcm: float
    offset_margin: float
    sigma_allowance: float
    layout_shift_mv: float
    pair_l_um: tuple
    pair_finger_max_um: float
    pair_finger_grid_um: float
    pair_fingers_max: int
    groups: dict


@dataclass(frozen=True)
class SwitchDesign:
    l_um: float
    sample_tau_ns: float
    reset_tau_ns: float
    dac_tau_ns: float
    flip_tau_ns: float
    short_tau_ns: float


@dataclass(frozen=True)
class Design:
    path: Path
    vr: float
    amplify_ns: float
    decision_ns: float
    unit_max_um: float
    unit_grid_um: float
    cp_per_unit_ff: float
    amp_noise_share: float
    next_stage: float
    comparators: int
    comparator_ff: float
    cmfb_sense_ff: float
    wire_ff: float
    versions: tuple
    input_gm_id: tuple
    input_l_um: tuple
    source_gm_id: tuple
    source_l_um: tuple
    output_current: float
    vds_margin: float
    source_margin: float
    cm_error: float
    t0_margin_db: float
    settle_margin: float
    current_margin: float
    roles: dict
    booster_roles: dict
    booster_cmfb: float
    booster_min_ua: float
    booster_ugf_ratio: float
    bias_branches: int
    bias_branch_ua: float
    comparator: ComparatorDesign
    switches: SwitchDesign


def _read(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text()), path
    except OSError as error:
        raise CanardError(f"{what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CanardError(f"{what} {path}: not TOML ({error})") from None


def _number(where, table, key, kind=float, low=None, high=None, low_open=False, high_open=False, high_name=None):
    if not isinstance(table, dict) or key not in table:
        raise CanardError(f"{where}: missing key {key}")
    value = table[key]
    wrong = isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int))
    if wrong:
        raise CanardError(f"{where}: {key} = {value!r} is not {'an integer' if kind is int else 'a number'}")

    # TOML reads nan and inf as floats, and nan passes every bound below because each comparison
    # with it is false. An integer beyond a float's range would overflow in the sizing's arithmetic.
    try:
        finite = math.isfinite(value)
    except OverflowError:
        raise CanardError(f"{where}: {key} = {value!r} lies outside a float's range") from None
    if not finite:
        raise CanardError(f"{where}: {key} = {value!r} is not a finite number")

    if low is not None and (value <= low if low_open else value < low):
        raise CanardError(f"{where}: {key} = {value!r} must be {'above' if low_open else 'at least'} {low}")
    if high is not None and (value >= high if high_open else value > high):
        limit = f"{high_name} = {high}" if high_name else f"{high}"
        raise CanardError(f"{where}: {key} = {value!r} must be {'below' if high_open else 'at most'} {limit}")
    return kind(value)


def _numbers(where, table, key, low, high):
    if not isinstance(table, dict) or key not in table:
        raise CanardError(f"{where}: missing key {key}")
    values = table[key]
    if not isinstance(values, list) or not values:
        raise CanardError(f"{where}: {key} must be a list of numbers")
    return tuple(_number(where, {key: value}, key, low=low, high=high) for value in values)


def specification(path=None):
    """The rows the sizing model designs for, and the corners, from a limits file."""
    table, path = _read(path or DEFAULT_LIMITS, "specification")
    corners = []
    for index, entry in enumerate(table.get("corner") or []):
        where = f"specification {path}: corner {index + 1}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not isinstance(entry.get("process"), str):
            raise CanardError(f"{where}: missing key name or process")
        cap = entry.get("cap", "typ")
        if cap not in ("typ", "wcs", "bcs"):
            raise CanardError(f"{where}: cap = {cap!r} is not typ, wcs or bcs")
        # the lv devices are 1.2 V devices: 1.5 V leaves room over the fast corner's supply and
        # stops a misplaced decimal point
        vdd = _number(where, entry, "vdd", low=0, low_open=True, high=1.5)
        corners.append(Corner(entry["name"], entry["process"], vdd, _number(where, entry, "temp", low=-273.15, low_open=True), cap))
    if not corners:
        raise CanardError(f"specification {path}: no [[corner]]")
    rows = {entry.get("name"): entry for entry in table.get("spec") or [] if isinstance(entry, dict)}

    def bound(row, key, **limits):
        if row not in rows:
            raise CanardError(f"specification {path}: no [[spec]] row {row}")
        return _number(f"specification {path}: row {row}", rows[row], key, **limits)

    # every bound is above 0, because the sizing divides by the error bounds and a loop gain or SNR
    # of 0 dB or less bounds nothing. An offset row's lower bound lies below 0.
    positive = {"low": 0, "low_open": True}
    return Specification(path=path, corners=tuple(corners), loop_gain_db=bound("loop_gain", "min", **positive),
                         settling_pct_fs=bound("settling", "max", **positive),
                         supply_ma=bound("supply_current", "max", **positive), snr_db=bound("snr_ktc", "min", **positive),
                         ratio_pct=bound("cap_ratio_mismatch", "max", **positive),
                         offset_mv=bound("cmp_offset_zero", "max", **positive),
                         cmp_offsets_mv={name: (bound(f"cmp_offset_{name}", "min", high=0, high_open=True),
                                                bound(f"cmp_offset_{name}", "max", **positive))
                                         for name in COMPARATOR_ROWS})


def design(path=None):
    """The design file's sizing tables: the stage, the array, the load and the opamp's choices."""
    table, path = _read(path or DEFAULT_SPEC, "design file")
    known = ("stage", "array", "load", "opamp", "booster", "bias", "comparator", "switch")
    if extra := sorted(set(table) - set(known)):
        raise CanardError(f"design file {path}: unknown table [{extra[0]}]")
    for name in known:
        if not isinstance(table.get(name), dict):
            raise CanardError(f"design file {path}: no [{name}] table")

    def where(name):
        return f"design file {path}: [{name}]"

    def expect(name, keys):
        if extra := sorted(set(table[name]) - set(keys)):
            raise CanardError(f"{where(name)}: unknown key {name}.{extra[0]}")

    def role(section, name):
        entry = table[section].get(name)
        if not isinstance(entry, dict):
            raise CanardError(f"{where(section)}: missing key {name} (a table of gm_id and l_um)")
        here = f"{where(section)} {name}"
        if extra := sorted(set(entry) - {"gm_id", "l_um"}):
            raise CanardError(f"{here}: unknown key {extra[0]}")
        return Role(_number(here, entry, "gm_id", low=1, high=30), _number(here, entry, "l_um", low=0.13, high=4.0))

    stage, array, load, opamp, booster, bias = (table[name] for name in ("stage", "array", "load", "opamp", "booster", "bias"))
    comparator = _comparator(where("comparator"), table["comparator"])
    expect("stage", ("vr", "amplify_ns", "decision_ns"))
    expect("array", ("unit_max_um", "unit_grid_um", "cp_per_unit_ff", "amp_noise_share"))
    expect("load", ("next_stage", "comparators", "comparator_ff", "cmfb_sense_ff", "wire_ff"))
    expect("opamp", ("versions", "input_gm_id", "input_l_um", "source_gm_id", "source_l_um", "output_current",
                     "vds_margin", "source_margin_v", "cm_error_v", "t0_margin_db", "settle_margin", "current_margin") + ROLES)
    expect("booster", BOOSTER_ROLES + ("cmfb", "min_ua", "ugf_ratio"))
    expect("bias", ("branches", "branch_ua"))
    versions = opamp.get("versions")
    if not isinstance(versions, list) or not versions or any(v not in VERSIONS for v in versions):
        raise CanardError(f"{where('opamp')}: versions = {versions!r} must list {' and/or '.join(VERSIONS)}")

    positive = {"low": 0, "low_open": True}
    # the references lie between the rails, so Vr is at most the 1.2 V supply
    vr = _number(where("stage"), stage, "vr", **positive, high=1.2)
    # the amplify phase fits in the 100 ns conversion period, and the decision must leave it time to settle
    amplify = _number(where("stage"), stage, "amplify_ns", **positive, high=100)
    decision = _number(where("stage"), stage, "decision_ns", **positive, high=stage["amplify_ns"], high_open=True,
                       high_name="amplify_ns")
    # between the kit's smallest cap_cmim side and the side of its largest area
    unit_max = _number(where("array"), array, "unit_max_um", low=MIM_MIN_UM, high=math.sqrt(MIM_MAX_AREA_UM2))
    # the stages keep or shrink their size along the pipeline
    next_stage = _number(where("load"), load, "next_stage", **positive, high=1.0)
    return Design(
        path=path,
        vr=vr,
        amplify_ns=amplify,
        decision_ns=decision,
        unit_max_um=unit_max,
        unit_grid_um=_number(where("array"), array, "unit_grid_um", low=0.005, high=1.0),
        cp_per_unit_ff=_number(where("array"), array, "cp_per_unit_ff", **positive),
        amp_noise_share=_number(where("array"), array, "amp_noise_share", low=0, high=0.95),
        next_stage=next_stage,
        comparators=_number(where("load"), load, "comparators", kind=int, low=1),
        comparator_ff=_number(where("load"), load, "comparator_ff", **positive),
        cmfb_sense_ff=_number(where("load"), load, "cmfb_sense_ff", **positive),
        wire_ff=_number(where("load"), load, "wire_ff", **positive),
        versions=tuple(versions),
        input_gm_id=_numbers(where("opamp"), opamp, "input_gm_id", 1, 30),
        input_l_um=_numbers(where("opamp"), opamp, "input_l_um", 0.13, 4.0),
        source_gm_id=_numbers(where("opamp"), opamp, "source_gm_id", 1, 30),
        source_l_um=_numbers(where("opamp"), opamp, "source_l_um", 0.13, 4.0),
        output_current=_number(where("opamp"), opamp, "output_current", low=1.0, high=4.0),
        vds_margin=_number(where("opamp"), opamp, "vds_margin", low=0, high=0.3),
        source_margin=_number(where("opamp"), opamp, "source_margin_v", low=0, high=0.3),
        cm_error=_number(where("opamp"), opamp, "cm_error_v", low=0, high=0.2),
        t0_margin_db=_number(where("opamp"), opamp, "t0_margin_db", low=0),
        settle_margin=_number(where("opamp"), opamp, "settle_margin", low=1),
        current_margin=_number(where("opamp"), opamp, "current_margin", low=0, high=0.5),
        roles={name: role("opamp", name) for name in ROLES},
        booster_roles={name: role("booster", name) for name in BOOSTER_ROLES},
        booster_cmfb=_number(where("booster"), booster, "cmfb", low=0),
        booster_min_ua=_number(where("booster"), booster, "min_ua", **positive),
        booster_ugf_ratio=_number(where("booster"), booster, "ugf_ratio", low=1),
        bias_branches=_number(where("bias"), bias, "branches", kind=int, low=1),
        bias_branch_ua=_number(where("bias"), bias, "branch_ua", **positive),
        comparator=comparator,
        switches=_switches(where("switch"), table["switch"]),
    )


# the kit's shortest lv channel, narrowest finger and the widest finger the lv PMOS model holds
L_MIN_UM, FINGER_MIN_UM, FINGER_MAX_UM = 0.13, 0.15, 10.0


def _size(where, table, key):
    entry = table.get(key)
    if not isinstance(entry, dict):
        raise CanardError(f"{where}: missing key {key} (a table of w_um, l_um and ng)")
    here = f"{where} {key}"
    if extra := sorted(set(entry) - {"w_um", "l_um", "ng"}):
        raise CanardError(f"{here}: unknown key {extra[0]}")
    ng = _number(here, entry, "ng", kind=int, low=1)
    w = _number(here, entry, "w_um", low=FINGER_MIN_UM * ng, high=FINGER_MAX_UM * ng)
    return Size(w, _number(here, entry, "l_um", low=L_MIN_UM, high=4.0), ng)


SWITCH_TAUS = ("sample_tau_ns", "reset_tau_ns", "dac_tau_ns", "flip_tau_ns", "short_tau_ns")


def _switches(where, table):
    if extra := sorted(set(table) - {"l_um", *SWITCH_TAUS}):
        raise CanardError(f"{where}: unknown key switch.{extra[0]}")
    # a time constant is above 0 and at most a tenth of the 40 ns phase it has to settle in
    taus = {key: _number(where, table, key, low=0, low_open=True, high=4.0) for key in SWITCH_TAUS}
    return SwitchDesign(l_um=_number(where, table, "l_um", low=L_MIN_UM, high=1.0), **taus)


def _comparator(where, table):
    keys = ("vcm", "offset_margin", "sigma_allowance", "layout_shift_mv", "pair_l_um", "pair_finger_max_um",
            "pair_finger_grid_um", "pair_fingers_max")
    if extra := sorted(set(table) - set(keys) - set(COMPARATOR_GROUPS)):
        raise CanardError(f"{where}: unknown key comparator.{extra[0]}")
    # every even count up to pair_fingers_max is tried at every width on the grid, and 64 keeps that
    # search short
    fingers = _number(where, table, "pair_fingers_max", kind=int, low=2, high=64)
    if fingers % 2:
        raise CanardError(f"{where}: pair_fingers_max = {fingers} must be even (the pairs' rows are common-centroid)")
    return ComparatorDesign(
        vcm=_number(where, table, "vcm", low=0, low_open=True, high=1.0),
        offset_margin=_number(where, table, "offset_margin", low=0, high=0.5),
        sigma_allowance=_number(where, table, "sigma_allowance", low=0, high=0.5),
        layout_shift_mv=_number(where, table, "layout_shift_mv", low=0, high=10.0),
        pair_l_um=_numbers(where, table, "pair_l_um", L_MIN_UM, 4.0),
        pair_finger_max_um=_number(where, table, "pair_finger_max_um", low=FINGER_MIN_UM, high=FINGER_MAX_UM),
        pair_finger_grid_um=_number(where, table, "pair_finger_grid_um", low=0.005, high=1.0),
        pair_fingers_max=fingers,
        groups={name: _size(where, table, name) for name in COMPARATOR_GROUPS},
    )
