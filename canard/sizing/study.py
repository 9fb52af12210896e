import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path
from dataclasses import replace

import numpy as np

from .. import CanardError, spice
from ..gmid.sweep import workers
from . import netcheck, opamp, stage
from .spec import Role

CMP_OFFSETS = 2  # a wrong decision moves the residue by twice the offset row's bound
I_LOW, I_HIGH = 5e-6, 800e-6
BISECTIONS = 8
ROUNDS = 4
SHRINK = 0.6


def noise_budget(spec, design):
    """Full-scale sine power (+-0.75 Vr) and the noise power (V2) that snr_ktc allows."""
    signal = (0.75 * design.vr) ** 2 / 2
    return signal, signal / 10 ** (spec.snr_db / 10)


def residue_swing(spec, design):
    """Largest residue, differential: half of Vr plus twice the comparator offset bound."""
    return 0.5 * design.vr + CMP_OFFSETS * spec.offset_mv * 1e-3


class Study:
    def __init__(self, spec, design, tables, jobs=None):
        self.spec, self.design, self.tables = spec, design, tables
        self.jobs = max(1, min(jobs or workers(), workers()))
        self.margin = opamp.Margin(design.source_margin, design.vds_margin)
        self.swing = residue_swing(spec, design)
        self.full_scale = design.vr
        self.settle_time = (design.amplify_ns - design.decision_ns) * 1e-9
        self.settle_limit = spec.settling_pct_fs / 100 * self.full_scale
        self.step = 2 * self.swing
        self.signal, self.noise_allowed = noise_budget(spec, design)

    # capacitors

    def capacitors(self, scale=1.0):
        """The array for scale times the capacitance at which sampled noise takes (1 - amp_noise_share)
        of the noise that snr_ktc allows, at the worst corner, and for cap_ratio_mismatch."""
        need = 0.0
        budget = (1 - self.design.amp_noise_share) * self.noise_allowed
        for corner in self.spec.corners:
            spread = stage.mim(corner.cap).carea / stage.mim("typ").carea
            need = max(need, 2 * stage.BOLTZMANN * (corner.temp + 273.15) / budget / spread)
        sigma_allowed = self.spec.ratio_pct / 3 / 100
        min_area = 2 * (stage.mim("typ").sigma_unit / sigma_allowed) ** 2
        return stage.size_array(need * scale, self.design.unit_max_um, self.design.unit_grid_um, min_area), need * scale

    def caps_at(self, array, corner):
        model = stage.mim(corner.cap)
        unit = model.unit(array.unit_um, corner.temp)
        cs, cf = unit * array.units_cs, unit * array.n_cf
        cp = self.design.cp_per_unit_ff * 1e-15 * (array.units_cs + array.n_cf)
        d = self.design
        external = d.next_stage * (cs + cf) + (d.comparators * d.comparator_ff + d.cmfb_sense_ff + d.wire_ff) * 1e-15
        return {"unit": unit, "cs": cs, "cf": cf, "cp_array": cp, "c_external": external}

    # the opamp

    def build_amp(self, version, i_in, input_role, source_gm_id, source_l_um=None):
        d = self.design
        sources = Role(source_gm_id, source_l_um or d.source_l_um[0])
        roles = dict(d.roles, sink=sources, source=sources)
        devices = opamp.size(version, i_in, d.output_current * i_in, input_role, roles, self.tables)
        return opamp.Amp(version, devices, i_in, d.output_current * i_in, boosters={}, cmfb_share=0.0)

    def add_boosters(self, amp, array):
        """A booster on each cascode pair, its unity-gain frequency ugf_ratio times the loop's closed-loop
        bandwidth at the slowest corner (it must stay under the fold node's pole, which the report shows)."""
        d = self.design
        worst = self._slowest_corner()
        caps = self.caps_at(array, worst)
        vout = sum(opamp.output_window(amp, self.tables, worst, self.margin)) / 2
        vicm = self.input_cm(amp)
        op, nodes = opamp.operating_point(amp, self.tables, worst, vout, vicm, self.margin)
        cp = caps["cp_array"] + op["input"]["cgg"]
        beta = caps["cf"] / (caps["cs"] + caps["cf"] + cp)
        c_out = caps["c_external"] + caps["cf"] * (1 - beta) + op["ncasc"]["cdb"] + op["pcasc"]["cdb"]
        target = d.booster_ugf_ratio * beta * op["input"]["gm"] / c_out
        gm_id = d.booster_roles["input"].gm_id
        boosters = {}
        for role in ("ncasc", "pcasc"):
            i_b = d.booster_min_ua * 1e-6
            for _ in range(3):
                c_gate = op[role]["cgg"] + self._booster_self_cap(self._booster(role, i_b))
                i_b = max(target * c_gate / gm_id, d.booster_min_ua * 1e-6)
            boosters[role] = self._booster(role, i_b)
        return replace(amp, boosters=boosters, cmfb_share=0.0)

    def _booster(self, role, i_b):
        d = self.design
        version = opamp.BOOSTER_VERSION[role]
        roles = {name: d.booster_roles[name] for name in ("tail", "sink", "source", "ncasc", "pcasc")}
        # a booster's output sits near the rail opposite its input, so only its fold side is cascoded
        cascodes = ("ncasc",) if version == "pmos_input" else ("pcasc",)
        devices = opamp.size(version, i_b, i_b, d.booster_roles["input"], roles, self.tables, cascodes=cascodes)
        return opamp.Amp(version, devices, i_b, i_b, cmfb_share=d.booster_cmfb, cascodes=cascodes)

    def _booster_self_cap(self, booster):
        d = booster.devices
        tt = self.spec.corner("tt") if any(c.name == "tt" for c in self.spec.corners) else self.spec.corners[0]
        op = {role: opamp.bias(d[role], self.tables, tt, 0.25, 0.0) for role in opamp.output_roles(booster)}
        return sum(op[r]["cdb"] + op[r]["cgd"] for r in op)

    def _slowest_corner(self):
        """The corner of lowest supply, the hottest of those."""
        return min(self.spec.corners, key=lambda c: (c.vdd, -c.temp))

    def input_cm(self, amp):
        """One input common mode for every corner: the middle of the range that all of them allow."""
        low, high = -1.0, 10.0
        for corner in self.spec.corners:
            vicm = 0.2 if amp.version == "pmos_input" else 0.7
            for _ in range(2):
                lo, hi = opamp.input_range(amp, self.tables, corner, self.margin, vicm)
                vicm = (lo + hi) / 2
            low, high = max(low, lo), min(high, hi)
        if low > high:
            raise opamp.Unworkable(f"{amp.version}: no input common mode keeps the input pair and tail in "
                                   f"saturation at every corner ({low:.3f} V over {high:.3f} V)")
        return (low + high) / 2

    def corner_figures(self, amp, array, corner, vicm, derate=False, settle=True, noise=True, loop=True):
        """Loop gain over the output range, settling of the largest step and output noise at one corner.

        T0 is found with the output common mode at its target and off it by the main common-mode
        loop's error bound either way; at the ends of the swing the two half circuits, each at its own
        operating point, form one differential network. Settling and noise are taken at the target."""
        caps = self.caps_at(array, corner)
        low, high = opamp.output_window(amp, self.tables, corner, self.margin)
        vocm = (low + high) / 2
        shifts = (0.0, -self.design.cm_error, self.design.cm_error) if loop else (0.0,)
        cases = {}
        for shift in shifts:
            halves = {name: self._half(amp, corner, vocm + shift + offset, vicm, caps, derate, loop or name == "mid")
                      for name, offset in (("low", -self.swing / 2), ("mid", 0.0), ("high", self.swing / 2))}
            ends = opamp.differential(halves["high"]["net"], halves["low"]["net"], halves["mid"]["op"]["input"]["gm"])
            t0_end, ugf_end, pm_end = opamp.loop_figures(ends) if loop else (None, None, None)
            cases[shift] = {"halves": halves, "ends": ends, "t0_ends": t0_end, "ugf_ends": ugf_end, "pm_ends": pm_end}
        target = cases[0.0]
        halves = target["halves"]
        mid = halves["mid"]
        beta = caps["cf"] / (caps["cs"] + caps["cf"] + mid["cp"])
        t0_swing = target["t0_ends"] if loop else mid["t0"]
        t0_least = min(min(case["t0_ends"], case["halves"]["mid"]["t0"]) for case in cases.values()) if loop else mid["t0"]
        out = {
            "corner": corner.name, "vocm": vocm, "window": (low, high), "vicm": vicm,
            "t0_db": {"-swing": _db(t0_swing), "0": _db(mid["t0"]), "+swing": _db(t0_swing)},
            "t0_min_db": _db(t0_least),
            "ugf_hz": mid["ugf"], "pm_deg": mid["pm"], "beta": beta, "cp": mid["cp"], "caps": caps,
            "a0_db": _db(t0_least / beta), "halves": halves, "cases": cases,
        }
        if loop:
            out["t0_cm_db"] = {shift: {"low": _db(case["halves"]["low"]["t0"]), "mid": _db(case["halves"]["mid"]["t0"]),
                                       "high": _db(case["halves"]["high"]["t0"]), "ends": _db(case["t0_ends"])}
                               for shift, case in cases.items()}
        if settle:
            out.update(self.settling(amp, target, beta, caps))
        if noise:
            out.update(self.noise(mid["net"], caps, corner))
        return out

    def _half(self, amp, corner, vout, vicm, caps, derate, loop):
        """The differential half circuit with its output at vout."""
        op, nodes = opamp.operating_point(amp, self.tables, corner, vout, vicm, self.margin, derate)
        loads = opamp.booster_loads(amp, self.tables, corner, op, nodes, self.margin, derate)
        cp = caps["cp_array"] + op["input"]["cgg"]
        net = opamp.network(amp, op, loads, caps["cs"], caps["cf"], caps["cp_array"], caps["c_external"])
        t0, ugf, pm = opamp.loop_figures(net) if loop else (None, None, None)
        return {"op": op, "nodes": nodes, "loads": loads, "net": net, "t0": t0, "ugf": ugf, "pm": pm, "cp": cp,
                "vout": vout}

    def settling(self, amp, case, beta, caps):
        """Slewing, then linear settling of the differential network at the end of the swing, where the
        step ends; both halves sit at their own operating points there.

        The same step with boosters a thousand times faster (same DC gain) leaves out the doublet, and the
        difference is the doublet's tail.
        """
        halves, net = case["halves"], case["ends"]
        ends = (halves["high"], halves["low"])
        (at_start,), per_volt, x_per_volt = opamp.step_error(net, [0.0])
        fast = [opamp.network(amp, half["op"], {role: dict(load, gm=load["gm"] * 1e3, g=load["g"] * 1e3)
                                                for role, load in half["loads"].items()},
                              caps["cs"], caps["cf"], caps["cp_array"], caps["c_external"]) for half in ends]
        no_doublet = opamp.differential(fast[0], fast[1], halves["mid"]["op"]["input"]["gm"])
        drains = sum(half["op"][role][q] for half in ends for role in ("ncasc", "pcasc") for q in ("cdb", "cgd")) / 2
        c_out = caps["c_external"] + caps["cf"] * (1 - beta) + drains
        op = halves["mid"]["op"]
        slew_rate = 2 * min(amp.i_in, amp.i_out) / c_out
        linear_in = 2 / op["input"]["gm_id"]
        # input step on Cs and the errors it starts with
        drive = self.step / abs(per_volt)
        output_error, input_error = drive * abs(per_volt) * at_start, drive * x_per_volt
        if input_error > linear_in:
            # slewing down to the pair's linear range over beta
            start = linear_in / beta
            slew = max(output_error - start, 0.0) / slew_rate
        else:
            start, slew = output_error, 0.0
        remaining = [max(self.settle_time - slew, 0.0)]
        error = start * opamp.step_error(net, remaining)[0][0] / at_start
        error_no_doublet = start * opamp.step_error(no_doublet, remaining)[0][0] / opamp.step_error(no_doublet, [0.0])[0][0]
        ugf = case["ugf_ends"]
        return {"settle_error_v": float(error), "doublet_v": float(error - error_no_doublet),
                "slew_ns": float(slew) * 1e9, "c_out": c_out, "slew_v_per_ns": slew_rate * 1e-9,
                "tau_ns": 1e9 / (2 * math.pi * ugf) if ugf else None,
                "settle_pct_fs": 100 * float(error) / self.full_scale}

    def noise(self, net, caps, corner):
        sampled = stage.sampled_noise(caps["cs"], caps["cf"], corner.temp)
        amplify_out = 2 * opamp.output_noise(net)
        gain = (caps["cs"] + caps["cf"]) / caps["cf"]
        amplify = amplify_out / gain ** 2
        total = sampled + amplify
        return {"noise_sampled_v2": sampled, "noise_amplify_v2": amplify, "noise_uv": 1e6 * math.sqrt(total),
                "snr_db": 10 * math.log10(self.signal / total)}

    def least_current(self, version, input_role, source_gm_id, array, source_l_um=None):
        """The least input-branch current at which the largest step settles at every corner."""
        def meets(i_in):
            amp = self.add_boosters(self.build_amp(version, i_in, input_role, source_gm_id, source_l_um), array)
            vicm = self.input_cm(amp)
            for corner in self.spec.corners:
                figures = self.corner_figures(amp, array, corner, vicm, noise=False, loop=False)
                if figures["settle_error_v"] > self.settle_limit / self.design.settle_margin:
                    return False
            return True

        low, high = I_LOW, I_HIGH
        if not _safe(meets, high):
            return None
        for _ in range(BISECTIONS):
            middle = math.sqrt(low * high)
            if _safe(meets, middle):
                high = middle
            else:
                low = middle
        return high

    def candidate(self, version, gm_id, l_um, source_gm_id, array, source_l_um=None):
        input_role = Role(gm_id, l_um)
        source_l_um = source_l_um or self.design.source_l_um[0]
        record = {"version": version, "input_gm_id": gm_id, "input_l_um": l_um, "source_gm_id": source_gm_id,
                  "source_l_um": source_l_um}
        i_in = self.least_current(version, input_role, source_gm_id, array, source_l_um)
        if i_in is None:
            return dict(record, feasible=False, why="settling: no current up to the study's ceiling settles every corner")
        try:
            amp = self.add_boosters(self.build_amp(version, i_in, input_role, source_gm_id, source_l_um), array)
            return self.judge(amp, array, record)
        except opamp.Unworkable as error:
            return dict(record, feasible=False, why=f"no working point: {error}")

    def judge(self, amp, array, record):
        vicm = self.input_cm(amp)
        corners = {c.name: self.corner_figures(amp, array, c, vicm) for c in self.spec.corners}
        current = amp.supply_current() + self.design.bias_branches * self.design.bias_branch_ua * 1e-6
        t0_min = min(f["t0_min_db"] for f in corners.values())
        settle = max(f["settle_pct_fs"] for f in corners.values())
        snr = min(f["snr_db"] for f in corners.values())
        why = []
        if t0_min < self.spec.loop_gain_db + self.design.t0_margin_db:
            why.append(f"loop_gain: T0 {t0_min:.2f} dB under {self.spec.loop_gain_db:g} dB plus the "
                       f"{self.design.t0_margin_db:g} dB design margin")
        if settle > self.spec.settling_pct_fs / self.design.settle_margin:
            why.append(f"settling: {settle:.4f} % of FS over {self.spec.settling_pct_fs:g} % / {self.design.settle_margin:g}")
        if current * 1e3 > self.spec.supply_ma * (1 - self.design.current_margin):
            why.append(f"supply_current: {current * 1e3:.3f} mA over {self.spec.supply_ma:g} mA less the "
                       f"{100 * self.design.current_margin:g} % design margin")
        record.update({"amp": amp, "vicm": vicm, "corners": corners, "current": current, "t0_min_db": t0_min,
                       "settle_pct_fs": settle, "snr_db": snr, "feasible": not why, "why": "; ".join(why)})
        return record

    def run(self):
        """Opamp searches at growing capacitance: the largest array whose best design still meets the
        binding rows, until snr_ktc is met; a search a round."""
        rounds, best = [], None
        scale, feasible, infeasible = 1.0, None, None
        for _ in range(ROUNDS):
            array, c_needed = self.capacitors(scale)
            candidates = self.candidates(array)
            chosen = pick(candidates, self.spec.snr_db)
            rounds.append({"scale": scale, "array": array, "c_needed": c_needed, "candidates": candidates,
                           "chosen": chosen})
            if chosen is None:
                infeasible = scale
                if feasible is None and len(rounds) > 1:
                    break
                scale = scale * SHRINK if feasible is None else math.sqrt(feasible * scale)
                continue
            if best is None or chosen["snr_db"] > best["chosen"]["snr_db"]:
                best = rounds[-1]
            if chosen["snr_db"] >= self.spec.snr_db:
                break
            feasible = scale
            # total noise goes roughly as 1/C, so the array grows by the shortfall and 2 % more
            shortfall = 10 ** ((self.spec.snr_db - chosen["snr_db"]) / 10)
            scale = scale * shortfall * 1.02 if infeasible is None else math.sqrt(scale * infeasible)
        final = best or rounds[-1]
        result = {"array": final["array"], "c_needed": final["c_needed"], "rounds": rounds,
                  "candidates": final["candidates"], "chosen": final["chosen"]}
        if final["chosen"] is not None:
            result["halved"] = self.halved(final["chosen"], final["array"])
            # fault outcome of the best feasible candidate whose halved pair stays in the kit
            l_min = float(self.tables("nmos", "tt").axes["l_um"][0])
            runnable = [c for c in final["candidates"] if c["feasible"] and c["input_l_um"] / 2 >= l_min - 1e-9]
            if runnable and not result["halved"]["valid"]:
                other = min(runnable, key=lambda c: c["current"])
                result["halved_runnable"] = dict(self.halved(other, final["array"]), version=other["version"],
                                                 input_gm_id=other["input_gm_id"], input_l_um=other["input_l_um"],
                                                 t0_as_sized={n: f["t0_min_db"] for n, f in other["corners"].items()})
            result["derated"] = self.derated(final["chosen"], final["array"])
            result["limits"] = self.physical_limits(final["chosen"], final["array"])
        return result

    def candidates(self, array):
        """Every candidate of the design file's grid at this array, in the grid's order; the candidates
        are independent, so they run in a pool of at most the cores this process may use."""
        grid = [(v, g, l, s, sl) for v in self.design.versions for g in self.design.input_gm_id
                for l in self.design.input_l_um for s in self.design.source_gm_id for sl in self.design.source_l_um]
        if self.jobs == 1 or len(grid) == 1:
            return [_candidate(point, (self, array)) for point in grid]
        global _WORK
        _WORK = (self, array)
        with worker_pool(self.jobs) as pool:
            return list(pool.map(_candidate, grid))

    def netlist_check(self, chosen, folder, corners=None):
        """T0 of the chosen design from its transistor netlist with ideal common-mode loops and bias, at
        every corner and common-mode offset, at zero output and at both ends of the swing: one ngspice
        run each, in a folder of its own."""
        amp, points = chosen["amp"], []
        for corner in self.spec.corners:
            if corners is not None and corner.name not in corners:
                continue
            figures = chosen["corners"][corner.name]
            for shift, case in figures["cases"].items():
                halves = case["halves"]
                mid = {"high": halves["mid"], "mid": halves["mid"], "low": halves["mid"]}
                mirrored = {"high": halves["low"], "mid": halves["mid"], "low": halves["high"]}
                for point, chosen_halves, model in (("-swing", mirrored, case["t0_ends"]), ("0", mid, halves["mid"]["t0"]),
                                                    ("+swing", halves, case["t0_ends"])):
                    text = netcheck.deck(amp, corner, chosen_halves, figures["caps"], chosen["vicm"], figures["vocm"] + shift)
                    name = f"{corner.name}_cm{round(shift * 1e3):+d}mv_{point.replace('swing', 'end').replace('0', 'mid')}"
                    points.append({"corner": corner.name, "shift_v": shift, "point": point, "model_db": _db(model),
                                   "text": text, "folder": Path(folder) / name})

        def run(point):
            values = netcheck.run(point.pop("text"), point.pop("folder"))
            return dict(point, netlist_db=values["t_db"], voltage_db=values["tv_db"])

        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(run, points))

    def halved(self, chosen, array):
        amp = chosen["amp"]
        l_half = amp.devices["input"].l_um / 2
        l_min = float(self.tables(amp.devices["input"].kind, "tt").axes["l_um"][0])
        if l_half < l_min - 1e-9:
            return {"l_um": l_half, "valid": False,
                    "why": f"{l_half:g} um lies under the kit's shortest length, {l_min:g} um: the fault run is invalid"}
        halved = replace(amp, devices=dict(amp.devices, input=replace(amp.devices["input"], l_um=l_half)))
        vicm = chosen["vicm"]
        corners = {}
        for corner in self.spec.corners:
            try:
                figures = self.corner_figures(halved, array, corner, vicm, settle=False, noise=False)
                corners[corner.name] = figures["t0_min_db"]
            except opamp.Unworkable as error:
                corners[corner.name] = str(error)
        return {"l_um": l_half, "valid": True, "t0_min_db": corners}

    def derated(self, chosen, array):
        corners = {}
        for corner in self.spec.corners:
            try:
                figures = self.corner_figures(chosen["amp"], array, corner, chosen["vicm"], derate=True, settle=False,
                                              noise=False)
                corners[corner.name] = figures["t0_min_db"]
            except opamp.Unworkable as error:
                corners[corner.name] = str(error)
        return corners

    def physical_limits(self, chosen, array):
        """Opamp current over the gm-limited least current for the settling, and capacitance over kT/C."""
        out = {}
        for corner in self.spec.corners:
            figures = chosen["corners"][corner.name]
            caps, beta = figures["caps"], figures["beta"]
            c_out = figures["c_out"]
            constants = math.log(self.step / self.settle_limit)
            gm_needed = constants * c_out / (beta * self.settle_time)
            table = self.tables(chosen["amp"].devices["input"].kind, corner.name)
            l_um = chosen["amp"].devices["input"].l_um
            k = int(np.argmin(np.abs(table.axes["vds"] - 0.3)))
            il = int(np.argmin(np.abs(table.axes["l_um"] - l_um)))
            peak = float(np.nanmax(table.data["gm_id"][il, 0, k]))
            i_min = 2 * gm_needed / peak
            c_min = 2 * stage.BOLTZMANN * (corner.temp + 273.15) / self.noise_allowed
            out[corner.name] = {"gm_needed": gm_needed, "gm_id_peak": peak, "i_min": i_min,
                                "current_ratio": chosen["current"] / i_min, "c_ktc_min": c_min,
                                "c_ratio": (caps["cs"] + caps["cf"]) / c_min}
        return out


_WORK = None


def worker_pool(jobs):
    """A pool of forked workers that the kernel ends when this process ends."""
    start = spice.ending_with_this_process()
    return ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork"), initializer=start)


def _candidate(point, work=None):
    work, array = work or _WORK
    version, gm_id, l_um, source_gm_id, source_l_um = point
    return work.candidate(version, gm_id, l_um, source_gm_id, array, source_l_um)


def pick(candidates, snr_db):
    """Among the candidates that meet the binding rows: the least current of those that meet snr_ktc,
    or the best SNR if none does; None if no candidate meets the binding rows."""
    feasible = [c for c in candidates if c["feasible"]]
    if not feasible:
        return None
    meeting = [c for c in feasible if c["snr_db"] >= snr_db]
    if meeting:
        return min(meeting, key=lambda c: c["current"])
    return max(feasible, key=lambda c: c["snr_db"])


def worst(values, sense):
    """(key, value) of the worst entry: sense 'min' for a lower bound, 'max' for an upper one."""
    if not values:
        raise CanardError("no value to judge")
    chooser = min if sense == "min" else max
    key = chooser(values, key=lambda k: values[k])
    return key, values[key]


def _db(value):
    return 20 * math.log10(value)


def _safe(function, *args):
    try:
        return function(*args)
    except opamp.Unworkable:
        return False


