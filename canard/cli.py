import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import DEFAULT_SPEC, ROOT, CanardError, netlist, params
from .layout import kit

CELLS = ["cap_array", "cmp_bank"]


def layout(args):
    out = Path(args.out or f"build/gds/{args.cell}.gds").resolve()
    klayout = shutil.which("klayout")
    if not klayout:
        raise CanardError("klayout is not on PATH")
    command = [klayout, "-zz", "-r", str(ROOT / "canard/layout/run.py"), "-rd", f"root={ROOT}", "-rd", f"cell={args.cell}",
               "-rd", f"sizing={Path(args.sizing).resolve()}", "-rd", f"out={out}"]
    # the kit's PCell library writes preprocessed modules under one fixed name in the temporary
    # folder and deletes them after loading, so two klayout runs at once race; each gets its own
    with tempfile.TemporaryDirectory(prefix="canard-klayout-") as private:
        env = dict(os.environ, KLAYOUT_PATH=str(kit.kit_root() / "libs.tech/klayout"), TMPDIR=private)
        done = subprocess.run(command, env=env, text=True, capture_output=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0 or not out.is_file():
        sys.stderr.write(done.stderr)
        raise CanardError(f"layout of {args.cell} failed (klayout exit {done.returncode})")


def make_netlist(args):
    out = netlist.write(args.cell, args.sizing, args.out or f"build/netlist/{args.cell}.spice")
    print(f"{args.cell}: schematic -> {out}")


def check(args):
    from .check import guard
    from .check import layout as array
    gds, schematic = args.gds or f"build/gds/{args.cell}.gds", args.schematic or f"build/netlist/{args.cell}.spice"
    # the MIM array's dummy ring and centroids, or the transistor pairs' rings, dummies and centroids
    if guard.holds_mos(schematic, args.cell):
        report = guard.check(gds, schematic, args.cell)
    else:
        report = array.check(gds, schematic, args.cell, args.tolerance)
    print(report.text())
    return 0 if report.passed else 1


def balance(args):
    from .check import balance as mirror
    rows = mirror.check(args.netlist, args.bound_pct)
    print(mirror.report(rows, args.bound_pct))
    return 0 if all(row[-1] for row in rows) else 1


def gmid(args):
    from .gmid import doc, sweep, table
    if args.action == "build":
        sweep.build(out=args.tables, limits=args.limits, jobs=args.jobs, devices=args.device, only=args.corner)
    elif args.action == "doc":
        for path in doc.write(args.tables, args.out):
            print(f"gmid doc: {path}")
    else:
        if not (args.device and args.corner and len(args.device) == len(args.corner) == 1):
            raise CanardError("a query takes one --device and one --corner")
        if args.gm_id is None or args.l is None or args.vds is None:
            raise CanardError("a query takes --gm-id, --l and --vds")
        found = table.open_table(args.device[0], args.corner[0], args.tables).by_gm_id(args.gm_id, args.l, args.vds, args.vsb)
        units = {"vgs": "V", "id_w": "A/um", "gm_gds": "", "ft": "Hz", "cgg_w": "F/um"}
        for name, value in found.items():
            print(f"{name} = {value:.6g} {units[name]}".rstrip())


def size(args):
    from .sizing import comparator, opamp, report, study
    from .sizing import spec as sizing_spec
    specification = sizing_spec.specification(args.limits)
    design = sizing_spec.design(args.spec)
    tables = opamp.Tables(args.tables)
    work = study.Study(specification, design, tables, jobs=args.jobs)
    result = work.run()
    out = Path(args.out)
    if result["chosen"] is not None:
        result["netlist_check"] = work.netlist_check(result["chosen"], out / "netlist_check")
    data = report.record(result, specification, design, tables)
    data["comparator"] = report.comparator_entry(comparator.size(specification, design, tables), specification, design, tables)
    if not data["feasible"]:
        (out / "stage.json").unlink(missing_ok=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "sizing.md").write_text(report.markdown(data))
        raise CanardError(f"infeasible: {data['infeasible']} (report in {out / 'sizing.md'})")
    for path in report.write(data, out):
        print(f"size: {path}")
    rows = data["rows"]
    print(f"size: {data['opamp']['version']}, T0 {rows['loop_gain']['predicted']:.1f} dB, settling "
          f"{rows['settling']['predicted']:.2e} % of FS, {rows['supply_current']['predicted']:.3f} mA, "
          f"SNR {rows['snr_ktc']['predicted']:.1f} dB")
    pair, worst = data["comparator"]["devices"]["ip"], data["comparator"]["worst"]
    print(f"size: comparator pairs {pair['w_um']:g}/{pair['l_um']:g} um in {pair['ng']} fingers, 3 sigma raised + layout shift "
          f"{worst['total_mv']:.1f} mV ({worst['row']}, {worst['corner']})")


def ratio_stats(args):
    from . import ratio_stats as stats
    print(stats.markdown(args.runs, args.corner))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="canard", description="Builds, sizes and checks the stage's cells.")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, helptext in (("layout", "draw a cell's GDS"), ("netlist", "write a cell's SPICE schematic"), ("check", "layout rule checker")):
        one = sub.add_parser(name, help=helptext)
        if name != "check":
            one.add_argument("--cell", choices=CELLS + ["opamp"] if name == "netlist" else CELLS, default="cap_array")
            one.add_argument("--sizing", default=str(params.DEFAULT_SIZING), help="the sizing result (make size)")
            one.add_argument("--out")
        else:
            one.add_argument("--cell", default="cap_array", help="the top cell and the schematic's subcircuit")
            one.add_argument("--gds")
            one.add_argument("--schematic")
            one.add_argument("--tolerance", type=float, default=1.0, help="centroid tolerance in grid steps")
    tables = sub.add_parser("gmid", help="gm/ID tables of the lv devices: build, query, document")
    tables.add_argument("action", choices=["build", "query", "doc"])
    tables.add_argument("--tables", default="build/gmid", help="the tables' folder")
    tables.add_argument("--limits", default=str(ROOT / "signoff/stage.limits.toml"), help="the corners' source")
    tables.add_argument("--jobs", type=int, help="parallel ngspice runs (at most the cores this process may use)")
    tables.add_argument("--corner", action="append", help="build or query this corner only (repeatable)")
    tables.add_argument("--device", action="append", help="build or query this device only (repeatable)")
    tables.add_argument("--gm-id", type=float)
    tables.add_argument("--l", type=float, help="channel length in um")
    tables.add_argument("--vds", type=float)
    tables.add_argument("--vsb", type=float, default=0.0)
    tables.add_argument("--out", default="build/gmid/doc", help="where doc writes the page and plots")
    sizing = sub.add_parser("size", help="the sizing model: capacitors and the opamp study")
    sizing.add_argument("--spec", default=str(DEFAULT_SPEC), help="the design file")
    sizing.add_argument("--limits", default=str(ROOT / "signoff/stage.limits.toml"), help="the specification's rows and corners")
    sizing.add_argument("--tables", default="build/gmid", help="the gm/ID tables' folder")
    sizing.add_argument("--out", default="build/sizing", help="where stage.json and the page go")
    sizing.add_argument("--jobs", type=int, help="candidates evaluated at once (at most the cores this process may use)")
    mirror = sub.add_parser("balance", help="the comparators' mirror nets' capacitance in the extracted bank")
    mirror.add_argument("--netlist", default="build/extracted/cmp_bank.spice",
                        help="the extracted bank (signoff extract signoff/stage.toml cmp_bank)")
    mirror.add_argument("--bound-pct", type=float, default=1.0, help="the largest difference of a pair, in %%")
    ratio = sub.add_parser("ratio-stats", help="the ratio bench's figures of each side, from signoff's runs")
    ratio.add_argument("--runs", default="build/signoff/stage/spec/ratio", help="the ratio bench's run folders")
    ratio.add_argument("--corner", default="tt", help="the corner of the mismatch samples")
    args = parser.parse_args(argv)
    try:
        commands = {"layout": layout, "netlist": make_netlist, "check": check, "gmid": gmid, "size": size,
                    "ratio-stats": ratio_stats, "balance": balance}
        return commands[args.command](args) or 0
    except CanardError as error:
        print(f"canard {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
