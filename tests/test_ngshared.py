import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, need_tools, pdk_root

DRIVE = CASES / "ngshared" / "drive.py"


def drive(tmp_path, *commands, time_out=60, deck="rc.sp"):
    """Runs the session in its own process: ngspice keeps one library a process, and a time-out
    ends the process."""
    need_tools("ngspice")
    shutil.copy(CASES / "ngshared" / deck, tmp_path / deck)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(DRIVE), str(tmp_path / deck), str(time_out), *commands],
                          capture_output=True, text=True, env=env, timeout=300)


def test_vectors_against_a_hand_value(tmp_path):
    """The RC node one time constant after the step: 1 - 1/e of the step, to the integration error."""
    done = drive(tmp_path, "tran 10n 1001n 0 10n", "vector out", "vector time")
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)", done.stdout))
    assert float(values["time"]) == pytest.approx(1.001e-6)
    assert float(values["out"]) == pytest.approx(1 - math.exp(-1000 / 1000), abs=2e-3)


def test_session_runs_on_one_thread(tmp_path):
    done = drive(tmp_path, "echo threads $num_threads")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "threads 1" in (tmp_path / "rc.sp.log").read_text()


def test_alter_between_analyses_takes_effect(tmp_path):
    done = drive(tmp_path, "tran 10n 1001n 0 10n", "vector out", "destroy all", "alter @r1[resistance] = 500",
                 "tran 10n 1001n 0 10n", "vector out")
    assert done.returncode == 0, done.stdout + done.stderr
    first, second = (float(value) for value in re.findall(r"(?m)^out = (\S+)", done.stdout))
    assert first == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert second == pytest.approx(1 - math.exp(-2), abs=2e-3)


@pytest.mark.parametrize("commands, cause", [
    (["alter @nothere[dc] = 1"], "'alter @nothere[dc] = 1' failed"),
    (["tran 10n 1001n 0 10n", "vector nothere"], "no vector nothere"),
    (["vector time"], "no vector time"),
], ids=["refused_command", "missing_vector", "no_analysis_yet"])
def test_failed_command_or_missing_vector_fails(tmp_path, commands, cause):
    done = drive(tmp_path, *commands)
    assert done.returncode == 1 and cause in done.stdout


def test_garbled_deck_fails(tmp_path):
    done = drive(tmp_path, deck="garbled.sp")
    assert done.returncode == 1 and "'source garbled.sp' failed" in done.stdout


def test_analysis_past_its_time_out_ends_the_process(tmp_path):
    done = drive(tmp_path, "tran 1p 100u 0 1p", time_out=1)
    assert done.returncode == 3
    assert "ngspice did not finish 'tran 1p 100u 0 1p' in 1 s" in done.stderr
    assert "did not finish" in (tmp_path / "rc.sp.log").read_text()


def test_missing_library_fails(tmp_path):
    code = ("import ctypes.util, sys\nctypes.util.find_library = lambda name: 'libnokit_ngspice.so'\n"
            "from canard import CanardError\nfrom canard.ngshared import Session\n"
            f"try:\n    Session({str(tmp_path / 'rc.sp')!r}, {str(tmp_path / 'rc.log')!r}, 10)\n"
            "except CanardError as error:\n    print(error)\n    sys.exit(2)\n")
    shutil.copy(CASES / "ngshared" / "rc.sp", tmp_path / "rc.sp")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=60)
    assert done.returncode == 2 and "libnokit_ngspice.so" in done.stdout and "can't be loaded" in done.stdout


def test_sample_is_kept_across_alter_and_analyses(tmp_path):
    """The offset bench draws a sample once, when the deck is sourced, and moves the inputs with
    alter: the device's threshold shift stays, and the current follows the new gate voltage."""
    root = pdk_root()
    shutil.copy(root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    text = (CASES / "ngshared" / "mismatch.sp").read_text().replace("{PDK_ROOT}", str(root)).replace("{SEED}", "7")
    (tmp_path / "sample.sp").write_text(text)
    probe = ["let shift = @n.xm1.nsg13_lv_nmos[delvto]", "let current = -i(vd)", "vector shift", "vector current"]
    done = subprocess.run([sys.executable, str(DRIVE), str(tmp_path / "sample.sp"), "60", "op", *probe,
                           "alter @vg[dc] = 0.7", "op", *probe, "alter @vg[dc] = 0.6", "op", *probe],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT), PDK="ihp-sg13g2"),
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    shifts = [float(value) for value in re.findall(r"(?m)^shift = (\S+)", done.stdout)]
    currents = [float(value) for value in re.findall(r"(?m)^current = (\S+)", done.stdout)]
    assert len(shifts) == len(currents) == 3
    assert shifts[0] != 0 and shifts[0] == shifts[1] == shifts[2]
    assert currents[1] > 1.2 * currents[0] and currents[2] == currents[0]
