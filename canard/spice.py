import ctypes
import os
import re
import shutil
import signal
import subprocess
from functools import partial
from pathlib import Path

import numpy as np

from . import CanardError
from .layout import kit as kitfiles

PR_SET_PDEATHSIG = 1
# looked up here in the parent, because a child forked from a threaded process must not load a library
_PRCTL = getattr(ctypes.CDLL(None, use_errno=True), "prctl", None)


def end_with_parent(parent):
    """Asks the kernel to kill this process with SIGKILL when its parent ends; run first in a new child
    (a pool worker's initializer, a subprocess's preexec_fn) with the parent's pid.

    The signal follows the thread that forked the child, and every caller here waits for its children
    in the thread that started them, so it comes when the parent itself ends.
    """
    if _PRCTL is None or _PRCTL(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed: a child could outlive its parent")
    # a parent that ended before the request sends no signal
    if os.getppid() != parent:
        os.kill(os.getpid(), signal.SIGKILL)


def ending_with_this_process():
    """A preexec_fn that ties a subprocess's life to this process."""
    if _PRCTL is None:
        raise CanardError("this system has no prctl: a child could outlive its parent")
    return partial(end_with_parent, os.getpid())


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


def ngspice_errors(log):
    """The lines of an ngspice log that void a run: errors, fatal errors, a singular matrix, an aborted analysis."""
    return [line.strip() for line in log.split("\n")
            if re.match(r"\s*(error|fatal)\b", line, re.I) or "singular" in line.lower() or "aborted" in line.lower()]


def read_raw(path):
    """(header fields, {vector name: numpy array}) of an ngspice binary raw file of real data."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise CanardError(f"raw file {path}: {error.strerror}") from None
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise CanardError(f"raw file {path}: no binary section")
    head = data[:mark].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", head))
    if "complex" in fields.get("Flags", ""):
        raise CanardError(f"raw file {path}: complex data, only real sweeps are read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CanardError(f"raw file {path}: no variable or point count in its header") from None
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("\nVariables:", 1)[-1])
    if len(names) != count:
        raise CanardError(f"raw file {path}: {len(names)} variables listed, {count} declared")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise CanardError(f"raw file {path}: {len(body)} bytes of data, {8 * count * points} expected (truncated?)")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return fields, {name: table[:, k].copy() for k, name in enumerate(names)}


def run_batch(text, folder, name, guard_s, what="ngspice failed", kit=kitfiles.KIT):
    """Runs one deck in batch mode in its own folder beside the kit's .spiceinit: (log text, log path).
    A missing ngspice, a time-out, an exit code or an error line fails, naming the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(kitfiles.kit_root(kit) / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    except OSError as error:
        raise CanardError(f"the kit's .spiceinit: {error.strerror}") from None
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK=kit), timeout=guard_s, preexec_fn=ending_with_this_process())
    except FileNotFoundError:
        raise CanardError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CanardError(f"ngspice did not finish {name}.sp within {guard_s} s; see {folder}") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = ngspice_errors(log)
    if done.returncode != 0 or bad:
        raise CanardError(f"{what} ({(bad or ['exit code %d' % done.returncode])[0]}); see {log_path}")
    return log, log_path
