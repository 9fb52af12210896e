# a seeded sample (signoff's .option seed=N) keeps its mismatch across reset, so a bench that
# searches with reset tests one device throughout; the offset bench searches with alter alone
# (tests/test_ngshared.py holds the sample across alter)

import os
import re
import shutil
import subprocess

from conftest import CASES, need_tools, pdk_root


def run(tmp_path, seed):
    folder = tmp_path / f"seed{seed}"
    folder.mkdir()
    root = pdk_root()
    shutil.copy(root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = (CASES / "reset_keeps_mismatch.sp").read_text().replace("{PDK_ROOT}", str(root)).replace("{SEED}", str(seed))
    (folder / "probe.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    delvto = [float(v) for v in re.findall(r"(?m)^@n\.xm1\.nsg13_lv_nmos\[delvto\] = (\S+)", done.stdout)]
    current = [float(v) for v in re.findall(r"(?m)^-i\(vd\) = (\S+)", done.stdout)]
    assert len(delvto) == 3 and len(current) == 3, done.stdout[-2000:] + done.stderr[-2000:]
    return delvto, current


def test_two_resets_keep_the_device(tmp_path):
    need_tools("ngspice")
    delvto, current = run(tmp_path, 7)
    assert delvto[0] == delvto[1] == delvto[2]
    assert current[0] == current[1] == current[2]


def test_another_seed_is_another_device(tmp_path):
    need_tools("ngspice")
    seven, _ = run(tmp_path, 7)
    eight, _ = run(tmp_path, 8)
    assert seven[0] != eight[0]
