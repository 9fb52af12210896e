import math
from dataclasses import dataclass, field, replace

import numpy as np

from .. import CanardError
from ..gmid.table import open_table

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
KINDS = {
    "pmos_input": {"input": "pmos", "tail": "pmos", "sink": "nmos", "ncasc": "nmos", "pcasc": "pmos", "source": "pmos"},
    "nmos_input": {"input": "nmos", "tail": "nmos", "sink": "nmos", "ncasc": "nmos", "pcasc": "pmos", "source": "pmos"},
}
# the current source that also carries the input pair's current
FOLD = {"pmos_input": "sink", "nmos_input": "source"}
# the booster of each cascode senses that cascode's source, near a rail
BOOSTER_VERSION = {"ncasc": "pmos_input", "pcasc": "nmos_input"}
SIZING_VDS = {"input": 0.3, "tail": 0.2, "sink": 0.2, "source": 0.2, "ncasc": 0.25, "pcasc": 0.25}
# nodes of the differential half circuit (SI units throughout): x the summing node at the
# input pair's gates, f the NMOS sink's drain, q the PMOS source's drain, o the output,
# gn and gp the NMOS and PMOS cascode gates, driven by their boosters
X, F, Q, O, GN, GP = range(6)
NODES = 6
FINGER_MAX_UM = 10.0


@dataclass(frozen=True)
class Margin:
    """Vds - Vdsat kept by design: source on the current sources, the cascodes' sources held there by
    the boosters or the bias, and device on the cascodes at the edges of the output window and on the
    input pair and its tail."""
    source: float
    device: float


class Unworkable(CanardError):
    """A design point with no operating point or no working loop. It fails the candidate and does not
    stop the study."""


class Tables:
    """The gm/ID tables, opened once a device and corner."""

    def __init__(self, folder="build/gmid"):
        self.folder, self.open, self.memo = folder, {}, {}

    def __call__(self, kind, corner):
        key = (kind, corner)
        if key not in self.open:
            self.open[key] = open_table(DEVICES[kind], corner, self.folder)
        return self.open[key]

    def finger_um(self):
        return float(self("nmos", "tt").meta["finger_um"])


@dataclass(frozen=True)
class Device:
    role: str
    kind: str
    l_um: float
    fingers: int
    finger_um: float
    current: float

    @property
    def w_um(self):
        return self.fingers * self.finger_um


@dataclass(frozen=True)
class Amp:
    version: str
    devices: dict
    i_in: float
    i_out: float
    boosters: dict = field(default_factory=dict)
    cmfb_share: float = 0.0
    cascodes: tuple = ("ncasc", "pcasc")

    def supply_current(self):
        """Supply current of the amplifier, both sides, with its boosters and their common-mode loops."""
        own = 2 * (self.i_in + self.i_out)
        return own * (1 + self.cmfb_share) + sum(b.supply_current() for b in self.boosters.values())


def currents(version, i_in, i_out):
    fold = FOLD[version]
    other = "source" if fold == "sink" else "sink"
    return {"input": i_in, "tail": 2 * i_in, fold: i_in + i_out, other: i_out, "ncasc": i_out, "pcasc": i_out}


def size(version, i_in, i_out, input_role, roles, tables, corner="tt", cascodes=("ncasc", "pcasc")):
    """Devices of one amplifier: each role's width from its gm/ID and L at the sizing corner,
    drawn in fingers of the tables' finger width."""
    finger = tables.finger_um()
    if finger > FINGER_MAX_UM:
        raise CanardError(f"the tables' finger, {finger} um, is wider than {FINGER_MAX_UM} um")
    devices = {}
    for role, current in currents(version, i_in, i_out).items():
        if role in ("ncasc", "pcasc") and role not in cascodes:
            continue
        choice = input_role if role == "input" else roles[role]
        kind = KINDS[version][role]
        density = tables(kind, corner).by_gm_id(choice.gm_id, choice.l_um, SIZING_VDS[role])["id_w"]
        fingers = max(1, math.ceil(current / density / finger - 1e-9))
        devices[role] = Device(role, kind, choice.l_um, fingers, finger, current)
    return devices


def bias(device, tables, corner, vds, vsb, derate=False):
    """Small-signal values of a device carrying its current at the given |VDS| and |VSB|.

    derate: a PMOS gets at most the NMOS's gm/gds at the same gm/ID, L, VDS and VSB.
    """
    if not 0 < vds <= tables(device.kind, corner.name).axes["vds"][-1]:
        raise Unworkable(f"{device.role} ({device.kind}) has no room at {corner.name}: VDS {vds:.3f} V")
    table = tables(device.kind, corner.name)
    nmos = tables("nmos", corner.name) if derate and device.kind == "pmos" else None
    vsb = max(vsb, 0.0)
    # a bias off the tables' grid is a design point without room, not a missing input
    try:
        found = table.by_current(device.current / device.w_um, device.l_um, vds, vsb)
        gain = found["gm_gds"]
        if nmos is not None:
            gain = min(gain, nmos.by_gm_id(found["gm_id"], device.l_um, vds, vsb)["gm_gds"])
    except CanardError as error:
        raise Unworkable(f"{device.role} ({device.kind}) at {corner.name}: {error}") from None
    gm = found["gm_id"] * device.current
    w = device.w_um
    return {"vgs": found["vgs"], "vds": vds, "vsb": vsb, "vdsat": found["vdsat"], "gm_id": found["gm_id"], "gm_gds": gain,
            "gm": gm, "gds": gm / gain, "cgg": found["cgg_w"] * w, "cgs": found["cgs_w"] * w, "cgd": found["cgd_w"] * w,
            "cdb": found["cdb_w"] * w, "sid": found["sid_w"] * w, "ft": found["ft"]}


def rails(amp, tables, corner, margin, derate=False):
    """The cascodes' source voltages, each held by its booster or bias at the current source's
    Vdsat plus margin: the sink's drain and the source's drop below VDD."""
    key = ("rails", amp.devices["sink"], amp.devices["source"], corner, margin, derate)
    if key not in tables.memo:
        tables.memo[key] = _rails(amp, tables, corner, margin, derate)
    return tables.memo[key]


def _rails(amp, tables, corner, margin, derate):
    vn, vp = 0.2, 0.2
    for _ in range(4):
        sink = bias(amp.devices["sink"], tables, corner, vn, 0.0, derate)
        source = bias(amp.devices["source"], tables, corner, vp, 0.0, derate)
        vn, vp = sink["vdsat"] + margin.source, source["vdsat"] + margin.source
    return vn, vp


def output_window(amp, tables, corner, margin):
    """Lowest and highest output at which the output devices keep Vdsat plus margin."""
    vn, vp = rails(amp, tables, corner, margin)
    vout = corner.vdd / 2
    for _ in range(3):
        if "ncasc" in amp.cascodes:
            ncasc = bias(amp.devices["ncasc"], tables, corner, max(vout - vn, 0.02), vn)
            low = vn + ncasc["vdsat"] + margin.device
        else:
            low = bias(amp.devices["sink"], tables, corner, max(vout, 0.02), 0.0)["vdsat"] + margin.device
        if "pcasc" in amp.cascodes:
            pcasc = bias(amp.devices["pcasc"], tables, corner, max(corner.vdd - vp - vout, 0.02), vp)
            high = corner.vdd - vp - pcasc["vdsat"] - margin.device
        else:
            high = corner.vdd - bias(amp.devices["source"], tables, corner, max(corner.vdd - vout, 0.02), 0.0)["vdsat"] - margin.device
        vout = (low + high) / 2
    return low, high


def input_range(amp, tables, corner, margin, vicm):
    """Lowest and highest input common mode at which the input pair and its tail keep Vdsat plus margin."""
    vn, vp = rails(amp, tables, corner, margin)
    top = corner.vdd - vp
    inp, tail, _ = input_stage(amp, tables, corner, vicm, vn, top, floor=0.02)
    if amp.version == "pmos_input":
        return vn + inp["vdsat"] + margin.device - inp["vgs"], corner.vdd - tail["vdsat"] - margin.device - inp["vgs"]
    return tail["vdsat"] + margin.device + inp["vgs"], top - inp["vdsat"] - margin.device + inp["vgs"]


def input_stage(amp, tables, corner, vicm, vn, top, floor=None, derate=False):
    """The input pair and its tail with the input common mode at vicm, the pair's drain at the fold node
    (vn or top): (pair, tail, tail node). floor: the least VDS tried while the common mode is being found."""
    def vds(value):
        return value if floor is None else max(value, floor)

    d = amp.devices
    if amp.version == "pmos_input":
        drop = 0.3
        for _ in range(4):
            inp = bias(d["input"], tables, corner, vds(drop), 0.0, derate)
            tail_node = vicm + inp["vgs"]
            drop = tail_node - vn
        return inp, bias(d["tail"], tables, corner, vds(corner.vdd - tail_node), 0.0, derate), tail_node
    tail_node = 0.2
    for _ in range(4):
        inp = bias(d["input"], tables, corner, vds(top - tail_node), tail_node, derate)
        tail_node = vds(vicm - inp["vgs"])
    return inp, bias(d["tail"], tables, corner, tail_node, 0.0, derate), tail_node


def operating_point(amp, tables, corner, vout, vicm, margin, derate=False):
    """Every device's small-signal values with the output at vout and the input common mode at vicm."""
    vdd = corner.vdd
    vn, vp = rails(amp, tables, corner, margin, derate)
    if "ncasc" not in amp.cascodes:
        vn = vout
    if "pcasc" not in amp.cascodes:
        vp = vdd - vout
    top = vdd - vp
    low = vn if "ncasc" in amp.cascodes else 0.0
    high = top if "pcasc" in amp.cascodes else vdd
    if not low < vout < high:
        raise Unworkable(f"{amp.version}: output {vout:.3f} V lies outside {low:.3f} to {high:.3f} V at {corner.name}")
    d = amp.devices
    op = {"sink": bias(d["sink"], tables, corner, vn, 0.0, derate),
          "source": bias(d["source"], tables, corner, vp, 0.0, derate)}
    if "ncasc" in amp.cascodes:
        op["ncasc"] = bias(d["ncasc"], tables, corner, vout - vn, vn, derate)
    if "pcasc" in amp.cascodes:
        op["pcasc"] = bias(d["pcasc"], tables, corner, top - vout, vp, derate)
    op["input"], op["tail"], tail_node = input_stage(amp, tables, corner, vicm, vn, top, derate=derate)
    nodes = {"vn": vn, "vq": top, "vout": vout, "vicm": vicm, "tail": tail_node}
    if "ncasc" in op:
        nodes["gn"] = vn + op["ncasc"]["vgs"]
    if "pcasc" in op:
        nodes["gp"] = top - op["pcasc"]["vgs"]
    return op, nodes


def booster_loads(amp, tables, corner, op, nodes, margin, derate=False):
    """Each booster as a transconductor into its output conductance and capacitance."""
    loads = {}
    for role, booster in amp.boosters.items():
        sensed, driven = (nodes["vn"], nodes["gn"]) if role == "ncasc" else (nodes["vq"], nodes["gp"])
        bop, bnodes = operating_point(booster, tables, corner, driven, sensed, margin, derate)
        g_out = output_conductance(booster.version, bop)
        gm = bop["input"]["gm"] * fold_share(booster.version, bop)
        loads[role] = {"gm": gm, "g": g_out, "gain": gm / g_out,
                       "c_out": sum(bop[r]["cdb"] + bop[r]["cgd"] for r in output_roles(booster)),
                       "c_in": bop["input"]["cgg"], "op": bop, "nodes": bnodes}
    return loads


def output_roles(amp):
    """The devices whose drains are on the output: each cascode, or the current source where a side has none."""
    return [role if role in amp.cascodes else source for role, source in (("ncasc", "sink"), ("pcasc", "source"))]


def fold_share(version, op):
    """Share of the input device's signal current that leaves the fold node through the cascode; the
    rest flows into the current source and the input device's own gds."""
    fold = FOLD[version]
    cascode = "ncasc" if fold == "sink" else "pcasc"
    if cascode not in op:
        return 1.0
    g_fold = op[fold]["gds"] + op["input"]["gds"]
    casc = op[cascode]
    return (casc["gm"] + casc["gds"]) / (g_fold + casc["gm"] + casc["gds"])


def output_conductance(version, op):
    """DC output conductance of an unboosted folded cascode."""
    fold_n = op["sink"]["gds"] + (op["input"]["gds"] if version == "pmos_input" else 0.0)
    fold_p = op["source"]["gds"] + (op["input"]["gds"] if version == "nmos_input" else 0.0)

    def looking_in(role, g_source):
        if role not in op:
            return g_source
        casc = op[role]
        return casc["gds"] * g_source / (g_source + casc["gm"] + casc["gds"])

    return looking_in("ncasc", fold_n) + looking_in("pcasc", fold_p)


@dataclass
class Network:
    """The amplify-phase network: C dv/dt + G v = Cs inject dvin/dt. The input pair's current is
    gm_in (x . v) leaving along f, the stage's output is o . v and the summing nodes hold their charge
    at DC. Unset, these describe the differential half circuit."""
    G: np.ndarray
    C: np.ndarray
    cs: float
    gm_in: float
    fold: int
    noise: list  # (drain node, source node or None, A2/Hz)
    x: np.ndarray = None
    f: np.ndarray = None
    o: np.ndarray = None
    inject: np.ndarray = None
    summing: tuple = (X,)

    def __post_init__(self):
        size = self.G.shape[0]
        if self.x is None:
            self.x, self.f, self.o = (_unit(size, node) for node in (X, self.fold, O))
            self.inject = self.x.copy()


def _unit(size, node):
    vector = np.zeros(size)
    vector[node] = 1.0
    return vector


def _stamp_cap(C, a, b, value):
    for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if i is not None and j is not None:
            C[i, j] += sign * value


def _stamp_mos(G, d, g, s, gm, gds):
    """i = gm (vg - vs) + gds (vd - vs), leaving d and entering s; None is AC ground."""
    for node, sign in ((d, 1), (s, -1)):
        if node is None:
            continue
        for ctrl, value in ((g, gm), (s, -gm - gds), (d, gds)):
            if ctrl is not None:
                G[node, ctrl] += sign * value


def _stamp_device_caps(C, d, g, s, dev):
    _stamp_cap(C, g, s, dev["cgs"])
    _stamp_cap(C, g, d, dev["cgd"])
    _stamp_cap(C, g, None, max(dev["cgg"] - dev["cgs"] - dev["cgd"], 0.0))
    _stamp_cap(C, d, None, dev["cdb"])


def network(amp, op, loads, cs, cf, cp, c_load):
    G, C = np.zeros((NODES, NODES)), np.zeros((NODES, NODES))
    fold = F if amp.version == "pmos_input" else Q
    placement = {"input": (fold, X, None), "sink": (F, None, None), "source": (Q, None, None),
                 "ncasc": (O, GN, F), "pcasc": (O, GP, Q)}
    noise = []
    for role, (d, g, s) in placement.items():
        dev = op[role]
        _stamp_mos(G, d, g, s, dev["gm"], dev["gds"])
        _stamp_device_caps(C, d, g, s, dev)
        noise.append((d, s, dev["sid"]))
    for role, node, gate in (("ncasc", F, GN), ("pcasc", Q, GP)):
        load = loads.get(role)
        if load:
            G[gate, node] += load["gm"]
            G[gate, gate] += load["g"]
            _stamp_cap(C, gate, None, load["c_out"])
            _stamp_cap(C, node, None, load["c_in"])
        else:
            # an unboosted cascode's gate is a bias line, held at AC ground by a large bias capacitor
            G[gate, gate] += 1.0
            _stamp_cap(C, gate, None, 1e-12)
    _stamp_cap(C, X, None, cs + cp)
    _stamp_cap(C, X, O, cf)
    _stamp_cap(C, O, None, c_load)
    return Network(G, C, cs, op["input"]["gm"], fold, noise)


def differential(high, low, gm_in, cm_gain=1e4):
    """The two half circuits of a differential output off zero, side p at the high output and side n at
    the low one, in one network. The pair's current splits gm_in/2 (v_xp - v_xn) between the fold nodes.
    The main common-mode loop and each booster's are ideal: a transconductance of cm_gain times the
    pair's gm from the common mode of the output, of the NMOS cascodes' sources and of the PMOS
    cascodes' sources, pulling down on the outputs and on the cascode gates of both sides."""
    size = 2 * NODES
    G, C = np.zeros((size, size)), np.zeros((size, size))
    for offset, half in ((0, high), (NODES, low)):
        span = slice(offset, offset + NODES)
        G[span, span], C[span, span] = half.G, half.C
        G[offset + high.fold, offset + X] -= gm_in
    x, folds = (_unit(size, node) - _unit(size, node + NODES) for node in (X, high.fold))
    f = folds / 2
    G += gm_in * np.outer(f, x)
    g_cm = cm_gain * gm_in
    for driven, sensed in ((O, O), (GN, F), (GP, Q)):
        for side in (0, NODES):
            G[side + driven, sensed] += g_cm / 2
            G[side + driven, sensed + NODES] += g_cm / 2
    noise = high.noise + [(d + NODES, None if s is None else s + NODES, sid) for d, s, sid in low.noise]
    o = _unit(size, O) - _unit(size, O + NODES)
    return Network(G, C, high.cs, gm_in, high.fold, noise, x=x, f=f, o=o, inject=x / 2, summing=(X, X + NODES))


def loop_gain(net, omega):
    """Return ratio of the input pair's gm, with the stage's input held: T = -v_x/v_t."""
    G = net.G - net.gm_in * np.outer(net.f, net.x)
    omega = np.atleast_1d(omega)
    size = G.shape[0]
    rhs = np.broadcast_to((-net.gm_in * net.f).astype(complex)[None, :, None], (omega.size, size, 1))
    v = np.linalg.solve(G[None] + 1j * omega[:, None, None] * net.C[None], rhs)[:, :, 0]
    return -(v @ net.x)


def loop_figures(net):
    """T0 (at 1 Hz), the loop's unity-gain frequency and phase margin."""
    t0 = abs(loop_gain(net, 2 * math.pi)[0])
    omega = 2 * math.pi * np.logspace(3, 11.5, 341)
    t = loop_gain(net, omega)
    magnitude = np.abs(t)
    below = np.nonzero(magnitude < 1)[0]
    if t0 <= 1 or not below.size:
        raise Unworkable(f"the loop has no unity-gain crossing below {omega[-1] / 2 / math.pi:.3g} Hz (T0 {t0:.3g})")
    k = int(below[0])
    f = math.log(magnitude[k - 1]) / math.log(magnitude[k - 1] / magnitude[k])
    ugf = math.exp(math.log(omega[k - 1]) + f * math.log(omega[k] / omega[k - 1]))
    phase = np.unwrap(np.angle(t))
    margin = 180 + math.degrees(phase[k - 1] + f * (phase[k] - phase[k - 1]))
    return t0, ugf / (2 * math.pi), margin


def expm(a):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(a, 1)
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    a = a / 2 ** squarings
    term = result = np.eye(a.shape[0])
    for k in range(1, 24):
        term = term @ a / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_error(net, times):
    """Relative output error |v_o(t) - v_o(inf)|/|v_o(inf)| after a step on Cs, v_o(inf) per volt, and the
    input pair's error |v_x(0+) - v_x(inf)| per volt, the feedthrough of the capacitors at t = 0+."""
    injected = net.cs * net.inject
    v0 = np.linalg.solve(net.C, injected)
    final_matrix = net.G.copy()
    for node in net.summing:
        final_matrix[node, :] = net.C[node, :]
    final = np.linalg.solve(final_matrix, injected)
    system = -np.linalg.solve(net.C, net.G)
    if np.max(np.linalg.eigvals(system).real) > 1e-3 * np.max(np.abs(np.linalg.eigvals(system))):
        raise Unworkable("the closed loop is unstable (a pole in the right half plane)")
    out = net.o @ final
    errors = [abs(net.o @ (expm(system * t) @ v0) - out) / abs(out) for t in np.atleast_1d(times)]
    return np.array(errors), out, abs(net.x @ (v0 - final))


def output_noise(net, f_low=1e3, f_high=1e11, points=400):
    """Integrated output noise (V2) of the half circuit's devices in the closed loop."""
    freqs = np.logspace(math.log10(f_low), math.log10(f_high), points)
    matrices = net.G[None] + 2j * math.pi * freqs[:, None, None] * net.C[None]
    sources = np.zeros((NODES, len(net.noise)), dtype=complex)
    for k, (d, s, _) in enumerate(net.noise):
        sources[d, k] -= 1.0
        if s is not None:
            sources[s, k] += 1.0
    responses = np.linalg.solve(matrices, np.broadcast_to(sources, (points,) + sources.shape))[:, O, :]
    density = np.abs(responses) ** 2 @ np.array([sid for _, _, sid in net.noise])
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(freqs)))


def common_source_gain(nmos, pmos, tables, corner, vout):
    """A0 of an NMOS common-source stage with a PMOS current-source load, both carrying nmos.current
    with the output at vout: the same bias look-ups as the opamp."""
    n = bias(nmos, tables, corner, vout, 0.0)
    p = bias(replace(pmos, current=nmos.current), tables, corner, corner.vdd - vout, 0.0)
    return n["gm"] / (n["gds"] + p["gds"]), n, p
