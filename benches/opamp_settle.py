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
# the transient's method: the bench's own, and the reference it is checked against
METHODS = {"fast": {"max_step_s": 10e-12, "options": ""},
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
# the bench's method against the reference at 32 ns, in uV
METHOD_BOUND_UV = 20.0


def network(caps, levels):
    """levels: {side: (input before the step, input after)}."""
    lines = []
    for side, out in (("p", "outp"), ("n", "outn")):
        before, after = levels[side]
        lines += [f"vin_{side} in_{side} 0 pwl(0 {before:.6f} {T0_S:g} {before:.6f} {T0_S + EDGE_S:g} {after:.6f})",
                  f"cs_{side} in_{side} x_{side} {caps['cs']:.6e}",
                  f"cf_{side} x_{side} {out} {caps['cf']:.6e}",
                  f"cp_{side} x_{side} 0 {caps['cp']:.6e}",
                  f"cl_{side} {out} 0 {caps['cl']:.6e}",
                  f"rs_{side} in_{side} hs_{side} {DC_OHM:g}", f"ss_{side} hs_{side} x_{side} closed 0 bench_switch",
                  f"rf_{side} x_{side} hf_{side} {DC_OHM:g}", f"sf_{side} hf_{side} {out} closed 0 bench_switch"]
    return "\n".join(lines)


def deck(netlist, sizing, corner, ibias_ua, case, method="fast"):
    caps, vicm, vocm, swing = loop.network_figures(sizing, corner)
    loop.devices(netlist)
    before, after = CASES[case]

    def level(side, position):
        sign = 1 if side == "p" else -1
        return 2 * vicm - (vocm + sign * position * swing / 2)

    levels = {side: (level(side, before), level(side, after)) for side in ("p", "n")}
    step = METHODS[method]["max_step_s"]
    transient = [f"tran {step:g} {STOP_S:g} 0 {step:g}", "let d = v(outp) - v(outn)",
                 "let cm = (v(outp) + v(outn)) / 2",
                 f"meas tran start find d at={T0_S / 2:g}"]
    transient += [f"meas tran at_{t}ns find d at={T0_S + t * 1e-9:g}" for t in TIMES_NS]
    transient += [f"meas tran cm_{t}ns find cm at={T0_S + t * 1e-9:g}" for t in TIMES_NS]
    window = f"from={T0_S + SETTLE_IN_S:g} to={STOP_S - 2 * step:g}"
    for k, node in enumerate(WATCHED):
        transient += [f"meas tran high_{k} max v({node}) {window}", f"meas tran low_{k} min v({node}) {window}"]
    transient += [f"meas tran supply_dc find i(vdd) at={T0_S / 2:g}", f"meas tran supply_high max i(vdd) {window}",
                  f"meas tran supply_low min i(vdd) {window}"]
    # the settled level last: the operating point at the final input, switches closed
    closed = [f"alter @vin_p[pwl] = [ 0 {levels['p'][1]:.6f} 1 {levels['p'][1]:.6f} ]",
              f"alter @vin_n[pwl] = [ 0 {levels['n'][1]:.6f} 1 {levels['n'][1]:.6f} ]",
              "op", "let settled = v(outp) - v(outn)", "print settled"]
    values = {"PROCESS": corner.process, "CAP": corner.cap, "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}",
              "CELL": str(Path(netlist).resolve()), "IBIAS": f"{ibias_ua:.6g}u", "T0": f"{T0_S:g}",
              "T0_EDGE": f"{T0_S + EDGE_S:g}", "SERVO_END": f"{T0_S - 1.0e-9:g}", "SERVO_OFF": f"{T0_S - 1.0e-9 + EDGE_S:g}",
              "PHI1_END": f"{T0_S - 0.6e-9:g}", "PHI1_LOW": f"{T0_S - 0.5e-9:g}",
              "PHI2_HIGH": f"{T0_S + 0.1e-9:g}", "NETWORK": network(caps, levels),
              "RUNS": "\n".join(transient + closed)}
    text = (HERE / "opamp_settle.sp").read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    if METHODS[method]["options"]:
        text = text.replace(".control", METHODS[method]["options"] + "\n.control", 1)
    return text, levels


def parse(log, where):
    values = {}
    names = ["start"] + [f"at_{t}ns" for t in TIMES_NS] + [f"cm_{t}ns" for t in TIMES_NS] + ["settled"]
    names += [f"{edge}_{k}" for k in range(len(WATCHED)) for edge in ("high", "low")]
    names += ["supply_dc", "supply_high", "supply_low"]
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


def errors(values):
    """{time: differential error (uV) against the settled level}."""
    return {t: (values[f"at_{t}ns"] - values["settled"]) * 1e6 for t in TIMES_NS}


def run(netlist, sizing, corner, ibias_ua, case, folder, method="fast"):
    text, _ = deck(netlist, sizing, corner, ibias_ua, case, method)
    log, log_path = loop.simulate(text, folder, "opamp_settle", HANG_GUARD_S)
    values = parse(log, log_path)
    failure = broken(values, corner.vdd)
    if failure:
        raise loop.BenchError(f"broken run at {corner.name}, case {case}: {failure}; see {log_path}")
    return values


def main(argv=None):
    parser = loop.arguments(__doc__, "settle")
    parser.add_argument("--method", choices=sorted(METHODS), default="fast",
                        help="the transient's method: the bench's own (10 ps steps) or the reference (2 ps, reltol 1e-5)")
    parser.add_argument("--compare", action="store_true",
                        help="run both methods and fail where they differ by more than 20 uV at 32 ns")
    args = parser.parse_args(argv)
    methods = sorted(METHODS) if args.compare else [args.method]
    try:
        corner, ibias, folder = loop.prepare(args, "settle")
        for case in CASES:
            found = {}
            for method in methods:
                values = run(args.netlist, args.sizing, corner, ibias, case, folder / f"{case}_{method}", method)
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


if __name__ == "__main__":
    sys.exit(main())
