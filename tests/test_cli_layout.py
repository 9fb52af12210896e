import subprocess
import tempfile
from pathlib import Path
from types import SimpleNamespace

from canard import cli


def test_each_klayout_run_gets_its_own_temporary_folder(tmp_path, monkeypatch):
    seen = []

    def fake(command, env, text, capture_output, preexec_fn):
        # klayout is tied to this process, as every tool run is
        assert callable(preexec_fn)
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


def test_an_out_file_that_cannot_be_written_stops_before_klayout(tmp_path, monkeypatch, capsys):
    # a path under a regular file, because the tests run as root and a folder's permissions do not stop root
    started = []
    monkeypatch.setattr(cli.shutil, "which", lambda name: "/usr/bin/klayout")
    monkeypatch.setattr(cli.subprocess, "run", lambda *args, **kwargs: started.append(args))
    plain = tmp_path / "a_file"
    plain.write_text("not a folder\n")
    out = plain / "cap_array.gds"
    assert cli.main(["layout", "--cell", "cap_array", "--sizing", str(tmp_path / "stage.json"), "--out", str(out)]) == 2
    lines = capsys.readouterr().err.strip().split("\n")
    assert len(lines) == 1, lines
    assert str(plain) in lines[0] and "not a folder" in lines[0]
    assert started == []
