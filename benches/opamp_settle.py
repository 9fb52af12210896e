#!/usr/bin/env python3
"""Opamp settling bench: the amplify phase alone. The opamp holds the previous residue, the next
stage's load precharged to it; at T0 the bench switches open, phi2 closes the refresh capacitors
across the sense capacitors, and the input steps so that the output moves to the opposite level.
Prints the differential error at 32 and 40 ns against the settled level from an operating point."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from canard import CanardError  # noqa: E402
import opamp_loop as loop  # noqa: E402

T0_S, EDGE_S = 2e-9, 20e-12
TIMES_NS = (32, 40)
STOP_S = T0_S + 45e-9
# the transient's method: the bench's own, the reference it is checked against, and the coarser steps that
# the clocked start's comparison takes in both of its runs (its 4.2 us run is 9 minutes on one core with 10 ps)
METHODS = {"fast": {"max_step_s": 10e-12, "options": ""}, "coarse": {"max_step_s": 50e-12, "options": ""},
           "reference": {"max_step_s": 2e-12, "options": ".options reltol=1e-5"}}
# a run is broken when a node leaves the rails by more than this, or the supply current moves by more
# than this share from its DC value, after the first 5 ns of the amplify phase
RAIL_MARGIN_V, SUPPLY_SHARE, SETTLE_IN_S = 0.1, 0.1, 5e-9
WATCHED = ("outp", "outn", "xdut.f_p", "xdut.f_n", "xdut.q_p", "xdut.q_n", "xdut.gn_p", "xdut.gn_n", "xdut.gp_p",
           "xdut.gp_n", "cmfb")
# bench-only resistors that set the DC point through the switches
DC_OHM = 1e9
# case: (previous residue, this residue) in units of half the swing
CASES = {"to_neg": (1, -1), "to_mid": (-1, 0), "to_pos": (-1, 1)}
HANG_GUARD_S = 900
# the clocked start: a supply ramp, then the stage's clock for this many periods before the case's
# amplify phase, which starts where a phi2 phase does
RAMP_S, PERIODS, PERIOD_S, PHI2_DELAY_S = 1e-6, 40, 80e-9, 40e-9
CLOCKED_T0_S = RAMP_S + PERIODS * PERIOD_S
CLOCKED_GUARD_S = 3600
# the nodes whose operating point at the servo's start the clocked start's capacitors are charged to:
# the network's (the inputs, the summing nodes, the outputs, the switches' inner nodes and the extracted
# array's own); the opamp's start at 0 V. ngspice charges a capacitor at a start without an operating
# point ('uic') to the difference of its nodes' .ic values, taking 0 V for a node without one, even one
# that a source drives, so the inputs are listed too
CHARGED = re.compile(r"^(x_[pn]|in_[pn]|outp|outn|h[sf]_[pn]|xarray\..*)$")
STATE_FILE = "servo_start.ic"
# the clocked start against the servo's, at 32 and 40 ns: differential (uV) and common mode (mV)
START_DIFF_UV, START_CM_MV = 30.0, 5.0
# the bench's method against the reference at 32 ns, in uV
METHOD_BOUND_UV = 20.0


def network(caps, levels, array=None, t0=T0_S):
    """levels: {side: (input before the step, input after)}; array: the extracted array's netlist, or
    None for the sizing result's capacitances; t0: the step's time."""
    lines = [loop.array_cell(array)] if array else []
    for side, out in (("p", "outp"), ("n", "outn")):
        before, after = levels[side]
        lines += [f"vin_{side} in_{side} 0 pwl(0 {before:.6f} {t0:g} {before:.6f} {t0 + EDGE_S:g} {after:.6f})",
                  f"rs_{side} in_{side} hs_{side} {DC_OHM:g}", f"ss_{side} hs_{side} x_{side} closed 0 bench_switch",
                  f"rf_{side} x_{side} hf_{side} {DC_OHM:g}", f"sf_{side} hf_{side} {out} closed 0 bench_switch"]
        lines += loop.capacitors(caps, side, out, array)
    return "\n".join(lines)


def deck(netlist, sizing, corner, ibias_ua, case, method="fast", array=None, keep_state=False):
    """keep_state: write every node's voltage at the start (ngspice's wrnodev) to the run folder."""
    caps, vicm, vocm, swing = loop.network_figures(sizing, corner)
    loop.devices(netlist)
    levels = case_levels(vicm, vocm, swing, case)
    step = METHODS[method]["max_step_s"]
    # the operating point at the start, every node's, for the clocked start
    transient = ["op", f"wrnodev {STATE_FILE}"] if keep_state else []
    transient += measures(T0_S, STOP_S, step) + [f"meas tran start find d at={T0_S / 2:g}"]
    # the settled level last: the operating point at the final input, switches closed
    closed = [f"alter @vin_p[pwl] = [ 0 {levels['p'][1]:.6f} 1 {levels['p'][1]:.6f} ]",
              f"alter @vin_n[pwl] = [ 0 {levels['n'][1]:.6f} 1 {levels['n'][1]:.6f} ]",
              "op", "let settled = v(outp) - v(outn)", "print settled"]
    values = {"T0": f"{T0_S:g}", "T0_EDGE": f"{T0_S + EDGE_S:g}", "SERVO_END": f"{T0_S - 1.0e-9:g}",
              "SERVO_OFF": f"{T0_S - 1.0e-9 + EDGE_S:g}", "PHI1_END": f"{T0_S - 0.6e-9:g}", "PHI1_LOW": f"{T0_S - 0.5e-9:g}",
              "PHI2_HIGH": f"{T0_S + 0.1e-9:g}", "NETWORK": network(caps, levels, array),
              "RUNS": "\n".join(transient + closed)}
    return fill("opamp_settle.sp", netlist, corner, ibias_ua, method, values), levels


def fill(template, netlist, corner, ibias_ua, method, values):
    """A deck from its template: the corner, the cell and the reference current, the given values, and
    the method's options before the control section."""
    text = (HERE / template).read_text()
    common = {"PROCESS": corner.process, "CAP": corner.cap, "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}",
              "CELL": str(Path(netlist).resolve()), "IBIAS": f"{ibias_ua:.6g}u"}
    for key, value in (common | values).items():
        text = text.replace("{" + key + "}", value)
    if METHODS[method]["options"]:
        text = text.replace(".control", METHODS[method]["options"] + "\n.control", 1)
    return text


def measures(t0, stop, step, uic=False):
    """The transient and its measures from an amplify phase that starts at t0: the differential output
    and its common mode at each time, each watched node's extremes and the supply current. uic: start
    from the initial conditions, not an operating point."""
    lines = [f"tran {step:g} {stop:g} 0 {step:g}" + (" uic" if uic else ""), "let d = v(outp) - v(outn)",
             "let cm = (v(outp) + v(outn)) / 2"]
    lines += [f"meas tran at_{t}ns find d at={t0 + t * 1e-9:g}" for t in TIMES_NS]
    lines += [f"meas tran cm_{t}ns find cm at={t0 + t * 1e-9:g}" for t in TIMES_NS]
    window = f"from={t0 + SETTLE_IN_S:g} to={stop - 2 * step:g}"
    for k, node in enumerate(WATCHED):
        lines += [f"meas tran high_{k} max v({node}) {window}", f"meas tran low_{k} min v({node}) {window}"]
    lines += [f"meas tran supply_dc find i(vdd) at={t0 - T0_S / 2:g}", f"meas tran supply_high max i(vdd) {window}",
              f"meas tran supply_low min i(vdd) {window}"]
    return lines


def start_state(path):
    """{node: V} of the network's nodes (CHARGED) from a state file that wrnodev wrote; a missing or
    garbled file, or one without the summing nodes and outputs, fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise loop.BenchError(f"state file {path}: {error.strerror}") from None
    state = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if not found:
            raise loop.BenchError(f"state file {path}: cannot read the line '{line.strip()}'")
        try:
            value = float(found[2])
        except ValueError:
            raise loop.BenchError(f"state file {path}: {found[2]} is not a number") from None
        if CHARGED.match(found[1]):
            state[found[1]] = value
    missing = [node for node in ("x_p", "x_n", "outp", "outn") if node not in state]
    if missing:
        raise loop.BenchError(f"state file {path}: no {missing[0]}")
    return state


def clocked_deck(netlist, sizing, corner, ibias_ua, case, initial, method="fast", array=None):
    """The clocked start of a case: the opamp from 0 V through the supply ramp and 40 clock periods, the
    network's capacitors charged to the servo start's operating point (initial: {node: V})."""
    caps, vicm, vocm, swing = loop.network_figures(sizing, corner)
    loop.devices(netlist)
    levels = case_levels(vicm, vocm, swing, case)
    step = METHODS[method]["max_step_s"]
    stop = CLOCKED_T0_S + STOP_S - T0_S
    values = {"RAMP": f"{RAMP_S:g}", "T0": f"{CLOCKED_T0_S:g}", "T0_EDGE": f"{CLOCKED_T0_S + EDGE_S:g}",
              "NETWORK": network(caps, levels, array, CLOCKED_T0_S),
              "IC": " ".join(f"v({node})={value:.9f}" for node, value in initial.items()),
              "RUNS": "\n".join(measures(CLOCKED_T0_S, stop, step, uic=True))} | clocks(corner.vdd)
    return fill("opamp_settle_clocked.sp", netlist, corner, ibias_ua, method, values)


def clocks(vdd):
    """{phase: PWL points} of the stage's phases from 0 to the case's amplify phase: phi1 high from 0.5 ns
    to 39.4 ns of each period and phi2 from 40.1 to 79.4 ns (0.1 ns edges), the last phi2 from
    CLOCKED_T0_S to the end of the run."""
    edge = 0.1e-9
    phi1, phi2 = [(0.0, 0.0)], [(0.0, 0.0)]
    start = 0.0
    while start < CLOCKED_T0_S:
        phi1 += [(start + 0.4e-9, 0.0), (start + 0.4e-9 + edge, vdd), (start + 39.4e-9, vdd), (start + 39.4e-9 + edge, 0.0)]
        rise = start + PHI2_DELAY_S
        phi2 += [(rise, 0.0), (rise + edge, vdd)]
        if rise < CLOCKED_T0_S - 1e-12:
            phi2 += [(start + 79.4e-9, vdd), (start + 79.4e-9 + edge, 0.0)]
        start += PERIOD_S

    def text(points, invert=False):
        return " ".join(f"{t:.6g} {(vdd - v) if invert else v:g}" for t, v in points)

    return {"PHI1": text(phi1), "PHI1B": text(phi1, True), "PHI2": text(phi2), "PHI2B": text(phi2, True)}


def case_levels(vicm, vocm, swing, case):
    """{side: (input before the step, input after)} of a case."""
    before, after = CASES[case]

    def level(side, position):
        sign = 1 if side == "p" else -1
        return 2 * vicm - (vocm + sign * position * swing / 2)

    return {side: (level(side, before), level(side, after)) for side in ("p", "n")}


def parse(log, where, clocked=False):
    values = {}
    names = [f"at_{t}ns" for t in TIMES_NS] + [f"cm_{t}ns" for t in TIMES_NS]
    names += [f"{edge}_{k}" for k in range(len(WATCHED)) for edge in ("high", "low")]
    names += ["supply_dc", "supply_high", "supply_low"]
    if not clocked:
        names += ["start", "settled"]
    for name in names:
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise loop.BenchError(f"ngspice printed no {name}; see {where}")
        try:
            values[name] = float(found[1])
        except ValueError:
            raise loop.BenchError(f"{name} = {found[1]} is not a number; see {where}") from None
    return values


def broken(values, vdd):
    """None for a sound run, else what broke it: a watched node outside the rails by the margin, or the
    supply current off its DC value by more than the share, after the first 5 ns."""
    for k, node in enumerate(WATCHED):
        if values[f"high_{k}"] > vdd + RAIL_MARGIN_V or values[f"low_{k}"] < -RAIL_MARGIN_V:
            return f"{node} reaches {values[f'low_{k}']:.3f} to {values[f'high_{k}']:.3f} V, outside the rails"
    dc = abs(values["supply_dc"])
    moved = max(abs(abs(values["supply_high"]) - dc), abs(abs(values["supply_low"]) - dc)) / dc
    if moved > SUPPLY_SHARE:
        return f"the supply current moves {100 * moved:.1f} % from its DC value"
    return None


def method_verdict(fast, reference, case, corner):
    """None when the bench's method agrees with the reference at 32 ns, else the cause."""
    difference = fast[32] - reference[32]
    if abs(difference) <= METHOD_BOUND_UV:
        return None
    return (f"case {case} at {corner}: the bench's method differs from the reference by {difference:+.2f} uV at "
            f"32 ns, beyond +-{METHOD_BOUND_UV:g} uV")


def run_clocked(netlist, sizing, corner, ibias_ua, case, folder, initial, method="fast", array=None):
    text = clocked_deck(netlist, sizing, corner, ibias_ua, case, initial, method, array)
    log, log_path = loop.simulate(text, folder, "opamp_settle_clocked", CLOCKED_GUARD_S)
    values = parse(log, log_path, clocked=True)
    failure = broken(values, corner.vdd)
    if failure:
        raise loop.BenchError(f"broken clocked run at {corner.name}, case {case}: {failure}; see {log_path}")
    return values


def start_differences(servo, clocked):
    """{time: (differential, common mode)} of the clocked start less the servo's, in uV and mV."""
    return {t: ((clocked[f"at_{t}ns"] - servo[f"at_{t}ns"]) * 1e6, (clocked[f"cm_{t}ns"] - servo[f"cm_{t}ns"]) * 1e3)
            for t in TIMES_NS}


def start_verdict(differences, case, corner):
    """None when the clocked start agrees with the servo's at every time, else the cause."""
    for t, (diff_uv, cm_mv) in differences.items():
        if abs(diff_uv) > START_DIFF_UV or abs(cm_mv) > START_CM_MV:
            return (f"case {case} at {corner}: after {PERIODS} clocked periods the output differs from the servo's "
                    f"start by {diff_uv:+.2f} uV differential and {cm_mv:+.3f} mV common mode at {t} ns, beyond "
                    f"+-{START_DIFF_UV:g} uV and +-{START_CM_MV:g} mV")
    return None


def errors(values):
    """{time: differential error (uV) against the settled level}."""
    return {t: (values[f"at_{t}ns"] - values["settled"]) * 1e6 for t in TIMES_NS}


def run(netlist, sizing, corner, ibias_ua, case, folder, method="fast", array=None, keep_state=False):
    text, _ = deck(netlist, sizing, corner, ibias_ua, case, method, array, keep_state)
    log, log_path = loop.simulate(text, folder, "opamp_settle", HANG_GUARD_S)
    values = parse(log, log_path)
    failure = broken(values, corner.vdd)
    if failure:
        raise loop.BenchError(f"broken run at {corner.name}, case {case}: {failure}; see {log_path}")
    return values


def main(argv=None):
    parser = loop.arguments(__doc__, "settle")
    parser.add_argument("--method", choices=sorted(METHODS), default="fast",
                        help="the transient's method: the bench's own (10 ps steps), the reference (2 ps, reltol 1e-5) "
                        "or coarse (50 ps)")
    parser.add_argument("--compare", action="store_true",
                        help="run both methods and fail where they differ by more than 20 uV at 32 ns")
    parser.add_argument("--clocked", choices=sorted(CASES),
                        help="run this case from the servo's start and after 40 clocked periods from a 1 us supply "
                        "ramp, and fail where they differ by more than 30 uV differential or 5 mV common mode")
    args = parser.parse_args(argv)
    methods = ["fast", "reference"] if args.compare else [args.method]
    try:
        corner, ibias, folder = loop.prepare(args, "settle")
        if args.clocked:
            return clocked_start(args, corner, ibias, folder)
        for case in CASES:
            found = {}
            for method in methods:
                values = run(args.netlist, args.sizing, corner, ibias, case, folder / f"{case}_{method}", method, args.array)
                found[method] = errors(values)
                tag = "" if method == "fast" else f".{method}"
                for t, error in found[method].items():
                    print(f"settle.{case}{tag}.error_{t}ns_uv = {error:.3f}")
                    print(f"settle.{case}{tag}.cm_{t}ns_v = {values[f'cm_{t}ns']:.5f}")
                print(f"settle.{case}{tag}.step_v = {values['settled'] - values['start']:.6f}")
            if args.compare:
                print(f"settle.{case}.method_difference_32ns_uv = {found['fast'][32] - found['reference'][32]:.3f}")
                failure = method_verdict(found["fast"], found["reference"], case, corner.name)
                if failure:
                    raise loop.BenchError(failure)
    except (loop.BenchError, CanardError) as error:
        print(f"opamp_settle: {error}", file=sys.stderr)
        return 1
    return 0


def clocked_start(args, corner, ibias, folder):
    case = args.clocked
    servo_folder = folder / f"{case}_{args.method}"
    servo = run(args.netlist, args.sizing, corner, ibias, case, servo_folder, args.method, args.array, keep_state=True)
    initial = start_state(servo_folder / STATE_FILE)
    clocked = run_clocked(args.netlist, args.sizing, corner, ibias, case, folder / f"{case}_{args.method}_clocked", initial,
                          args.method, args.array)
    differences = start_differences(servo, clocked)
    for t, (diff_uv, cm_mv) in differences.items():
        print(f"settle.clocked.{case}.error_{t}ns_uv = {(clocked[f'at_{t}ns'] - servo['settled']) * 1e6:.3f}")
        print(f"settle.clocked.{case}.diff_{t}ns_uv = {diff_uv:.3f}")
        print(f"settle.clocked.{case}.cm_{t}ns_mv = {cm_mv:.4f}")
    failure = start_verdict(differences, case, corner.name)
    if failure:
        raise loop.BenchError(failure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
