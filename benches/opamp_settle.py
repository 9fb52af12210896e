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
MAX_STEP_S = 10e-12
# bench-only resistors that set the DC point through the switches
DC_OHM = 1e9
# case: (previous residue, this residue) in units of half the swing
CASES = {"to_neg": (1, -1), "to_mid": (-1, 0), "to_pos": (-1, 1)}
HANG_GUARD_S = 900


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


def deck(netlist, sizing, corner, ibias_ua, case):
    caps, vicm, vocm, swing = loop.network_figures(sizing, corner)
    loop.devices(netlist)
    before, after = CASES[case]

    def level(side, position):
        sign = 1 if side == "p" else -1
        return 2 * vicm - (vocm + sign * position * swing / 2)

    levels = {side: (level(side, before), level(side, after)) for side in ("p", "n")}
    transient = [f"tran {MAX_STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}", "let d = v(outp) - v(outn)",
                 "let cm = (v(outp) + v(outn)) / 2",
                 f"meas tran start find d at={T0_S / 2:g}"]
    transient += [f"meas tran at_{t}ns find d at={T0_S + t * 1e-9:g}" for t in TIMES_NS]
    transient += [f"meas tran cm_{t}ns find cm at={T0_S + t * 1e-9:g}" for t in TIMES_NS]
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
    return text, levels


def parse(log, where):
    values = {}
    names = ["start"] + [f"at_{t}ns" for t in TIMES_NS] + [f"cm_{t}ns" for t in TIMES_NS] + ["settled"]
    for name in names:
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise loop.BenchError(f"ngspice printed no {name}; see {where}")
        try:
            values[name] = float(found[1])
        except ValueError:
            raise loop.BenchError(f"{name} = {found[1]} is not a number; see {where}") from None
    return values


def errors(values):
    """{time: differential error (uV) against the settled level}."""
    return {t: (values[f"at_{t}ns"] - values["settled"]) * 1e6 for t in TIMES_NS}


def run(netlist, sizing, corner, ibias_ua, case, folder):
    text, _ = deck(netlist, sizing, corner, ibias_ua, case)
    log, log_path = loop.simulate(text, folder, "opamp_settle", HANG_GUARD_S)
    return parse(log, log_path)


def main(argv=None):
    args = loop.arguments(__doc__, "settle").parse_args(argv)
    try:
        corner, ibias, folder = loop.prepare(args, "settle")
        for case in CASES:
            values = run(args.netlist, args.sizing, corner, ibias, case, folder / case)
            for t, error in errors(values).items():
                print(f"settle.{case}.error_{t}ns_uv = {error:.3f}")
                print(f"settle.{case}.cm_{t}ns_v = {values[f'cm_{t}ns']:.5f}")
            print(f"settle.{case}.step_v = {values['settled'] - values['start']:.6f}")
    except (loop.BenchError, CanardError) as error:
        print(f"opamp_settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
