#!/usr/bin/env python3
"""Opamp start-up bench: from every node at 0 V, with a 1 us supply and reference-current ramp and the
common-mode loop clocked, the opamp reaches the operating point of the loop-gain bench. Prints each
node at the end and its difference from that operating point, and A0 and T0 at zero output from the
loop-gain bench's operating point seeded (.nodeset) with every node of the cell at the end of the
start-up; fails when a node is off by more than its bound or A0 by more than 1 dB."""

import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from canard import CanardError  # noqa: E402
import opamp_loop as loop  # noqa: E402

RAMP_S = 1e-6
STOP_S = 12e-6
STEP_S = 1e-9
# the stage's phases: 40 ns each, 0.5 ns apart
PERIOD_S, EDGE_S = 80e-9, 0.1e-9
FEEDBACK_OHM = 100e3
LOAD_F = 2e-12
BOUND_MV = 20.0
# the clocked supply current against the operating point's, in per cent
SUPPLY_BOUND_PCT = 2.0
# A0 from the state the start-up reached against the loop-gain bench's, in dB
A0_BOUND_DB = 1.0
# the cell's ports that the start-up and loop-gain benches both name as nets of their own
SEEDED_PORTS = ("outp", "outn", "cmfb")
HANG_GUARD_S = 900


def deck(netlist, sizing, corner, ibias_ua):
    try:
        record = json.loads(Path(sizing).read_text())
        vicm, vocm = record["opamp"]["vicm"], record["corners"][corner.name]["vocm"]
    except OSError as error:
        raise loop.BenchError(f"sizing result {sizing}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise loop.BenchError(f"sizing result {sizing}: no {error} for the start-up bench") from None
    loop.devices(netlist)
    measures = [f"meas tran state_{net} find v(xdut.{net}) at={STOP_S - 2 * STEP_S:g}" for net in internal_nets(netlist)]
    for node in loop.NODES + ("outp", "outn"):
        net = node if node in ("cmfb", "outp", "outn") else f"xdut.{node}"
        measures.append(f"meas tran end_{node} find v({net}) at={STOP_S - 2 * STEP_S:g}")
    # the supply current over the last whole clock period
    measures.append(f"meas tran end_supply avg i(vdd) from={STOP_S - PERIOD_S - 2 * STEP_S:g} to={STOP_S - 2 * STEP_S:g}")
    values = {"PROCESS": corner.process, "CAP": corner.cap, "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}",
              "CELL": str(Path(netlist).resolve()), "RAMP": f"{RAMP_S:g}", "IBIAS": f"{ibias_ua:.6g}u",
              "EDGE": f"{EDGE_S:g}", "HIGH": f"{PERIOD_S / 2 - 0.5e-9 - 2 * EDGE_S:g}", "PERIOD": f"{PERIOD_S:g}",
              "HALF": f"{PERIOD_S / 2:g}", "VIN": f"{2 * vicm - vocm:.6f}", "R": f"{FEEDBACK_OHM:g}", "CL": f"{LOAD_F:g}",
              "STEP": f"{STEP_S:g}", "STOP": f"{STOP_S:g}", "MEASURES": "\n".join(measures)}
    text = (HERE / "opamp_startup.sp").read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    return text


def internal_nets(netlist):
    """The cell's nets that are not ports, from its instance lines (name, nets, model, parameters)."""
    ports, body, _ = loop.spice.subckt(netlist, loop.CELL)
    nets = set()
    for line in body.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) >= 3 and fields[0][0].upper() in "XMCRV":
            nets.update(fields[1:-1] if fields[0][0].upper() in "XM" else fields[1:3])
    return sorted(nets - set(ports) - {"0"})


def seeded(end):
    """.nodeset lines for the loop-gain bench: every node of the cell at the end of the start-up."""
    sets = [f"v(xdut.{name[6:]})={value:.6f}" for name, value in end.items() if name.startswith("state_")]
    sets += [f"v({port})={end[f'end_{port}']:.6f}" for port in SEEDED_PORTS]
    return "\n.nodeset " + " ".join(sets)


def parse(log, where):
    values = {}
    for name, value in re.findall(r"(?m)^((?:end|state)_\w+)\s*=\s*(\S+)", log):
        try:
            values[name] = float(value)
        except ValueError:
            raise loop.BenchError(f"{name} = {value} is not a number; see {where}") from None
    for node in loop.NODES + ("outp", "outn", "supply"):
        if f"end_{node}" not in values:
            raise loop.BenchError(f"ngspice printed no end_{node}; see {where}")
    return values


def compare(end, reference):
    """{node: end value less the operating point's, mV} for every compared node, with the output common
    mode, and (node, difference) of the largest in size."""
    differences = {node: (end[f"end_{node}"] - reference[f"mid_v_{node}"]) * 1e3 for node in loop.NODES}
    differences["output_cm"] = ((end["end_outp"] + end["end_outn"]) - (reference["mid_out_p"] + reference["mid_out_n"])) / 2e-3
    worst = max(differences, key=lambda node: abs(differences[node]))
    return differences, (worst, differences[worst])


def run(netlist, sizing, corner, ibias_ua, folder):
    log, log_path = loop.simulate(deck(netlist, sizing, corner, ibias_ua), folder, "opamp_startup", HANG_GUARD_S)
    return parse(log, log_path)


def main(argv=None):
    args = loop.arguments(__doc__, "startup").parse_args(argv)
    try:
        corner, ibias, folder = loop.prepare(args, "startup")
        reference = loop.run(args.netlist, args.sizing, corner, ibias, folder / "reference", array=args.array)
        end = run(args.netlist, args.sizing, corner, ibias, folder)
        after = loop.run(args.netlist, args.sizing, corner, ibias, folder / "seeded", extra=seeded(end), array=args.array)
    except (loop.BenchError, CanardError) as error:
        print(f"opamp_startup: {error}", file=sys.stderr)
        return 1
    differences, (worst, value) = compare(end, reference)
    for node, difference in differences.items():
        print(f"startup.{node}_mv = {difference:.3f}")
    print(f"startup.worst = {worst}")
    print(f"startup.worst_mv = {value:.3f}")
    clocked = -end["end_supply"] * 1e3
    difference = supply_difference(clocked, reference["mid_supply_ua"] * 1e-3)
    print(f"supply.clocked_ma = {clocked:.4f}")
    print(f"supply.clocked_vs_op_pct = {difference:.3f}")
    a0_difference = after["mid_a0_db"] - reference["mid_a0_db"]
    print(f"startup.a0_db = {after['mid_a0_db']:.4f}")
    print(f"startup.a0_difference_db = {a0_difference:.4f}")
    print(f"startup.t0_difference_db = {after['mid_t0_db'] - reference['mid_t0_db']:.4f}")
    failure = (verdict(worst, value, corner.name) or supply_verdict(difference, corner.name)
               or a0_verdict(a0_difference, corner.name))
    if failure:
        print(f"opamp_startup: {failure}", file=sys.stderr)
        return 1
    return 0


def supply_difference(clocked_ma, op_ma):
    return 100 * (clocked_ma - op_ma) / op_ma


def supply_verdict(difference, corner):
    if abs(difference) <= SUPPLY_BOUND_PCT:
        return None
    return (f"the clocked supply current differs from the operating point's by {difference:+.2f} %, beyond "
            f"+-{SUPPLY_BOUND_PCT:g} % at {corner}")


def a0_verdict(difference, corner):
    if abs(difference) <= A0_BOUND_DB:
        return None
    return (f"A0 from the state after the start-up differs from the loop-gain bench's by {difference:+.2f} dB, beyond "
            f"+-{A0_BOUND_DB:g} dB at {corner}")


def verdict(worst, value, corner):
    """None when the node that is furthest off stays within the bound, else the cause."""
    if abs(value) <= BOUND_MV:
        return None
    return (f"{worst} ends {value:+.1f} mV from the operating point, beyond +-{BOUND_MV:g} mV "
            f"({STOP_S * 1e6:g} us after a {RAMP_S * 1e6:g} us ramp at {corner})")


if __name__ == "__main__":
    sys.exit(main())
