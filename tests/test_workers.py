import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT, need_tools

POLLS = 50
POLL_S = 0.1
# ngspice counts up for ever, so only a kill ends it
ENDLESS = "endless loop\n.control\nlet n = 0\nwhile n >= 0\nlet n = n + 1\nend\n.endc\n.end\n"


def stat(pid):
    """(state, parent, start time) of a process, or None once it is gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = text.rsplit(")", 1)[1].split()
    return fields[0], int(fields[1]), fields[19]


def children(parent):
    """{pid: (command name, start time)} of the living processes whose parent is `parent`."""
    found = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit() and (record := stat(entry.name)) and record[1] == parent and record[0] != "Z":
            try:
                found[int(entry.name)] = (Path(entry, "comm").read_text().strip(), record[2])
            except OSError:
                pass
    return found


def alive(pid, start):
    record = stat(pid)
    return record is not None and record[0] != "Z" and record[2] == start


def orphans_after_kill(arguments, wanted, startup_s, folder):
    """Starts a process, waits until it has the children `wanted` accepts, kills it with SIGKILL,
    and returns {pid: command name} of those children still alive after the polls."""
    # the output goes to a file, as a pipe stays open in a child that outlives its parent
    log = folder / "parent.log"
    with open(log, "w") as output:
        parent = subprocess.Popen([sys.executable, *arguments], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    tracked = {}
    try:
        deadline = time.monotonic() + startup_s
        while time.monotonic() < deadline and parent.poll() is None:
            tracked = children(parent.pid)
            if wanted(tracked):
                break
            time.sleep(POLL_S)
        if parent.poll() is not None or not wanted(tracked):
            parent.kill()
            parent.wait()
            pytest.fail(f"the children never started ({sorted(tracked.values())}): {log.read_text()}")
        parent.kill()
        parent.wait()
        left = tracked
        for _ in range(POLLS):
            left = {pid: name for pid, (name, start) in tracked.items() if alive(pid, start)}
            if not left:
                break
            time.sleep(POLL_S)
        return left
    finally:
        # the children this test started are ended here whatever the outcome
        for pid, (_, start) in tracked.items():
            if alive(pid, start):
                os.kill(pid, signal.SIGKILL)


def test_pool_workers_end_with_their_parent(tmp_path):
    script = ("import time\n"
              "from canard.sizing import study\n"
              "with study.worker_pool(2) as pool:\n"
              "    list(pool.map(time.sleep, [600, 600]))\n")
    left = orphans_after_kill(["-c", script], lambda found: len(found) >= 2, startup_s=60, folder=tmp_path)
    assert not left, f"workers left running after their parent was killed: {left}"


def test_size_workers_end_with_the_size_process(tmp_path):
    need_tools("ngspice")
    tables = ROOT / "build" / "gmid"
    assert (tables / "tt" / "sg13_lv_nmos.npz").is_file(), f"no gm/ID tables in {tables} (make gmid builds them)"
    arguments = ["-m", "canard", "size", "--tables", str(tables), "--out", str(tmp_path / "sizing"), "--jobs", "2"]
    left = orphans_after_kill(arguments, lambda found: len(found) >= 2, startup_s=300,
                              folder=tmp_path)
    assert not left, f"size workers left running after the size process was killed: {left}"


def test_batch_ngspice_ends_with_its_caller(tmp_path):
    need_tools("ngspice")
    script = ("import sys\n"
              "from canard import spice\n"
              f"spice.run_batch({ENDLESS!r}, sys.argv[1], 'endless', 600)\n")
    left = orphans_after_kill(["-c", script, str(tmp_path)], lambda found: "ngspice" in
                              [name for name, _ in found.values()], startup_s=60, folder=tmp_path)
    assert not left, f"ngspice left running after its caller was killed: {left}"


def test_sweep_ngspice_ends_with_its_caller(tmp_path):
    need_tools("ngspice")
    script = ("import sys\n"
              "from canard.gmid import sweep\n"
              f"sweep.deck = lambda *arguments: {ENDLESS!r}\n"
              "corner = sweep.Corner('tt', 'tt', 1.2, 27)\n"
              "sweep.run('sg13_lv_nmos', corner, 0.13, sweep.Grid(), sweep.Path(sys.argv[1]))\n")
    left = orphans_after_kill(["-c", script, str(tmp_path)], lambda found: "ngspice" in
                              [name for name, _ in found.values()], startup_s=60, folder=tmp_path)
    assert not left, f"ngspice left running after its caller was killed: {left}"


@pytest.mark.parametrize("bench", ["ratio", "cmp_timing"])
def test_bench_ngspice_ends_with_its_bench(tmp_path, bench):
    """The ratio and timing benches run ngspice themselves; their deck template is swapped for an
    endless one, and ngspice must end when the bench is killed."""
    need_tools("ngspice")
    (tmp_path / "templates").mkdir()
    (tmp_path / "templates" / f"{bench}.sp").write_text(ENDLESS)
    if bench == "ratio":
        call = "module.run('', [], None, folder)"
    else:
        call = "module.simulate(folder, 'endless', 'endless', 'none', 'none', [], {}, 1e-9, [])"
    script = ("import sys\n"
              "from pathlib import Path\n"
              f"sys.path.insert(0, {str(ROOT / 'benches')!r})\n"
              f"import {bench} as module\n"
              "module.HERE = Path(sys.argv[1]) / 'templates'\n"
              "module.BANKS = []\n"
              "folder = Path(sys.argv[1])\n"
              f"{call}\n")
    left = orphans_after_kill(["-c", script, str(tmp_path)], lambda found: "ngspice" in
                              [name for name, _ in found.values()], startup_s=60, folder=tmp_path)
    assert not left, f"ngspice left running after the {bench} bench was killed: {left}"
