#!/usr/bin/env python3
"""Opamp common-mode loop bench: the loop gain of each common-mode loop (each booster's and the main
one through its sense capacitors) by a Middlebrook double injection at the gates its control node
drives, in the loop-gain bench's network at zero output: T0, unity-gain frequency and phase margin."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from canard import CanardError  # noqa: E402
import opamp_loop as loop  # noqa: E402

# loop name: (control node, the devices whose gates the probe moves off it)
LOOPS = {"booster_n": ("bn_cm", r"XMbn_sink_cm_[pn]"), "booster_p": ("bp_cm", r"XMbp_source_cm_[pn]"),
         "main": ("cmfb", r"XMsource_cm_[pn]")}
START_HZ, STOP_HZ, PER_DECADE = 100, 3e9, 40
# the second simulation: the nodes each loop holds, where a common-mode current is injected, and the
# frequency at which both methods are read
SENSED = {"booster_n": ("f_p", "f_n"), "booster_p": ("q_p", "q_n"), "main": ("outp", "outn")}
SECOND_HZ = 1e3
# a capacitor that shorts the control node at the second simulation's frequency and leaves the DC point
SHORT_F = 1.0


def broken_cell(netlist, name):
    """The cell with the loop opened between its control node and the gates it drives, and the probe's
    voltage and current sources in the opening."""
    node, devices = LOOPS[name]
    text = Path(netlist).read_text()
    pattern = re.compile(rf"(?m)^({devices}\s+\S+\s+){re.escape(node)}(\s)")
    text, count = pattern.subn(r"\1probe_gate\2", text)
    if count != 2:
        raise loop.BenchError(f"netlist {netlist}: {count} devices match {devices} on {node}, not 2")
    head = re.search(r"(?m)^\.subckt opamp .*$", text)
    if not head:
        raise loop.BenchError(f"netlist {netlist}: no subcircuit opamp")
    probe = f"\nvprobe_cm {node} probe_gate dc 0 ac 1\niprobe_cm 0 probe_gate dc 0 ac 0"
    return text[:head.end()] + probe + text[head.end():], node


def injected_cell(netlist, name):
    """The cell with a common-mode current source on each node the loop holds, and a capacitor from
    the loop's control node to ground that starts at a negligible value."""
    node, _ = LOOPS[name]
    text = Path(netlist).read_text()
    head = re.search(r"(?m)^\.subckt opamp .*$", text)
    if not head:
        raise loop.BenchError(f"netlist {netlist}: no subcircuit opamp")
    for sensed in SENSED[name]:
        if not re.search(rf"(?m)^\S+(\s+\S+)*\s{re.escape(sensed)}(\s|$)", text[head.end():]):
            raise loop.BenchError(f"netlist {netlist}: no node {sensed} in opamp")
    lines = [f"iinject_{k} 0 {sensed} dc 0 ac 0" for k, sensed in enumerate(SENSED[name])]
    lines.append(f"cshort_cm {node} 0 1e-21")
    return text[:head.end()] + "\n" + "\n".join(lines) + text[head.end():]


def second_control(name):
    """The common-mode response of the held nodes to the injected current, with the loop and with its
    control node shorted: their ratio is 1 + T."""
    first, other = (f"v({n})" if n in ("outp", "outn") else f"v(xdut.{n})" for n in SENSED[name])
    sweep = f"ac lin 1 {SECOND_HZ:g} {SECOND_HZ:g}"
    return "\n".join([
        "alter vprobe_p ac = 0", "alter vprobe_n ac = 0",
        "alter @i.xdut.iinject_0[acmag] = 1", "alter @i.xdut.iinject_1[acmag] = 1",
        sweep, f"let closed = ({first} + {other}) / 2",
        f"alter @c.xdut.cshort_cm[capacitance] = {SHORT_F:g}",
        sweep, f"let opened = ({first} + {other}) / 2",
        "let second_t_db = db(opened / ac1.closed - 1)", "print second_t_db",
        "let ratio_phase_deg = 180 / pi * cph(opened / ac1.closed)", "print ratio_phase_deg"])


def run_second(netlist, sizing, corner, ibias_ua, name, folder, array=None):
    """T (dB) of a loop at the second simulation's frequency, from the injected common-mode current."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "opamp_injected.spice").write_text(injected_cell(netlist, name))
    text, _ = loop.deck(folder / "opamp_injected.spice", sizing, corner, ibias_ua, array=array)
    text = text[:text.index(".control")] + ".control\nset num_threads=1\n" + second_control(name) + "\n.endc\n.end\n"
    log, log_path = loop.simulate(text, folder, "opamp_cmloop_second")
    found = re.search(r"(?m)^second_t_db\s*=\s*(\S+)", log)
    if not found:
        raise loop.BenchError(f"ngspice printed no second_t_db; see {log_path}")
    try:
        return float(found[1])
    except ValueError:
        raise loop.BenchError(f"second_t_db = {found[1]} is not a number; see {log_path}") from None


def control(node):
    return "\n".join([
        "op", "alter vprobe_p ac = 0", "alter vprobe_n ac = 0",
        f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"let tv = -v({'cmfb' if node == 'cmfb' else 'xdut.' + node}) / v(xdut.probe_gate)",
        "alter @v.xdut.vprobe_cm[acmag] = 0", "alter @i.xdut.iprobe_cm[acmag] = 1",
        f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "let ix = i(v.xdut.vprobe_cm)", "let ti = -ix / (1 + ix)",
        "let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)",
        "let mag = db(t)", "let phase = 180 / pi * cph(t)",
        f"meas ac t0_db find mag at={SECOND_HZ:g}",
        "meas ac ugf_hz when mag=0 fall=1",
        "meas ac phase_deg find phase when mag=0 fall=1"])


def run(netlist, sizing, corner, ibias_ua, name, folder, array=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell, node = broken_cell(netlist, name)
    (folder / "opamp_probed.spice").write_text(cell)
    text, _ = loop.deck(folder / "opamp_probed.spice", sizing, corner, ibias_ua, array=array)
    text = text[:text.index(".control")] + ".control\nset num_threads=1\n" + control(node) + "\n.endc\n.end\n"
    log, log_path = loop.simulate(text, folder, "opamp_cmloop")
    return parse(log, log_path)


def parse(log, where):
    values = {}
    for name in ("t0_db", "ugf_hz", "phase_deg"):
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise loop.BenchError(f"ngspice printed no {name} (no unity-gain crossing?); see {where}")
        try:
            values[name] = float(found[1])
        except ValueError:
            raise loop.BenchError(f"{name} = {found[1]} is not a number; see {where}") from None
    values["margin_deg"] = 180 + values.pop("phase_deg")
    return values


def main(argv=None):
    args = loop.arguments(__doc__, "cmloop").parse_args(argv)
    try:
        corner, ibias, folder = loop.prepare(args, "cmloop")
        for name in LOOPS:
            values = run(args.netlist, args.sizing, corner, ibias, name, folder / name, args.array)
            print(f"cmloop.{name}.t0_db = {values['t0_db']:.3f}")
            print(f"cmloop.{name}.ugf_mhz = {values['ugf_hz'] / 1e6:.4g}")
            print(f"cmloop.{name}.margin_deg = {values['margin_deg']:.2f}")
            second = run_second(args.netlist, args.sizing, corner, ibias, name, folder / f"{name}_second", args.array)
            print(f"cmloop.{name}.second_t0_db = {second:.3f}")
    except (loop.BenchError, CanardError) as error:
        print(f"opamp_cmloop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
