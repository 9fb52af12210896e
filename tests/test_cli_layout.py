import subprocess
import tempfile
from pathlib import Path
from types import SimpleNamespace

from canard import cli


def test_each_klayout_run_gets_its_own_temporary_folder(tmp_path, monkeypatch):
    seen = []

    def fake(command, env, text, capture_output):
        folder = Path(env["TMPDIR"])
        seen.append((folder, folder.is_dir()))
        Path(next(word for word in command if word.startswith("out=")).split("=", 1)[1]).write_text("gds")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(cli.shutil, "which", lambda name: "/usr/bin/klayout")
    monkeypatch.setattr(cli.subprocess, "run", fake)
    for k in range(2):
        cli.layout(SimpleNamespace(out=str(tmp_path / f"cell{k}.gds"), cell="cmp_bank", sizing=str(tmp_path / "stage.json")))
    (first, first_existed), (second, second_existed) = seen
    assert first_existed and second_existed
    assert first != second
    assert Path(tempfile.gettempdir()) in first.parents
    assert not first.exists() and not second.exists()
