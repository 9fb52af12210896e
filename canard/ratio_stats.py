import math
import re
from pathlib import Path

from . import CanardError

DEFAULT_RUNS = Path("build/signoff/stage/spec/ratio")
# figures printed for each side by the ratio bench, with their unit
SIDED = [("c_cs1", "fF"), ("c_cs2", "fF"), ("c_cf", "fF"), ("sum_vss", "fF"), ("cp", "fF"), ("beta", ""),
         ("cf_vss", "fF"), ("cf_cross", "fF"), ("in_load", "fF")]
SHARED = [("bridge", "fF"), ("in_cross", "fF")]
# a p/n difference above this share of the larger value is a listed miss
SIDE_LIMIT = 0.10
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


def name(figure, side, unit):
    return f"{figure}_{side}_ff" if unit == "fF" else f"{figure}_{side}"


def read_log(path):
    """{figure: value} of one ratio bench log; a line that is not `name = number` fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CanardError(f"ratio log {path}: {error.strerror}") from None
    values = {}
    for line in text.split("\n"):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise CanardError(f"ratio log {path}: unparsed line {line.strip()!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise CanardError(f"ratio log {path}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(values[match[1]]):
            raise CanardError(f"ratio log {path}: {match[1]} = {match[2]} is not finite")
    if not values:
        raise CanardError(f"ratio log {path}: empty")
    return values


def need(values, key, path):
    if key not in values:
        raise CanardError(f"ratio log {path}: no {key}")
    return values[key]


def difference(p, n):
    """|p - n| over the larger magnitude, 0 when both are 0."""
    larger = max(abs(p), abs(n))
    return abs(p - n) / larger if larger else 0.0


def corners(runs):
    """{corner: {figure: value}} of the corner runs (folders without _sample_), in name order."""
    runs = Path(runs)
    if not runs.is_dir():
        raise CanardError(f"ratio runs {runs}: no such folder (signoff run signoff/stage.toml writes it)")
    found = {}
    for folder in sorted(runs.iterdir()):
        if folder.is_dir() and not SAMPLE_FOLDER.match(folder.name):
            found[folder.name] = read_log(folder / "command.log")
    if not found:
        raise CanardError(f"ratio runs {runs}: no corner run")
    return found


def side_table(runs):
    """Rows (corner, figure, unit, p, n, difference, miss) of every sided figure at every corner."""
    rows = []
    for corner, values in corners(runs).items():
        where = Path(runs) / corner / "command.log"
        for figure, unit in SIDED:
            p, n = (need(values, name(figure, side, unit), where) for side in ("p", "n"))
            share = difference(p, n)
            rows.append((corner, figure, unit, p, n, share, share > SIDE_LIMIT))
        for figure, unit in SHARED:
            rows.append((corner, figure, unit, need(values, f"{figure}_ff", where), None, None, False))
    return rows


def sample_stats(runs, corner="tt"):
    """Mean, sigma (n - 1) and mean +- 3 sigma of err_p_pct, err_n_pct and err_pct over the corner's samples."""
    runs = Path(runs)
    if not runs.is_dir():
        raise CanardError(f"ratio runs {runs}: no such folder (signoff run signoff/stage.toml writes it)")
    samples = sorted((int(m["index"]), folder) for folder in runs.iterdir()
                     if folder.is_dir() and (m := SAMPLE_FOLDER.match(folder.name)) and m["corner"] == corner)
    if len(samples) < 2:
        raise CanardError(f"ratio runs {runs}: {len(samples)} mismatch samples at {corner}, at least 2 are needed")
    series = {"err_p_pct": [], "err_n_pct": [], "err_pct": []}
    for _, folder in samples:
        values = read_log(folder / "command.log")
        for key in series:
            series[key].append(need(values, key, folder / "command.log"))
    stats = {}
    for key, values in series.items():
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        low, high = mean - 3 * sigma, mean + 3 * sigma
        stats[key] = {"samples": len(values), "mean": mean, "sigma": sigma, "low": low, "high": high,
                      "worst": high if abs(high) >= abs(low) else low}
    return stats


def markdown(runs, corner="tt"):
    lines = ["| Corner | Figure | p | n | p/n difference | |", "|---|---|---|---|---|---|"]
    for where, figure, unit, p, n, share, miss in side_table(runs):
        if n is None:
            lines.append(f"| {where} | {figure} ({unit}) | {p:.2f} | | | |")
            continue
        shown = (lambda v: f"{v:.4f}") if not unit else (lambda v: f"{v:.2f}")
        label = f"{figure} ({unit})" if unit else figure
        lines.append(f"| {where} | {label} | {shown(p)} | {shown(n)} | {100 * share:.1f} % | {'miss' if miss else ''} |")
    stats = sample_stats(runs, corner)
    lines += ["", f"| Figure at {corner} | Samples | Mean (%) | Sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) |",
              "|---|---|---|---|---|---|"]
    for key, s in stats.items():
        lines.append(f"| {key} | {s['samples']} | {s['mean']:.4f} | {s['sigma']:.4f} | {s['low']:.4f} | {s['high']:.4f} |")
    return "\n".join(lines)
