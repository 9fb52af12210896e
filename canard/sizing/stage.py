import math
import re
from dataclasses import dataclass
from functools import lru_cache

from .. import CanardError
from ..layout import kit as kitfiles
from ..params import Array

BOLTZMANN = 1.380649e-23
# the kit's smallest cap_cmim side (MIM.a) and largest area (MIM.g)
MIM_MIN_UM = 1.14
MIM_MAX_AREA_UM2 = 5625.0
CAP_SECTIONS = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}


def realised_gain(cs, cf, cp, a0):
    """G^ = (Cs + Cf)/Cf / (1 + (Cs + Cf + Cp)/(A0 Cf)), with Cs = Cs1 + Cs2."""
    return (cs + cf) / cf / (1.0 + (cs + cf + cp) / (a0 * cf))


def dac_step(vr, cs, cf):
    """V^da = Vr Cs/(Cs + Cf)."""
    return vr * cs / (cs + cf)


def residue_step(gain, step, dc):
    """R(Dc) = G^ V^da Dc."""
    return gain * step * dc


def fragment_step(residue, cs_i, cs):
    """R_i(Dc) = R(Dc) Cs_i/Cs."""
    return residue * cs_i / cs


def feedback_factor(cs, cf, cp):
    return cf / (cs + cf + cp)


def sampled_noise(cs, cf, temp_c):
    """Differential kT/C noise power (V2) sampled on Cs + Cf of each side."""
    return 2 * BOLTZMANN * (temp_c + 273.15) / (cs + cf)


def ratio_sigma_pct(units_cs, units_cf, unit_area_um2, sigma_unit):
    """Sigma of (Cs1 + Cs2)/Cf of one side, in %, when each unit's capacitance varies by
    sigma_unit/sqrt(area in um2) on its own (the kit's MIM mismatch)."""
    return 100 * sigma_unit * math.sqrt(1 / (units_cs * unit_area_um2) + 1 / (units_cf * unit_area_um2))


@dataclass(frozen=True)
class Mim:
    """The kit's cap_cmim model at one MIM corner: C = carea W L + cperim 2 (W + L), times the
    temperature terms."""
    corner: str
    carea: float       # F/um2
    cperim: float      # F/um
    tc1: float
    tc2: float
    tnom: float
    sigma_unit: float  # relative sigma of a 1 um2 device

    def unit(self, side_um, temp_c=None):
        c = self.carea * side_um ** 2 + self.cperim * 4 * side_um
        if temp_c is not None:
            dt = temp_c - self.tnom
            c *= 1 + self.tc1 * dt + self.tc2 * dt * dt
        return c

    def side_for(self, c):
        """The square unit side (um) whose drawn capacitance at tnom is c."""
        a, b = self.carea, 4 * self.cperim
        return (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)


def _evaluate(expression, where):
    if not re.fullmatch(r"[0-9eE.+\-*/ ()]+", expression):
        raise CanardError(f"{where}: can't read {expression!r}")
    try:
        return float(eval(expression, {"__builtins__": {}}))  # digits and operators only, checked above
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise CanardError(f"{where}: can't read {expression!r} ({error})") from None


@lru_cache(maxsize=None)
def mim(corner="typ", kit=kitfiles.KIT):
    """The cap_cmim model at a MIM corner (typ, wcs, bcs), read from the kit's own files."""
    if corner not in CAP_SECTIONS:
        raise CanardError(f"no MIM corner {corner} (typ, wcs or bcs)")
    models = kitfiles.kit_root(kit) / "libs.tech/ngspice/models"
    texts = {}
    for name in ("cornerCAP.lib", "capacitors_mod.lib", "capacitors_mod_mismatch.lib"):
        try:
            texts[name] = (models / name).read_text()
        except OSError:
            raise CanardError(f"kit {kit}: no {models / name}") from None
    section = CAP_SECTIONS[corner]
    found = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}", texts["cornerCAP.lib"], re.M | re.S | re.I)
    carea = found and re.search(r"^\.param\s+cap_carea\s*=\s*(.+?)\s*$", found.group(1), re.M | re.I)
    if not carea:
        raise CanardError(f"kit {kit}: cornerCAP.lib has no cap_carea in section {section}")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", texts["capacitors_mod.lib"], re.M | re.I)
    if not model:
        raise CanardError(f"kit {kit}: capacitors_mod.lib has no model cmim_core")
    fields = dict(re.findall(r"(\w+)\s*=\s*([^\s)]+)", model.group(1)))
    try:
        cperim, tc1, tc2, tnom = (float(fields[key]) for key in ("CJSW", "TC1", "TC2", "TNOM"))
    except (KeyError, ValueError):
        raise CanardError(f"kit {kit}: cmim_core lacks a readable CJSW, TC1, TC2 or TNOM ({model.group(1)})") from None
    spread = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*\(", texts["capacitors_mod_mismatch.lib"])
    if not spread:
        raise CanardError(f"kit {kit}: capacitors_mod_mismatch.lib has no agauss spread for cap_carea_mm")
    where = f"kit {kit}: cornerCAP.lib {section}"
    # cap_cmim hands the core model w and l divided by 1e-6, so CJ is per um2 and CJSW per um
    return Mim(corner, _evaluate(carea.group(1), where), cperim, tc1, tc2, tnom, float(spread.group(1)))


def size_array(c_side, unit_max_um, grid_um, min_area_um2=0.0, kit=kitfiles.KIT):
    """Counts and unit side for Cs1 = Cs2 = Cf/2 (n, n and 2n units) and at least c_side a side.

    n is the least count whose unit fits unit_max_um; the unit side is rounded up to grid_um,
    never below the kit's smallest cap_cmim, and large enough that Cs and Cf each hold at
    least min_area_um2 (the mismatch bound).
    """
    model = mim("typ", kit)
    if unit_max_um < MIM_MIN_UM:
        raise CanardError(f"unit_max_um = {unit_max_um} lies under the kit's smallest cap_cmim side, {MIM_MIN_UM} um")
    for n in range(1, 257):
        side = max(model.side_for(c_side / (4 * n)), MIM_MIN_UM, math.sqrt(min_area_um2 / (2 * n)))
        side = math.ceil(side / grid_um - 1e-9) * grid_um
        side = round(side, 6)
        if side <= unit_max_um + 1e-9 and side * side <= MIM_MAX_AREA_UM2:
            return Array(side, n, n, 2 * n)
    raise CanardError(f"no count up to 256 units fits {c_side * 1e12:.3f} pF a side in units of at most {unit_max_um} um")
