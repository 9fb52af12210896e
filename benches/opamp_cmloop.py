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
        f"meas ac t0_db find mag at={START_HZ * 10:g}",
        "meas ac ugf_hz when mag=0 fall=1",
        "meas ac phase_deg find phase when mag=0 fall=1"])


def run(netlist, sizing, corner, ibias_ua, name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell, node = broken_cell(netlist, name)
    (folder / "opamp_probed.spice").write_text(cell)
    text, _ = loop.deck(folder / "opamp_probed.spice", sizing, corner, ibias_ua)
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
            values = run(args.netlist, args.sizing, corner, ibias, name, folder / name)
            print(f"cmloop.{name}.t0_db = {values['t0_db']:.3f}")
            print(f"cmloop.{name}.ugf_mhz = {values['ugf_hz'] / 1e6:.4g}")
            print(f"cmloop.{name}.margin_deg = {values['margin_deg']:.2f}")
    except (loop.BenchError, CanardError) as error:
        print(f"opamp_cmloop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
