#!/usr/bin/env python3
"""Opamp loop-gain bench: T0 of the opamp cell in the amplify-phase network at zero output and at both
ends of the swing, by a differential Middlebrook double injection at the input pair's gates, with each
stack device's Vds - Vdsat and the supply current at each point."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))  # this tree's canard, also in signoff's patched copies

from canard import CanardError, spice  # noqa: E402
from canard.sizing.spec import specification  # noqa: E402

CELL = "opamp"
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmfb", "ibias", "phi1", "phi1b", "phi2", "phi2b"]
BENCH_NETS = {"vdd": "vdd", "vss": "0", "inp": "g_p", "inn": "g_n", "outp": "outp", "outn": "outn", "cmfb": "cmfb",
              "ibias": "ibias", "phi1": "phi1", "phi1b": "phi1b", "phi2": "phi2", "phi2b": "phi2b"}
FREQUENCY_HZ = 100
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
    """{device name: nmos or pmos} of every MOS device of the cell."""
    _, body, _ = spice.subckt(netlist, CELL)
    found = {fields[0]: fields[5][-4:] for fields in (line.split() for line in body.splitlines())
             if len(fields) >= 6 and fields[0].upper().startswith("XM")}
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


def network(caps, vin):
    lines = []
    for side, out in (("p", "outp"), ("n", "outn")):
        lines += [f"vin_{side} in_{side} 0 {vin[side]:.6f}",
                  f"cs_{side} in_{side} x_{side} {caps['cs']:.6e}",
                  f"rs_{side} in_{side} ls_{side} {DC_OHM:g}", f"ls_{side} ls_{side} x_{side} {DC_HENRY:g}",
                  f"cf_{side} x_{side} {out} {caps['cf']:.6e}",
                  f"rf_{side} x_{side} lf_{side} {DC_OHM:g}", f"lf_{side} lf_{side} {out} {DC_HENRY:g}",
                  f"cp_{side} x_{side} 0 {caps['cp']:.6e}",
                  f"cl_{side} {out} 0 {caps['cl']:.6e}",
                  f"vprobe_{side} x_{side} g_{side} dc 0 ac {0.5 if side == 'p' else -0.5}",
                  f"iprobe_{side} 0 g_{side} dc 0 ac 0"]
    return "\n".join(lines)


def points(stack, levels, kinds):
    """The control script: for each output point an operating point and the two injections."""
    lines = []
    for k, (label, (vin_p, vin_n)) in enumerate(levels.items()):
        lines += [f"alter vin_p dc = {vin_p:.6f}", f"alter vin_n dc = {vin_n:.6f}",
                  "alter vprobe_p ac = 0.5", "alter vprobe_n ac = -0.5", "alter iprobe_p ac = 0", "alter iprobe_n ac = 0",
                  "op",
                  f"let {label}_out_p = v(outp)", f"let {label}_out_n = v(outn)", f"let {label}_supply_ua = -i(vdd) * 1e6",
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
        lines += [f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
                  "let tv = -(v(x_p) - v(x_n)) / (v(g_p) - v(g_n))",
                  "alter vprobe_p ac = 0", "alter vprobe_n ac = 0", "alter iprobe_p ac = 0.5", "alter iprobe_n ac = -0.5",
                  f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
                  # current through the probe sources from the network side into the gates
                  "let ix = i(vprobe_p) - i(vprobe_n)",
                  "let ti = -ix / (1 + ix)",
                  # ngspice numbers the ac plots in order: the voltage injection of point k is ac(2k+1)
                  f"let tv = ac{2 * k + 1}.tv",
                  f"let {label}_t0_db = db((tv * ti - 1) / (tv + ti + 2))",
                  f"print {label}_t0_db"]
    return "\n".join(lines)


def _volt(net):
    return "0" if net == "0" else f"v({net})"


def corner_of(name, limits):
    return specification(limits).corner(name)


def network_figures(sizing, corner):
    """(capacitors, input common mode, output common mode, swing) of the amplify-phase network at a
    corner, from the sizing result."""
    try:
        record = json.loads(Path(sizing).read_text())
        figures = record["corners"][corner.name]
        caps = {"cs": figures["cs_pf"] * 1e-12, "cf": figures["cf_pf"] * 1e-12, "cp": figures["cp_array_ff"] * 1e-15,
                "cl": figures["c_external_ff"] * 1e-15}
        return caps, record["opamp"]["vicm"], figures["vocm"], record["swing_v"]
    except OSError as error:
        raise BenchError(f"sizing result {sizing}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"sizing result {sizing}: no {error} for the opamp's benches") from None


def deck(netlist, sizing, corner, ibias_ua, extra=""):
    """The bench deck at one corner, from the sizing result's capacitors, input common mode and swing."""
    caps, vicm, vocm, swing = network_figures(sizing, corner)
    stack = devices(netlist)
    # each input level puts its side's output at the point, the summing nodes at the input common mode
    levels = {label: (2 * vicm - (vocm + sign * swing / 2), 2 * vicm - (vocm - sign * swing / 2)) for label, sign in POINTS}
    text = (HERE / "opamp_loop.sp").read_text()
    for key, value in (("PROCESS", corner.process), ("CAP", corner.cap), ("TEMP", f"{corner.temp:g}"), ("VDD", f"{corner.vdd:g}"),
                       ("IBIAS", f"{ibias_ua:.6g}u"), ("CELL", str(Path(netlist).resolve())),
                       ("NETWORK", network(caps, {"p": levels["mid"][0], "n": levels["mid"][1]}) + extra),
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
                for item in ["out_p", "out_n", "supply_ua", "gm_input_us", "t0_db"] + [f"v_{node}" for node in NODES] + [f"{name.lower()}_margin_mv" for name in stack]]
    for name in expected:
        if name not in values:
            raise BenchError(f"ngspice printed no {name}; see {where}")
    return values


def split(values):
    """The supply current's branches at zero output (uA), the bias network taking what is left."""
    out = {branch: sum(values[f"mid_id_{name.lower()}_ua"] for name in devices) for branch, devices in BRANCHES.items()}
    out["bias"] = values["mid_supply_ua"] - sum(out.values())
    return out


def static_t0(values, swing, beta):
    """T0 from the closed loop's static error between zero output and the positive end: the resistive
    DC network (beta 1/2) gives A from the error, and A times the network's capacitive beta is T0."""
    change = (values["pos_out_p"] - values["pos_out_n"]) - (values["mid_out_p"] - values["mid_out_n"])
    error = 1 - change / swing
    if not 0 < error < 1:
        raise BenchError(f"the static error {error:.3g} between zero output and the positive end is not a gain's")
    return 20 * math.log10((1 / error - 1) * beta / 0.5)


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


def run(netlist, sizing, corner, ibias_ua, folder, extra=""):
    """extra: bench-only lines added to the network (a test's load)."""
    text, stack = deck(netlist, sizing, corner, ibias_ua, extra)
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
    return parser


def prepare(args, name):
    from canard import netlist as cells, params
    ibias = cells.opamp_ibias_ua(params.opamp(args.sizing))
    return corner_of(args.corner, args.limits), ibias, Path(args.folder or f"build/opamp/{name}_{args.corner}")


def main(argv=None):
    args = arguments(__doc__, "loop").parse_args(argv)
    try:
        corner, ibias, folder = prepare(args, "loop")
        values = run(args.netlist, args.sizing, corner, ibias, folder)
    except (BenchError, CanardError) as error:
        print(f"opamp_loop: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    label, t0 = least(values)
    print(f"loopgain.t0_db = {t0:.4f}")
    print(f"loopgain.t0_point = {label}")
    record = json.loads(Path(args.sizing).read_text())
    try:
        static = static_t0(values, record["swing_v"], record["corners"][corner.name]["beta"])
    except BenchError as error:
        print(f"opamp_loop: {error}", file=sys.stderr)
        return 1
    print(f"loopgain.static_t0_db = {static:.4f}")
    for branch, value in split(values).items():
        print(f"supply.{branch}_ua = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
