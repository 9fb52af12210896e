#!/usr/bin/env python3
"""q logic bench: the qlogic cell's outputs in every region with both values of qr1, qr2, isel_pos and
isel_neg, one case a clock period, against the table of the input-dependent q scheme. Each case's pins
are set in phase 1 and turned over in phase 2 (the latches must hold), the decisions arrive in phase 2
before the DAC phase phi2d, and every DAC control must stay low outside phi2d and rise at most once in
it."""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from canard import CanardError, spice  # noqa: E402
import opamp_loop as loop  # noqa: E402

CELL = "qlogic"
DECISIONS = ("z", "p1", "n1", "p2", "n2")
PINS = ("qr1", "qr2", "isel_pos", "isel_neg")
CONTROLS = ("c1p", "c1z", "c1m", "c2p", "c2z", "c2m")
HELD = ("djp", "djm", "qp", "qm", "frag")
# the input's interval (Vr) and the comparators' decisions there: z, p1, n1, p2, n2
REGIONS = {"below -0.5": (0, 0, 0, 0, 0), "-0.5 to -0.25": (0, 0, 0, 0, 1), "-0.25 to 0": (0, 0, 1, 0, 1),
           "0 to 0.25": (1, 0, 1, 0, 1), "0.25 to 0.5": (1, 1, 1, 0, 1), "above 0.5": (1, 1, 1, 1, 1)}
# the stage's phases (ns): phase 1 from 0.5 to 39.5 of each period, phase 2 from 40; the decisions
# arrive DECIDE after phase 2 starts and the DAC phase phi2d runs from ENABLE to 79.4
PERIOD, EDGE, DECIDE, ENABLE, PIN_SET, PIN_TURN, READ = 80.0, 0.1, 2.0, 4.0, 2.0, 50.0, 78.0
HIGH, LOW = 0.8, 0.2
HANG_GUARD_S = 600


class BenchError(Exception):
    pass


def expected(decisions, pins):
    """{output: 0 or 1} of one case by the scheme's rules: regions A2 (q = +1), A1 (q = qr1 ? +1 : 0),
    B1 (q = qr2 ? -1 : 0) and B2 (q = -1); Dj +1 above +0.25 Vr and -1 below -0.25 Vr; the fragment
    that takes q is isel_pos in A1 and A2 and isel_neg in B1 and B2, the other takes Dj."""
    z, p1, n1, p2, n2 = decisions
    qr1, qr2, isel_pos, isel_neg = pins
    if p2:
        q = 1
    elif z:
        q = 1 if qr1 else 0
    elif n2:
        q = -1 if qr2 else 0
    else:
        q = -1
    dj = 1 if p1 else (-1 if not n1 else 0)
    frag = isel_pos if z else isel_neg
    values = {1: dj if frag else q, 2: q if frag else dj}
    out = {"djp": int(dj == 1), "djm": int(dj == -1), "qp": int(q == 1), "qm": int(q == -1), "frag": frag}
    for fragment, value in values.items():
        out.update({f"c{fragment}p": int(value == 1), f"c{fragment}z": int(value == 0), f"c{fragment}m": int(value == -1)})
    return out


def cases(every_select=True):
    """[(region, decisions, pins)] of every region with every value of the four pins, or, without
    every_select, only those whose two fragment selects differ (each region still takes q on either
    fragment, in half the cases)."""
    return [(region, decisions, pins) for pins in itertools.product((0, 1), repeat=4)
            for region, decisions in REGIONS.items() if every_select or pins[2] != pins[3]]


def waveforms(case_list, vdd):
    """{source: PWL points} of the phases, the pins and the decisions over the cases."""
    points = {name: [(0.0, 0.0)] for name in ("phi1", "phi1b", "phi2d") + PINS + DECISIONS}
    points["phi1b"] = [(0.0, vdd)]
    last = {name: 0.0 for name in PINS + DECISIONS}

    def step(name, t, value):
        if value != last[name]:
            points[name] += [(t, last[name]), (t + EDGE, value)]
            last[name] = value

    for k, (_, decisions, pins) in enumerate(case_list):
        t = k * PERIOD
        points["phi1"] += [(t + 0.4, 0.0), (t + 0.5, vdd), (t + 39.4, vdd), (t + 39.5, 0.0)]
        points["phi1b"] += [(t + 0.4, vdd), (t + 0.5, 0.0), (t + 39.4, 0.0), (t + 39.5, vdd)]
        points["phi2d"] += [(t + 40 + ENABLE - EDGE, 0.0), (t + 40 + ENABLE, vdd), (t + 79.3, vdd), (t + 79.4, 0.0)]
        for name, value in zip(PINS, pins):
            step(name, t + PIN_SET, value * vdd)
        for name, value in zip(PINS, pins):
            step(name, t + PIN_TURN, (1 - value) * vdd)
        for name, value in zip(DECISIONS, decisions):
            step(name, t + 40 + DECIDE, value * vdd)
    return points


def deck(netlist, corner, case_list, raw):
    spice.subckt(netlist, CELL)
    points = waveforms(case_list, corner.vdd)
    sources = [f"v{name} {name} 0 pwl(" + " ".join(f"{t:.6g}n {v:g}" for t, v in values) + ")"
               for name, values in points.items()]
    loads = [f"xload_{name} vdd 0 {name} load_{name} load_inverter" for name in CONTROLS + HELD]
    loads = [".subckt load_inverter vdd vss a y",
             "XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1", "XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
             ".ends load_inverter"] + loads
    vectors = " ".join(f"v({name})" for name in CONTROLS + HELD + DECISIONS + ("phi1", "phi2d"))
    values = {"PROCESS": corner.process, "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}",
              "CELL": str(Path(netlist).resolve()), "SOURCES": "\n".join(sources), "LOADS": "\n".join(loads),
              "STEP": "50p", "STOP": f"{len(case_list) * PERIOD:g}n", "TMAX": "2n", "RAW": raw, "VECTORS": vectors}
    text = (HERE / "qlogic.sp").read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    return text


def crossings(time, wave, level, start, stop):
    """[(time, rising)] of the crossings of `level` within [start, stop)."""
    inside = (time >= start) & (time < stop)
    t, v = time[inside], wave[inside]
    above = v > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        # interpolated crossing time
        t0, t1, v0, v1 = t[k], t[k + 1], v[k], v[k + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[k + 1])))
    return found


def level_at(time, wave, t, vdd, name, where):
    """1 or 0 of a logic output at time t; one between the levels fails, named with `where`."""
    value = float(np.interp(t, time, wave))
    if value > HIGH * vdd:
        return 1
    if value < LOW * vdd:
        return 0
    raise BenchError(f"{where}: {name} sits at {value:.3f} V at {t * 1e9:.1f} ns, neither low nor high")


def judge(vectors, case_list, vdd):
    """(results, delay): each case's read outputs, and the longest time from phi2d's rise to a control's
    rise (s). A wrong entry, a decision after the DAC phase starts, a control high outside the DAC phase
    or rising twice in it fail with the case and the cause named."""
    time = vectors["time"]
    half = vdd / 2
    results, delay = [], 0.0
    for k, (region, decisions, pins) in enumerate(case_list):
        t = k * PERIOD * 1e-9
        case = f"{k} ({region}, qr1 qr2 isel_pos isel_neg = {' '.join(map(str, pins))})"
        # the DAC phase starts where phi2d crosses VDD/2
        rises = [c for c, up in crossings(time, vectors["v(phi2d)"], half, t + 40e-9, t + PERIOD * 1e-9) if up]
        if not rises:
            raise BenchError(f"case {case}: phi2d never rises in phase 2")
        enable = rises[0]
        for name in DECISIONS:
            late = [c for c, _ in crossings(time, vectors[f"v({name})"], half, enable, t + PERIOD * 1e-9)]
            if late:
                raise BenchError(f"case {case}: decision {name} changes {(late[0] - enable) * 1e9:.2f} ns after the "
                                 "DAC phase starts")
        read = {name: level_at(time, vectors[f"v({name})"], t + READ * 1e-9, vdd, name, f"case {case}")
                for name in CONTROLS + HELD}
        want = expected(decisions, pins)
        wrong = [name for name in CONTROLS + HELD if read[name] != want[name]]
        if wrong:
            raise BenchError(f"case {case}: wrong entry, {', '.join(f'{n} = {read[n]} (table {want[n]})' for n in wrong)}")
        for name in CONTROLS:
            before = crossings(time, vectors[f"v({name})"], half, t + 0.5e-9, enable)
            if before:
                raise BenchError(f"case {case}: {name} crosses VDD/2 at {(before[0][0] - t) * 1e9:.2f} ns of the period, "
                                 "outside the DAC phase")
            during = crossings(time, vectors[f"v({name})"], half, enable, t + 79.3e-9)
            if len(during) > 1 or (during and not during[0][1]):
                raise BenchError(f"case {case}: glitch on {name} inside phase 2 ({len(during)} crossings of VDD/2)")
            if during:
                delay = max(delay, during[0][0] - enable)
        results.append(read)
    return results, delay


def run(netlist, corner, folder, case_list=None):
    case_list = case_list or cases()
    folder = Path(folder)
    try:
        log, log_path = spice.run_batch(deck(netlist, corner, case_list, "qlogic.raw"), folder, "qlogic", HANG_GUARD_S)
    except CanardError as error:
        raise BenchError(str(error)) from None
    try:
        _, vectors = spice.read_raw(folder / "qlogic.raw")
    except CanardError as error:
        raise BenchError(f"{error}; see {log_path}") from None
    missing = [name for name in ["time"] + [f"v({n})" for n in CONTROLS + HELD + DECISIONS + ("phi2d",)] if name not in vectors]
    if missing:
        raise BenchError(f"the raw file holds no {missing[0]}; see {log_path}")
    results, delay = judge(vectors, case_list, corner.vdd)
    return case_list, results, delay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True, help="a corner of the limits file (tt, ss_hot, ff_cold)")
    parser.add_argument("--netlist", default="build/netlist/qlogic.spice", help="the q logic cell (make netlist)")
    parser.add_argument("--limits", default=str(HERE.parent / "signoff" / "stage.limits.toml"), help="the specification")
    parser.add_argument("--folder", help="run folder (default build/qlogic/<corner>)")
    parser.add_argument("--differing-selects", action="store_true",
                        help="only the cases whose isel_pos and isel_neg differ (48 of 96)")
    args = parser.parse_args(argv)
    try:
        corner = loop.corner_of(args.corner, args.limits)
        case_list, _, delay = run(args.netlist, corner, Path(args.folder or f"build/qlogic/{args.corner}"),
                                  cases(not args.differing_selects))
    except (BenchError, CanardError) as error:
        print(f"qlogic: {error}", file=sys.stderr)
        return 1
    print(f"qlogic.cases = {len(case_list)}")
    print(f"qlogic.delay_ns = {delay * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
