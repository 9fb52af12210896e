"""Capacitance of mirror nets in an extracted netlist: each comparator's dp and dn, and xp and xn."""

import re
from collections import defaultdict
from pathlib import Path

from .. import CanardError

# mirror nets of comparator k, as the extraction names them
PAIRS = (("dp_{k}", "dn_{k}"), ("xp_{k}", "xn_{k}"))
COMPARATORS = 5
BOUND_PCT = 1.0
NUMBER = re.compile(r"^[0-9.]+(e[+-]?[0-9]+)?([fpnum]|meg)?$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}


def value(text, where):
    found = NUMBER.match(text)
    if not found:
        raise CanardError(f"{where}: cannot read the capacitance '{text}'")
    suffix = (found[2] or "").lower()
    return float(text[:len(text) - len(suffix)]) * SCALE[suffix]


def totals(path):
    """{net: total capacitance (F)} over the netlist's capacitors, each counted on both of its nets."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CanardError(f"extracted netlist {path}: {error.strerror}") from None
    found = defaultdict(float)
    count = 0
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise CanardError(f"extracted netlist {path}, line {number}: a capacitor needs two nets and a value")
        capacitance = value(fields[3], f"extracted netlist {path}, line {number}")
        found[fields[1]] += capacitance
        found[fields[2]] += capacitance
        count += 1
    if not count:
        raise CanardError(f"extracted netlist {path}: no capacitor")
    return found


def difference_pct(a, b):
    """How far the larger of two capacitances lies over the smaller, in %."""
    low, high = sorted((a, b))
    if not low > 0:
        raise CanardError(f"a net of {low:g} F carries no capacitance to compare")
    return 100 * (high - low) / low


def check(path, bound_pct=BOUND_PCT):
    """[(net, mirror net, C, C of the mirror, difference in %, within the bound)] of every comparator's pairs."""
    found = totals(path)
    rows = []
    for k in range(COMPARATORS):
        for pattern_a, pattern_b in PAIRS:
            a, b = pattern_a.format(k=k), pattern_b.format(k=k)
            for net in (a, b):
                if net not in found:
                    raise CanardError(f"extracted netlist {path}: no capacitance on {net}")
            difference = difference_pct(found[a], found[b])
            rows.append((a, b, found[a], found[b], difference, difference <= bound_pct))
    return rows


def report(rows, bound_pct=BOUND_PCT):
    lines = [f"{a} {ca * 1e15:.3f} fF, {b} {cb * 1e15:.3f} fF, {difference:.2f} % {'ok' if ok else 'over'} {bound_pct:g} %"
             for a, b, ca, cb, difference, ok in rows]
    return "\n".join(lines)
