import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT, CanardError, spice
from ..layout import kit as kitfiles
from .table import QUANTITIES, load

DEVICES = {"sg13_lv_nmos": +1, "sg13_lv_pmos": -1}
LENGTHS_UM = (0.13, 0.15, 0.18, 0.22, 0.26, 0.3, 0.36, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)
VGS_STEP = 0.01
VDS_STEP = 0.02
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# the lv devices are 1.2 V devices, so a supply past 1.5 V is a slipped decimal point, not a corner
VDD_MAX = 1.5
# VSB reaches 0.9 V because an NMOS pair sensing a node near VDD (the PMOS cascodes' booster) sits that high
VSB_VALUES = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9)
# per-W figures hold for this finger width only, because the kit's ID/W moves with the width of a finger
FINGER_UM = 5.0
EXTRA_PROCESSES = ("sf", "fs")
LIMITS = ROOT / "signoff" / "stage.limits.toml"
HANG_GUARD_S = 900

# the PSP operating-point values read from every point
OP_VALUES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cbd", "cjd", "vth", "vdss", "sid")
KIT_FILES = ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
             "libs.tech/ngspice/models/sg13g2_moslv_parm.lib", "libs.tech/ngspice/osdi/psp103.osdi")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"


@dataclass(frozen=True)
class Grid:
    lengths_um: tuple = LENGTHS_UM
    vgs_step: float = VGS_STEP
    vds_step: float = VDS_STEP
    vsb: tuple = VSB_VALUES
    finger_um: float = FINGER_UM

    def axis(self, step, vdd):
        count = round(vdd / step)
        if abs(count * step - vdd) > 1e-9:
            raise CanardError(f"supply {vdd} V is not a whole number of {step} V steps")
        return np.round(np.arange(count + 1) * step, 9)


def corners(limits=LIMITS):
    """The specification's corners, then sf and fs at the typical corner's supply and temperature."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except OSError as error:
        raise CanardError(f"limits file {limits}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CanardError(f"limits file {limits}: not TOML ({error})") from None
    entries = table.get("corner", [])
    if not isinstance(entries, list):
        raise CanardError(f"limits file {limits}: corner = {entries!r} is not a list of [[corner]] tables")
    found, numbers = [], {}
    for index, entry in enumerate(entries):
        where = f"limits file {limits}: corner {index + 1}"
        if not isinstance(entry, dict):
            raise CanardError(f"{where}: {entry!r} is not a table")
        name = _value(where, entry, "name")
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise CanardError(f"{where}: name = {name!r} is not a word of letters, digits and _ (it names a folder)")
        if name in numbers:
            raise CanardError(f"{where}: name = {name!r} is taken by corner {numbers[name]}")
        numbers[name] = index + 1
        where = f"limits file {limits}: corner {name}"
        process = _value(where, entry, "process")
        if process not in PROCESSES:
            raise CanardError(f"{where}: process = {process!r} is not {', '.join(PROCESSES[:-1])} or {PROCESSES[-1]}")
        vdd = _number(where, entry, "vdd", above=0, most=VDD_MAX)
        found.append(Corner(name, process, vdd, _number(where, entry, "temp", above=-273.15)))
    typical = [c for c in found if c.process == "tt"]
    if not typical:
        raise CanardError(f"limits file {limits}: no corner with process tt")
    for process in EXTRA_PROCESSES:
        if all(c.process != process for c in found):
            found.append(Corner(process, process, typical[0].vdd, typical[0].temp))
    return found


def _value(where, entry, key):
    if key not in entry:
        raise CanardError(f"{where}: missing key {key}")
    return entry[key]


def _number(where, entry, key, above, most=None):
    value = _value(where, entry, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CanardError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise CanardError(f"{where}: {key} = {value!r} is not a finite number")
    if value <= above:
        raise CanardError(f"{where}: {key} = {value!r} must be above {above}")
    if most is not None and value > most:
        raise CanardError(f"{where}: {key} = {value!r} must be at most {most}")
    return float(value)


def kit_version(kit=kitfiles.KIT):
    root = kitfiles.kit_root(kit)
    record = {"kit": kit}
    try:
        changelog = (root / "CHANGELOG.md").read_text()
        record["changelog"] = re.search(r"(?m)^## (\[.*)$", changelog)[1].strip()
    except (OSError, TypeError):
        raise CanardError(f"kit {kit}: no release heading in {root / 'CHANGELOG.md'}") from None
    record["sha256"] = {}
    for name in KIT_FILES:
        try:
            record["sha256"][name] = hashlib.sha256((root / name).read_bytes()).hexdigest()[:16]
        except OSError:
            raise CanardError(f"kit {kit}: no model file {root / name}") from None
    return record


def deck(device, corner, length_um, grid):
    sign = DEVICES[device]
    top = grid.axis(grid.vgs_step, corner.vdd)[-1]
    # the stop lies half a step past the supply so that rounding neither drops nor adds a point
    vgs = f"0 {sign * (top + grid.vgs_step / 2):.6g} {sign * grid.vgs_step:.6g}"
    vds = f"0 {sign * (top + grid.vds_step / 2):.6g} {sign * grid.vds_step:.6g}"
    prefix = f"@n.xm1.n{device}"
    lines = [
        f"gm/ID sweep of {device} at {corner.name}, L = {length_um:g} um",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        "vd d 0 0",
        "vg g 0 0",
        "vb b 0 0",
        f"xm1 d g 0 b {device} w={grid.finger_um:g}u l={length_um:g}u ng=1",
        ".control",
        "set num_threads=1",
        "save v(g) v(d) v(b) " + " ".join(f"{prefix}[{name}]" for name in OP_VALUES),
    ]
    for k, vsb in enumerate(grid.vsb):
        lines += [f"alter vb dc={-sign * vsb:.6g}", f"dc vg {vgs} vd {vds}", f"write vsb{k}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class RunFailed(Exception):
    pass


def run(device, corner, length_um, grid, folder, kit=kitfiles.KIT):
    """Sweeps one device at one corner and length: ({op value: array[vsb, vds, vgs]}, simulator version)."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kitfiles.kit_root(kit) / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(device, corner, length_um, grid))
    log = folder / "sweep.log"
    env = dict(os.environ, PDK=kit)
    try:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=HANG_GUARD_S, preexec_fn=spice.ending_with_this_process())
    except FileNotFoundError:
        raise RunFailed(f"ngspice is not on PATH; see {log}") from None
    except subprocess.TimeoutExpired:
        log.write_text("ngspice did not finish\n")
        raise RunFailed(f"ngspice did not finish; see {log}") from None
    log.write_text(done.stdout + done.stderr)
    bad = spice.ngspice_errors(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise RunFailed(f"{(bad or ['exit code %d' % done.returncode])[0]}; see {log}")
    vgs = grid.axis(grid.vgs_step, corner.vdd)
    vds = grid.axis(grid.vds_step, corner.vdd)
    sign = DEVICES[device]
    planes = {name: [] for name in OP_VALUES}
    version = None
    for k, vsb in enumerate(grid.vsb):
        raw = folder / f"vsb{k}.raw"
        try:
            fields, vectors = spice.read_raw(raw)
        except CanardError as error:
            raise RunFailed(f"{error}; see {log}") from None
        version = fields.get("Command", "").split(",")[0]
        named = {}
        for name, values in vectors.items():
            if m := re.search(r"\[(\w+)\]\)?$", name):
                named[m[1]] = values
        shape = (len(vds), len(vgs))
        try:
            gate, drain, bulk = (vectors[f"v({n})"].reshape(shape) for n in ("g", "d", "b"))
        except (KeyError, ValueError):
            raise RunFailed(f"{raw}: {len(vectors.get('v(g)', []))} points, {shape[0] * shape[1]} expected; see {log}") from None
        if (np.abs(sign * gate - vgs[None, :]).max() > 1e-6 or np.abs(sign * drain - vds[:, None]).max() > 1e-6
                or np.abs(-sign * bulk - vsb).max() > 1e-6):
            raise RunFailed(f"{raw}: the swept voltages are not the grid's; see {log}")
        for name in OP_VALUES:
            if name not in named:
                raise RunFailed(f"{raw}: no operating-point value {name}; see {log}")
            planes[name].append(named[name].reshape(shape))
        raw.unlink()
    return {name: np.stack(planes[name]) for name in OP_VALUES}, version


def quantities(op, width_um):
    """The table's quantities from the raw op values (per um of width, PMOS as magnitudes)."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ids = op["ids"]
        cgg = op["cgg"] + op["cgsol"] + op["cgdol"]
        q = {
            "id_w": ids / width_um,
            "gm_id": np.where(ids > 0, op["gm"] / ids, np.nan),
            "gm_gds": np.where(op["gds"] > 0, op["gm"] / op["gds"], np.nan),
            "ft": np.where(cgg > 0, op["gm"] / (2 * math.pi * cgg), np.nan),
            "cgg_w": cgg / width_um,
            "cgs_w": (op["cgs"] + op["cgsol"]) / width_um,
            "cgd_w": (op["cgd"] + op["cgdol"]) / width_um,
            "cdb_w": (op["cbd"] + op["cjd"]) / width_um,
            "vth": op["vth"],
            "vdsat": op["vdss"],
            "sid_w": op["sid"] / width_um,
        }
    return q


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(out="build/gmid", limits=LIMITS, jobs=None, grid=Grid(), devices=None, only=None, kit=kitfiles.KIT,
          progress=sys.stderr):
    """Builds every table into out/<corner>/<device>.npz; a failed run stops the build and no table is written."""
    out = Path(out)
    chosen = [c for c in corners(limits) if only is None or c.name in only]
    version = kit_version(kit)
    if only and (unknown := sorted(set(only) - {c.name for c in chosen})):
        raise CanardError(f"no corner {unknown[0]} in {limits}")
    devices = list(devices or DEVICES)
    if unknown := [d for d in devices if d not in DEVICES]:
        raise CanardError(f"no device {unknown[0]}: the tables cover {', '.join(DEVICES)}")
    if not shutil.which("ngspice"):
        raise CanardError("ngspice is not on PATH")
    for corner in chosen:
        for device in devices:
            (out / corner.name / f"{device}.npz").unlink(missing_ok=True)
    jobs = max(1, min(jobs or workers(), workers()))
    staging = out / "staging"
    shutil.rmtree(staging, ignore_errors=True)
    tasks = [(c, d, length) for c in chosen for d in devices for length in grid.lengths_um]
    results, ngspice_version, count = {}, {}, [0]
    lock = threading.Lock()
    started = time.monotonic()

    def one(task):
        corner, device, length = task
        folder = out / "runs" / corner.name / device / f"l{length:g}".replace(".", "p")
        op, ngspice_version[task] = run(device, corner, length, grid, folder, kit)
        with lock:
            results[task] = quantities(op, grid.finger_um)
            count[0] += 1
            print(f"gmid: {count[0]}/{len(tasks)} runs done ({device} {corner.name} L = {length:g} um, "
                  f"{time.monotonic() - started:.0f} s)", file=progress, flush=True)
            finished = [t for t in tasks if t[:2] == task[:2]]
            if all(t in results for t in finished):
                write(staging / corner.name / f"{device}.npz", device, corner, grid, version,
                      ngspice_version[task], [results.pop(t) for t in finished])

    print(f"gmid: {len(tasks)} runs ({len(devices)} devices, {len(chosen)} corners, {len(grid.lengths_um)} lengths) "
          f"on {jobs} workers", file=progress, flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, task): task for task in tasks}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [f for f in done if f.exception()]
        if failed:
            for future in futures:
                future.cancel()
    if failed:
        shutil.rmtree(staging, ignore_errors=True)
        corner, device, length = futures[failed[0]]
        error = failed[0].exception()
        if not isinstance(error, (RunFailed, CanardError)):
            raise error
        raise CanardError(f"run {device} {corner.name} L = {length:g} um failed: {error}; no table was written")
    try:
        for corner in chosen:
            for device in devices:
                load(staging / corner.name / f"{device}.npz")
    except CanardError as error:
        shutil.rmtree(staging, ignore_errors=True)
        raise CanardError(f"{error}; no table was written") from None
    written = []
    for corner in chosen:
        for device in devices:
            target = out / corner.name / f"{device}.npz"
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(staging / corner.name / f"{device}.npz", target)
            written.append(target)
    shutil.rmtree(staging, ignore_errors=True)
    print(f"gmid: {len(written)} tables in {out} ({time.monotonic() - started:.0f} s)", file=progress, flush=True)
    return written


def write(path, device, corner, grid, version, ngspice, per_length):
    meta = {
        "device": device, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "finger_um": grid.finger_um, "ng": 1, "kit": version, "simulator": ngspice,
        "axes": {"l_um": "um", "vsb": "V", "vds": "V", "vgs": "V"}, "units": QUANTITIES,
        "sign": "magnitudes: a PMOS's VGS, VDS, VSB, ID and Vth are given as positive numbers",
    }
    arrays = {
        "l_um": np.array(grid.lengths_um, dtype=float),
        "vsb": np.array(grid.vsb, dtype=float),
        "vds": grid.axis(grid.vds_step, corner.vdd),
        "vgs": grid.axis(grid.vgs_step, corner.vdd),
    }
    for name in QUANTITIES:
        arrays[name] = np.stack([one[name] for one in per_length]).astype(np.float32)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as handle:
        np.savez(handle, meta=np.array(json.dumps(meta, sort_keys=True)), **arrays)
