import math

import pytest

from canard import CanardError, netlist, params
from canard.gmid.sweep import Corner
from canard.sizing import spec as sizing_spec
from canard.sizing import switches
from canard.sizing.opamp import Tables
from conftest import ROOT, need_tools

DESIGN = sizing_spec.design(ROOT / "spec" / "stage.toml")
TT = Corner("tt", "tt", 1.2, 27.0, "typ")
SS = Corner("ss_hot", "ss", 1.08, 125.0, "wcs")
FIGURES = {"vocm": 0.6, "vicm": 0.18, "cs_pf": 2.0, "cf_pf": 2.0, "cp_ff": 400.0, "c_external_ff": 2000.0, "swing_v": 0.38}


class Device:
    """A table stand-in: the drain current at 20 mV grows with the overdrive over a threshold, times
    the corner's strength; below the threshold the device is outside its table."""

    def __init__(self, strength, vth=0.4):
        self.strength, self.vth = strength, vth

    def at(self, name, l_um, vgs, vds, vsb=0.0):
        if name == "id_w":
            if vgs <= self.vth:
                raise CanardError("outside the table")
            return self.strength * (vgs - self.vth) * vds
        return {"cgg_w": 1e-15, "vth": self.vth, "cgd_w": 0.2e-15}[name]


class FakeTables:
    def __init__(self, strengths):
        self.strengths = strengths

    def __call__(self, kind, corner):
        return Device(self.strengths[corner])


def test_resistance_of_each_kind_from_the_current_at_20_mV():
    tables = FakeTables({"tt": 1e-3})
    # NMOS at 0.2 V: VGS 1.0 V, 0.6 V over the threshold: 20 mV / (1e-3 * 0.6 * 0.02 A/um)
    assert switches.resistance_um(tables, "nmos", TT, 0.2, 0.13) == pytest.approx(1 / (1e-3 * 0.6))
    # PMOS at 1.0 V: VGS 1.0 V
    assert switches.resistance_um(tables, "pmos", TT, 1.0, 0.13) == pytest.approx(1 / (1e-3 * 0.6))
    # both conduct at 0.6 V: half of either alone
    assert switches.resistance_um(tables, "tg", TT, 0.6, 0.13) == pytest.approx(1 / (2 * 1e-3 * 0.2))
    # a PMOS passing 0.3 V sits under its threshold: no conduction; the NMOS of a gate still conducts
    assert switches.resistance_um(tables, "pmos", TT, 0.3, 0.13) == math.inf
    assert switches.resistance_um(tables, "tg", TT, 0.3, 0.13) == pytest.approx(1 / (1e-3 * 0.5))


def test_width_meets_the_time_constant_at_the_worst_corner_in_either_order():
    """The weaker corner sets the width whether it comes first or last."""
    weak, strong = 0.5e-3, 1e-3
    for order in ((TT, SS), (SS, TT)):
        tables = FakeTables({"tt": strong, "ss_hot": weak})
        corners = [(corner, FIGURES) for corner in order]
        sized = switches.size(DESIGN, tables, corners)
        reset = sized["reset"]
        assert reset["corner"] == "ss_hot"
        # R W at 0.18 V on ss_hot's 1.08 V: VGS 0.9 V, 0.5 V over the threshold
        r_um = 1 / (weak * 0.5)
        c = (FIGURES["cs_pf"] + FIGURES["cf_pf"]) * 1e-12 + FIGURES["cp_ff"] * 1e-15
        need = r_um * c / (DESIGN.switches.reset_tau_ns * 1e-9)
        assert need <= reset["w_um"] < need + reset["ng"] * switches.GRID_UM + 1e-9
        assert reset["tau_ns"] <= DESIGN.switches.reset_tau_ns + 1e-12


def test_the_worst_level_inside_a_range_sets_the_width():
    """The input switches pass +-0.225 V around the common mode; a transmission gate is weakest near
    its middle, so the width comes from a level inside the range, not an end."""
    tables = FakeTables({"tt": 1e-3})
    sized = switches.size(DESIGN, tables, [(TT, FIGURES)])
    low, high = FIGURES["vocm"] - 0.225, FIGURES["vocm"] + 0.225
    assert low < sized["sample_s"]["level_v"] < high
    # Cf is twice a fragment: twice the width for the same time constant
    assert sized["sample_f"]["w_um"] == pytest.approx(2 * sized["sample_s"]["w_um"], rel=0.01)


def test_a_switch_that_cannot_conduct_its_level_fails():
    """A weak device everywhere: the PMOS of the upper reference alone cannot pass a level under its
    threshold, and the sizing names the switch rather than drawing it."""
    tables = FakeTables({"tt": 1e-3})
    figures = FIGURES | {"vocm": 0.05}
    with pytest.raises(CanardError, match=r"switch dac_p: a pmos does not conduct 0\.350 V at tt"):
        switches.size(DESIGN, tables, [(TT, figures)])


def test_fingers_hold_the_width_in_fingers_of_at_most_5_um():
    assert switches.fingers(5.0) == (5.0, 1)
    # just past one finger: two
    assert switches.fingers(5.001) == (pytest.approx(5.02), 2)
    width, ng = switches.fingers(31.3)
    assert ng == 7 and width >= 31.3 and width / ng <= 5.0


def test_injection_by_hand():
    """Half the channel charge (Cgg W (VGS - Vth)) and the overlap's feedthrough (Cgd W Vth) over the
    summing node's capacitance, negative for an NMOS."""
    tables = FakeTables({"tt": 1e-3})
    out = switches.injection(DESIGN, tables, TT, FIGURES, {"w_um": 4.0})
    channel = 1e-15 * 4.0 * (1.2 - 0.18 - 0.4) / 2
    feedthrough = 0.2e-15 * 4.0 * 0.4
    c = 4.4e-12
    assert out["step_mv"] == pytest.approx(-(channel + feedthrough) / c * 1e3)
    assert out["channel_fc"] == pytest.approx(channel * 1e15)


@pytest.mark.parametrize("key, value, message", [
    ("reset_tau_ns", 0, "must be above 0"), ("dac_tau_ns", 4.01, "must be at most 4.0"),
    ("l_um", 0.12, "must be at least 0.13"), ("flip_tau_ns", "fast", "is not a number"),
    ("extra_tau_ns", 1.0, "unknown key switch.extra_tau_ns")])
def test_switch_design_values_are_checked(tmp_path, key, value, message):
    text = (ROOT / "spec" / "stage.toml").read_text()
    head, _, tail = text.partition("[switch]\n")
    assert tail, "the design file has a [switch] table"
    line = f"{key} = {value!r}\n".replace("'", '"')
    path = tmp_path / "stage.toml"
    path.write_text(head + "[switch]\n" + line + "\n".join(l for l in tail.splitlines() if not l.startswith(f"{key} ")) + "\n")
    with pytest.raises(CanardError, match=message):
        sizing_spec.design(path)


def test_switch_resistance_against_ngspice(tmp_path):
    """Second simulation of one switch: the input switch of a fragment at ss_hot, at its worst level,
    an operating point with 20 mV across, against the resistance the sizing takes from the tables."""
    need_tools("ngspice")
    from canard import spice
    tables = Tables(str(ROOT / "build" / "gmid"))
    sized = switches.size(DESIGN, tables, [(SS, FIGURES | {"vocm": 0.545})])
    device = sized["sample_s"]
    level = device["level_v"]
    deck = "\n".join([
        "* one transmission gate at ss_hot with 20 mV across",
        ".lib cornerMOSlv.lib mos_ss", ".temp 125",
        "vdd vdd 0 1.08", "va a 0 {:.6f}".format(level), "vb b 0 {:.6f}".format(level - 0.02),
        f"XMn a vdd b 0 sg13_lv_nmos w={device['w_um']}u l=0.13u ng={device['ng']}",
        f"XMp a 0 b vdd sg13_lv_pmos w={device['w_um']}u l=0.13u ng={device['ng']}",
        ".control", "set num_threads=1", "op", "print -i(va)", ".endc", ".end"])
    log, _ = spice.run_batch(deck, tmp_path, "switch", 120)
    current = float(log.split("-i(va) =")[1].split()[0])
    # the tables interpolate in VSB between lines 0.1 V apart, where the current is nearly exponential in
    # VGS; ngspice read 438 ohm against the tables' 499 ohm, so the sizing errs on the wide side
    assert 0.02 / current == pytest.approx(device["r_ohm"], rel=0.2)
    assert 0.02 / current < device["r_ohm"]


def test_stage_netlist_holds_every_switch_and_no_ideal_element(tmp_path):
    """The stage's schematic from the sizing result: its ports, the cells it holds, a switch of each
    kind on each side, side n's DAC on the opposite references, and nothing but kit devices and the
    project's cells."""
    sizing = ROOT / "build" / "sizing" / "stage.json"
    out = netlist.write("stage", sizing, tmp_path / "stage.spice")
    text = out.read_text()
    body = text.split(".subckt stage ")[1].split(".ends stage")[0]
    ports = body.splitlines()[0].split()
    assert tuple(ports) == netlist.STAGE_PORTS
    for cell in ("cap_array", "cmp_bank", "opamp", "qlogic"):
        assert f".subckt {cell} " in text
    lines = [l for l in text.splitlines() if l.strip() and not l.startswith(("*", ".subckt", ".ends"))]
    assert all(l.startswith("X") for l in lines), [l for l in lines if not l.startswith("X")][:3]
    for line in lines:
        if " sg13_lv_" in line:
            w = float(line.split(" w=")[1].split("u")[0])
            ng = int(line.split(" ng=")[1].split()[0])
            assert w / ng <= 10.0 + 1e-9, line
    sw = params.switches(sizing)
    for side, upper, lower in (("p", "vrefp", "vrefn"), ("n", "vrefn", "vrefp")):
        assert f"XMsw_dac1p_{side}_{'p' if upper == 'vrefp' else 'n'} b1_{side} " in body
        assert f" {upper} " in [l for l in body.splitlines() if l.startswith(f"XMsw_dac2p_{side}")][0]
        assert f" {lower} " in [l for l in body.splitlines() if l.startswith(f"XMsw_dac2m_{side}")][0]
        assert f"XMsw_reset_{side}_n sum_{side} phi1e vcmi vss sg13_lv_nmos w={sw['reset'].w_um:g}u" in body
        assert not any(l.startswith(f"XMsw_reset_{side}_p") for l in body.splitlines())


def test_stage_netlist_without_switches_fails(tmp_path):
    import json
    record = json.loads((ROOT / "build" / "sizing" / "stage.json").read_text())
    del record["switches"]["devices"]["flip"]
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(record))
    with pytest.raises(CanardError, match=r"missing key switches\.devices\.flip"):
        netlist.write("stage", path, tmp_path / "stage.spice")
    record["switches"]["devices"]["flip"] = {"kind": "nmos", "w_um": 1.0, "l_um": 0.13, "ng": 1}
    path.write_text(json.dumps(record))
    with pytest.raises(CanardError, match=r"switches\.devices\.flip\.kind = 'nmos' is not tg"):
        netlist.write("stage", path, tmp_path / "stage.spice")
