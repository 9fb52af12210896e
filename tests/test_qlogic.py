import sys

import numpy as np
import pytest

from canard import netlist
from conftest import ROOT, need_tools

sys.path.insert(0, str(ROOT / "benches"))
import qlogic as bench  # noqa: E402
import opamp_loop as loop  # noqa: E402

LIMITS = ROOT / "signoff" / "stage.limits.toml"
# a value of the input inside each interval, in Vr
INPUT = {"below -0.5": -0.6, "-0.5 to -0.25": -0.4, "-0.25 to 0": -0.1, "0 to 0.25": 0.1, "0.25 to 0.5": 0.4,
         "above 0.5": 0.6}


def table(vin, qr1, qr2, isel_pos, isel_neg):
    """The scheme's rules from the input itself: in A1 (0 to +0.5 Vr) q is +1 when qr1 is set and 0
    otherwise, in B1 (-0.5 Vr to 0) -1 when qr2 is set and 0 otherwise, +1 in A2 and -1 in B2; Dj is
    the 1.5-bit decision at +-0.25 Vr; the q fragment is isel_pos for a positive input, isel_neg for
    a negative one."""
    if vin > 0.5:
        q = 1
    elif vin > 0:
        q = qr1
    elif vin > -0.5:
        q = -qr2
    else:
        q = -1
    dj = 1 if vin > 0.25 else (-1 if vin < -0.25 else 0)
    frag = isel_pos if vin > 0 else isel_neg
    first, second = (dj, q) if frag else (q, dj)
    out = {"djp": int(dj > 0), "djm": int(dj < 0), "qp": int(q > 0), "qm": int(q < 0), "frag": frag}
    for fragment, value in ((1, first), (2, second)):
        out |= {f"c{fragment}p": int(value > 0), f"c{fragment}z": int(value == 0), f"c{fragment}m": int(value < 0)}
    return out


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return netlist.write("qlogic", None, tmp_path_factory.mktemp("cell") / "qlogic.spice")


@pytest.mark.parametrize("corner, every_select, count", [("tt", True, 96), ("ss_hot", False, 48)])
def test_truth_table_on_the_schematic(cell, tmp_path, corner, every_select, count):
    """Every region with both values of qr1 and qr2, read at the end of each phase 2 on the
    transistor-level cell, against the table written here from the scheme's rules: at tt with every
    value of isel_pos and isel_neg (96 cases), at ss_hot with the two selects unlike (48 cases, each
    region taking q on either fragment), which halves the run."""
    need_tools("ngspice")
    case_list, results, delay = bench.run(cell, loop.corner_of(corner, LIMITS), tmp_path, bench.cases(every_select))
    assert len(case_list) == count == len(results)
    for (region, _, pins), read in zip(case_list, results):
        assert read == table(INPUT[region], *pins), (region, pins)
    # two gate levels from phi2d: well under the 4 ns that the decisions have before it
    assert 0 < delay < 1e-9


def test_the_benchs_own_table_is_the_scheme(cell):
    for region, decisions, pins in bench.cases():
        assert bench.expected(decisions, pins) == table(INPUT[region], *pins), (region, pins)


def test_a_miswired_cell_fails_with_its_wrong_entry(cell, tmp_path):
    """qr2 in place of qr1 in A1: with qr1 set and qr2 not, q comes out 0 where the table has +1."""
    need_tools("ngspice")
    wrong = tmp_path / "qlogic.spice"
    text = cell.read_text()
    swaps = ((" qp_a1 qr1_held vdd ", " qp_a1 qr2_held vdd "), (" t_qp_s1 qr1_held vss ", " t_qp_s1 qr2_held vss "))
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    wrong.write_text(text)
    case_list = [("0 to 0.25", bench.REGIONS["0 to 0.25"], (1, 0, 0, 0))]
    with pytest.raises(bench.BenchError, match=r"case 0 \(0 to 0.25.*wrong entry, .*qp = 0 \(table 1\)"):
        bench.run(wrong, loop.corner_of("tt", LIMITS), tmp_path / "run", case_list)


# the checks on waveforms drawn by hand

VDD = 1.2
STEPS = np.linspace(0.0, bench.PERIOD * 1e-9, 8001)


def _wave(edges, start=0):
    """A 0 V / VDD waveform over one period that toggles at each edge (ns)."""
    wave = np.full(STEPS.shape, start * VDD)
    for k, edge in enumerate(edges):
        wave[STEPS >= edge * 1e-9] = VDD * ((start + k + 1) % 2)
    return wave


def _vectors(case, control_edges=None, decision_edges=None):
    """One case's waveforms as the cell should give them, with changes."""
    _, decisions, pins = case
    want = bench.expected(decisions, pins)
    enable = 40 + bench.ENABLE + 0.05
    vectors = {"time": STEPS, "v(phi2d)": _wave([40 + bench.ENABLE, 79.35]), "v(phi1)": _wave([0.45, 39.45])}
    for name in bench.CONTROLS:
        vectors[f"v({name})"] = _wave([enable, 79.4] if want[name] else [])
    for name in bench.HELD:
        vectors[f"v({name})"] = _wave([], start=want[name])
    for name, value in zip(bench.DECISIONS, decisions):
        vectors[f"v({name})"] = _wave([], start=value)
    for name, edges in (control_edges or {}).items():
        vectors[f"v({name})"] = _wave(edges)
    for name, edges in (decision_edges or {}).items():
        vectors[f"v({name})"] = _wave(edges, start=0)
    return vectors


CASE = ("0.25 to 0.5", bench.REGIONS["0.25 to 0.5"], (1, 0, 0, 0))


def test_a_good_case_passes_with_its_delay():
    results, delay = bench.judge(_vectors(CASE), [CASE], VDD)
    assert results == [bench.expected(*CASE[1:])]
    assert delay == pytest.approx(0.05e-9, abs=0.02e-9)


def test_a_glitch_inside_the_dac_phase_fails():
    want = bench.expected(*CASE[1:])
    name = next(n for n in bench.CONTROLS if want[n])
    edges = [44.1, 50.0, 50.2, 79.4]
    with pytest.raises(bench.BenchError, match=f"glitch on {name} inside phase 2"):
        bench.judge(_vectors(CASE, control_edges={name: edges}), [CASE], VDD)


def test_a_control_high_outside_the_dac_phase_fails():
    want = bench.expected(*CASE[1:])
    name = next(n for n in bench.CONTROLS if want[n])
    with pytest.raises(bench.BenchError, match=f"{name} crosses VDD/2 .* outside the DAC phase"):
        bench.judge(_vectors(CASE, control_edges={name: [42.0, 79.4]}), [CASE], VDD)


@pytest.mark.parametrize("change_ns, late", [(43.9, False), (44.2, True)])
def test_a_decision_after_the_dac_phase_starts_fails(change_ns, late):
    """z of this case is high; it rises just before or just after phi2d (at 44 ns)."""
    vectors = _vectors(CASE, decision_edges={"z": [change_ns]})
    if late:
        with pytest.raises(bench.BenchError, match=r"decision z changes 0.2\d ns after the DAC phase starts"):
            bench.judge(vectors, [CASE], VDD)
    else:
        bench.judge(vectors, [CASE], VDD)


def test_an_output_between_the_levels_fails():
    vectors = _vectors(CASE)
    vectors["v(frag)"] = np.full(STEPS.shape, 0.5 * VDD)
    with pytest.raises(bench.BenchError, match="frag sits at 0.600 V .* neither low nor high"):
        bench.judge(vectors, [CASE], VDD)


def test_a_missing_raw_file_or_vector_fails(cell, tmp_path, monkeypatch):
    need_tools("ngspice")
    monkeypatch.setattr(bench.spice, "read_raw", lambda path: ({}, {"time": np.zeros(2)}))
    with pytest.raises(bench.BenchError, match=r"the raw file holds no v\(c1p\)"):
        bench.run(cell, loop.corner_of("tt", LIMITS), tmp_path, [CASE])
