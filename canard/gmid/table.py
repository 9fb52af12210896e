import json
import math
import zipfile
from pathlib import Path

import numpy as np

from .. import CanardError

AXES = ("l_um", "vsb", "vds", "vgs")
QUANTITIES = {
    "id_w": "A/um", "gm_id": "1/V", "gm_gds": "1", "ft": "Hz", "cgg_w": "F/um", "cgs_w": "F/um",
    "cgd_w": "F/um", "cdb_w": "F/um", "vth": "V", "vdsat": "V", "sid_w": "A2/Hz/um",
}
META_KEYS = ("device", "corner", "process", "vdd", "temp", "finger_um", "kit", "units")
# gm/ID is undefined where VDS is 0, as ID is 0 there
UNDEFINED_AT_ZERO_VDS = ("gm_id",)
INVERSE = ("vgs", "id_w", "gm_gds", "ft", "cgg_w")
POWER_LAW = ("id_w", "gm_gds", "ft", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "sid_w")


class Table:
    """One device at one corner: every quantity on the grid L x VSB x VDS x VGS."""

    def __init__(self, path, meta, axes, data):
        self.path, self.meta, self.axes, self.data = path, meta, axes, data
        self.device, self.corner = meta["device"], meta["corner"]

    def __repr__(self):
        return f"Table({self.device} at {self.corner}, {self.path})"

    def at(self, name, l_um, vgs, vds, vsb=0.0):
        """A quantity at one bias, interpolated in VSB, VDS and VGS, and in log L (see _blend)."""
        values = self._quantity(name)
        k, f = self._bracket("vgs", vgs)
        per_length = []
        for il, weight, lines in self._cell(l_um, vds, vsb):
            value = 0.0
            for (ib, idr), w in lines:
                line = values[il, ib, idr]
                value += w * (line[k] + f * (line[k + 1] - line[k]) if f else line[k])
            per_length.append((weight, value))
        total = _blend(name, per_length)
        if not np.isfinite(total):
            raise CanardError(f"{self}: {name} is undefined at L = {l_um} um, VGS = {vgs}, VDS = {vds}, VSB = {vsb} V")
        return float(total)

    def by_gm_id(self, gm_id, l_um, vds, vsb=0.0):
        """VGS, ID/W, gm/gds, fT and Cgg/W of the bias where gm/ID has the given value.

        The search runs on each neighbouring grid line, above the peak of gm/ID in VGS, and the
        results are blended at fixed gm/ID, where they vary far less with L than at fixed VGS.
        """
        vgs_axis = self.axes["vgs"]
        per_length = {name: [] for name in INVERSE}
        for il, weight, lines in self._cell(l_um, vds, vsb):
            found = {name: 0.0 for name in INVERSE}
            for (ib, idr), w in lines:
                k, f = self._crossing(gm_id, il, ib, idr)
                for name in INVERSE:
                    values = vgs_axis if name == "vgs" else self.data[name][il, ib, idr]
                    found[name] += w * (values[k] + f * (values[k + 1] - values[k]) if f else values[k])
            for name in INVERSE:
                per_length[name].append((weight, found[name]))
        return {name: float(_blend(name, pairs)) for name, pairs in per_length.items()}

    def by_current(self, id_w, l_um, vds, vsb=0.0):
        """Every quantity, and VGS, at the bias where ID/W has the given value (A/um).

        The crossing is found on each neighbouring grid line, with VGS interpolated in log ID
        (ID is exponential in VGS below threshold), and the lines are blended at fixed ID/W.
        """
        if not id_w > 0:
            raise CanardError(f"{self}: ID/W must be above 0, not {id_w:g}")
        vgs_axis = self.axes["vgs"]
        names = ("vgs",) + tuple(self.data)
        per_length = {name: [] for name in names}
        for il, weight, lines in self._cell(l_um, vds, vsb):
            found = dict.fromkeys(names, 0.0)
            for (ib, idr), w in lines:
                line = self.data["id_w"][il, ib, idr]
                where = (f"L = {self.axes['l_um'][il]:g} um, VDS = {self.axes['vds'][idr]:g} V, "
                         f"VSB = {self.axes['vsb'][ib]:g} V")
                if not (line[0] < id_w <= line[-1]):
                    raise CanardError(f"{self}: ID/W {id_w:.4g} A/um lies outside {line[0]:.3g} to {line[-1]:.3g} "
                                      f"at {where} (VGS 0 to {vgs_axis[-1]:g} V)")
                k = min(int(np.searchsorted(line, id_w)) - 1, line.size - 2)
                low, high = max(line[k], 1e-30), line[k + 1]
                f = float(np.log(id_w / low) / np.log(high / low)) if high > low else 0.0
                for name in names:
                    values = vgs_axis if name == "vgs" else self.data[name][il, ib, idr]
                    found[name] += w * (values[k] + f * (values[k + 1] - values[k]))
            for name in names:
                per_length[name].append((weight, found[name]))
        result = {name: float(_blend(name, pairs)) for name, pairs in per_length.items()}
        result["id_w"] = float(id_w)
        if not all(np.isfinite(value) for value in result.values()):
            raise CanardError(f"{self}: undefined values at ID/W {id_w:.4g} A/um, L = {l_um} um, VDS = {vds} V")
        return result

    def _crossing(self, gm_id, il, ib, idr):
        """(k, f): gm/ID falls through the given value between VGS points k and k + 1, above its peak."""
        line = self.data["gm_id"][il, ib, idr]
        where = (f"L = {self.axes['l_um'][il]:g} um, VDS = {self.axes['vds'][idr]:g} V, "
                 f"VSB = {self.axes['vsb'][ib]:g} V")
        if not np.isfinite(line).any():
            raise CanardError(f"{self}: gm/ID is undefined at {where}")
        peak = int(np.nanargmax(line))
        if gm_id > line[peak]:
            raise CanardError(f"{self}: gm/ID {gm_id:g} lies above the largest, {line[peak]:.3g}, at {where}")
        if line[peak] == gm_id:
            return peak, 0.0
        after = np.nonzero((line[peak:-1] >= gm_id) & (line[peak + 1:] < gm_id))[0]
        if not after.size:
            raise CanardError(f"{self}: gm/ID {gm_id:g} lies below the smallest, {np.nanmin(line[peak:]):.3g}, "
                              f"at {where} (VGS up to {self.axes['vgs'][-1]:g} V)")
        k = peak + int(after[0])
        return k, float((line[k] - gm_id) / (line[k] - line[k + 1]))

    def _quantity(self, name):
        if name not in self.data:
            raise CanardError(f"{self}: no quantity {name} (the tables hold {', '.join(QUANTITIES)})")
        return self.data[name]

    def _bracket(self, axis, value, log=False):
        """(index k, fraction f) with value between grid points k and k + 1; f is 0 on a grid point."""
        grid = self.axes[axis]
        if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
            raise CanardError(f"{self}: {axis} = {value:g} lies outside the table's {grid[0]:g} to {grid[-1]:g}")
        exact = np.nonzero(np.abs(grid - value) <= 1e-9)[0]
        if exact.size:
            return int(exact[0]), 0.0
        k = int(np.searchsorted(grid, value)) - 1
        if log:
            return k, float(np.log(value / grid[k]) / np.log(grid[k + 1] / grid[k]))
        return k, float((value - grid[k]) / (grid[k + 1] - grid[k]))

    def _cell(self, l_um, vds, vsb):
        """For each neighbouring length: (index, weight in log L, [((VSB, VDS) indices, weight)]).

        A neighbour of weight 0 is left out, so a bias on a grid line reads that line alone.
        """
        lines = [((), 1.0)]
        for k, f in (self._bracket("vsb", vsb), self._bracket("vds", vds)):
            steps = [(k, 1.0 - f)] + ([(k + 1, f)] if f else [])
            lines = [(index + (i,), weight * w) for index, weight in lines for i, w in steps]
        k, f = self._bracket("l_um", l_um, log=True)
        return [(i, w, lines) for i, w in [(k, 1.0 - f)] + ([(k + 1, f)] if f else [])]


def _blend(name, pairs):
    """Blends (weight, value) pairs of neighbouring lengths.

    Currents, capacitances, gains and fT go roughly as powers of L, so they are blended in
    log L and log value; the others, and any pair with a value of 0 or less, linearly.
    """
    if len(pairs) == 1:
        return pairs[0][1]
    if name in POWER_LAW and all(value > 0 for _, value in pairs):
        return math.exp(sum(weight * math.log(value) for weight, value in pairs))
    return sum(weight * value for weight, value in pairs)


def load(path):
    """Reads and checks one table; a missing, truncated or garbled file fails, naming the cause."""
    path = Path(path)
    if not path.is_file():
        raise CanardError(f"table {path}: no such file (make gmid builds the tables)")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {name: stored[name] for name in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise CanardError(f"table {path}: truncated or not a table ({error})") from None
    try:
        meta = json.loads(str(arrays.pop("meta")))
    except KeyError:
        raise CanardError(f"table {path}: no meta record") from None
    except ValueError:
        raise CanardError(f"table {path}: its meta record is not JSON") from None
    if missing := [key for key in META_KEYS if key not in meta]:
        raise CanardError(f"table {path}: its meta record lacks {missing[0]}")
    axes = {}
    for name in AXES:
        if name not in arrays:
            raise CanardError(f"table {path}: no axis {name}")
        axis = arrays.pop(name).astype(float)
        if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
            raise CanardError(f"table {path}: axis {name} is not a rising list of values")
        axes[name] = axis
    if abs(axes["vgs"][-1] - meta["vdd"]) > 1e-9 or abs(axes["vds"][-1] - meta["vdd"]) > 1e-9:
        raise CanardError(f"table {path}: VGS and VDS do not end at the corner's supply, {meta['vdd']} V")
    shape = tuple(axes[name].size for name in AXES)
    data = {}
    for name in QUANTITIES:
        if name not in arrays:
            raise CanardError(f"table {path}: no quantity {name}")
        values = arrays[name].astype(float)
        if values.shape != shape:
            raise CanardError(f"table {path}: {name} has shape {values.shape}, the grid {shape}")
        check = values[:, :, 1:, :] if name in UNDEFINED_AT_ZERO_VDS else values
        if not np.all(np.isfinite(check)):
            raise CanardError(f"table {path}: {name} holds a value that is not a number")
        data[name] = values
    return Table(path, meta, axes, data)


def open_table(device, corner, folder="build/gmid"):
    return load(Path(folder) / corner / f"{device}.npz")
