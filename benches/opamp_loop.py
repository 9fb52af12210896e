#!/usr/bin/env python3
"""Opamp loop-gain bench: T0 of the opamp cell in the amplify-phase network at zero output and at both
ends of the swing, by a differential Middlebrook double injection at the input pair's gates, with the
loop's unity-gain frequency and phase margin, the opamp's gain A0 in that network, each stack device's
Vds - Vdsat and the supply current at each point. The network is the extracted capacitor array
(--array) or, without it, the sizing result's capacitances."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))  # this tree's canard, also in signoff's patched copies

from canard import CanardError, spice  # noqa: E402
from canard.params import MOS_L_MIN_UM  # noqa: E402
from canard.sizing.spec import design, specification  # noqa: E402

CELL = "opamp"
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmfb", "ibias", "phi1", "phi1b", "phi2", "phi2b"]
BENCH_NETS = {"vdd": "vdd", "vss": "0", "inp": "g_p", "inn": "g_n", "outp": "outp", "outn": "outn", "cmfb": "cmfb",
              "ibias": "ibias", "phi1": "phi1", "phi1b": "phi1b", "phi2": "phi2", "phi2b": "phi2b"}
FREQUENCY_HZ = 100
# the probe's sweep: T0 and A0 at its first point, the unity-gain crossing further up
STOP_HZ, PER_DECADE = 10e9, 20
ARRAY = "cap_array"
ARRAY_PORTS = ["sum_p", "sum_n", "cs1_p", "cs2_p", "cf_p", "cs1_n", "cs2_n", "cf_n", "vss"]
# the array's ports in the amplify phase: the summing nodes, both input groups on the input level (the
# references' sources are AC ground), the feedback groups on the outputs
ARRAY_NETS = {"sum_p": "x_p", "sum_n": "x_n", "cs1_p": "in_p", "cs2_p": "in_p", "cf_p": "outp",
              "cs1_n": "in_n", "cs2_n": "in_n", "cf_n": "outn", "vss": "0"}
# series R and L across each capacitor: the DC point at DC, open at the probe frequency
DC_OHM, DC_HENRY = 1e9, 1e9
POINTS = (("neg", -1), ("mid", 0), ("pos", 1))
# nodes printed at each point, and compared after a start-up (fold nodes, cascode gates, common-mode control)
NODES = ("f_p", "f_n", "q_p", "q_n", "gn_p", "gn_n", "gp_p", "gp_n", "bn_f_p", "bn_f_n", "bp_q_p", "bp_q_n", "cmfb")
# the supply current's branches, from vdd: {branch: devices whose drain current it is}
BRANCHES = {"main": ("XMtail", "XMsource_p", "XMsource_cm_p", "XMsource_n", "XMsource_cm_n"),
            "booster_ncasc": ("XMbn_tail", "XMbn_source_p", "XMbn_source_n"),
            "booster_ncasc_loop": ("XMbn_cmtail_p", "XMbn_cmtail_n"),
            "booster_pcasc": ("XMbp_source_p", "XMbp_source_cm_p", "XMbp_source_n", "XMbp_source_cm_n"),
            "booster_pcasc_loop": ("XMbp_cm", "XMbp_dummy")}
# the stack devices whose Vds - Vdsat is printed: the main amplifier and each booster's
STACK = re.compile(r"^XM((input|tail|sink|source|ncasc|pcasc)(_[pn])?|b[np]_(input|tail|sink|source|ncasc|pcasc)(_[pn])?)$")
HANG_GUARD_S = 300


class BenchError(Exception):
    pass


def kinds(netlist):
    """{device name: nmos or pmos} of every MOS device of the cell. A device shorter than the kit's
    shortest channel makes the run invalid (the model is not made for it), and so does a length that
    cannot be read."""
    _, body, _ = spice.subckt(netlist, CELL)
    found = {}
    for fields in (line.split() for line in body.splitlines()):
        if len(fields) >= 6 and fields[0].upper().startswith("XM"):
            found[fields[0]] = fields[5][-4:]
            length = re.search(r"(?i)\bl=([0-9.eE+-]+)u\b", " ".join(fields[6:]))
            if not length:
                raise BenchError(f"netlist {netlist}: {fields[0]} has no length in um")
            if float(length[1]) < MOS_L_MIN_UM - 1e-9:
                raise BenchError(f"netlist {netlist}: {fields[0]} has L = {float(length[1]):g} um, under the kit's "
                                 f"shortest {MOS_L_MIN_UM:g} um: the run is invalid")
    missing = [name for devices in BRANCHES.values() for name in devices if name not in found]
    if missing:
        raise BenchError(f"netlist {netlist}: no device {missing[0]} in {CELL}")
    return found


def devices(netlist):
    """{device name: (kind, drain, source)} of the cell's stack devices, nets named as the bench sees them."""
    ports, body, _ = spice.subckt(netlist, CELL)
    if ports != PORTS:
        raise BenchError(f"netlist {netlist}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    def net(name):
        return BENCH_NETS[name] if name in BENCH_NETS else f"xdut.{name}"

    found = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].upper().startswith("XM") and STACK.match(fields[0]):
            kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(fields[5])
            if kind is None:
                raise BenchError(f"netlist {netlist}: {fields[0]} is a {fields[5]}, not an lv MOS")
            found[fields[0]] = (kind, net(fields[1]), net(fields[3]))
    if "XMinput_p" not in found:
        raise BenchError(f"netlist {netlist}: no input device XMinput_p in {CELL}")
    return found


def array_cell(array):
    """The extracted array's instance in the amplify-phase network, its ports checked."""
    ports, body, _ = spice.subckt(array, ARRAY, "extracted array")
    if sorted(ports) != sorted(ARRAY_PORTS):
        raise BenchError(f"extracted array {array}: {ARRAY} has ports {' '.join(ports)}, not {' '.join(ARRAY_PORTS)}")
    if not re.search(r"(?im)^x\S*\s+\S+\s+\S+\s+cap_cmim\b", body):
        raise BenchError(f"extracted array {array}: {ARRAY} holds no cap_cmim")
    return f'.include "{Path(array).resolve()}"\nxarray {" ".join(ARRAY_NETS[port] for port in ports)} {ARRAY}'


def capacitors(caps, side, out, array):
    """One side's capacitors: the sizing result's Cs, Cf and array Cp, or none where the extracted array
    holds them; the load outside the array either way."""
    lines = [] if array else [f"cs_{side} in_{side} x_{side} {caps['cs']:.6e}", f"cf_{side} x_{side} {out} {caps['cf']:.6e}",
                              f"cp_{side} x_{side} 0 {caps['cp']:.6e}"]
    return lines + [f"cl_{side} {out} 0 {caps['cl']:.6e}"]


def network(caps, vin, array=None):
    lines = [array_cell(array)] if array else []
    for side, out in (("p", "outp"), ("n", "outn")):
        lines += [f"vin_{side} in_{side} 0 {vin[side]:.6f}",
                  f"rs_{side} in_{side} ls_{side} {DC_OHM:g}", f"ls_{side} ls_{side} x_{side} {DC_HENRY:g}",
                  f"rf_{side} x_{side} lf_{side} {DC_OHM:g}", f"lf_{side} lf_{side} {out} {DC_HENRY:g}",
                  f"vprobe_{side} x_{side} g_{side} dc 0 ac {0.5 if side == 'p' else -0.5}",
                  f"iprobe_{side} 0 g_{side} dc 0 ac 0"] + capacitors(caps, side, out, array)
    return "\n".join(lines)


def points(stack, levels, kinds):
    """The control script: for each output point an operating point and the two injections."""
    lines = []
    for k, (label, (vin_p, vin_n)) in enumerate(levels.items()):
        lines += [f"alter vin_p dc = {vin_p:.6f}", f"alter vin_n dc = {vin_n:.6f}",
                  "alter vprobe_p ac = 0.5", "alter vprobe_n ac = -0.5", "alter iprobe_p ac = 0", "alter iprobe_n ac = 0",
                  "op",
                  f"let {label}_out_p = v(outp)", f"let {label}_out_n = v(outn)", f"let {label}_supply_ua = -i(vdd) * 1e6",
                  f"let {label}_error_uv = (v(g_p) - v(g_n)) * 1e6", f"print {label}_error_uv",
                  f"let {label}_gm_input_us = @n.xdut.xminput_p.nsg13_lv_{stack['XMinput_p'][0]}[gm] * 1e6",
                  f"print {label}_out_p", f"print {label}_out_n", f"print {label}_supply_ua", f"print {label}_gm_input_us"]
        for node in NODES:
            lines += [f"let {label}_v_{node} = {_volt(node if node == 'cmfb' else 'xdut.' + node)}", f"print {label}_v_{node}"]
        if label == "mid":
            for devices in BRANCHES.values():
                for name in devices:
                    lines += [f"let mid_id_{name.lower()}_ua = abs(@n.xdut.{name.lower()}.nsg13_lv_{kinds[name]}[ids]) * 1e6",
                              f"print mid_id_{name.lower()}_ua"]
        for name, (kind, drain, source) in stack.items():
            model = f"@n.xdut.{name.lower()}.nsg13_lv_{kind}"
            lines += [f"let {label}_{name.lower()}_margin_mv = (abs({_volt(drain)} - {_volt(source)}) - abs({model}[vdss])) * 1e3",
                      f"print {label}_{name.lower()}_margin_mv"]
        sweep = f"ac dec {PER_DECADE} {FREQUENCY_HZ} {STOP_HZ:g}"
        lines += [sweep,
                  "let tv = -(v(x_p) - v(x_n)) / (v(g_p) - v(g_n))",
                  # the opamp's gain from its gates to its outputs, loaded by the network
                  f"let {label}_a0_db = db(-(v(outp)[0] - v(outn)[0]) / (v(g_p)[0] - v(g_n)[0]))",
                  f"print {label}_a0_db",
                  "alter vprobe_p ac = 0", "alter vprobe_n ac = 0", "alter iprobe_p ac = 0.5", "alter iprobe_n ac = -0.5",
                  sweep,
                  # current through the probe sources from the network side into the gates
                  "let ix = i(vprobe_p) - i(vprobe_n)",
                  "let ti = -ix / (1 + ix)",
                  # ngspice numbers the ac plots in order: the voltage injection of point k is ac(2k+1)
                  f"let tv = ac{2 * k + 1}.tv",
                  "let t = (tv * ti - 1) / (tv + ti + 2)",
                  "let mag = db(t)", "let phase = 180 / pi * cph(t)",
                  f"let {label}_t0_db = mag[0]",
                  f"print {label}_t0_db",
                  f"meas ac {label}_ugf_hz when mag=0 fall=1",
                  f"meas ac {label}_phase_deg find phase when mag=0 fall=1"]
    return "\n".join(lines)


def _volt(net):
    return "0" if net == "0" else f"v({net})"


def corner_of(name, limits):
    return specification(limits).corner(name)


def network_figures(sizing, corner):
    """(capacitors, input common mode, output common mode, swing) of the amplify-phase network at a
    corner, from the sizing result. The load outside the array leaves out the common-mode loop's sense
    capacitor, which the cell holds."""
    try:
        record = json.loads(Path(sizing).read_text())
        figures = record["corners"][corner.name]
        sense = design(record["design_file"]["path"]).cmfb_sense_ff
        caps = {"cs": figures["cs_pf"] * 1e-12, "cf": figures["cf_pf"] * 1e-12, "cp": figures["cp_array_ff"] * 1e-15,
                "cl": (figures["c_external_ff"] - sense) * 1e-15}
        return caps, record["opamp"]["vicm"], figures["vocm"], record["swing_v"]
    except OSError as error:
        raise BenchError(f"sizing result {sizing}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"sizing result {sizing}: no {error} for the opamp's benches") from None


def deck(netlist, sizing, corner, ibias_ua, extra="", array=None):
    """The bench deck at one corner, from the sizing result's input common mode and swing, and its
    capacitors or the extracted array's (array: its netlist)."""
    caps, vicm, vocm, swing = network_figures(sizing, corner)
    stack = devices(netlist)
    # each input level puts its side's output at the point, the summing nodes at the input common mode
    levels = {label: (2 * vicm - (vocm + sign * swing / 2), 2 * vicm - (vocm - sign * swing / 2)) for label, sign in POINTS}
    text = (HERE / "opamp_loop.sp").read_text()
    for key, value in (("PROCESS", corner.process), ("CAP", corner.cap), ("TEMP", f"{corner.temp:g}"), ("VDD", f"{corner.vdd:g}"),
                       ("IBIAS", f"{ibias_ua:.6g}u"), ("CELL", str(Path(netlist).resolve())),
                       ("NETWORK", network(caps, {"p": levels["mid"][0], "n": levels["mid"][1]}, array) + extra),
                       ("POINTS", points(stack, levels, kinds(netlist)))):
        text = text.replace("{" + key + "}", value)
    return text, stack


def parse(log, stack, where):
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number; see {where}") from None
    expected = [f"{label}_{item}" for label, _ in POINTS
                for item in ["out_p", "out_n", "error_uv", "supply_ua", "gm_input_us", "t0_db", "a0_db", "ugf_hz", "phase_deg"]
                + [f"v_{node}" for node in NODES] + [f"{name.lower()}_margin_mv" for name in stack]]
    for name in expected:
        if name not in values:
            raise BenchError(f"ngspice printed no {name} (no unity-gain crossing?); see {where}")
    for label, _ in POINTS:
        values[f"{label}_margin_deg"] = 180 + values[f"{label}_phase_deg"]
    return values


def split(values):
    """The supply current's branches at zero output (uA), the bias network taking what is left."""
    out = {branch: sum(values[f"mid_id_{name.lower()}_ua"] for name in devices) for branch, devices in BRANCHES.items()}
    out["bias"] = values["mid_supply_ua"] - sum(out.values())
    return out


def static_a0(values):
    """The opamp's gain (dB) from the closed loop's static error between zero output and the positive
    end: the differential output's change over the change of the error voltage across the input pair's
    gates, from the two operating points (the mean gain over that half of the swing)."""
    change = (values["pos_out_p"] - values["pos_out_n"]) - (values["mid_out_p"] - values["mid_out_n"])
    error = (values["pos_error_uv"] - values["mid_error_uv"]) * 1e-6
    # outp moves against inp, so a gain has the output's change and the error's of opposite signs
    if not change * error < 0:
        raise BenchError(f"the output moves {change:.4g} V for an error of {error:.4g} V between zero output and "
                         "the positive end, which is no gain")
    return 20 * math.log10(-change / error)


def static_t0(values):
    """T0 from the static error's gain and the capacitive network's feedback factor at zero output (T0
    less A0 of the double injection there, in dB)."""
    return static_a0(values) + values["mid_t0_db"] - values["mid_a0_db"]


def least(values):
    """(point, T0) of the least T0 over the output points."""
    label = min((label for label, _ in POINTS), key=lambda label: values[f"{label}_t0_db"])
    return label, values[f"{label}_t0_db"]


def simulate(text, folder, name, guard_s=HANG_GUARD_S):
    """Runs one deck in its own folder beside the kit's .spiceinit: (log text, log path). A failed run,
    an error line or a time-out fails with the log named."""
    try:
        return spice.run_batch(text, folder, name, guard_s)
    except CanardError as error:
        raise BenchError(str(error)) from None


def run(netlist, sizing, corner, ibias_ua, folder, extra="", array=None):
    """extra: bench-only lines added to the network (a test's load); array: the extracted array's netlist."""
    text, stack = deck(netlist, sizing, corner, ibias_ua, extra, array)
    log, log_path = simulate(text, folder, "opamp_loop")
    return parse(log, stack, log_path)


def arguments(description, name):
    """The benches' common options, read: (corner, netlist, sizing, reference current, run folder)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", required=True, help="a corner of the limits file (tt, ss_hot, ff_cold)")
    parser.add_argument("--netlist", default="build/netlist/opamp.spice", help="the opamp cell (make netlist)")
    parser.add_argument("--sizing", default="build/sizing/stage.json", help="the sizing result (make size)")
    parser.add_argument("--limits", default=str(HERE.parent / "signoff" / "stage.limits.toml"), help="the specification")
    parser.add_argument("--folder", help=f"run folder (default build/opamp/{name}_<corner>)")
    parser.add_argument("--array", help="the extracted capacitor array (signoff extract signoff/stage.toml cap_array "
                        "writes build/extracted/cap_array.spice); without it the sizing result's capacitances")
    return parser


def prepare(args, name):
    from canard import netlist as cells, params
    ibias = cells.opamp_ibias_ua(params.opamp(args.sizing))
    return corner_of(args.corner, args.limits), ibias, Path(args.folder or f"build/opamp/{name}_{args.corner}")


def main(argv=None):
    args = arguments(__doc__, "loop").parse_args(argv)
    try:
        corner, ibias, folder = prepare(args, "loop")
        values = run(args.netlist, args.sizing, corner, ibias, folder, array=args.array)
        static = {"a0": static_a0(values), "t0": static_t0(values)}
    except (BenchError, CanardError) as error:
        print(f"opamp_loop: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    label, t0 = least(values)
    print(f"loopgain.t0_db = {t0:.4f}")
    print(f"loopgain.t0_point = {label}")
    print(f"loopgain.ugf_mhz = {values[f'{label}_ugf_hz'] / 1e6:.4f}")
    print(f"loopgain.pm_deg = {values[f'{label}_margin_deg']:.3f}")
    print(f"loopgain.a0_min_db = {min(values[f'{point}_a0_db'] for point, _ in POINTS):.4f}")
    print(f"loopgain.static_a0_db = {static['a0']:.4f}")
    print(f"loopgain.static_t0_db = {static['t0']:.4f}")
    for branch, value in split(values).items():
        print(f"supply.{branch}_ua = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
