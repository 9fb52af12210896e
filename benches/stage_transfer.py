#!/usr/bin/env python3
"""Stage transfer bench: the stage's schematic converts one input a clock period, and each
conversion's residue, Dj, q and fragment are read at the end of its phase 2 and judged against the
input-dependent q scheme's table and the ideal residue 2 Vin - (Dj + q) Vr / 2.

The sweep takes at least 61 inputs over +-0.75 Vr and two more 1 mV either side of every threshold;
qr1, qr2, isel_pos and isel_neg follow fixed pseudorandom sequences, set in phase 2 of the conversion
before (the latches must hold them off the DAC). The sequence's complement is the second run, so
that every input is converted with both values of each pin. The shifted run moves the +0.25 Vr
threshold up and the -0.25 Vr threshold down by 40 mV through their reference pins: the residue then
reaches +-0.38 V, the swing the opamp is designed for, and no further."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from canard import CanardError, netlist as cells, params, spice  # noqa: E402
from canard.sizing.spec import design, specification  # noqa: E402
import opamp_loop as loop  # noqa: E402
from qlogic import BenchError, expected as scheme, level_at  # noqa: E402

CELL = "stage"
# the comparators' thresholds in units of Vr, in the bank's order (z, p1, n1, p2, n2)
THRESHOLDS_VR = (0.0, 0.25, -0.25, 0.5, -0.5)
PINS = ("qr1", "qr2", "isel_pos", "isel_neg")
HELD = ("djp", "djm", "qp", "qm", "frag")
# the stage's phases in each period (ns): phase 1 from PHI1_RISE to PHI1_FALL, the summing-node switch
# opening first at PHI1E_FALL; phase 2 from PHI2_RISE to PHI2_FALL, the DAC from PHI2D_RISE
PERIOD, EDGE = 80.0, 0.1
PHI1_RISE, PHI1E_FALL, PHI1_FALL, PHI2_RISE, PHI2D_RISE, PHI2_FALL = 0.5, 39.0, 39.5, 40.0, 44.0, 79.4
# the input steps at the start of each period; the pins change in phase 2 of the period before
INPUT_AT, PIN_AT = 0.1, -20.0
# the residue and the held outputs are read just before phase 2 ends; the summing nodes either side
# of the reset switch's opening
READ, SUM_BEFORE, SUM_AFTER = 79.2, 38.8, 39.3
# the servo on the common-mode loop's node lets go in the first conversion, which is not judged
SERVO_END = 38.0
WARM_UP = 1
# the inputs: points over +-0.75 Vr with both ends (a count that puts none on a threshold), and
# 1 mV either side of every threshold
POINTS, NEAR_V, SPAN_VR = 62, 1e-3, 0.75
# the shifted run: the thresholds moved and how far, and the residue the opamp is designed for
SHIFT_V, SHIFTED = 0.040, {1: +1, 2: -1}
# the transient: the largest step (ns) and the tolerances
TMAX_NS, OPTIONS = 0.5, ".options reltol=1e-4"
HANG_GUARD_S = 3600
# a fixed seed for the pins' sequence
SEED = 19
# the hand point: +0.3 Vr with q = 0; the reset switch's injection estimate holds within this factor
HAND_VR, HAND_STEP_FACTOR = 0.3, 1.6


def sweep(vr, points=POINTS, near=NEAR_V, span=SPAN_VR):
    """The differential inputs (V): `points` evenly over +-span Vr and each threshold +-near, in order."""
    if points < 2:
        raise BenchError(f"the sweep needs at least 2 points, not {points}")
    grid = np.linspace(-span * vr, span * vr, points)
    extra = [t * vr + d for t in THRESHOLDS_VR for d in (-near, near)]
    return sorted(float(v) for v in np.concatenate([grid, extra]))


def sequence(count, seed=SEED, complement=False):
    """[(qr1, qr2, isel_pos, isel_neg)] of `count` conversions from a fixed seed; the complement flips
    every bit."""
    bits = np.random.default_rng(seed).integers(0, 2, size=(count, len(PINS)))
    if complement:
        bits = 1 - bits
    return [tuple(int(b) for b in row) for row in bits]


def expected(vin, vr, pins, thresholds=None):
    """(Dj, q, fragment 1 or 2) of one conversion: the comparators' decisions from the input and the
    thresholds (V; the nominal ones unless given), through the q logic bench's table of the scheme."""
    t = thresholds or [x * vr for x in THRESHOLDS_VR]
    out = scheme([vin > level for level in t], pins)
    dj, q = out["djp"] - out["djm"], out["qp"] - out["qm"]
    fragment = 2 if out["frag"] else 1
    return dj, q, fragment


def ideal_residue(vin, vr, dj, q):
    return 2 * vin - (dj + q) * vr / 2


def thresholds_of(vr, shifted=False):
    t = [x * vr for x in THRESHOLDS_VR]
    if shifted:
        for k, sign in SHIFTED.items():
            t[k] += sign * SHIFT_V
    return t


def waveforms(inputs, pins, vdd, vcm):
    """{source: [(t ns, V)]} of the clocks, both inputs (common mode vcm) and the pins. Conversion j
    runs from j PERIOD; the first WARM_UP conversions repeat the first input."""
    points = {name: [] for name in ("phi1", "phi1b", "phi1e", "phi2", "phi2b", "phi2d", "inp", "inn") + PINS}
    levels = {"phi1": vdd, "phi1b": 0.0, "phi1e": vdd, "phi2": 0.0, "phi2b": vdd, "phi2d": 0.0}
    for name, value in levels.items():
        points[name].append((0.0, value))

    def step(name, t, value):
        last = points[name][-1][1]
        if value != last:
            points[name] += [(t, last), (t + EDGE, value)]

    runs = [inputs[0]] * WARM_UP + list(inputs)
    settings = [pins[0]] * WARM_UP + list(pins)
    for name, value in zip(PINS, settings[0]):
        points[name].append((0.0, value * vdd))
    for side, sign in (("inp", 1), ("inn", -1)):
        points[side].append((0.0, vcm + sign * runs[0] / 2))
    for j, vin in enumerate(runs):
        s = j * PERIOD
        if j:
            for name, value in (("phi1", vdd), ("phi1e", vdd), ("phi1b", 0.0)):
                step(name, s + PHI1_RISE - EDGE, value)
            for side, sign in (("inp", 1), ("inn", -1)):
                step(side, s + INPUT_AT, vcm + sign * vin / 2)
        step("phi1e", s + PHI1E_FALL - EDGE, 0.0)
        step("phi1", s + PHI1_FALL - EDGE, 0.0)
        step("phi1b", s + PHI1_FALL - EDGE, vdd)
        step("phi2", s + PHI2_RISE - EDGE, vdd)
        step("phi2b", s + PHI2_RISE - EDGE, 0.0)
        step("phi2d", s + PHI2D_RISE - EDGE, vdd)
        if j + 1 < len(runs):
            for name, value in zip(PINS, settings[j + 1]):
                step(name, s + PERIOD + PIN_AT, value * vdd)
        for name, value in (("phi2", 0.0), ("phi2b", vdd), ("phi2d", 0.0)):
            step(name, s + PHI2_FALL - EDGE, value)
    return points, len(runs)


def figures(sizing, corner):
    """The bench's levels at a corner from the sizing result: the output (and input) common mode, the
    summing nodes' level, the reference current and the load outside the stage."""
    try:
        record = json.loads(Path(sizing).read_text())
        vicm = record["opamp"]["vicm"]
        f = record["corners"][corner.name]
        vocm = f["vocm"]
    except OSError as error:
        raise BenchError(f"sizing result {sizing}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"sizing result {sizing}: no {error} for the transfer bench") from None
    caps, _, _, _ = loop.network_figures(sizing, corner)
    return {"vicm": vicm, "vocm": vocm, "cload": caps["cl"]}


def deck(netlist, sizing, corner, inputs, pins, vr, raw, shifted=False):
    spice.subckt(netlist, CELL)
    level = figures(sizing, corner)
    ibias = cells.opamp_ibias_ua(params.opamp(sizing))
    vcm = level["vocm"]
    points, count = waveforms(inputs, pins, corner.vdd, vcm)
    sources = [f"v{name} {name} 0 pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in values) + ")"
               for name, values in points.items()]
    thresholds = thresholds_of(vr, shifted)
    refs = []
    for k, t in enumerate(thresholds):
        refs += [f"vrefp{k} refp{k} 0 {vcm + t / 2:.6f}", f"vrefn{k} refn{k} 0 {vcm - t / 2:.6f}"]
    loads = [f"xload_{name} vdd 0 {name} load_{name} load_inverter" for name in HELD]
    vectors = ["v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)"] + [f"v({name})" for name in HELD]
    values = {"PROCESS": corner.process, "CAP": corner.cap, "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}",
              "CELL": str(Path(netlist).resolve()), "IBIAS": f"{ibias:.6g}u",
              "VREFP": f"{vcm + vr / 2:.6f}", "VREFC": f"{vcm:.6f}", "VREFN": f"{vcm - vr / 2:.6f}",
              "VCMI": f"{level['vicm']:.6f}", "THRESHOLDS": "\n".join(refs),
              "THRESHOLD_PINS": " ".join(f"refp{k} refn{k}" for k in range(len(thresholds))),
              "SOURCES": "\n".join(sources), "CLOAD": f"{level['cload']:.6e}", "LOADS": "\n".join(loads),
              "SERVO_END": f"{SERVO_END:g}n", "SERVO_OFF": f"{SERVO_END + EDGE:g}n", "OPTIONS": OPTIONS,
              "STEP": "0.05n", "STOP": f"{count * PERIOD:g}n", "TMAX": f"{TMAX_NS:g}n", "RAW": raw,
              "VECTORS": " ".join(vectors)}
    text = (HERE / "stage_transfer.sp").read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    return text, thresholds


def read(vectors, count, vdd):
    """[{residue, sum_cm_step, sum_diff_step, djp, ...}] of each conversion after the warm-up; a held
    output between the levels fails, naming the conversion."""
    time = vectors["time"]
    out = []
    for j in range(WARM_UP, count):
        s = j * PERIOD * 1e-9
        where = f"conversion {j - WARM_UP}"

        def at(name, t):
            return float(np.interp(s + t * 1e-9, time, vectors[name]))

        entry = {"residue": at("v(outp)", READ) - at("v(outn)", READ)}
        before = (at("v(xdut.sum_p)", SUM_BEFORE), at("v(xdut.sum_n)", SUM_BEFORE))
        after = (at("v(xdut.sum_p)", SUM_AFTER), at("v(xdut.sum_n)", SUM_AFTER))
        entry["sum_cm_step"] = (after[0] + after[1] - before[0] - before[1]) / 2
        entry["sum_diff_step"] = (after[0] - after[1]) - (before[0] - before[1])
        for name in HELD:
            entry[name] = level_at(time, vectors[f"v({name})"], s + READ * 1e-9, vdd, name, where)
        out.append(entry)
    return out


def judge(inputs, pins, results, vr, thresholds, gain_error, allowance, swing=None):
    """The misses of a run, each naming the conversion and the cause: a wrong Dj, q or fragment, a
    residue outside +-(swing + allowance) for an input within +-0.75 Vr (swing: 0.5 Vr unless given),
    or an input rebuilt from Dj, q and the residue more than |gain_error| |ideal residue| / 2 +
    allowance / 2 from the applied one."""
    swing = 0.5 * vr if swing is None else swing
    misses = []
    for j, (vin, setting, r) in enumerate(zip(inputs, pins, results)):
        where = f"conversion {j} (input {vin * 1e3:+.3f} mV, qr1 qr2 isel_pos isel_neg = {' '.join(map(str, setting))})"
        dj, q, fragment = expected(vin, vr, setting, thresholds)
        got_dj = r["djp"] - r["djm"]
        got_q = r["qp"] - r["qm"]
        got_fragment = 2 if r["frag"] else 1
        if r["djp"] and r["djm"]:
            misses.append(f"{where}: djp and djm both set")
        if r["qp"] and r["qm"]:
            misses.append(f"{where}: qp and qm both set")
        wrong = [f"{name} = {got} (table {want})" for name, got, want in
                 (("Dj", got_dj, dj), ("q", got_q, q), ("fragment", got_fragment, fragment)) if got != want]
        if wrong:
            misses.append(f"{where}: wrong entry, {', '.join(wrong)}")
            continue
        residue = r["residue"]
        if abs(vin) <= SPAN_VR * vr + 1e-12 and abs(residue) > swing + allowance:
            misses.append(f"{where}: residue {residue * 1e3:+.3f} mV outside +-{(swing + allowance) * 1e3:.3f} mV")
        rebuilt = (residue + (dj + q) * vr / 2) / 2
        bound = abs(gain_error) * abs(ideal_residue(vin, vr, dj, q)) / 2 + allowance / 2
        if abs(rebuilt - vin) > bound:
            misses.append(f"{where}: input rebuilt from Dj, q and the residue is {(rebuilt - vin) * 1e3:+.4f} mV off, "
                          f"over {bound * 1e3:.4f} mV")
    return misses


def reach(results, swing, allowance, near=NEAR_V):
    """The misses of the shifted run: the residue must come within 2 near + allowance of +swing and of
    -swing (the inputs lie `near` inside the shifted thresholds, where it is 2 near short of them)."""
    misses = []
    residues = [r["residue"] for r in results]
    for sign, extreme in ((1, max(residues)), (-1, min(residues))):
        if sign * extreme < swing - 2 * near - allowance:
            misses.append(f"the residue reaches {extreme * 1e3:+.3f} mV, short of {sign * swing * 1e3:+.1f} mV by more than "
                          f"{(2 * near + allowance) * 1e3:.3f} mV")
    return misses


def hand_checks(vin, results, vr, thresholds, gain, allowance, injection, hand_last=True):
    """Hand values against the run: the last conversion's residue against (gain / 2) (2 Vin - Dj Vr / 2)
    with q = 0 (when hand_last), within the allowance; the summing nodes' mean common-mode step as the
    reset switch opens against the sizing's estimate (injection: its record at this corner), within a
    factor of 1.6 either way and of the same sign. Returns {residue, step, misses}."""
    misses = []
    dj = expected(vin, vr, (0, 0, 0, 0), thresholds)[0]
    residue = gain / 2 * (2 * vin - dj * vr / 2)
    if hand_last and abs(results[-1]["residue"] - residue) > allowance:
        misses.append(f"hand value: the residue at {vin * 1e3:+.3f} mV with q = 0 is {results[-1]['residue'] * 1e3:+.4f} mV, "
                      f"not {residue * 1e3:+.4f} mV within {allowance * 1e3:.3f} mV")
    step = injection["step_mv"] * 1e-3
    measured = float(np.mean([r["sum_cm_step"] for r in results]))
    if not (measured * step > 0 and 1 / HAND_STEP_FACTOR <= measured / step <= HAND_STEP_FACTOR):
        misses.append(f"hand value: the summing nodes' common-mode step as the reset switch opens is {measured * 1e3:+.4f} mV, "
                      f"not within a factor of {HAND_STEP_FACTOR} of the estimate {step * 1e3:+.4f} mV")
    return {"residue": residue, "step": step, "misses": misses}


def largest(values):
    """The value of the largest magnitude, with its sign; an empty list fails."""
    if not values:
        raise BenchError("no values to pick the largest from")
    return max(values, key=abs)


def fit(inputs, pins, results, vr, thresholds):
    """(gain, offset V) of the least-squares line through the residues against the ideal residues."""
    ideal = [ideal_residue(vin, vr, *expected(vin, vr, setting, thresholds)[:2]) for vin, setting in zip(inputs, pins)]
    measured = [r["residue"] for r in results]
    if len(ideal) < 2:
        raise BenchError("the fit needs at least two conversions")
    slope, offset = np.polyfit(ideal, measured, 1)
    return float(slope), float(offset)


def run(netlist, sizing, corner, folder, inputs, pins, vr, shifted=False):
    folder = Path(folder)
    text, thresholds = deck(netlist, sizing, corner, inputs, pins, vr, "transfer.raw", shifted)
    try:
        _, log_path = spice.run_batch(text, folder, "transfer", HANG_GUARD_S)
        _, vectors = spice.read_raw(folder / "transfer.raw")
    except CanardError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in ["time", "v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)"]
               + [f"v({n})" for n in HELD] if name not in vectors]
    if missing:
        raise BenchError(f"the raw file holds no {missing[0]}; see {log_path}")
    if vectors["time"][-1] < (len(inputs) + WARM_UP) * PERIOD * 1e-9 * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {vectors['time'][-1] * 1e9:.1f} ns; see {log_path}")
    results = read(vectors, len(inputs) + WARM_UP, corner.vdd)
    return results, thresholds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True, help="a corner of the limits file (tt, ss_hot, ff_cold)")
    parser.add_argument("--netlist", default="build/netlist/stage.spice", help="the stage's schematic (make netlist)")
    parser.add_argument("--sizing", default="build/sizing/stage.json", help="the sizing result (make size)")
    parser.add_argument("--limits", default=str(HERE.parent / "signoff" / "stage.limits.toml"), help="the specification")
    parser.add_argument("--run", choices=("sequence", "complement", "shifted"), default="sequence",
                        help="the pins' sequence, its complement, or the shifted thresholds")
    parser.add_argument("--points", type=int, default=POINTS, help="inputs evenly over +-0.75 Vr")
    parser.add_argument("--folder", help="run folder (default build/transfer/<corner>_<run>)")
    args = parser.parse_args(argv)
    try:
        corner = loop.corner_of(args.corner, args.limits)
        spec = specification(args.limits)
        record = json.loads(Path(args.sizing).read_text())
        vr = design_vr(record)
        gain_error = record["corners"][corner.name]["gain_error"]
        # the settling row's bound: the residue's share of full scale (+-0.5 Vr) that the amplify phase may leave
        allowance = spec.settling_pct_fs / 100 * vr
        if args.run == "shifted":
            inputs, pins = shifted_inputs(vr)
        else:
            inputs = sweep(vr, args.points)
            pins = sequence(len(inputs), complement=args.run == "complement")
            # the hand point last: +0.3 Vr with q = 0
            inputs.append(HAND_VR * vr)
            pins.append((0, 0, 0, 0))
        folder = Path(args.folder or f"build/transfer/{args.corner}_{args.run}")
        results, thresholds = run(args.netlist, args.sizing, corner, folder, inputs, pins, vr, args.run == "shifted")
        if args.run == "shifted":
            swing = record["swing_v"]
            misses = judge(inputs, pins, results, vr, thresholds, gain_error, allowance, swing)
            misses += reach(results, swing, allowance)
        else:
            misses = judge(inputs, pins, results, vr, thresholds, gain_error, allowance)
        model_gain = 2 * (1 - gain_error)
        hand = hand_checks(inputs[-1], results, vr, thresholds, model_gain, allowance, record["switches"]["injection"][corner.name],
                           hand_last=args.run != "shifted")
        misses += hand["misses"]
        gain, offset = fit(inputs, pins, results, vr, thresholds)
    except (BenchError, CanardError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"transfer: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except (ValueError, KeyError, TypeError) as error:
        print(f"transfer: sizing result {args.sizing}: no {error}", file=sys.stderr)
        return 1
    write_table(folder / "transfer.tsv", inputs, pins, results)
    residues = [r["residue"] for r in results]
    errors = [(r["residue"] - ideal_residue(v, vr, *expected(v, vr, p, thresholds)[:2])) for v, p, r in zip(inputs, pins, results)]
    print(f"transfer.conversions = {len(inputs)}")
    print(f"transfer.residue_max_mv = {max(residues) * 1e3:.4f}")
    print(f"transfer.residue_min_mv = {min(residues) * 1e3:.4f}")
    print(f"transfer.error_max_uv = {largest(errors) * 1e6:.2f}")
    print(f"transfer.gain = {gain:.6f}")
    print(f"transfer.offset_uv = {offset * 1e6:.2f}")
    print(f"transfer.sum_cm_step_mv = {np.mean([r['sum_cm_step'] for r in results]) * 1e3:.4f}")
    print(f"transfer.sum_diff_step_uv = {largest([r['sum_diff_step'] for r in results]) * 1e6:.2f}")
    if args.run != "shifted":
        print(f"transfer.hand_input_mv = {inputs[-1] * 1e3:.3f}")
        print(f"transfer.hand_residue_mv = {results[-1]['residue'] * 1e3:.4f}")
        print(f"transfer.hand_value_mv = {hand['residue'] * 1e3:.4f}")
    print(f"transfer.model_gain = {model_gain / 2:.6f}")
    print(f"transfer.sum_cm_step_hand_mv = {hand['step'] * 1e3:.4f}")
    print(f"transfer.misses = {len(misses)}")
    for miss in misses:
        print(f"transfer: miss: {miss}")
    return 1 if misses else 0


def design_vr(record):
    """Vr from the design file the sizing result was made from."""
    return design(HERE.parent / record["design_file"]["path"]).vr


def shifted_inputs(vr):
    """Inputs 1 mV either side of the shifted thresholds with q = 0 on both fragments' choices, and the
    sweep's ends."""
    levels = [0.25 * vr + SHIFT_V, -0.25 * vr - SHIFT_V]
    inputs, pins = [], []
    for level in levels:
        for d in (-NEAR_V, NEAR_V):
            for isel in (0, 1):
                inputs.append(level + d)
                pins.append((0, 0, isel, isel))
    for end in (-SPAN_VR * vr, SPAN_VR * vr):
        inputs.append(end)
        pins.append((0, 0, 0, 1))
    return inputs, pins


def write_table(path, inputs, pins, results):
    """Each conversion's input, pins and read values, tab-separated (the page's plot reads it)."""
    lines = ["vin_v\t" + "\t".join(PINS) + "\tresidue_v\t" + "\t".join(HELD)]
    for vin, setting, r in zip(inputs, pins, results):
        lines.append(f"{vin:.6f}\t" + "\t".join(map(str, setting)) + f"\t{r['residue']:.7f}\t"
                     + "\t".join(str(r[name]) for name in HELD))
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
