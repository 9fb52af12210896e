#!/usr/bin/env python3
"""Plot of the stage's transfer characteristic from the transfer bench's tables (transfer.tsv): the
residue against the input at each corner given, and its difference from the ideal residue
2 Vin - (Dj + q) Vr / 2. Written for the stage page by `make docs`."""

import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from canard import CanardError  # noqa: E402
import stage_transfer as bench  # noqa: E402

COLUMNS = ("vin_v",) + bench.PINS + ("residue_v",) + bench.HELD


def table(path):
    """[{column: value}] of a transfer.tsv; a missing file, a wrong header or an unparsed line fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise bench.BenchError(f"{path}: {error.strerror}") from None
    if not lines or tuple(lines[0].split("\t")) != COLUMNS:
        raise bench.BenchError(f"{path}: the header is not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise bench.BenchError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            row = {name: (float(value) if name in ("vin_v", "residue_v") else int(value)) for name, value in zip(COLUMNS, fields)}
        except ValueError:
            raise bench.BenchError(f"{path}, line {number}: cannot read '{line}'") from None
        rows.append(row)
    if not rows:
        raise bench.BenchError(f"{path}: no conversions")
    return rows


def plot(tables, vr, out):
    """tables: {corner: rows}. Writes a PNG of two panels to out."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=72, sharex=True)
    for (corner, rows), marker in zip(tables.items(), ("o", "x", "+")):
        vin = [r["vin_v"] / vr for r in rows]
        residue = [r["residue_v"] / vr for r in rows]
        error = [(r["residue_v"] - bench.ideal_residue(r["vin_v"], vr, r["djp"] - r["djm"], r["qp"] - r["qm"])) * 1e6
                 for r in rows]
        top.plot(vin, residue, marker, markersize=4, fillstyle="none", label=corner)
        bottom.plot(vin, error, marker, markersize=4, fillstyle="none", label=corner)
    for level in (-0.5, 0.5):
        top.axhline(level, color="grey", linewidth=0.6)
    top.set_ylabel("residue (Vr)")
    top.set_title("Stage transfer, schematic: residue against input")
    top.legend(fontsize=8)
    bottom.axhline(0, color="grey", linewidth=0.6)
    bottom.set_ylabel("residue - ideal (uV)")
    bottom.set_xlabel("differential input (Vr)")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("tables", nargs="+", help="corner=path of a transfer.tsv, one a corner")
    parser.add_argument("--sizing", default="build/sizing/stage.json", help="the sizing result, for Vr (make size)")
    parser.add_argument("--out", required=True, help="the PNG written")
    args = parser.parse_args(argv)
    try:
        tables = {}
        for item in args.tables:
            corner, _, path = item.partition("=")
            if not path:
                raise bench.BenchError(f"'{item}' is not corner=path")
            tables[corner] = table(path)
        plot(tables, bench.design_vr(json.loads(Path(args.sizing).read_text())), args.out)
    except (bench.BenchError, CanardError) as error:
        print(f"transfer plot: {error}", file=sys.stderr)
        return 1
    print(f"transfer plot: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
