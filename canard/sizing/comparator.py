import math
import re
from dataclasses import dataclass
from functools import lru_cache

from .. import CanardError
from ..layout import kit as kitfiles
from .spec import COMPARATOR_GROUPS, COMPARATOR_ROWS, Size

# threshold of comparator k in units of Vr (differential), in the order of COMPARATOR_ROWS
THRESHOLDS_VR = (0.0, 0.25, -0.25, 0.5, -0.5)
PAIR_ROLES = ("ip", "in", "rn", "rp")
NMOS_ROLES = ("tail", "ip", "in", "rn", "rp", "lnp", "lnn", "bnp", "bnn", "gna", "gnb", "hna", "hnb")
# gate of each pair device at comparator k's trip point: the input's and the reference's own sides
GATE_SIDE = {"ip": +1, "in": -1, "rn": -1, "rp": +1}
# threshold voltages are read at this small VDS, where a device just starts to conduct
VDS_ONSET = 0.05
TAIL_BISECTIONS = 32


@dataclass(frozen=True)
class Mismatch:
    """One lv device's mismatch in the kit's model: sigmas of VT and of the current factor for a
    1 um2 device, and of the drawn W and L of any device."""
    delvto_v_um: float
    factuo_um: float
    dw_um: float
    dl_um: float

    def sigma_vt(self, w_um, l_um):
        return self.delvto_v_um / math.sqrt(w_um * l_um)

    def sigma_beta(self, w_um, l_um):
        return self.factuo_um / math.sqrt(w_um * l_um)


@lru_cache(maxsize=None)
def mismatch(kit=kitfiles.KIT):
    """{'nmos': Mismatch, 'pmos': Mismatch} read from the kit's lv MOS mismatch files."""
    models = kitfiles.kit_root(kit) / "libs.tech/ngspice/models"
    texts = {}
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
        try:
            texts[name] = (models / name).read_text()
        except OSError:
            raise CanardError(f"kit {kit}: no {models / name}") from None
    found = {}
    for kind in ("nmos", "pmos"):
        values = {}
        for key in ("delvto", "factuo", "dw", "dl"):
            name = f"sg13g2_lv_{kind}_{key}_mm"
            match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", texts["sg13g2_moslv_mismatch.lib"])
            if not match:
                raise CanardError(f"kit {kit}: sg13g2_moslv_mismatch.lib has no .param {name}")
            values[key] = float(match.group(1))
            # the area law below holds only where the model divides by sqrt(m*l*w*1e12) (w and l in m)
            law = (rf"agauss\(\s*[01]\s*,\s*{name}\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)" if key in ("delvto", "factuo")
                   else rf"agauss\(\s*{key[1]}\s*,\s*{name}\s*,")
            if not re.search(law, texts["sg13g2_moslv_mod_mismatch.lib"]):
                raise CanardError(f"kit {kit}: sg13g2_moslv_mod_mismatch.lib does not use {name} in the form "
                                  f"this model reads ({'sigma over sqrt(area)' if key in ('delvto', 'factuo') else 'a sigma of the drawn size'})")
        # dw and dl are given in m
        found[kind] = Mismatch(values["delvto"], values["factuo"], values["dw"] * 1e6, values["dl"] * 1e6)
    return found


def role_kind(role):
    return "nmos" if role in NMOS_ROLES else "pmos"


def devices_for(design, pair):
    """{role: spec.Size} of one comparator: the pair size and the design file's groups."""
    sizes = {role: pair for role in PAIR_ROLES}
    for group, roles in COMPARATOR_GROUPS.items():
        for role in roles:
            sizes[role] = design.comparator.groups[group]
    return sizes


def thresholds(vr):
    return {name: fraction * vr for name, fraction in zip(COMPARATOR_ROWS, THRESHOLDS_VR)}


def gates(vcm, threshold):
    """Pair gate voltages at the trip point: the input as far from the common mode as the reference."""
    return {role: vcm + side * threshold / 2 for role, side in GATE_SIDE.items()}


def start_bias(tables, corner, sizes, vcm, threshold):
    """The pairs' bias when the evaluation starts: drains still at VDD, and the tail node where the
    tail (gate at VDD) carries what the four pair devices draw."""
    nmos = tables("nmos", corner.name)
    vdd = corner.vdd
    gate = gates(vcm, threshold)
    tail = sizes["tail"]

    def pair_current(v_tail):
        return sum(nmos.at("id_w", sizes[role].l_um, max(gate[role] - v_tail, 0.0), vdd - v_tail, v_tail) * sizes[role].w_um
                   for role in PAIR_ROLES)

    low, high = 0.0, min(max(gate.values()), nmos.axes["vsb"][-1])
    for _ in range(TAIL_BISECTIONS):
        v_tail = (low + high) / 2
        if nmos.at("id_w", tail.l_um, vdd, v_tail) * tail.w_um > pair_current(v_tail):
            high = v_tail
        else:
            low = v_tail
    v_tail = (low + high) / 2
    devices = {}
    for role in PAIR_ROLES:
        size = sizes[role]
        vgs, vds = max(gate[role] - v_tail, 0.0), vdd - v_tail
        density = nmos.at("id_w", size.l_um, vgs, vds, v_tail)
        # -dln(ID)/dln(L) at fixed bias, the kit's own length dependence (VT roll-off included)
        longer = nmos.at("id_w", size.l_um * 1.1, vgs, vds, v_tail)
        devices[role] = {"vgs": vgs, "id": density * size.w_um, "gm_id": nmos.at("gm_id", size.l_um, vgs, vds, v_tail),
                         "length_sensitivity": -math.log(longer / density) / math.log(1.1)}
        devices[role]["gm"] = devices[role]["gm_id"] * devices[role]["id"]
    return {"v_tail": v_tail, "devices": devices}


def input_gain(devices):
    """d(I_dp - I_dn)/d(vinp - vinn): half of each input device's gm."""
    return (devices["ip"]["gm"] + devices["in"]["gm"]) / 2


def pair_sigma(devices, sizes, kit_mismatch):
    """Input-referred sigma (V) of the four pair devices, each term of each device counted alone:
    VT (gm sigma_VT), current factor, drawn L (through the kit's -dln ID/dln L) and drawn W."""
    gain = input_gain(devices)
    parts = {"vt": 0.0, "beta": 0.0, "length": 0.0, "width": 0.0}
    for role in PAIR_ROLES:
        size, device, spread = sizes[role], devices[role], kit_mismatch[role_kind(role)]
        parts["vt"] += (device["gm"] * spread.sigma_vt(size.w_um, size.l_um)) ** 2
        parts["beta"] += (device["id"] * spread.sigma_beta(size.w_um, size.l_um)) ** 2
        parts["length"] += (device["id"] * device["length_sensitivity"] * spread.dl_um / size.l_um) ** 2
        parts["width"] += (device["id"] * spread.dw_um / size.w_um) ** 2
    return {name: math.sqrt(value) / gain for name, value in parts.items()}


def latch_gains(tables, corner, sizes, bias):
    """Gains from the input to the NMOS latch and on to the PMOS latch.

    a1: the pairs integrate the input on dp and dn until the latch NMOS turns on, gm Vtn / I_side.
    a2: the latch NMOS then integrates the dp-dn difference on xp and xn until the latch PMOS turns
    on, (gm/ID of the latch NMOS) |Vtp|."""
    nmos, pmos = tables("nmos", corner.name), tables("pmos", corner.name)
    latch_n, latch_p = sizes["lnp"], sizes["lpp"]
    side = sum(device["id"] for device in bias["devices"].values()) / 2
    vtn = nmos.at("vth", latch_n.l_um, 0.5, VDS_ONSET, 0.0)
    for _ in range(4):
        vtn = nmos.at("vth", latch_n.l_um, vtn, VDS_ONSET, min(corner.vdd - vtn, nmos.axes["vsb"][-1]))
    vtp = pmos.at("vth", latch_p.l_um, 0.5, VDS_ONSET, 0.0)
    a1 = input_gain(bias["devices"]) * vtn / side
    latch = nmos.by_current(side / latch_n.w_um, latch_n.l_um, vtp, 0.0)
    return {"a1": a1, "a2": latch["gm_id"] * vtp, "vtn": vtn, "vtp": vtp, "i_side": side}


def node_caps(tables, corner, sizes, v_tail=0.0):
    """Hand capacitances (F) of one comparator's nodes from the tables' per-W figures.

    d: dp (pair drains, latch NMOS source, reset PMOS drain); x: xp (latch drains and gates,
    reset PMOS drain, the inverter's gates); out: a NOR output without its load; tail: the tail node."""
    nmos, pmos = tables("nmos", corner.name), tables("pmos", corner.name)
    vdd = corner.vdd
    half = vdd / 2

    def c(role, name, vgs, vds, vsb=0.0):
        size = sizes[role]
        table = nmos if role_kind(role) == "nmos" else pmos
        return table.at(f"{name}_w", size.l_um, vgs, vds, vsb) * size.w_um

    def drain(role, vgs, vds, vsb=0.0):
        return c(role, "cdb", vgs, vds, vsb) + c(role, "cgd", vgs, vds, vsb)

    d = (sum(drain(role, half, half, v_tail) for role in ("ip", "rn")) + c("lnp", "cgs", half, VDS_ONSET)
         + c("lnp", "cdb", half, VDS_ONSET) + drain("sdp", 0.0, 0.0))
    x = (drain("lnp", half, half) + drain("lpp", half, half) + drain("sxp", 0.0, 0.0) + c("lnn", "cgg", half, half)
         + c("lpn", "cgg", half, half) + c("bpp", "cgg", half, half) + c("bnp", "cgg", half, half))
    out = (drain("gpb", half, half) + drain("gna", half, half) + drain("gnb", half, half) + c("hpb", "cgg", half, half)
           + c("hnb", "cgg", half, half))
    tail = drain("tail", vdd, VDS_ONSET) + sum(c(role, "cgs", half, half, v_tail) + c(role, "cdb", half, half, v_tail)
                                               for role in PAIR_ROLES)
    return {"d": d, "x": x, "out": out, "tail": tail}


def offset(tables, corner, sizes, vcm, threshold, kit_mismatch, allowance=0.0, layout_shift_mv=0.0):
    """Hand offset of one comparator at one corner: input-referred sigma (V) of the pairs and the
    latch, and the systematic shift. total_mv, which the budget bounds, takes 3 sigma raised by the
    allowance for the hand sigma's error and the extracted layout's shift without mismatch."""
    bias = start_bias(tables, corner, sizes, vcm, threshold)
    pairs = pair_sigma(bias["devices"], sizes, kit_mismatch)
    gains = latch_gains(tables, corner, sizes, bias)
    latch_n, latch_p = sizes["lnp"], sizes["lpp"]
    sigma_n = math.sqrt(2) * kit_mismatch["nmos"].sigma_vt(latch_n.w_um, latch_n.l_um) / gains["a1"]
    sigma_p = math.sqrt(2) * kit_mismatch["pmos"].sigma_vt(latch_p.w_um, latch_p.l_um) / (gains["a1"] * gains["a2"])
    pair_total = math.sqrt(sum(value ** 2 for value in pairs.values()))
    sigma = math.sqrt(pair_total ** 2 + sigma_n ** 2 + sigma_p ** 2)
    # the inverters hold yp and yn low through reset whatever the latch holds, so no pull of the
    # held decision is predicted; the offset bench measures what remains as hysteresis. The shift is
    # the extracted layout's.
    shift = layout_shift_mv * 1e-3
    return {"sigma_mv": sigma * 1e3, "systematic_mv": shift * 1e3, "static_mv": 0.0, "allowance": allowance,
            "pairs_mv": pair_total * 1e3, **{f"pair_{name}_mv": value * 1e3 for name, value in pairs.items()},
            "latch_n_mv": sigma_n * 1e3, "latch_p_mv": sigma_p * 1e3, "a1": gains["a1"], "a2": gains["a2"],
            "v_tail": bias["v_tail"], "gm_id_ip": bias["devices"]["ip"]["gm_id"], "gm_id_in": bias["devices"]["in"]["gm_id"],
            "i_side_ua": gains["i_side"] * 1e6, "total_mv": 3 * sigma * (1 + allowance) * 1e3 + abs(shift) * 1e3}


def budget_mv(spec, design):
    """The offset that 3 sigma plus the systematic shift may take: the tightest offset row less the
    design file's margin."""
    if not spec.cmp_offsets_mv:
        raise CanardError(f"specification {spec.path}: no comparator offset rows")
    bound = min(min(-low, high) for low, high in spec.cmp_offsets_mv.values())
    if bound <= 0:
        raise CanardError(f"specification {spec.path}: a comparator offset row admits no offset ({bound} mV)")
    return bound * (1 - design.comparator.offset_margin)


def within_budget(sigma_mv, systematic_mv, budget):
    return 3 * sigma_mv + abs(systematic_mv) <= budget


def pair_choices(design):
    """(W, ng) of every pair size the design file allows, narrowest first; ng even, fingers on the grid."""
    spec = design.comparator
    grid = spec.pair_finger_grid_um
    steps = range(math.ceil(0.15 / grid - 1e-9), math.floor(spec.pair_finger_max_um / grid + 1e-9) + 1)
    widths = {}
    for ng in range(2, spec.pair_fingers_max + 1, 2):
        for step in steps:
            w = round(ng * step * grid, 6)
            widths.setdefault(w, ng)
    return sorted(widths.items())


def evaluate(tables, spec, design, pair, kit_mismatch):
    """{corner: {row: offset}} of one pair size."""
    sizes = devices_for(design, pair)
    vcm = design.comparator.vcm
    spread = design.comparator
    return {corner.name: {row: offset(tables, corner, sizes, vcm, threshold, kit_mismatch, spread.sigma_allowance,
                                      spread.layout_shift_mv)
                          for row, threshold in thresholds(design.vr).items()}
            for corner in spec.corners}


def worst(hand):
    """(corner, row, entry) with the largest 3 sigma plus systematic shift; the first on a tie."""
    found = None
    for corner, rows in hand.items():
        for row, entry in rows.items():
            if found is None or entry["total_mv"] > found[2]["total_mv"]:
                found = (corner, row, entry)
    return found


def input_cap(tables, corner, pair, vcm):
    """One input pin's load (F) while the bank resets: the device at its threshold, source risen to
    vcm less VT, drain at VDD."""
    nmos = tables("nmos", corner.name)
    vth = nmos.at("vth", pair.l_um, vcm, corner.vdd - vcm, 0.0)
    for _ in range(4):
        vth = nmos.at("vth", pair.l_um, vth, corner.vdd - vcm + vth, vcm - vth)
    return nmos.at("cgg_w", pair.l_um, vth, corner.vdd - vcm + vth, vcm - vth) * pair.w_um


def pin_within_load(c_in, design):
    """The opamp's load counts each comparator input at the design file's figure, which must cover the pin."""
    if c_in * 1e15 > design.comparator_ff:
        raise CanardError(f"comparator: one input pin loads the residue amplifier with {c_in * 1e15:.2f} fF, over "
                          f"the {design.comparator_ff:g} fF (load.comparator_ff) that the opamp's load counts")


def size(spec, design, tables, kit=kitfiles.KIT):
    """The pairs at each candidate length: the narrowest that meets the offset budget at every corner
    and comparator. The length kept is the one whose pair loads the input least."""
    kit_mismatch = mismatch(kit)
    limit = budget_mv(spec, design)
    choices = pair_choices(design)
    candidates = []
    for l_um in design.comparator.pair_l_um:
        def meets(index):
            w, ng = choices[index]
            hand = evaluate(tables, spec, design, Size(w, l_um, ng), kit_mismatch)
            return worst(hand)[2]["total_mv"] <= limit, hand

        # the budget falls with width; bisect for the narrowest width that meets it
        ok, hand = meets(len(choices) - 1)
        if not ok:
            corner, row, entry = worst(hand)
            candidates.append({"l_um": l_um, "feasible": False,
                               "why": f"{choices[-1][0]:g} um in {choices[-1][1]} fingers leaves 3 sigma + systematic at "
                                      f"{entry['total_mv']:.1f} mV ({row}, {corner}), over {limit:.1f} mV"})
            continue
        low, high, best = -1, len(choices) - 1, hand
        while high - low > 1:
            middle = (low + high) // 2
            ok, hand = meets(middle)
            if ok:
                high, best = middle, hand
            else:
                low = middle
        w, ng = choices[high]
        pair = Size(w, l_um, ng)
        corner, row, entry = worst(best)
        candidates.append({"l_um": l_um, "feasible": True, "pair": pair, "hand": best,
                           "worst": {"corner": corner, "row": row, "total_mv": entry["total_mv"]},
                           "c_in": max(input_cap(tables, c, pair, design.comparator.vcm) for c in spec.corners),
                           "narrower": None if high == 0 else choices[high - 1][0]})
    feasible = [c for c in candidates if c["feasible"]]
    if not feasible:
        reasons = "; ".join(f"L {c['l_um']:g} um: {c['why']}" for c in candidates)
        raise CanardError(f"comparator: no pair length meets the offset budget of {limit:.1f} mV; {reasons}")
    chosen = min(feasible, key=lambda c: (c["c_in"], c["l_um"]))
    pin_within_load(chosen["c_in"], design)
    return {"budget_mv": limit, "candidates": candidates, "chosen": chosen,
            "devices": devices_for(design, chosen["pair"]), "design": design.comparator}


def record(result, spec, design, tables):
    """The stage.json entry: what params.comparator reads, and the hand figures for the page."""
    devices = {role: {"kind": role_kind(role), "w_um": size.w_um, "l_um": size.l_um, "ng": size.ng}
               for role, size in result["devices"].items()}
    chosen = result["chosen"]
    caps = {corner.name: {name: value * 1e15 for name, value in node_caps(tables, corner, result["devices"]).items()}
            for corner in spec.corners}
    return {
        "vcm": design.comparator.vcm,
        "devices": {role: devices[role] for role in sorted(devices)},
        "budget_mv": result["budget_mv"],
        "offset_margin": design.comparator.offset_margin,
        "sigma_allowance": design.comparator.sigma_allowance,
        "layout_shift_mv": design.comparator.layout_shift_mv,
        "thresholds_v": thresholds(design.vr),
        "hand": chosen["hand"],
        "worst": chosen["worst"],
        "c_in_ff": chosen["c_in"] * 1e15,
        "c_in_assumed_ff": design.comparator_ff,
        "node_caps_ff": caps,
        "candidates": [{"l_um": c["l_um"], "feasible": c["feasible"],
                        **({"w_um": c["pair"].w_um, "ng": c["pair"].ng, "c_in_ff": c["c_in"] * 1e15,
                            "worst_total_mv": c["worst"]["total_mv"], "worst_row": c["worst"]["row"],
                            "worst_corner": c["worst"]["corner"]} if c["feasible"] else {"why": c["why"]})}
                       for c in result["candidates"]],
    }
