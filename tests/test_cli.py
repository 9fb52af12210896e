import argparse
import os
from types import SimpleNamespace

import pytest

from canard import cli
from canard.gmid import doc, sweep, table
from canard.sizing import spec as sizing_spec

# The tests run as root, for whom a folder without write permission is still writable, so an
# unwritable folder is made portably as a path under a regular file.


@pytest.fixture(autouse=True)
def elsewhere(tmp_path, monkeypatch):
    """Runs each test in its own folder, so a default path such as build/gmid never reaches the project's."""
    monkeypatch.chdir(tmp_path)


@pytest.fixture
def blocked(tmp_path):
    plain = tmp_path / "a_file"
    plain.write_text("not a folder\n")
    return plain


def refused(capsys, argv, *words):
    """Runs canard, expects exit 2 with one line on stderr holding every word."""
    assert cli.main(argv) == 2
    lines = capsys.readouterr().err.strip().split("\n")
    assert len(lines) == 1, lines
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


def stop(*args, **kwargs):
    raise AssertionError("the work started")


def usage_error(capsys, argv, *words):
    """Runs canard, expects argparse to refuse the command line naming every word."""
    with pytest.raises(SystemExit) as leaving:
        cli.main(argv)
    assert leaving.value.code == 2
    error = capsys.readouterr().err
    for word in words:
        assert word in error, error


def recorder(monkeypatch, name):
    seen = []
    monkeypatch.setattr(cli, name, lambda args: seen.append(args))
    return seen


def subcommands():
    parser = cli.parser()
    return next(a for a in parser._actions if isinstance(a, argparse._SubParsersAction)).choices


# folders that cannot be written

def test_size_refuses_an_out_folder_it_cannot_write_before_sizing(monkeypatch, capsys, blocked):
    monkeypatch.setattr(sizing_spec, "specification", stop)
    refused(capsys, ["size", "--out", str(blocked / "out")], str(blocked / "out"), "not a folder")


def test_gmid_build_refuses_a_tables_folder_it_cannot_write_before_sweeping(monkeypatch, capsys, blocked):
    monkeypatch.setattr(sweep, "build", stop)
    refused(capsys, ["gmid", "build", "--tables", str(blocked / "tables")], str(blocked / "tables"), "not a folder")


def test_gmid_build_takes_a_new_folder_and_creates_nothing_itself(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(sweep, "build", lambda **options: seen.append(options))
    assert cli.main(["gmid", "build", "--tables", str(tmp_path / "new" / "tables")]) == 0
    assert seen[0]["out"] == str(tmp_path / "new" / "tables")
    assert not (tmp_path / "new").exists()


def test_gmid_doc_refuses_an_out_folder_it_cannot_write(monkeypatch, capsys, blocked):
    monkeypatch.setattr(doc, "write", stop)
    refused(capsys, ["gmid", "doc", "--out", str(blocked / "doc")], str(blocked / "doc"), "not a folder")


def test_netlist_refuses_an_out_file_it_cannot_write(capsys, blocked):
    refused(capsys, ["netlist", "--out", str(blocked / "cap_array.spice")], str(blocked), "not a folder")


def test_a_file_error_inside_a_command_is_one_line_naming_the_path(monkeypatch, capsys, tmp_path):
    def denied(cell, sizing, out):
        raise PermissionError(13, "Permission denied", "/nowhere/cap_array.spice")

    monkeypatch.setattr(cli.netlist, "write", denied)
    refused(capsys, ["netlist", "--out", str(tmp_path / "cap_array.spice")], "/nowhere/cap_array.spice", "Permission denied")


# jobs

@pytest.mark.parametrize("command", [["gmid", "build"], ["size"]])
@pytest.mark.parametrize("jobs", ["0", "-1", "two", "1.5"])
def test_jobs_below_one_or_not_whole_are_refused(monkeypatch, capsys, command, jobs):
    seen = recorder(monkeypatch, command[0])
    usage_error(capsys, command + ["--jobs", jobs], "--jobs")
    assert seen == []


@pytest.mark.parametrize("command,name", [(["gmid", "build"], "gmid"), (["size"], "size")])
def test_one_job_and_the_core_count_are_accepted(monkeypatch, command, name):
    seen = recorder(monkeypatch, name)
    for jobs in (1, sweep.workers()):
        assert cli.main(command + ["--jobs", str(jobs)]) == 0
        assert seen[-1].jobs == jobs


# devices, corners and cells

def test_gmid_refuses_a_device_outside_the_tables(capsys):
    usage_error(capsys, ["gmid", "query", "--device", "nmos", "--corner", "tt", "--gm-id", "15", "--l", "0.5",
                         "--vds", "0.3"], "--device", "sg13_lv_nmos", "sg13_lv_pmos")


@pytest.mark.parametrize("action", ["build", "query"])
def test_gmid_refuses_a_corner_outside_the_limits_file(monkeypatch, capsys, action):
    monkeypatch.setattr(sweep, "build", stop)
    monkeypatch.setattr(table, "open_table", stop)
    argv = ["gmid", action, "--device", "sg13_lv_nmos", "--corner", "typical"]
    argv += ["--gm-id", "15", "--l", "0.5", "--vds", "0.3"] if action == "query" else []
    line = refused(capsys, argv, "typical", "stage.limits.toml")
    for corner in sweep.corners():
        assert corner.name in line


def test_gmid_query_takes_a_corner_of_the_limits_file(monkeypatch, capsys):
    seen = []

    class Found:
        def by_gm_id(self, gm_id, l_um, vds, vsb):
            return {"vgs": 0.5}

    monkeypatch.setattr(table, "open_table", lambda device, corner, folder: seen.append((device, corner)) or Found())
    assert cli.main(["gmid", "query", "--device", "sg13_lv_pmos", "--corner", "ss_hot", "--gm-id", "15", "--l", "0.5",
                     "--vds", "0.3"]) == 0
    assert seen == [("sg13_lv_pmos", "ss_hot")]
    assert capsys.readouterr().out.strip() == "vgs = 0.5 V"


def test_check_refuses_an_unbuilt_cell_without_its_files(capsys):
    refused(capsys, ["check", "--cell", "cap_arry"], "cap_arry", "cap_array", "cmp_bank", "--gds", "--schematic")
    refused(capsys, ["check", "--cell", "pair", "--gds", "pair.gds"], "pair", "--schematic")


def test_check_takes_a_built_cell_by_name(monkeypatch, capsys):
    from canard.check import guard

    seen = []
    report = SimpleNamespace(text=lambda: "ok", passed=True)
    monkeypatch.setattr(guard, "holds_mos", lambda schematic, cell: True)
    monkeypatch.setattr(guard, "check", lambda gds, schematic, cell: seen.append((gds, schematic, cell)) or report)
    assert cli.main(["check", "--cell", "cmp_bank"]) == 0
    assert seen == [("build/gds/cmp_bank.gds", "build/netlist/cmp_bank.spice", "cmp_bank")]


# numbers

@pytest.mark.parametrize("argv", [["check", "--tolerance"], ["balance", "--bound-pct"]])
@pytest.mark.parametrize("value", ["nan", "inf", "-0.1", "one"])
def test_bounds_that_are_not_finite_or_negative_are_refused(capsys, argv, value):
    usage_error(capsys, argv + [value], argv[1])


@pytest.mark.parametrize("option", ["--gm-id", "--l", "--vds", "--vsb"])
def test_query_values_that_are_not_finite_are_refused(capsys, option):
    values = {"--gm-id": "15", "--l": "0.5", "--vds": "0.3", "--vsb": "0"}
    values[option] = "nan"
    argv = ["gmid", "query", "--device", "sg13_lv_nmos", "--corner", "tt"]
    for name, value in values.items():
        argv += [name, value]
    usage_error(capsys, argv, option)


def test_a_zero_bound_is_accepted(monkeypatch):
    seen = recorder(monkeypatch, "balance")
    assert cli.main(["balance", "--bound-pct", "0"]) == 0
    assert seen[0].bound_pct == 0.0


# help

def test_every_option_has_help_and_shows_its_default():
    for name, sub in subcommands().items():
        for action in sub._actions:
            if action.option_strings == ["-h", "--help"]:
                continue
            label = f"canard {name} {'/'.join(action.option_strings) or action.dest}"
            assert action.help, f"{label}: no help text"
        text = sub.format_help()
        for action in sub._actions:
            if action.option_strings and action.default not in (None, argparse.SUPPRESS):
                assert f"default: {action.default}" in " ".join(text.split()), f"canard {name} {action.dest}"


def test_help_names_the_units():
    gmid = " ".join(subcommands()["gmid"].format_help().split())
    for phrase in ("in um", "in V", "in S/A"):
        assert phrase in gmid, phrase
    assert "grid steps" in subcommands()["check"].format_help()
    assert "%" in subcommands()["balance"].format_help()


def test_the_writable_check_leaves_no_file(tmp_path):
    before = set(os.listdir(tmp_path))
    cli.writable(tmp_path / "out", "--out")
    assert set(os.listdir(tmp_path)) == before
