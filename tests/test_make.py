import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# stand-in for `python3 -m canard` and `signoff`: each view records what it was built from
STUB = r'''
import hashlib, os, sys
from pathlib import Path
args = sys.argv[1:]
def opt(name):
    return args[args.index(name) + 1]
if args[0] == "gmid" and args[1] == "build":
    for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs"):
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            path = Path("build/gmid", corner, device + ".npz")
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("table")
elif args[0] == "gmid":
    Path("build/gmid/doc").mkdir(parents=True, exist_ok=True)
    Path("build/gmid/doc/gmid_figures.md").write_text("page")
elif args[0] == "size":
    text = Path(opt("--spec")).read_text()
    if "stub: fail" in text:
        sys.exit("stub size: failed on request")
    out = Path(opt("--out"))
    out.mkdir(parents=True, exist_ok=True)
    (out / "stage.json").write_text("from " + hashlib.sha256(text.encode()).hexdigest())
    (out / "sizing.md").write_text("page")
elif args[0] in ("layout", "netlist"):
    out = Path(opt("--out"))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(Path(opt("--sizing")).read_text() + " " + os.environ.get("STUB_PATCH", ""))
elif args[0] == "check":
    pass
elif args[0] == "run":
    config = Path(args[1]).stem
    Path("build").mkdir(exist_ok=True)
    Path("build", "signoff-env-" + config).write_text(
        "MAKEFLAGS=%s\nSPEC=%s\n" % (os.environ.get("MAKEFLAGS", ""), os.environ.get("SPEC", "")))
    print("signoff stub: " + config)
    verdict = os.environ.get("STUB_VERDICT_" + config.upper(), "SIGNOFF OPEN")
    print(verdict)
    sys.exit(0 if verdict != "SIGNOFF FAIL" else 1)
'''


@pytest.fixture
def tree(tmp_path):
    """A copy of the project's Makefile, design file and sources, with canard and signoff stubbed."""
    if not shutil.which("make"):
        pytest.fail("make is not on PATH")
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        if name.endswith(".png"):
            continue
        target = tmp_path / "tree" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, target)
    stub = tmp_path / "stub.py"
    stub.write_text(STUB)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "signoff").write_text(f"#!/bin/sh\nexec {sys.executable} {stub} \"$@\"\n")
    (bin_dir / "signoff").chmod(0o755)
    return tmp_path / "tree", stub, bin_dir


def make(tree, *targets, env=None):
    root, stub, bin_dir = tree
    environment = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "SPEC")}
    environment["PATH"] = f"{bin_dir}:{environment['PATH']}"
    environment.update(env or {})
    return subprocess.run(["make", f"CANARD={sys.executable} {stub}", *targets], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


def views(root):
    return {name: (root / name).read_text() for name in ("build/sizing/stage.json", "build/gds/cap_array.gds",
                                                          "build/netlist/cap_array.spice") if (root / name).is_file()}


def test_missing_design_file_stops_make(tree):
    done = make(tree, "all", "SPEC=missing.toml")
    assert done.returncode != 0
    assert "design file missing.toml not found" in done.stderr


def test_views_follow_the_design_file(tree):
    root = tree[0]
    other = root / "other.toml"
    other.write_text((root / "spec/stage.toml").read_text() + "\n# another design\n")
    assert make(tree, "layout", "netlist", "SPEC=other.toml").returncode == 0
    built_other = views(root)
    assert len(built_other) == 3
    assert make(tree, "layout", "netlist").returncode == 0
    built_default = views(root)
    assert built_default["build/sizing/stage.json"] != built_other["build/sizing/stage.json"]
    assert built_default["build/gds/cap_array.gds"].startswith(built_default["build/sizing/stage.json"])
    assert (root / "build/design.stamp").read_text().startswith("spec/stage.toml sha256:")


def test_same_content_under_another_path_rebuilds(tree):
    root = tree[0]
    assert make(tree, "layout", "netlist").returncode == 0
    shutil.copyfile(root / "spec/stage.toml", root / "copy.toml")
    done = make(tree, "layout", "netlist", "SPEC=copy.toml")
    assert done.returncode == 0
    assert "size --spec copy.toml" in done.stdout
    assert (root / "build/design.stamp").read_text().startswith("copy.toml sha256:")


def test_unchanged_design_file_rebuilds_nothing(tree):
    root = tree[0]
    assert make(tree, "layout", "netlist").returncode == 0
    before = {name: (root / name).stat().st_mtime_ns for name in views(root)}
    time.sleep(0.05)
    done = make(tree, "layout", "netlist")
    assert done.returncode == 0
    assert {name: (root / name).stat().st_mtime_ns for name in views(root)} == before


def test_failed_sizing_leaves_no_earlier_view(tree):
    root = tree[0]
    assert make(tree, "layout", "netlist").returncode == 0
    (root / "build/signoff/stage").mkdir(parents=True)
    (root / "build/signoff/stage/report.json").write_text("{}")
    broken = root / "broken.toml"
    broken.write_text((root / "spec/stage.toml").read_text() + "\n# stub: fail\n")
    done = make(tree, "layout", "netlist", "SPEC=broken.toml")
    assert done.returncode != 0
    assert views(root) == {}
    assert not (root / "build/signoff/stage/report.json").exists()


def test_failed_sizing_after_a_source_change_leaves_no_earlier_view(tree):
    root = tree[0]
    assert make(tree, "layout", "netlist").returncode == 0
    design = root / "spec/stage.toml"
    time.sleep(0.05)
    design.write_text(design.read_text() + "\n# stub: fail\n")
    assert make(tree, "layout", "netlist").returncode != 0
    assert views(root) == {}


def test_signoff_runs_without_the_callers_variables_and_ends_with_both_verdicts(tree):
    root = tree[0]
    shutil.copyfile(root / "spec/stage.toml", root / "my.toml")
    done = make(tree, "signoff", "SPEC=my.toml", env={"SPEC": "my.toml", "STUB_VERDICT_STAGE": "SIGNOFF FAIL"})
    assert done.returncode != 0
    for config in ("stage", "regfile"):
        seen = (root / f"build/signoff-env-{config}").read_text()
        assert "my.toml" not in seen, seen
    lines = done.stdout.strip().split("\n")
    assert lines[-2:] == ["stage: SIGNOFF FAIL", "regfile: SIGNOFF OPEN"]


def test_signoff_passes_only_when_both_configurations_pass(tree):
    done = make(tree, "signoff", env={"STUB_VERDICT_STAGE": "SIGNOFF PASS", "STUB_VERDICT_REGFILE": "SIGNOFF PASS"})
    assert done.returncode == 0
    assert done.stdout.strip().split("\n")[-2:] == ["stage: SIGNOFF PASS", "regfile: SIGNOFF PASS"]
    done = make(tree, "signoff", env={"STUB_VERDICT_STAGE": "SIGNOFF PASS", "STUB_VERDICT_REGFILE": "SIGNOFF FAIL"})
    assert done.returncode != 0


def test_fault_builds_keep_the_copys_sizing_result_whatever_the_caller_set(tree):
    root = tree[0]
    shutil.copyfile(root / "spec/stage.toml", root / "my.toml")
    with open(root / "my.toml", "a") as handle:
        handle.write("\n# the caller's own design\n")
    assert make(tree, "layout", "netlist", "SPEC=my.toml").returncode == 0
    kept = {name: (root / name).read_text() for name in ("build/sizing/stage.json", "build/design.stamp")}
    config = tomllib.loads((root / "signoff/stage.toml").read_text())
    for fault in config["fault"]:
        for command in filter(None, (fault.get("build"), fault.get("command"))):
            assert command.startswith("make "), command
            done = make(tree, *command.split()[1:], env={"MAKEFLAGS": " -- SPEC=spec/stage.toml", "STUB_PATCH": "patched"})
            assert done.returncode == 0, done.stderr
            assert {name: (root / name).read_text() for name in kept} == kept
            assert (root / "build/gds/cap_array.gds").read_text().endswith("patched")


def test_a_stamp_that_cannot_be_written_stops_make(tree):
    # a folder in the stamp's place, because the tests run as root and a folder's permissions do not stop root
    root = tree[0]
    (root / "build/design.stamp").mkdir(parents=True)
    done = make(tree, "size")
    assert done.returncode != 0
    assert "design file" not in done.stdout
    assert "cannot write build/design.stamp" in done.stderr
    assert not (root / "build/sizing/stage.json").exists()

