import os
import re
import subprocess
import sys

import numpy as np
import pytest

from canard import netlist, params, spice
from canard.sizing import comparator, opamp, spec
from canard.sizing.spec import Size
from conftest import ROOT, need_tools, pdk_root

BENCH = ROOT / "benches" / "cmp_timing.py"
sys.path.insert(0, str(BENCH.parent))
import cmp_timing  # noqa: E402

# the bank as sized when the bench was written, held here so the bench's tests do not move with the sizing
GROUPS = {"tail": ("nmos", 1.0, 0.5, 1), "ip": ("nmos", 3.2, 0.5, 2), "lnp": ("nmos", 4.0, 0.13, 2), "lpp": ("pmos", 4.0, 0.13, 2),
          "sdp": ("pmos", 1.0, 0.13, 1), "sxp": ("pmos", 1.0, 0.13, 1), "bpp": ("pmos", 1.0, 0.13, 1), "bnp": ("nmos", 0.5, 0.13, 1),
          "gpa": ("pmos", 1.0, 0.13, 1), "gna": ("nmos", 0.5, 0.13, 1)}
ALIKE = {"in": "ip", "rn": "ip", "rp": "ip", "lnn": "lnp", "lpn": "lpp", "sdn": "sdp", "sxn": "sxp", "bpn": "bpp", "bnn": "bnp",
         "gpb": "gpa", "hpa": "gpa", "hpb": "gpa", "gnb": "gna", "hna": "gna", "hnb": "gna"}
CORNERS = {"tt": ("mos_tt", 27, 1.2), "ss_hot": ("mos_ss", 125, 1.08)}
# the timing run simulates the slowest comparator and a faster one, so the bank's worst decision
# time is picked from unequal values
SIMULATED = (0, 3)


def bank(**changes):
    devices = {role: params.Device(*GROUPS[ALIKE.get(role, role)]) for role in params.COMPARATOR_ROLES}
    devices.update(changes)
    return params.Comparator(0.55, devices)


def schematic(folder, comparator_bank=None):
    path = folder / "cmp_bank.spice"
    path.write_text(netlist.cmp_bank(comparator_bank or bank()))
    return path


def header(folder, corner="tt"):
    section, temp, vdd = CORNERS[corner]
    path = folder / "header.spice"
    path.write_text(f".lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {section}\n"
                    f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def run(netlist_path, header_path, folder, env=None, comparators=()):
    chosen = [argument for k in comparators for argument in ("--comparator", str(k))]
    done = subprocess.run([sys.executable, str(BENCH), "--netlist", str(netlist_path), "--header", str(header_path), "--dir", str(folder)]
                          + chosen, capture_output=True, text=True, env=env)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, values


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    need_tools("ngspice")
    folder = tmp_path_factory.mktemp("cmp_timing_tt")
    done, values = run(schematic(folder), header(folder), folder, comparators=SIMULATED)
    assert done.returncode == 0, done.stderr
    return values, folder


def crossing(time, values, level, after):
    """First time after `after` at which values rise through level, interpolated."""
    for i in np.nonzero((time[:-1] >= after) & (values[:-1] < level) & (values[1:] >= level))[0]:
        return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
    raise AssertionError(f"no rising crossing of {level} after {after}")


def test_decision_time_against_the_waveform(tt_run):
    """Read again from the saved waveform: the clock's second rising edge to the output that rises."""
    values, folder = tt_run
    _, data = spice.read_raw(folder / "timing.raw")
    time, vdd = data["time"], 1.2
    edge = crossing(time, data["v(clk)"], vdd / 2, 1.2 * cmp_timing.PERIOD)
    assert edge == pytest.approx(1.5 * cmp_timing.PERIOD + cmp_timing.EDGE / 2, abs=1e-12)
    for k in SIMULATED:
        name = cmp_timing.NAMES[k]
        delays = [crossing(time, data[f"v(out{k}_lo)"], vdd / 2, edge) - edge, crossing(time, data[f"v(outb{k}_hi)"], vdd / 2, edge) - edge]
        assert values[f"t_decide_{name}_ns"] == pytest.approx(max(delays) * 1e9, rel=0.01)
    assert values["t_decide_ns"] == max(values[f"t_decide_{cmp_timing.NAMES[k]}_ns"] for k in SIMULATED)


def test_trip_points_straddle_each_threshold(tt_run):
    """The held decision pulls the trip point towards itself, by a few mV either way."""
    values, _ = tt_run
    for k in SIMULATED:
        name = cmp_timing.NAMES[k]
        up, down = values[f"trip_{name}_up_mv"], values[f"trip_{name}_down_mv"]
        assert 0 < up < 5 and -5 < down < 0
        assert up + down == pytest.approx(0, abs=0.2)


def test_supply_current_against_switched_charge(tt_run):
    """Hand value: each cycle, every comparator recharges dp and dn from vss, the x node that fell,
    the output that rose with its load, and the tail node up to the pair's threshold below its
    higher gate, all from vdd; capacitances from the gm/ID tables. Within 0.8 to 1.25."""
    values, _ = tt_run
    corner = spec.specification().corner("tt")
    tables = opamp.Tables(ROOT / "build" / "gmid")
    sizes = {role: Size(device.w_um, device.l_um, device.ng) for role, device in bank().devices.items()}
    caps = comparator.node_caps(tables, corner, sizes)
    nmos = tables("nmos", "tt")
    charge = 0.0
    for k in SIMULATED:
        top = cmp_timing.VCM + abs(cmp_timing.THRESHOLDS_VR[k]) * cmp_timing.VR / 2
        tail = top - nmos.at("vth", sizes["ip"].l_um, 0.3, corner.vdd - top, 0.3)
        for _ in range(4):
            tail = top - nmos.at("vth", sizes["ip"].l_um, top - tail, corner.vdd - tail, tail)
        charge += (2 * caps["d"] + caps["x"] + caps["out"] + cmp_timing.C_LOAD) * corner.vdd + caps["tail"] * tail
    hand_ua = charge / cmp_timing.PERIOD * 1e6
    assert 0.6 < hand_ua / len(SIMULATED) < 1.2
    assert 0.8 < values["i_bank_ua"] / hand_ua < 1.25


def test_kickback_against_the_ideal_source_run(tt_run):
    """The charge into the pins while the bank evaluates, read through 1 kOhm, against the current
    of the ideal sources of the decision run; and the peak against 1 kOhm times that current's peak,
    which the pin's RC can only lower."""
    values, folder = tt_run
    _, data = spice.read_raw(folder / "timing.raw")
    time = data["time"]
    rise, fall = 1.5 * cmp_timing.PERIOD, 2 * cmp_timing.PERIOD
    evaluating = (time >= rise - 1e-9) & (time <= fall - 1e-9)
    cycle = (time >= rise - 1e-9) & (time <= 2.5 * cmp_timing.PERIOD)
    assert values["r_source_ohm"] == 1000
    for k in SIMULATED:
        name = cmp_timing.NAMES[k]
        charges, peaks = [], []
        for side in cmp_timing.BANKS:
            for pin in ("inp", "inn"):
                current = data[f"i(v{pin}s{k}_{side})"]
                t, i = time[evaluating], current[evaluating]
                charges.append(-float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))))
                peaks.append(float(np.max(np.abs(current[cycle]))))
        ideal = max(charges, key=abs) * 1e15
        assert 1 < abs(ideal) < 50
        assert values[f"q_kick_{name}_fc"] == pytest.approx(ideal, rel=0.05)
        assert 0.7 < values[f"kick_{name}_mv"] / (1000 * max(peaks) * 1e3) <= 1.0
        assert 0 < values[f"kick_eval_{name}_mv"] <= values[f"kick_{name}_mv"]


def test_only_the_simulated_comparators_are_drawn_and_reported(tt_run):
    values, folder = tt_run
    cell = (folder / "cmp_timing_cell.spice").read_text()
    pins = [f"{pin}{k}" for k in SIMULATED for pin in cmp_timing.PINS]
    assert f".subckt cmp_bank clk vdd vss {' '.join(pins)}\n" in cell
    for k, name in enumerate(cmp_timing.NAMES):
        assert len([key for key in values if f"_{name}_" in key]) == (6 if k in SIMULATED else 0)
        assert bool(re.search(rf"(?m)^XMip_{k} ", cell)) == (k in SIMULATED)


def test_one_comparator_keeps_its_own_devices_and_pins(tmp_path):
    text, ports = cmp_timing.read_cell(schematic(tmp_path))
    for k in range(len(cmp_timing.NAMES)):
        alone, pins = cmp_timing.isolate(text, ports, [k])
        assert sorted(re.findall(r"(?m)^XM\w+", alone)) == sorted(f"XM{role}_{k}" for role in params.COMPARATOR_ROLES)
        assert pins == ["clk", "vdd", "vss"] + [f"{pin}{k}" for pin in cmp_timing.PINS]
        assert f".subckt cmp_bank {' '.join(pins)}\n" in alone
    assert cmp_timing.isolate(text, ports, range(len(cmp_timing.NAMES))) == (text, ports)


def test_elements_on_the_shared_nets_only_stay_with_any_comparator(tmp_path):
    path = schematic(tmp_path)
    path.write_text(path.read_text().replace(".ends cmp_bank", "XMdummy vss vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1\n"
                                                               "cdecouple vdd vss 1p\n.ends cmp_bank"))
    alone, _ = cmp_timing.isolate(*cmp_timing.read_cell(path), [2])
    assert "\nXMdummy vss vss vss vss" in alone and "\ncdecouple vdd vss" in alone


def coupled(folder):
    """The bank with comparator 2's dp coupled to comparator 3's xn."""
    path = schematic(folder)
    path.write_text(path.read_text().replace(".ends cmp_bank", "ccouple dp_2 xn_3 0.1f\n.ends cmp_bank"))
    return path


@pytest.mark.parametrize("members", [[2], [3], [3, 4], [0, 2]])
def test_comparator_coupled_to_one_left_out_fails(tmp_path, members):
    with pytest.raises(cmp_timing.BenchError, match="comparators 2 and 3 share nets other than clk, vdd, vss"):
        cmp_timing.isolate(*cmp_timing.read_cell(coupled(tmp_path)), members)


@pytest.mark.parametrize("members, kept", [([2, 3], True), ([0], False), ([4, 1], False)])
def test_coupled_comparators_separate_from_the_others(tmp_path, members, kept):
    alone, pins = cmp_timing.isolate(*cmp_timing.read_cell(coupled(tmp_path)), members)
    assert ("\nccouple dp_2 xn_3" in alone) == kept
    assert cmp_timing.present(pins) == sorted(members)


def test_element_of_unknown_kind_fails_the_separation(tmp_path):
    path = schematic(tmp_path)
    path.write_text(path.read_text().replace(".ends cmp_bank", "vprobe dp_2 xn_2 0\n.ends cmp_bank"))
    with pytest.raises(cmp_timing.BenchError, match="cannot tell the nets of 'vprobe dp_2 xn_2 0'"):
        cmp_timing.isolate(*cmp_timing.read_cell(path), [2])


def test_comparator_joined_to_another_fails_before_simulating(tmp_path):
    done, values = run(coupled(tmp_path), header(tmp_path), tmp_path, comparators=[2])
    assert done.returncode != 0 and "comparators 2 and 3 share nets" in done.stderr and not values
    assert not list(tmp_path.glob("search_*"))


def test_comparator_outside_the_bank_fails(tmp_path):
    done, values = run(schematic(tmp_path), header(tmp_path), tmp_path, comparators=[5])
    assert done.returncode != 0 and "--comparator" in done.stderr and not values


def test_comparator_that_never_trips_fails(tmp_path, monkeypatch):
    """Comparator 0, simulated alone with a tenth of its input device, cannot reach its threshold within the search."""
    need_tools("ngspice")
    weak = bank(ip=params.Device("nmos", 0.32, 0.5, 2))
    text, ports = cmp_timing.isolate(*cmp_timing.read_cell(schematic(tmp_path, weak)), [0])
    cell = tmp_path / "cell.spice"
    cell.write_text(text)
    (tmp_path / ".spiceinit").write_text((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    monkeypatch.setattr(cmp_timing, "BISECTIONS", 3)
    with pytest.raises(cmp_timing.BenchError, match=r"comparator 0 \(zero, bank lo\) did not trip within 50 mV"):
        cmp_timing.search(tmp_path, header(tmp_path), cell, ports, 1.2)


def test_failed_simulation_fails(tmp_path):
    need_tools("ngspice")
    broken = schematic(tmp_path)
    broken.write_text(broken.read_text().replace("sg13_lv_nmos w=1u l=0.5u ng=1", "nosuchmodel w=1u l=0.5u ng=1", 1))
    done, values = run(broken, header(tmp_path), tmp_path)
    assert done.returncode != 0 and "ngspice failed" in done.stderr and "search_0.log" in done.stderr
    assert "t_decide_ns" not in values


def test_missing_netlist_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.2\n")
    done, values = run(tmp_path / "absent.spice", path, tmp_path)
    assert done.returncode != 0 and "absent.spice" in done.stderr and not values


def test_missing_header_fails(tmp_path):
    done, values = run(schematic(tmp_path), tmp_path / "absent_header.spice", tmp_path)
    assert done.returncode != 0 and "header" in done.stderr and not values


def test_header_without_supply_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n")
    done, values = run(schematic(tmp_path), path, tmp_path)
    assert done.returncode != 0 and "no .param vdd" in done.stderr and not values


def test_wrong_ports_fail(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt cmp_bank clk vdd vss inp0 inn0\n.ends\n")
    done, values = run(path, header(tmp_path), tmp_path)
    assert done.returncode != 0 and "has ports clk vdd vss inp0 inn0" in done.stderr and not values


def test_missing_spiceinit_and_kit_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.2\n")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done, values = run(schematic(tmp_path), path, tmp_path, env=env)
    assert done.returncode != 0 and "no .spiceinit" in done.stderr and not values
