import os
import subprocess
import sys
import time

import pytest

import canard
from canard import CanardError
from conftest import CASES, ROOT, pdk_root

KIT = "ihp-sg13g2"
SIZING = CASES / "comparator" / "sizing_provisional.json"
# a refusal comes in a second or two; the guard only ends a command that went on to work
GUARD_S = 120


def run(arguments, environ):
    started = time.monotonic()
    done = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environ, capture_output=True, text=True,
                          timeout=GUARD_S)
    return done, time.monotonic() - started


def with_pdk(value):
    environ = dict(os.environ)
    if value is None:
        environ.pop("PDK", None)
    else:
        environ["PDK"] = value
    return environ


@pytest.fixture
def kits(tmp_path):
    """A PDK_ROOT holding the project's kit and one other."""
    for name in (KIT, "otherkit"):
        (tmp_path / "pdk" / name).mkdir(parents=True)
    return tmp_path / "pdk"


# the kit a PDK asks for

@pytest.mark.parametrize("value", [None, "", KIT, "otherkit"])
def test_pdk_unset_or_naming_an_installed_kit_runs_on_the_project_kit(kits, value):
    environ = {"PDK_ROOT": str(kits)} if value is None else {"PDK_ROOT": str(kits), "PDK": value}
    assert canard.kit_from_environment(environ) == KIT


@pytest.mark.parametrize("value", ["nokit", f" {KIT}", f"{KIT}/", f"{KIT}x", ".", "..", "../pdk", f"otherkit/../{KIT}"])
def test_pdk_naming_no_kit_fails(kits, value):
    with pytest.raises(CanardError) as refusal:
        canard.kit_from_environment({"PDK_ROOT": str(kits), "PDK": value})
    message = str(refusal.value)
    assert f"PDK {value!r}" in message and f"PDK={KIT}" in message and str(kits) in message, message


# every entry point stops before any work

def commands(tmp_path):
    return {
        "gmid build": ["-m", "canard", "gmid", "build", "--tables", str(tmp_path / "gmid"), "--corner", "tt",
                       "--device", "sg13_lv_nmos"],
        "gmid query": ["-m", "canard", "gmid", "query", "--tables", str(tmp_path / "gmid"), "--device",
                       "sg13_lv_nmos", "--corner", "tt", "--gm-id", "10", "--l", "0.5", "--vds", "0.6"],
        "size": ["-m", "canard", "size", "--tables", str(tmp_path / "gmid"), "--out", str(tmp_path / "sizing")],
        "layout": ["-m", "canard", "layout", "--cell", "cmp_bank", "--sizing", str(SIZING), "--out",
                   str(tmp_path / "gds" / "cmp_bank.gds")],
        "netlist": ["-m", "canard", "netlist", "--cell", "cmp_bank", "--sizing", str(SIZING), "--out",
                    str(tmp_path / "netlist" / "cmp_bank.spice")],
        "ratio bench": ["benches/ratio.py", "--help"],
        "timing bench": ["benches/cmp_timing.py", "--help"],
        "settling bench": ["benches/opamp_settle.py", "--help"],
    }


@pytest.mark.parametrize("name", ["gmid build", "gmid query", "size", "layout", "netlist", "ratio bench",
                                  "timing bench", "settling bench"])
def test_pdk_naming_no_kit_stops_every_entry_point(tmp_path, name):
    pdk_root()
    done, took = run(commands(tmp_path)[name], with_pdk("nokit"))
    lines = done.stderr.strip().split("\n")
    assert done.returncode == 2, done.stdout + done.stderr
    assert len(lines) == 1 and "PDK 'nokit'" in lines[0] and f"PDK={KIT}" in lines[0], done.stderr
    assert took < 30, took
    assert list(tmp_path.iterdir()) == [], "a refused command left files behind"


@pytest.mark.parametrize("value", [None, KIT])
def test_pdk_unset_or_naming_the_kit_runs(tmp_path, value):
    pdk_root()
    done, _ = run(commands(tmp_path)["netlist"], with_pdk(value))
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "netlist" / "cmp_bank.spice").is_file()
