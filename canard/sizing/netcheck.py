import math
import re

from .. import CanardError, spice

FREQUENCY_HZ = 100
# series R and L across each capacitor of the feedback network: its DC point at DC only, an open
# circuit at the probe frequency (6.3e11 ohm against 8e8 ohm for 2 pF at 100 Hz)
DC_OHM, DC_HENRY = 1e9, 1e9
CM_GAIN = 100
HANG_GUARD_S = 300
SIDES = ("p", "n")


def _mos(name, kind, d, g, s, b, device):
    return (f"x{name} {d} {g} {s} {b} sg13_lv_{kind} w={device.w_um:.6g}u l={device.l_um:.6g}u "
            f"ng={device.fingers}")


def _main(amp, side):
    """The main amplifier's devices on one side; both sides share the tail node."""
    d = amp.devices
    lines = []
    if amp.version == "nmos_input":
        lines += [_mos(f"in_{side}", "nmos", f"q_{side}", f"g_{side}", "tail", "0", d["input"])]
        sink_gate, source_gate = "cmfb", "bias_source"
    else:
        lines += [_mos(f"in_{side}", "pmos", f"f_{side}", f"g_{side}", "tail", "tail", d["input"])]
        sink_gate, source_gate = "bias_sink", "cmfb"
    lines += [_mos(f"sink_{side}", "nmos", f"f_{side}", sink_gate, "0", "0", d["sink"]),
              _mos(f"source_{side}", "pmos", f"q_{side}", source_gate, "vdd", "vdd", d["source"]),
              _mos(f"ncasc_{side}", "nmos", f"o_{side}", f"gn_{side}", f"f_{side}", "0", d["ncasc"]),
              _mos(f"pcasc_{side}", "pmos", f"o_{side}", f"gp_{side}", f"q_{side}", "vdd", d["pcasc"])]
    return lines


def _booster(role, booster, side):
    """One side of a booster: ncasc senses f and drives gn, pcasc senses q and drives gp."""
    d = booster.devices
    b = f"b{role[0]}"
    if role == "ncasc":
        return [_mos(f"{b}in_{side}", "pmos", f"{b}f_{side}", f"f_{side}", f"{b}tail", f"{b}tail", d["input"]),
                _mos(f"{b}sink_{side}", "nmos", f"{b}f_{side}", f"{b}bias_sink", "0", "0", d["sink"]),
                _mos(f"{b}casc_{side}", "nmos", f"gn_{side}", f"{b}bias_casc", f"{b}f_{side}", "0", d["ncasc"]),
                _mos(f"{b}source_{side}", "pmos", f"gn_{side}", f"{b}cmfb", "vdd", "vdd", d["source"])]
    return [_mos(f"{b}in_{side}", "nmos", f"{b}q_{side}", f"q_{side}", f"{b}tail", "0", d["input"]),
            _mos(f"{b}source_{side}", "pmos", f"{b}q_{side}", f"{b}bias_source", "vdd", "vdd", d["source"]),
            _mos(f"{b}casc_{side}", "pmos", f"gp_{side}", f"{b}bias_casc", f"{b}q_{side}", "vdd", d["pcasc"]),
            _mos(f"{b}sink_{side}", "nmos", f"gp_{side}", f"{b}cmfb", "0", "0", d["sink"])]


def deck(amp, corner, halves, caps, vicm, vocm):
    """The opamp with ideal common-mode loops and bias in the amplify-phase network, side p at the
    high half's output and side n at the low half's, and a differential Middlebrook probe at the input
    pair's gates. halves: the study's half circuits {"high", "mid", "low"}, each with op, nodes and loads."""
    vdd = corner.vdd
    mid = halves["mid"]
    op, nodes = mid["op"], mid["nodes"]
    outputs = {"p": halves["high"]["vout"], "n": halves["low"]["vout"]}
    lines = [f"opamp loop gain at {corner.name}, output {outputs['p']:.4f} / {outputs['n']:.4f} V",
             f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
             f"vdd vdd 0 {vdd:.6g}"]
    if amp.version == "nmos_input":
        lines += [f"vbias_tail bias_tail 0 {op['tail']['vgs']:.6f}",
                  _mos("tail", "nmos", "tail", "bias_tail", "0", "0", amp.devices["tail"]),
                  f"vbias_source bias_source 0 {vdd - op['source']['vgs']:.6f}",
                  f"bcmfb cmfb 0 v = {op['sink']['vgs']:.6f} + {CM_GAIN} * ((v(o_p) + v(o_n)) / 2 - {vocm:.6f})"]
    else:
        lines += [f"vbias_tail bias_tail 0 {vdd - op['tail']['vgs']:.6f}",
                  _mos("tail", "pmos", "tail", "bias_tail", "vdd", "vdd", amp.devices["tail"]),
                  f"vbias_sink bias_sink 0 {op['sink']['vgs']:.6f}",
                  f"bcmfb cmfb 0 v = {vdd - op['source']['vgs']:.6f} + {CM_GAIN} * ((v(o_p) + v(o_n)) / 2 - {vocm:.6f})"]
    for role, booster in amp.boosters.items():
        b = f"b{role[0]}"
        load = mid["loads"][role]
        bop, bnodes = load["op"], load["nodes"]
        if role == "ncasc":
            lines += [f"v{b}bias_tail {b}bias_tail 0 {vdd - bop['tail']['vgs']:.6f}",
                      _mos(f"{b}tail", "pmos", f"{b}tail", f"{b}bias_tail", "vdd", "vdd", booster.devices["tail"]),
                      f"v{b}bias_sink {b}bias_sink 0 {bop['sink']['vgs']:.6f}",
                      f"v{b}bias_casc {b}bias_casc 0 {bnodes['gn']:.6f}",
                      f"b{b}cmfb {b}cmfb 0 v = {vdd - bop['source']['vgs']:.6f} + {CM_GAIN} * "
                      f"((v(f_p) + v(f_n)) / 2 - {nodes['vn']:.6f})"]
        else:
            lines += [f"v{b}bias_tail {b}bias_tail 0 {bop['tail']['vgs']:.6f}",
                      _mos(f"{b}tail", "nmos", f"{b}tail", f"{b}bias_tail", "0", "0", booster.devices["tail"]),
                      f"v{b}bias_source {b}bias_source 0 {vdd - bop['source']['vgs']:.6f}",
                      f"v{b}bias_casc {b}bias_casc 0 {bnodes['gp']:.6f}",
                      f"b{b}cmfb {b}cmfb 0 v = {bop['sink']['vgs']:.6f} + {CM_GAIN} * "
                      f"((v(q_p) + v(q_n)) / 2 - {nodes['vq']:.6f})"]
    nodeset = {"tail": nodes["tail"]}
    for side in SIDES:
        half = halves["high" if side == "p" else "low"]
        lines += _main(amp, side)
        for role, booster in amp.boosters.items():
            lines += _booster(role, booster, side)
            bnodes = half["loads"][role]["nodes"]
            b = f"b{role[0]}"
            if role == "ncasc":
                nodeset[f"{b}f_{side}"], nodeset[f"{b}tail"] = bnodes["vn"], bnodes["tail"]
            else:
                nodeset[f"{b}q_{side}"], nodeset[f"{b}tail"] = bnodes["vq"], bnodes["tail"]
        # feedback network: input held at the level that puts the output where the half circuit has it
        vin = 2 * vicm - outputs[side]
        lines += [f"vin_{side} in_{side} 0 {vin:.6f}",
                  f"cs_{side} in_{side} x_{side} {caps['cs']:.6e}",
                  f"rs_{side} in_{side} ls_{side} {DC_OHM:g}", f"ls_{side} ls_{side} x_{side} {DC_HENRY:g}",
                  f"cf_{side} x_{side} o_{side} {caps['cf']:.6e}",
                  f"rf_{side} x_{side} lf_{side} {DC_OHM:g}", f"lf_{side} lf_{side} o_{side} {DC_HENRY:g}",
                  f"cp_{side} x_{side} 0 {caps['cp_array']:.6e}",
                  f"cl_{side} o_{side} 0 {caps['c_external']:.6e}",
                  f"vprobe_{side} x_{side} g_{side} dc 0 ac {0.5 if side == 'p' else -0.5}",
                  f"iprobe_{side} 0 g_{side} dc 0 ac 0"]
        hn = half["nodes"]
        nodeset.update({f"f_{side}": hn["vn"], f"q_{side}": hn["vq"], f"o_{side}": outputs[side], f"gn_{side}": hn["gn"],
                        f"gp_{side}": hn["gp"], f"x_{side}": vicm, f"g_{side}": vicm})
    lines.append(".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(nodeset.items())))
    lines += [".control", "set num_threads=1", "op",
              f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
              "let tv = -(v(x_p) - v(x_n)) / (v(g_p) - v(g_n))",
              "alter vprobe_p ac = 0", "alter vprobe_n ac = 0",
              "alter iprobe_p ac = 0.5", "alter iprobe_n ac = -0.5",
              f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
              # current through each probe source from the network side to the gate, and into the gate
              "let ix = i(vprobe_p) - i(vprobe_n)",
              "let ti = -ix / (0.5 - (-0.5) + ix)",
              "let tv = ac1.tv",
              "let t = (tv * ti - 1) / (tv + ti + 2)",
              "let t_db = db(t)", "let tv_db = db(tv)", "let t_deg = ph(t) * 180 / pi",
              "print t_db tv_db t_deg", ".endc", ".end", ""]
    return "\n".join(lines)


def run(text, folder):
    """Runs one deck in its own folder: {printed name: value}."""
    log, log_path = spice.run_batch(text, folder, "loop", HANG_GUARD_S, what="loop-gain deck")
    return parse(log, log_path)


def parse(text, where):
    values = {}
    for name, value in re.findall(r"(?m)^([@\w.\[\]()]+)\s*=\s*(\S+)\s*$", text):
        try:
            values[name] = float(value.rstrip(","))
        except ValueError:
            raise CanardError(f"{where}: {name} = {value} is not a number") from None
    for name in ("t_db", "tv_db", "t_deg"):
        if name not in values or not math.isfinite(values[name]):
            raise CanardError(f"{where}: no {name} in the output")
    return values
