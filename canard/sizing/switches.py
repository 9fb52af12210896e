"""The stage's switches, sized from the gm/ID tables.

Each switch's on-resistance comes from the tables' drain current at 20 mV across (the first step of
their VDS axis) at the levels it passes, with the gate at the rail: R W = 20 mV / (ID/W). Its width
is the least that gives the design file's time constant with the capacitance it drives, at the worst
of the corners and levels. The summing-node switch's charge injection is estimated from the tables'
gate capacitance and threshold.
"""

import math

from .. import CanardError

# the tables' first VDS step: the switch's current at this voltage across gives its on-resistance
VDS_V = 0.02
# levels are checked this far apart over each switch's range
LEVEL_STEP_V = 0.01
# the finger the tables' per-width figures hold for, and the grid finger widths are drawn on
FINGER_UM, GRID_UM = 5.0, 0.01
# what each switch passes and the capacitance it drives; the kinds: an NMOS, a PMOS, or a
# transmission gate of an NMOS and a PMOS of the same width
SWITCHES = {
    "sample_s": ("tg", "each input switch of Cs1 and Cs2: the stage's input to the fragment's bottom plate in phase 1"),
    "sample_f": ("tg", "the input switch of Cf: the stage's input to Cf's bottom plate in phase 1"),
    "reset": ("nmos", "the summing node to vcmi, the opamp's input common mode, in the early phase 1"),
    "dac_p": ("pmos", "a fragment's bottom plate to the upper reference in phase 2"),
    "dac_c": ("tg", "a fragment's bottom plate to the common reference in phase 2"),
    "dac_n": ("nmos", "a fragment's bottom plate to the lower reference in phase 2"),
    "flip": ("tg", "Cf's bottom plate to the output in phase 2"),
    "short": ("tg", "the two outputs to each other in phase 1"),
}


def levels(low, high):
    """The levels from low to high, LEVEL_STEP_V apart, both ends included."""
    count = max(1, math.ceil((high - low) / LEVEL_STEP_V - 1e-9))
    return [low + (high - low) * k / count for k in range(count + 1)]


def resistance_um(tables, kind, corner, level, l_um):
    """R W (ohm um) of a switch of this kind passing this level at the corner, its gate at the rail;
    inf where a device is outside its table (a PMOS passing a level below its threshold)."""
    conductance = 0.0
    for device in (("nmos", "pmos") if kind == "tg" else (kind,)):
        table = tables(device, corner.name)
        if device == "nmos":
            vgs, vsb = corner.vdd - level, level
        else:
            vgs, vsb = level, corner.vdd - level
        try:
            current = table.at("id_w", l_um, vgs, VDS_V, vsb)
        except CanardError:
            continue
        if current > 0:
            conductance += current / VDS_V
    return math.inf if conductance == 0 else 1 / conductance


def fingers(width_um):
    """(total width, fingers) of a width drawn in fingers of at most FINGER_UM on the grid."""
    ng = max(1, math.ceil(width_um / FINGER_UM - 1e-9))
    finger = math.ceil(width_um / ng / GRID_UM - 1e-9) * GRID_UM
    return round(finger * ng, 6), ng


def duty(design, corners):
    """{switch: [(corner, low level, high level, capacitance F)]}: what each switch passes and drives at
    each corner. corners: [(Corner, figures)] with the sizing result's figures of that corner."""
    out = {name: [] for name in SWITCHES}
    for corner, f in corners:
        vocm, half = f["vocm"], design.vr / 2
        cs, cf, cp = f["cs_pf"] * 1e-12, f["cf_pf"] * 1e-12, f["cp_ff"] * 1e-15
        fragment = cs / 2
        # the input common mode is the previous stage's output common mode; inputs within +-0.75 Vr
        span = 0.75 * half
        out["sample_s"].append((corner, vocm - span, vocm + span, fragment))
        out["sample_f"].append((corner, vocm - span, vocm + span, cf))
        out["reset"].append((corner, f["vicm"], f["vicm"], cs + cf + cp))
        out["dac_p"].append((corner, vocm + half, vocm + half, fragment))
        out["dac_c"].append((corner, vocm, vocm, fragment))
        out["dac_n"].append((corner, vocm - half, vocm - half, fragment))
        swing = f["swing_v"] / 2
        out["flip"].append((corner, vocm - swing, vocm + swing, cf))
        out["short"].append((corner, vocm, vocm, f["c_external_ff"] * 1e-15))
    return out


def size(design, tables, corners):
    """{switch: record} of every switch: its kind, width and fingers, and the worst corner, level, R W
    and time constant. corners: [(Corner, figures)]; each figures dict holds vocm, vicm, cs_pf, cf_pf,
    cp_ff, c_external_ff and swing_v."""
    s = design.switches
    targets = {"sample_s": s.sample_tau_ns, "sample_f": s.sample_tau_ns, "reset": s.reset_tau_ns, "dac_p": s.dac_tau_ns,
               "dac_c": s.dac_tau_ns, "dac_n": s.dac_tau_ns, "flip": s.flip_tau_ns, "short": s.short_tau_ns}
    out = {}
    for name, cases in duty(design, corners).items():
        kind, about = SWITCHES[name]
        worst = None
        for corner, low, high, cap in cases:
            for level in levels(low, high):
                r_um = resistance_um(tables, kind, corner, level, s.l_um)
                if not math.isfinite(r_um):
                    raise CanardError(f"switch {name}: a {kind} does not conduct {level:.3f} V at {corner.name}")
                need = r_um * cap / (targets[name] * 1e-9)
                if worst is None or need > worst["need_um"]:
                    worst = {"need_um": need, "corner": corner.name, "level_v": level, "r_um": r_um, "c_pf": cap * 1e12}
        width, ng = fingers(worst["need_um"])
        out[name] = {"kind": kind, "about": about, "w_um": width, "ng": ng, "l_um": s.l_um, "target_tau_ns": targets[name],
                     "corner": worst["corner"], "level_v": worst["level_v"], "r_ohm": worst["r_um"] / width,
                     "c_pf": worst["c_pf"], "tau_ns": worst["r_um"] / width * worst["c_pf"] * 1e-3}
    return out


def injection(design, tables, corner, figures, reset):
    """The summing-node switch's charge on each summing node as it opens, at one corner: half its
    channel charge (gate capacitance in strong inversion times the overdrive) and the feedthrough of
    its overlap as the gate falls from the threshold to 0, over the summing node's capacitance.
    Returns {channel_fc, feedthrough_fc, c_sum_pf, step_mv}: step_mv is the summing nodes' common-mode
    step, negative for the NMOS's electrons."""
    table = tables("nmos", corner.name)
    vicm, width = figures["vicm"], reset["w_um"]
    vgs = corner.vdd - vicm
    cgg = table.at("cgg_w", design.switches.l_um, vgs, 0.0, vicm) * width
    vth = table.at("vth", design.switches.l_um, vgs, 0.0, vicm)
    # overlap from the off device's gate-drain capacitance
    overlap = table.at("cgd_w", design.switches.l_um, 0.0, 0.0, vicm) * width
    if not 0 < vth < vgs:
        raise CanardError(f"switch reset: threshold {vth:.3f} V at {corner.name} leaves no overdrive at {vgs:.3f} V")
    channel = cgg * (vgs - vth) / 2
    feedthrough = overlap * vth
    c_sum = (figures["cs_pf"] + figures["cf_pf"]) * 1e-12 + figures["cp_ff"] * 1e-15
    return {"channel_fc": channel * 1e15, "feedthrough_fc": feedthrough * 1e15, "c_sum_pf": c_sum * 1e12,
            "step_mv": -(channel + feedthrough) / c_sum * 1e3}
