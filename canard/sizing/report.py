import hashlib
import json
import math
from pathlib import Path

from .. import ROOT
from . import stage
from . import netcheck
from .study import residue_swing, worst

SIDES = ("-swing", "0", "+swing")


def _round(value, digits=7):
    if isinstance(value, float):
        return float(f"{value:.{digits}g}") if math.isfinite(value) else None
    if isinstance(value, dict):
        return {key: _round(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_round(item, digits) for item in value]
    return value


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def _where(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _devices(amp, chosen_corners=None):
    out = {}
    for role, dev in amp.devices.items():
        entry = {"kind": dev.kind, "w_um": dev.w_um, "l_um": dev.l_um, "ng": dev.fingers, "finger_um": dev.finger_um,
                 "current_ua": dev.current * 1e6}
        if chosen_corners:
            entry["bias"] = {name: {q: f["halves"]["mid"]["op"][role][q] for q in ("vgs", "vds", "vsb", "vdsat", "gm_id", "gm_gds")}
                             for name, f in chosen_corners.items()}
        out[role] = entry
    return out


# current sources and cascodes of the opamp and its boosters: (label, booster or None, role)
MARGIN_DEVICES = (("sink", None, "sink"), ("source", None, "source"), ("ncasc", None, "ncasc"), ("pcasc", None, "pcasc"),
                  ("input", None, "input"), ("tail", None, "tail"),
                  ("booster ncasc sink", "ncasc", "sink"), ("booster ncasc ncasc", "ncasc", "ncasc"),
                  ("booster ncasc source", "ncasc", "source"), ("booster pcasc source", "pcasc", "source"),
                  ("booster pcasc pcasc", "pcasc", "pcasc"), ("booster pcasc sink", "pcasc", "sink"))


def _margins(amp, figures):
    """Vds - Vdsat (V) of each device at zero output and on each side at the ends of the swing, with the
    output common mode on target and off it toward the side's rail."""
    cases = figures["cases"]
    shifts = sorted(cases)
    columns = {"mid": (0.0, "mid"), "low": (0.0, "low"), "high": (0.0, "high"),
               "low_cm": (shifts[0], "low"), "high_cm": (shifts[-1], "high")}
    out = {}
    for label, booster, role in MARGIN_DEVICES:
        if booster is not None and booster not in amp.boosters:
            continue
        row = {}
        for column, (shift, half) in columns.items():
            entry = cases[shift]["halves"][half]
            op = entry["op"] if booster is None else entry["loads"][booster]["op"]
            if role in op:
                row[column] = op[role]["vds"] - op[role]["vdsat"]
        if row:
            out[label] = row
    return out


def _candidate_row(c):
    row = {"version": c["version"], "input_gm_id": c["input_gm_id"], "input_l_um": c["input_l_um"],
           "source_gm_id": c["source_gm_id"], "source_l_um": c["source_l_um"], "feasible": c["feasible"], "why": c["why"]}
    if "amp" in c:
        row.update({"i_in_ua": c["amp"].i_in * 1e6, "supply_ma": c["current"] * 1e3, "t0_min_db": c["t0_min_db"],
                    "settle_pct_fs": c["settle_pct_fs"], "snr_db": c["snr_db"]})
    return row


def record(result, spec, design, tables):
    """Everything the report and the generators need, as plain numbers."""
    array = result["array"]
    typ = stage.mim("typ")
    unit_area = array.unit_um ** 2
    meta = tables("nmos", "tt").meta
    out = {
        "generated_by": "canard size (canard/sizing); do not edit",
        "specification": {"path": _where(spec.path), "sha256": file_hash(spec.path)},
        "design_file": {"path": _where(design.path), "sha256": file_hash(design.path)},
        "tables": {"simulator": meta["simulator"], "kit": meta["kit"]["kit"], "changelog": meta["kit"]["changelog"],
                   "finger_um": meta["finger_um"]},
        "array": {"unit_um": array.unit_um, "n_cs1": array.n_cs1, "n_cs2": array.n_cs2, "n_cf": array.n_cf,
                  "unit_ff": typ.unit(array.unit_um) * 1e15,
                  "c_side_pf": typ.unit(array.unit_um) * (array.units_cs + array.n_cf) * 1e12,
                  "c_needed_pf": result["c_needed"] * 1e12,
                  "ratio_sigma_pct": stage.ratio_sigma_pct(array.units_cs, array.n_cf, unit_area, typ.sigma_unit)},
        "swing_v": residue_swing(spec, design),
        "margins": {"source_v": design.source_margin, "device_v": design.vds_margin, "cm_error_v": design.cm_error},
        "settle_ns": design.amplify_ns - design.decision_ns,
        "rounds": [{"scale": r["scale"], "unit_um": r["array"].unit_um, "n_cs1": r["array"].n_cs1,
                    "c_side_pf": typ.unit(r["array"].unit_um) * (r["array"].units_cs + r["array"].n_cf) * 1e12,
                    "chosen": None if r["chosen"] is None else _candidate_row(r["chosen"])} for r in result["rounds"]],
        "candidates": [_candidate_row(c) for c in result["candidates"]],
    }
    chosen = result["chosen"]
    out["feasible"] = chosen is not None
    if chosen is None:
        closest = min(result["candidates"], key=lambda c: (c["why"].count(";"), c.get("current", math.inf)))
        out["infeasible"] = closest["why"]
        return _round(out)
    amp = chosen["amp"]
    corners = {}
    for name, f in chosen["corners"].items():
        caps = f["caps"]
        cs, cf, cp = caps["cs"], caps["cf"], f["cp"]
        a0 = 10 ** (f["a0_db"] / 20)
        gain = stage.realised_gain(cs, cf, cp, a0)
        step = stage.dac_step(design.vr, cs, cf)
        r_pos = stage.residue_step(gain, step, 1)
        corners[name] = {
            "t0_db": f["t0_db"], "t0_min_db": f["t0_min_db"], "a0_db": f["a0_db"], "beta": f["beta"],
            "ugf_mhz": f["ugf_hz"] / 1e6, "pm_deg": f["pm_deg"], "vocm": f["vocm"], "window": list(f["window"]),
            "cs_pf": cs * 1e12, "cf_pf": cf * 1e12, "cp_ff": cp * 1e15, "cp_array_ff": caps["cp_array"] * 1e15,
            "c_load_ff": f["c_out"] * 1e15, "c_external_ff": caps["c_external"] * 1e15,
            "settle_pct_fs": f["settle_pct_fs"], "settle_error_uv": f["settle_error_v"] * 1e6, "slew_ns": f["slew_ns"],
            "doublet_uv": f["doublet_v"] * 1e6,
            "tau_ns": f["tau_ns"], "noise_uv": f["noise_uv"], "sampled_uv": math.sqrt(f["noise_sampled_v2"]) * 1e6,
            "amplify_uv": math.sqrt(f["noise_amplify_v2"]) * 1e6, "snr_db": f["snr_db"],
            "gain": gain, "gain_error": 1 - gain / ((cs + cf) / cf), "vda": step, "r_pos": r_pos, "r_neg": -r_pos,
            "r1_pos": stage.fragment_step(r_pos, cs * array.n_cs1 / array.units_cs, cs),
            "r2_pos": stage.fragment_step(r_pos, cs * array.n_cs2 / array.units_cs, cs),
            "halved_t0_min_db": (result["halved"].get("t0_min_db") or {}).get(name),
            "derated_t0_min_db": result["derated"].get(name),
            "limits": result["limits"][name],
            "t0_cases": [{"shift_mv": shift * 1e3, **values} for shift, values in f["t0_cm_db"].items()],
            "margins": _margins(chosen["amp"], f),
            "boosters": {role: {"gain": load["gain"],
                                "ugf_mhz": load["gm"] / (2 * math.pi * (load["c_out"] + f["halves"]["mid"]["op"][role]["cgg"])) / 1e6}
                         for role, load in f["halves"]["mid"]["loads"].items()},
        }
    bias_current = design.bias_branches * design.bias_branch_ua
    out["opamp"] = {
        "version": chosen["version"], "input_gm_id": chosen["input_gm_id"], "input_l_um": chosen["input_l_um"],
        "source_gm_id": chosen["source_gm_id"], "source_l_um": chosen["source_l_um"],
        "i_in_ua": amp.i_in * 1e6, "i_out_ua": amp.i_out * 1e6, "vicm": chosen["vicm"],
        "supply_ma": chosen["current"] * 1e3,
        "current_ua": {"main": 2 * (amp.i_in + amp.i_out) * 1e6,
                       **{key: value for role, b in amp.boosters.items() for key, value in (
                           (f"booster_{role}", 2 * (b.i_in + b.i_out) * 1e6),
                           (f"booster_{role}_loop", 2 * (b.i_in + b.i_out) * b.cmfb_share * 1e6))},
                       "bias": bias_current},
        "devices": _devices(amp, chosen["corners"]),
        "boosters": {role: {"version": b.version, "i_ua": b.i_in * 1e6, "cmfb_share": b.cmfb_share,
                            "devices": _devices(b)} for role, b in amp.boosters.items()},
    }
    out["corners"] = corners
    out["netlist_check"] = [{key: value for key, value in point.items()} for point in result.get("netlist_check", [])]
    out["halved"] = {key: value for key, value in result["halved"].items() if key != "t0_min_db"}
    if "halved_runnable" in result:
        out["halved_runnable"] = result["halved_runnable"]
    worsts = {}
    for figure, sense in (("t0_min_db", "min"), ("settle_pct_fs", "max"), ("snr_db", "min"),
                          ("halved_t0_min_db", "min"), ("derated_t0_min_db", "min")):
        values = {name: c[figure] for name, c in corners.items() if isinstance(c[figure], (int, float))}
        if values:
            worsts[figure] = dict(zip(("corner", "value"), worst(values, sense)))
    out["worst"] = worsts
    out["rows"] = {
        "loop_gain": {"bound": spec.loop_gain_db, "predicted": worsts["t0_min_db"]["value"], "met": worsts["t0_min_db"]["value"] >= spec.loop_gain_db},
        "settling": {"bound": spec.settling_pct_fs, "predicted": worsts["settle_pct_fs"]["value"], "met": worsts["settle_pct_fs"]["value"] <= spec.settling_pct_fs},
        "supply_current": {"bound": spec.supply_ma, "predicted": chosen["current"] * 1e3, "met": chosen["current"] * 1e3 <= spec.supply_ma},
        "snr_ktc": {"bound": spec.snr_db, "predicted": worsts["snr_db"]["value"], "met": worsts["snr_db"]["value"] >= spec.snr_db, "stretch": True},
        "cap_ratio_mismatch": {"bound": spec.ratio_pct, "predicted": 3 * out["array"]["ratio_sigma_pct"],
                               "met": 3 * out["array"]["ratio_sigma_pct"] <= spec.ratio_pct, "stretch": True},
    }
    return _round(out)


def comparator_entry(result, spec, design, tables):
    """The comparator bank's stage.json entry, rounded like the rest."""
    from . import comparator
    return _round(comparator.record(result, spec, design, tables))


def switch_entry(spec, design, tables, data):
    """The switches' stage.json entry: each switch's size and worst time constant, and the summing-node
    switch's injection at each corner."""
    from . import switches
    corners = [(corner, data["corners"][corner.name] | {"vicm": data["opamp"]["vicm"], "swing_v": data["swing_v"]})
               for corner in spec.corners if corner.name in data["corners"]]
    sized = switches.size(design, tables, corners)
    return _round({"devices": sized,
                   "injection": {corner.name: switches.injection(design, tables, corner, figures, sized["reset"])
                                 for corner, figures in corners}})


def write(data, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # both texts are made before either file is written, so a failure leaves no half of them behind
    record = json.dumps(data, indent=1, sort_keys=True, allow_nan=False) + "\n"
    text = markdown(data)
    staged = folder / "stage.json.tmp"
    try:
        staged.write_text(record)
        page = folder / "sizing.md"
        page.write_text(text)
        staged.replace(folder / "stage.json")
    finally:
        staged.unlink(missing_ok=True)
    return folder / "stage.json", page


def _f(value, digits=1, missing="-"):
    if value is None:
        return missing
    if isinstance(value, str):
        return value
    return f"{value:.{digits}f}"


def markdown(d):
    lines = [
        "# Sizing: the stage's capacitors and the opamp study",
        "",
        "Generated by `canard size` (`make size`) from the specification "
        f"{d['specification']['path']} (sha256 {d['specification']['sha256']}) and a design file of sha256 "
        f"{d['design_file']['sha256']}, with the gm/ID tables that "
        f"{d['tables']['simulator']} swept on {d['tables']['kit']} ({d['tables']['changelog']}); `make docs` copies it "
        "here. Do not edit. The model and its assumptions are described in the page Sizing model.",
        "",
    ]
    if not d["feasible"]:
        lines += ["## Infeasible", "", f"No candidate meets the binding rows. Closest: {d['infeasible']}.", ""]
        lines += _candidates(d)
        return "\n".join(lines) + "\n"
    a, o = d["array"], d["opamp"]
    corners = d["corners"]
    names = list(corners)
    lines += [
        "## Capacitor array",
        "",
        "| unit side | units Cs1 / Cs2 / Cf a side | unit (tt) | Cs + Cf a side | kT/C need a side | 3 sigma of (Cs1+Cs2)/Cf |",
        "|---|---|---|---|---|---|",
        f"| {a['unit_um']:g} um | {a['n_cs1']} / {a['n_cs2']} / {a['n_cf']} | {a['unit_ff']:.2f} fF | {a['c_side_pf']:.3f} pF "
        f"| {a['c_needed_pf']:.3f} pF | {3 * a['ratio_sigma_pct']:.3f} % |",
        "",
        "## Rows of the specification, as predicted",
        "",
        "| row | bound | predicted (worst corner) | met |",
        "|---|---|---|---|",
    ]
    units = {"loop_gain": ("dB", 1), "settling": ("% of FS", 5), "supply_current": ("mA", 3), "snr_ktc": ("dB", 1),
             "cap_ratio_mismatch": ("%", 3)}
    for row, entry in d["rows"].items():
        unit, digits = units[row]
        stretch = " (stretch)" if entry.get("stretch") else ""
        lines.append(f"| {row}{stretch} | {_f(entry['bound'], digits)} {unit} | {_f(entry['predicted'], digits)} {unit} "
                     f"| {'yes' if entry['met'] else 'no'} |")
    lines += [
        "",
        f"## Opamp: {o['version'].replace('_', ' ')} folded cascode, both cascode pairs gain-boosted",
        "",
        f"Input pair at gm/ID {o['input_gm_id']:g} (at tt) and L = {o['input_l_um']:g} um, {o['i_in_ua']:.1f} uA a side; "
        f"current sources at gm/ID {o['source_gm_id']:g} (at tt) and L = {o['source_l_um']:g} um; cascode branches {o['i_out_ua']:.1f} uA a side; "
        f"input common mode {o['vicm']:.3f} V at every corner.",
        "",
        f"| corner | T0 at -{d['swing_v']:.2f} / 0 / +{d['swing_v']:.2f} V, common mode on target (dB) | A0 (dB) | beta | loop UGF (MHz) "
        "| phase margin (deg) | noise (uV rms) | SNR (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        c = corners[name]
        t0 = " / ".join(_f(c["t0_db"][side]) for side in SIDES)
        lines.append(f"| {name} | {t0} | {_f(c['a0_db'])} | {c['beta']:.4f} | {_f(c['ugf_mhz'])} | {_f(c['pm_deg'])} "
                     f"| {_f(c['noise_uv'])} | {_f(c['snr_db'], 2)} |")
    lines += _loop_gain(d)
    lines += [
        "",
        f"Settling of a {2 * d['swing_v']:.2f} V differential step (the opposite extreme residue to the other) in "
        f"{d['settle_ns']:g} ns, the amplify phase less the comparator and q-logic budget:",
        "",
        "| corner | slewing (ns) | loop time constant (ns) | error (uV) | change from the booster doublet (uV) | error (% of FS) |",
        "|---|---|---|---|---|---|",
    ]
    for name in names:
        c = corners[name]
        lines.append(f"| {name} | {_f(c['slew_ns'], 2)} | {_f(c['tau_ns'], 2)} | {c['settle_error_uv']:.3g} | {c['doublet_uv']:.3g} "
                     f"| {c['settle_pct_fs']:.2e} |")
    lines += [
        "",
        "| corner | output window (V) | Cs / Cf (pF) | Cp (fF) | load C_Leff (fF) | sampled / amplify noise (uV) | booster gain n / p | booster UGF n / p (MHz) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        c = corners[name]
        b = c["boosters"]
        lines.append(f"| {name} | {c['window'][0]:.3f} to {c['window'][1]:.3f} | {c['cs_pf']:.3f} / {c['cf_pf']:.3f} "
                     f"| {_f(c['cp_ff'])} | {_f(c['c_load_ff'])} | {_f(c['sampled_uv'])} / {_f(c['amplify_uv'])} "
                     f"| {_f(b['ncasc']['gain'])} / {_f(b['pcasc']['gain'])} | {_f(b['ncasc']['ugf_mhz'])} / {_f(b['pcasc']['ugf_mhz'])} |")
    lines += _margin_tables(d)
    lines += _netlist_check(d)
    halved = d["halved"]
    worst = d["worst"]
    lines += ["", "## Input-pair length halved, and PMOS gds at the NMOS self-gain", ""]
    if halved["valid"]:
        lines.append(f"With the input pair's length halved to {halved['l_um']:g} um (same width and current) the least "
                     f"T0 is {_f(worst['halved_t0_min_db']['value'])} dB at {worst['halved_t0_min_db']['corner']}.")
    else:
        lines.append(f"Input-pair length halved: {halved['why']}.")
        other = d.get("halved_runnable")
        if other:
            pairs = ", ".join(f"{name} {other['t0_as_sized'][name]:.1f} to {_f(other['t0_min_db'].get(name))} dB"
                              for name in other["t0_as_sized"])
            lines += ["", f"Where the fault can run: the best feasible candidate with a pair of at least twice the kit's "
                      f"shortest length ({other['version']}, gm/ID {other['input_gm_id']:g}, L {other['input_l_um']:g} um) goes "
                      f"from the least T0 as sized to the least T0 with L = {other['l_um']:g} um: {pairs}."]
    derated = worst.get("derated_t0_min_db")
    if derated:
        least = worst["t0_min_db"]["value"]
        rests = least - max(derated["value"], d["rows"]["loop_gain"]["bound"])
        lines += ["", f"With every PMOS's gm/gds held to the NMOS's at the same gm/ID, L, VDS and VSB, the least T0 is "
                  f"{_f(derated['value'])} dB at {derated['corner']}, against {_f(least)} dB with the kit's PMOS model. "
                  f"{_f(rests)} dB of the {_f(least - d['rows']['loop_gain']['bound'])} dB margin to the loop_gain row rests on "
                  "the PMOS model's gds alone."]
    lines += ["", "| corner | T0 as sized (dB) | input length halved (dB) | PMOS gds at NMOS self-gain (dB) |", "|---|---|---|---|"]
    for name in names:
        c = corners[name]
        lines.append(f"| {name} | {_f(c['t0_min_db'])} | {_f(c['halved_t0_min_db'], 1, 'invalid')} | {_f(c['derated_t0_min_db'])} |")
    lines += ["", "## Ratios to the physical limits", "",
              "| corner | gm the settling needs (mS) | peak gm/ID of the input device | least current (mA) | opamp current over it | Cs + Cf over the kT/C minimum |",
              "|---|---|---|---|---|---|"]
    for name in names:
        lim = corners[name]["limits"]
        lines.append(f"| {name} | {lim['gm_needed'] * 1e3:.3f} | {_f(lim['gm_id_peak'])} | {lim['i_min'] * 1e3:.3f} "
                     f"| {_f(lim['current_ratio'], 2)} | {_f(lim['c_ratio'], 2)} |")
    lines += ["", "## Stage gain and sub-DAC step", "",
              "G^ and R use A0 at the least T0 over the output range (T0 over beta), and Cs, Cf and Cp as drawn.", "",
              "| corner | G^ | 1 - G^/2 | V^da (V) | R(+1) (V) | R(-1) (V) | R_1(+1) (V) | R_2(+1) (V) |", "|---|---|---|---|---|---|---|---|"]
    for name in names:
        c = corners[name]
        lines.append(f"| {name} | {c['gain']:.6f} | {c['gain_error']:.3e} | {c['vda']:.4f} | {c['r_pos']:.6f} | {c['r_neg']:.6f} "
                     f"| {c['r1_pos']:.6f} | {c['r2_pos']:.6f} |")
    lines += ["", "## Supply current", "", "| branch | current (uA) |", "|---|---|"]
    for branch, value in o["current_ua"].items():
        label = branch.replace("_loop", " common-mode loop").replace("_", " ")
        lines.append(f"| {label} | {value:.1f} |")
    lines.append(f"| total | {o['supply_ma'] * 1e3:.1f} |")
    lines += ["", "## Devices", "", "Widths are drawn in fingers of the tables' finger width. Bias at tt, output at mid-window.", "",
              "| device | type | W (um) | L (um) | fingers | current (uA) | VGS (V) | VDS (V) | gm/ID | gm/gds |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for role, dev in o["devices"].items():
        b = dev["bias"][names[0]]
        lines.append(f"| {role} | {dev['kind']} | {dev['w_um']:g} | {dev['l_um']:g} | {dev['ng']} | {dev['current_ua']:.1f} "
                     f"| {b['vgs']:.3f} | {b['vds']:.3f} | {b['gm_id']:.1f} | {b['gm_gds']:.1f} |")
    for role, booster in o["boosters"].items():
        for name, dev in booster["devices"].items():
            lines.append(f"| booster {role} {name} | {dev['kind']} | {dev['w_um']:g} | {dev['l_um']:g} | {dev['ng']} "
                         f"| {dev['current_ua']:.1f} | | | | |")
    if "comparator" in d:
        lines += [""] + _comparator(d["comparator"])
    if "switches" in d:
        lines += [""] + _switches(d["switches"])
    lines += [""] + _candidates(d)
    return "\n".join(lines) + "\n"


def _switches(s):
    """The switches' sizes and worst time constants, and the summing-node switch's injection."""
    lines = ["## Switches", "",
             "Each switch's on-resistance is the gm/ID tables' 20 mV over the drain current at 20 mV across, its gate at "
             "the rail; its width is the least that meets the design file's time constant with the capacitance it drives, "
             "at the worst of the corners and of the levels it passes. A transmission gate's NMOS and PMOS have the same width.",
             "", "| switch | kind | W (um) | L (um) | fingers | worst corner | level (V) | R (ohm) | C (pF) | time constant (ns) "
             "| target (ns) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, dev in s["devices"].items():
        lines.append(f"| {name} | {dev['kind']} | {dev['w_um']:g} | {dev['l_um']:g} | {dev['ng']} | {dev['corner']} "
                     f"| {dev['level_v']:.3f} | {dev['r_ohm']:.0f} | {dev['c_pf']:.3f} | {dev['tau_ns']:.3f} | {dev['target_tau_ns']:g} |")
    lines += ["", "The summing-node switch's charge as it opens: half its channel charge (the tables' gate capacitance "
              "times the overdrive) and its overlap's feedthrough, over the summing node's Cs + Cf + Cp.", "",
              "| corner | channel charge to each side (fC) | feedthrough (fC) | Cs + Cf + Cp (pF) | common-mode step (mV) |",
              "|---|---|---|---|---|"]
    for name, inj in s["injection"].items():
        lines.append(f"| {name} | {inj['channel_fc']:.3f} | {inj['feedthrough_fc']:.3f} | {inj['c_sum_pf']:.3f} | {inj['step_mv']:+.3f} |")
    return lines


def _loop_gain(d):
    """T0 of each half circuit and of the differential network at each output common mode."""
    swing = d["swing_v"]
    lines = ["", f"T0 at the ends of the swing is that of the differential network with one half circuit at the common mode "
             f"plus {swing / 2:.2f} V and the other at the common mode less {swing / 2:.2f} V: their output conductances add, "
             "so the weaker half sets the figure. Each half's own T0 is given beside it. The least T0 over these cases is "
             "the loop_gain prediction.", "",
             "| corner | output common mode (V) | T0 of the low / mid / high half (dB) | T0 at +-"
             f"{swing:.2f} V, halves combined (dB) |", "|---|---|---|---|"]
    for name, c in d["corners"].items():
        for case in sorted(c["t0_cases"], key=lambda case: case["shift_mv"]):
            shift = case["shift_mv"]
            where = f"{c['vocm']:.3f}" + ("" if not shift else f" {shift:+.0f} mV")
            lines.append(f"| {name} | {where} | {_f(case['low'])} / {_f(case['mid'])} / {_f(case['high'])} | {_f(case['ends'])} |")
    return lines


def _margin_tables(d):
    lines = ["", "## Vds - Vdsat of the current sources and cascodes", "",
             "Vdsat is the kit model's own (PSP vdss) at each device's bias. The current sources are held at their Vdsat "
             f"plus {d['margins']['source_v'] * 1e3:.0f} mV by the boosters' references, room for a booster's offset, its "
             "common-mode loop's error and the wiring's drop. The cascodes keep "
             f"{d['margins']['device_v'] * 1e3:.0f} mV at the edges of the output window, and the window's middle is the "
             "output common mode. At the ends of the swing a cascode may run under its Vdsat, and its gain there is in the "
             f"T0 above. The last two columns take the output common mode {d['margins']['cm_error_v'] * 1e3:.0f} mV toward "
             "the side's rail.", ""]
    for name, c in d["corners"].items():
        lines += [f"| {name}: device | zero output (mV) | low side (mV) | high side (mV) | low side, common mode "
                  f"-{d['margins']['cm_error_v'] * 1e3:.0f} mV (mV) | high side, common mode +{d['margins']['cm_error_v'] * 1e3:.0f} mV (mV) |",
                  "|---|---|---|---|---|---|"]
        for label, row in c["margins"].items():
            cells = " | ".join(_f(row.get(k) if row.get(k) is None else row[k] * 1e3, 0)
                               for k in ("mid", "low", "high", "low_cm", "high_cm"))
            lines.append(f"| {label} | {cells} |")
        lines.append("")
    return lines[:-1]


def _netlist_check(d):
    checks = d.get("netlist_check") or []
    lines = ["", "## The model against a transistor netlist", ""]
    if not checks:
        return lines + ["No netlist check was run."]
    lines += ["Every device of the chosen opamp and its boosters at its size, drawn from the kit's lv devices, with the "
              "common-mode loops and the bias gates held ideal as the model assumes (bench-only behavioural sources), in "
              "the amplify-phase network of this page's Cs, Cf, array Cp and load at each corner. The output is held "
              "at the half circuits' voltages by the network's DC point, and T0 comes from a differential Middlebrook "
              f"double injection at the input pair's gates at {netcheck.FREQUENCY_HZ} Hz (canard/sizing/netcheck.py, one ngspice "
              "run a point).", "",
              "| corner | output common mode | output | model (dB) | netlist (dB) | netlist - model (dB) |",
              "|---|---|---|---|---|---|"]
    for c in checks:
        shift = "on target" if not c["shift_v"] else f"{c['shift_v'] * 1e3:+.0f} mV"
        output = "0" if c["point"] == "0" else f"{c['point'][0]}{d['swing_v']:.2f} V"
        lines.append(f"| {c['corner']} | {shift} | {output} | {_f(c['model_db'], 2)} | {_f(c['netlist_db'], 2)} "
                     f"| {_f(c['netlist_db'] - c['model_db'], 2)} |")
    worst = max(checks, key=lambda c: abs(c["netlist_db"] - c["model_db"]))
    least = min(checks, key=lambda c: c["netlist_db"])
    lines += ["", f"The largest difference is {_f(worst['netlist_db'] - worst['model_db'], 2)} dB ({worst['corner']}), and the "
              f"netlist's least T0 is {_f(least['netlist_db'], 2)} dB ({least['corner']})."]
    return lines


COMPARATOR_GROUPS = (("tail", ("tail",)), ("input and reference pairs", ("ip", "in", "rn", "rp")), ("latch NMOS", ("lnp", "lnn")),
                     ("latch PMOS", ("lpp", "lpn")), ("reset of dp, dn", ("sdp", "sdn")), ("reset of xp, xn", ("sxp", "sxn")),
                     ("inverter PMOS", ("bpp", "bpn")), ("inverter NMOS", ("bnp", "bnn")),
                     ("NOR PMOS", ("gpa", "gpb", "hpa", "hpb")), ("NOR NMOS", ("gna", "gnb", "hna", "hnb")))


def _comparator(c):
    pair = c["devices"]["ip"]
    lines = ["## Comparator bank", "",
             "Five StrongARM comparators, each with a reference pair beside its input pair, two inverters and a NOR latch, "
             "described in the page Comparator bank (cmp_bank). The pairs are the narrowest whose hand offset, 3 sigma raised by "
             f"{c['sigma_allowance'] * 100:.0f} % for the hand sigma's error plus the extracted layout's shift without mismatch "
             f"({_f(c['layout_shift_mv'])} mV), stays within {_f(c['budget_mv'])} mV at every corner and threshold: the offset "
             f"rows' bound less {c['offset_margin'] * 100:.0f} %. Sigma is taken from the kit's mismatch model and the gm/ID "
             "tables at the bias where the evaluation starts. No shift of the held decision is predicted, because the "
             "inverters keep it off xp and xn; the offset bench measures what remains as hysteresis.", "",
             "| pair L (um) | narrowest W (um) | fingers | worst 3 sigma raised + shift (mV) | input load (fF) |",
             "|---|---|---|---|---|"]
    for cand in c["candidates"]:
        if cand["feasible"]:
            kept = " (kept)" if cand["l_um"] == pair["l_um"] else ""
            lines.append(f"| {cand['l_um']:g}{kept} | {cand['w_um']:g} | {cand['ng']} | {_f(cand['worst_total_mv'])} "
                         f"({cand['worst_row'].replace('_', ' ')}, {cand['worst_corner']}) | {_f(cand['c_in_ff'])} |")
        else:
            lines.append(f"| {cand['l_um']:g} | none | | {cand['why']} | |")
    lines += ["", f"The length whose pair loads the residue amplifier least is kept. One input pin loads it with "
              f"{_f(c['c_in_ff'])} fF while the bank resets (worst corner), against the {c['c_in_assumed_ff']:g} fF "
              "the opamp study assumes.", "",
              "| comparator | corner | sigma (mV) | pairs / latch NMOS / latch PMOS (mV) | layout shift (mV) "
              "| 3 sigma raised + shift (mV) | gm/ID ip / in | tail node (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, rows in c["hand"].items():
        for row, h in rows.items():
            lines.append(f"| {row.replace('_', ' ')} | {corner} | {h['sigma_mv']:.2f} | {h['pairs_mv']:.2f} / {h['latch_n_mv']:.2f} "
                         f"/ {h['latch_p_mv']:.2f} | {h['systematic_mv']:.2f} | {h['total_mv']:.2f} "
                         f"| {h['gm_id_ip']:.1f} / {h['gm_id_in']:.1f} | {h['v_tail']:.3f} |")
    lines += ["", "| devices | type | W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
    for label, roles in COMPARATOR_GROUPS:
        dev = c["devices"][roles[0]]
        lines.append(f"| {label} ({', '.join(roles)}) | {dev['kind']} | {dev['w_um']:g} | {dev['l_um']:g} | {dev['ng']} |")
    return lines


def _candidates(d):
    lines = ["## The study", "",
             "Capacitor rounds (the array grows while the best design still meets the binding rows, until snr_ktc is met):", "",
             "| round | unit (um) | Cs1 units | Cs + Cf a side (pF) | chosen | supply (mA) | SNR (dB) |", "|---|---|---|---|---|---|---|"]
    for k, r in enumerate(d["rounds"], 1):
        c = r["chosen"]
        chosen = ("none feasible" if c is None else
                  f"{c['version']}, input gm/ID {c['input_gm_id']:g} L {c['input_l_um']:g}, sources gm/ID {c['source_gm_id']:g} "
                  f"L {c['source_l_um']:g}")
        lines.append(f"| {k} | {r['unit_um']:g} | {r['n_cs1']} | {r['c_side_pf']:.3f} | {chosen} "
                     f"| {_f(c and c['supply_ma'], 3)} | {_f(c and c['snr_db'], 2)} |")
    lines += ["", "Candidates of the array that was kept, each at the least current that settles at every corner:", "",
              "| version | input gm/ID | input L (um) | sources gm/ID | sources L (um) | input current (uA) | supply (mA) | least T0 (dB) | settling (% of FS) | SNR (dB) | meets the binding rows |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in d["candidates"]:
        verdict = "yes" if c["feasible"] else f"no: {c['why']}"
        settle = f"{c['settle_pct_fs']:.2e}" if "settle_pct_fs" in c else "-"
        lines.append(f"| {c['version']} | {c['input_gm_id']:g} | {c['input_l_um']:g} | {c['source_gm_id']:g} | {c['source_l_um']:g} "
                     f"| {_f(c.get('i_in_ua'))} "
                     f"| {_f(c.get('supply_ma'), 3)} | {_f(c.get('t0_min_db'))} | {settle} | {_f(c.get('snr_db'), 2)} | {verdict} |")
    return lines + [""]
