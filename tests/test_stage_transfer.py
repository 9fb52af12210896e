import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import stage_transfer as bench  # noqa: E402
import stage_transfer_plot as plot  # noqa: E402

VR = 0.6
ALLOWANCE = 0.3e-3


def table(vin, qr1, qr2, isel_pos, isel_neg):
    """(Dj, q, fragment) by the scheme's rules, written from the input in units of Vr: A2 above +0.5
    (q = +1), A1 from 0 to +0.5 (q = +1 with qr1 set, else 0), B1 from -0.5 to 0 (q = -1 with qr2 set,
    else 0), B2 below -0.5 (q = -1); Dj is +1 above +0.25 and -1 below -0.25; the fragment that takes
    q is isel_pos's choice for a positive input and isel_neg's for a negative one (set: fragment 2)."""
    x = vin / VR
    if x > 0.5:
        q = 1
    elif x > 0:
        q = qr1
    elif x > -0.5:
        q = -qr2
    else:
        q = -1
    dj = 1 if x > 0.25 else (-1 if x < -0.25 else 0)
    fragment = 2 if (isel_pos if x > 0 else isel_neg) else 1
    return dj, q, fragment


def ideal(inputs, pins):
    """Results as an ideal stage gives them."""
    out = []
    for vin, setting in zip(inputs, pins):
        dj, q, fragment = table(vin, *setting)
        out.append({"residue": 2 * vin - (dj + q) * VR / 2, "djp": int(dj > 0), "djm": int(dj < 0), "qp": int(q > 0),
                    "qm": int(q < 0), "frag": int(fragment == 2), "sum_cm_step": -0.6e-3, "sum_diff_step": 0.0})
    return out


def test_sweep_covers_the_range_and_each_threshold():
    inputs = bench.sweep(VR)
    assert len(inputs) >= 61 + 10
    assert inputs[0] == pytest.approx(-0.75 * VR) and inputs[-1] == pytest.approx(0.75 * VR)
    for t in (0.0, 0.25, -0.25, 0.5, -0.5):
        assert any(v == pytest.approx(t * VR - 1e-3) for v in inputs)
        assert any(v == pytest.approx(t * VR + 1e-3) for v in inputs)
        # no input on a threshold, none nearer than 1 mV
        assert min(abs(v - t * VR) for v in inputs) == pytest.approx(1e-3)
    assert inputs == sorted(inputs)
    with pytest.raises(bench.BenchError, match="at least 2 points"):
        bench.sweep(VR, points=1)


def test_the_benchs_table_is_the_scheme():
    inputs = bench.sweep(VR)
    for vin in inputs + [0.3 * VR, -0.3 * VR]:
        for setting in [(a, b, c, d) for a in (0, 1) for b in (0, 1) for c in (0, 1) for d in (0, 1)]:
            assert bench.expected(vin, VR, setting) == table(vin, *setting), (vin, setting)


def test_the_pins_sequence_takes_both_values_in_every_region():
    """The fixed sequence: reproducible, its complement flips every pin, and over the sweep each
    region sees q = 0 and q = +-1 in A1 and B1 and both fragments everywhere."""
    inputs = bench.sweep(VR)
    pins = bench.sequence(len(inputs))
    assert pins == bench.sequence(len(inputs))
    assert bench.sequence(len(inputs), complement=True) == [tuple(1 - b for b in p) for p in pins]
    seen = {}
    for vin, setting in zip(inputs, pins):
        dj, q, fragment = table(vin, *setting)
        region = "A2" if vin > 0.5 * VR else "A1" if vin > 0 else "B1" if vin > -0.5 * VR else "B2"
        seen.setdefault(region, set()).add((q, fragment))
    assert {q for q, _ in seen["A1"]} == {0, 1} and {q for q, _ in seen["B1"]} == {0, -1}
    for region, pairs in seen.items():
        assert {f for _, f in pairs} == {1, 2}, region


def test_clock_phases_do_not_overlap_and_pins_change_in_phase_2():
    inputs = [0.1, -0.2, 0.4]
    pins = [(1, 0, 1, 0), (0, 1, 0, 1), (1, 1, 1, 1)]
    points, count = bench.waveforms(inputs, pins, 1.2, 0.6)
    assert count == len(inputs) + bench.WARM_UP
    grid = np.arange(0, count * bench.PERIOD, 0.05)

    def wave(name):
        t, v = zip(*points[name])
        return np.interp(grid, t, v)

    phi1, phi1e, phi2, phi2d = (wave(n) > 0.6 for n in ("phi1", "phi1e", "phi2", "phi2d"))
    assert not np.any(phi1 & phi2) and not np.any(phi1e & phi2)
    assert not np.any(phi2d & ~phi2)
    assert np.all(phi1e <= phi1 | (grid < 0.5))
    # phi1e falls before phi1 in every period
    for j in range(count):
        s = j * bench.PERIOD
        assert wave("phi1e")[np.searchsorted(grid, s + 39.2)] < 0.6 < wave("phi1")[np.searchsorted(grid, s + 39.2)]
    for name in bench.PINS:
        t, v = zip(*points[name])
        changes = [t[k] for k in range(1, len(t)) if v[k] != v[k - 1]]
        for time in changes:
            assert time % bench.PERIOD > bench.PHI2_RISE, (name, time)
    for side in ("inp", "inn"):
        t, v = zip(*points[side])
        changes = [t[k] for k in range(1, len(t)) if v[k] != v[k - 1]]
        for time in changes:
            assert time % bench.PERIOD < bench.PHI1_FALL - 30, (side, time)
    # the differential input of each conversion, common mode 0.6 V
    tp, vp = zip(*points["inp"])
    tn, vn = zip(*points["inn"])
    for j, vin in enumerate(inputs):
        at = (j + bench.WARM_UP) * bench.PERIOD + 20
        assert np.interp(at, tp, vp) - np.interp(at, tn, vn) == pytest.approx(vin)
        assert (np.interp(at, tp, vp) + np.interp(at, tn, vn)) / 2 == pytest.approx(0.6)


def test_an_ideal_stage_has_no_misses():
    inputs = bench.sweep(VR)
    pins = bench.sequence(len(inputs))
    assert bench.judge(inputs, pins, ideal(inputs, pins), VR, None, 4.6e-4, ALLOWANCE) == []


def test_a_wrong_entry_is_named():
    inputs, pins = [0.1], [(1, 0, 0, 0)]
    results = ideal(inputs, pins)
    results[0] |= {"qp": 0, "residue": 0.2}
    misses = bench.judge(inputs, pins, results, VR, None, 4.6e-4, ALLOWANCE)
    assert misses == ["conversion 0 (input +100.000 mV, qr1 qr2 isel_pos isel_neg = 1 0 0 0): wrong entry, q = 0 (table 1)"]
    results = ideal(inputs, pins)
    results[0] |= {"frag": 1}
    assert "fragment = 2 (table 1)" in bench.judge(inputs, pins, results, VR, None, 4.6e-4, ALLOWANCE)[0]
    results = ideal(inputs, pins)
    results[0] |= {"djp": 1, "djm": 1}
    assert "djp and djm both set" in bench.judge(inputs, pins, results, VR, None, 4.6e-4, ALLOWANCE)[0]


@pytest.mark.parametrize("over, missed", [(-1e-6, False), (1e-6, True)])
def test_residue_bound_either_side(over, missed):
    """At +0.25 Vr - 1 mV with q = 0 the ideal residue is 298 mV; a residue just inside and just
    outside 0.5 Vr plus the allowance (the rebuilt input's bound is left wide by a large gain error)."""
    vin = 0.25 * VR - 1e-3
    pins = [(0, 0, 0, 0)]
    results = ideal([vin], pins)
    results[0]["residue"] = 0.5 * VR + ALLOWANCE + over
    misses = bench.judge([vin], pins, results, VR, None, 1.0, ALLOWANCE)
    assert bool(misses) == missed
    if missed:
        assert "outside +-300.300 mV" in misses[0]
    # the negative end alike
    results = ideal([-vin], pins)
    results[0]["residue"] = -(0.5 * VR + ALLOWANCE + over)
    assert bool(bench.judge([-vin], pins, results, VR, None, 1.0, ALLOWANCE)) == missed


@pytest.mark.parametrize("over, missed", [(-1e-7, False), (1e-7, True)])
def test_rebuilt_input_bound_either_side(over, missed):
    """The rebuilt input may lie |gain error| |ideal residue| / 2 + allowance / 2 from the input: a
    residue error twice that bound, less or more a little, in both directions."""
    vin, gain_error = 0.1, 4.6e-4
    pins = [(0, 0, 0, 0)]
    bound = gain_error * 0.2 / 2 + ALLOWANCE / 2
    for sign in (1, -1):
        results = ideal([vin], pins)
        results[0]["residue"] += sign * 2 * (bound + over)
        misses = bench.judge([vin], pins, results, VR, None, gain_error, ALLOWANCE)
        assert bool(misses) == missed, sign
        if missed:
            assert "input rebuilt from Dj, q and the residue" in misses[0]


@pytest.mark.parametrize("short, missed", [(-1e-6, False), (1e-6, True)])
def test_shifted_run_must_reach_the_swing(short, missed):
    swing = 0.38
    floor = swing - 2e-3 - ALLOWANCE
    for high, low in ((floor - short, -0.378), (0.378, -(floor - short))):
        results = [{"residue": high}, {"residue": 0.0}, {"residue": low}]
        assert bool(bench.reach(results, swing, ALLOWANCE)) == missed


def test_shifted_thresholds_move_by_40_mV():
    t = bench.thresholds_of(VR, shifted=True)
    assert t == pytest.approx([0.0, 0.15 + 0.04, -0.15 - 0.04, 0.3, -0.3])
    inputs, pins = bench.shifted_inputs(VR)
    # just under the shifted threshold with q = 0 the ideal residue is 2 (0.19 - 0.001) = 0.378 V
    residues = [bench.ideal_residue(v, VR, *bench.expected(v, VR, p, t)[:2]) for v, p in zip(inputs, pins)]
    assert max(residues) == pytest.approx(0.378) and min(residues) == pytest.approx(-0.378)


@pytest.mark.parametrize("factor, missed", [(1.55, False), (1.65, True), (1 / 1.55, False), (1 / 1.65, True), (-1.0, True)])
def test_injection_against_the_hand_value_both_ways(factor, missed):
    vin = 0.3 * VR
    results = ideal([vin], [(0, 0, 0, 0)])
    results[0]["sum_cm_step"] = -0.5e-3 * factor
    out = bench.hand_checks(vin, results, VR, None, 2.0, ALLOWANCE, {"step_mv": -0.5})
    assert bool(out["misses"]) == missed
    if missed:
        assert "common-mode step" in out["misses"][0]


@pytest.mark.parametrize("over, missed", [(-1e-6, False), (1e-6, True)])
def test_hand_residue_either_side(over, missed):
    """+0.3 Vr with q = 0: Dj = +1, residue (G / 2)(2 Vin - Vr / 2) = 60 mV less the gain error."""
    vin, gain = 0.3 * VR, 2 * (1 - 4.6e-4)
    results = ideal([vin], [(0, 0, 0, 0)])
    hand = gain / 2 * (2 * vin - VR / 2)
    assert hand == pytest.approx(0.06 * (1 - 4.6e-4))
    for sign in (1, -1):
        results[0]["residue"] = hand + sign * (ALLOWANCE + over)
        out = bench.hand_checks(vin, results, VR, None, gain, ALLOWANCE, {"step_mv": -0.6})
        assert bool(out["misses"]) == missed
        assert out["residue"] == pytest.approx(hand)


def test_a_held_output_between_the_levels_fails():
    count = bench.WARM_UP + 1
    time = np.linspace(0, count * bench.PERIOD * 1e-9, 2001)
    vectors = {"time": time, "v(outp)": np.full_like(time, 0.65), "v(outn)": np.full_like(time, 0.55),
               "v(xdut.sum_p)": np.full_like(time, 0.18), "v(xdut.sum_n)": np.full_like(time, 0.18)}
    for name in bench.HELD:
        vectors[f"v({name})"] = np.zeros_like(time)
    out = bench.read(vectors, count, 1.2)
    assert out[0]["residue"] == pytest.approx(0.1) and out[0]["djp"] == 0
    vectors["v(qp)"] = np.full_like(time, 0.6)
    with pytest.raises(bench.BenchError, match=r"conversion 0: qp sits at 0\.600 V at 159\.2 ns, neither low nor high"):
        bench.read(vectors, count, 1.2)


@pytest.mark.parametrize("values, want", [([1e-6, -2e-6], -2e-6), ([-2e-6, 1e-6], -2e-6), ([2e-6, -1e-6], 2e-6),
                                          ([-1e-6, 2e-6], 2e-6)])
def test_largest_keeps_the_sign_in_either_order(values, want):
    assert bench.largest(values) == want


def test_largest_of_nothing_fails():
    with pytest.raises(bench.BenchError, match="no values"):
        bench.largest([])


def test_fit_recovers_a_known_line():
    inputs = bench.sweep(VR)
    pins = bench.sequence(len(inputs))
    results = ideal(inputs, pins)
    for r in results:
        r["residue"] = 0.999 * r["residue"] + 50e-6
    gain, offset = bench.fit(inputs, pins, results, VR, None)
    assert gain == pytest.approx(0.999) and offset == pytest.approx(50e-6)


def test_plot_table_reads_what_the_bench_writes(tmp_path):
    inputs = [0.1, -0.2]
    pins = [(1, 0, 1, 0), (0, 1, 0, 1)]
    path = tmp_path / "transfer.tsv"
    bench.write_table(path, inputs, pins, ideal(inputs, pins))
    rows = plot.table(path)
    assert [r["vin_v"] for r in rows] == inputs and rows[0]["qp"] == 1
    plot.plot({"tt": rows}, VR, tmp_path / "transfer.png")
    assert (tmp_path / "transfer.png").stat().st_size > 0


@pytest.mark.parametrize("text, cause", [(None, "No such file"), ("vin residue\n", "the header is not"),
                                         ("HEADER\n0.1\t1\n", "2 fields"), ("HEADER\n", "no conversions"),
                                         ("HEADER\nx\t0\t0\t0\t0\t0.1\t0\t0\t0\t0\t0\n", "cannot read")])
def test_plot_table_fails_on_a_missing_or_garbled_file(tmp_path, text, cause):
    path = tmp_path / "transfer.tsv"
    if text is not None:
        path.write_text(text.replace("HEADER", "\t".join(plot.COLUMNS)))
    with pytest.raises(bench.BenchError, match=cause):
        plot.table(path)
