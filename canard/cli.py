import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import DEFAULT_SPEC, ROOT, CanardError, netlist, params, spice
from .gmid.sweep import DEVICES
from .layout import kit

CELLS = ["cap_array", "cmp_bank"]
LIMITS = str(ROOT / "signoff/stage.limits.toml")


def writable(path, option, folder=True):
    """Fails unless the folder path, or the file path when folder is false, can be written; creates nothing."""
    existing = Path(path).absolute() if folder else Path(path).absolute().parent
    while not existing.exists():
        existing = existing.parent
    if not existing.is_dir():
        raise CanardError(f"{option} {path}: {existing} is not a folder")
    try:
        with tempfile.TemporaryFile(dir=existing):
            pass
    except OSError as error:
        raise CanardError(f"{option} {path}: cannot write in {existing} ({error.strerror})") from None


def jobs(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} is below 1")
    return count


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def bound(text):
    value = finite(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is below 0")
    return value


class Help(argparse.HelpFormatter):
    """Shows an option's default after its help when it has one."""

    def _get_help_string(self, action):
        text = action.help or ""
        if action.option_strings and action.default not in (None, argparse.SUPPRESS) and "%(default)" not in text:
            text += " (default: %(default)s)"
        return text


def layout(args):
    out = Path(args.out or f"build/gds/{args.cell}.gds").resolve()
    writable(out, "--out", folder=False)
    klayout = shutil.which("klayout")
    if not klayout:
        raise CanardError("klayout is not on PATH")
    command = [klayout, "-zz", "-r", str(ROOT / "canard/layout/run.py"), "-rd", f"root={ROOT}", "-rd", f"cell={args.cell}",
               "-rd", f"sizing={Path(args.sizing).resolve()}", "-rd", f"out={out}"]
    # the kit's PCell library writes preprocessed modules under one fixed name in the temporary
    # folder and deletes them after loading, so two klayout runs at once race; each gets its own
    with tempfile.TemporaryDirectory(prefix="canard-klayout-") as private:
        env = dict(os.environ, KLAYOUT_PATH=str(kit.kit_root() / "libs.tech/klayout"), TMPDIR=private)
        done = subprocess.run(command, env=env, text=True, capture_output=True, preexec_fn=spice.ending_with_this_process())
    sys.stdout.write(done.stdout)
    if done.returncode != 0 or not out.is_file():
        sys.stderr.write(done.stderr)
        raise CanardError(f"layout of {args.cell} failed (klayout exit {done.returncode})")


def make_netlist(args):
    out = args.out or f"build/netlist/{args.cell}.spice"
    writable(out, "--out", folder=False)
    out = netlist.write(args.cell, args.sizing, out)
    print(f"{args.cell}: schematic -> {out}")


def check(args):
    from .check import guard
    from .check import layout as array
    if args.cell not in CELLS and not (args.gds and args.schematic):
        raise CanardError(f"cell {args.cell} is not built here ({', '.join(CELLS)} are); "
                          "another cell needs --gds and --schematic")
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
    if args.corner:
        names = [corner.name for corner in sweep.corners(args.limits)]
        if unknown := [name for name in args.corner if name not in names]:
            raise CanardError(f"no corner {unknown[0]} in {args.limits} (it holds {', '.join(names)})")
    if args.action == "build":
        writable(args.tables, "--tables")
        sweep.build(out=args.tables, limits=args.limits, jobs=args.jobs, devices=args.device, only=args.corner)
    elif args.action == "doc":
        writable(Path(args.tables) / "check", "--tables")
        writable(args.out, "--out")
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
    writable(args.out, "--out")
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
    if data["feasible"]:
        data["switches"] = report.switch_entry(specification, design, tables, data)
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


def parser():
    top = argparse.ArgumentParser(prog="canard", description="Builds, sizes and checks the stage's cells.")
    sub = top.add_subparsers(dest="command", required=True)

    def command(name, helptext):
        return sub.add_parser(name, help=helptext, formatter_class=Help)

    # the built cells
    for name, helptext, cells, out in (("layout", "draw a cell's GDS", CELLS, "build/gds/<cell>.gds"),
                                       ("netlist", "write a cell's SPICE schematic", CELLS + ["opamp", "qlogic", "stage"],
                                        "build/netlist/<cell>.spice")):
        one = command(name, helptext)
        one.add_argument("--cell", choices=cells, default="cap_array", help=f"the cell to {helptext.split()[0]}")
        one.add_argument("--sizing", default=str(params.DEFAULT_SIZING), help="the sizing result (make size)")
        one.add_argument("--out", help=f"the file written (default: {out})")
    one = command("check", "layout rule checker")
    one.add_argument("--cell", default="cap_array",
                     help=f"the top cell and the schematic's subcircuit ({', '.join(CELLS)}, or another cell with "
                          "--gds and --schematic)")
    one.add_argument("--gds", help="the layout (default: build/gds/<cell>.gds)")
    one.add_argument("--schematic", help="the schematic (default: build/netlist/<cell>.spice)")
    one.add_argument("--tolerance", type=bound, default=1.0, help="centroid tolerance in grid steps")

    # gm/ID tables
    tables = command("gmid", "gm/ID tables of the lv devices: build, query, document")
    tables.add_argument("action", choices=["build", "query", "doc"],
                        help="build the tables, look up one operating point, or write their page and plots")
    tables.add_argument("--tables", default="build/gmid", help="the tables' folder")
    tables.add_argument("--limits", default=LIMITS, help="the corners' source")
    tables.add_argument("--jobs", type=jobs, help="parallel ngspice runs, 1 or more (default and ceiling: the cores "
                                                  "this process may use)")
    tables.add_argument("--corner", action="append",
                        help="build or query this corner of the limits file only (repeatable; default: every corner)")
    tables.add_argument("--device", action="append", choices=list(DEVICES),
                        help="build or query this device only (repeatable; default: both)")
    tables.add_argument("--gm-id", type=finite, help="the query's gm/ID in S/A")
    tables.add_argument("--l", type=finite, help="the query's channel length in um")
    tables.add_argument("--vds", type=finite, help="the query's drain-source voltage in V")
    tables.add_argument("--vsb", type=finite, default=0.0, help="the query's source-bulk voltage in V")
    tables.add_argument("--out", default="build/gmid/doc", help="where doc writes the page and plots")

    # sizing
    sizing = command("size", "the sizing model: capacitors and the opamp study")
    sizing.add_argument("--spec", default=str(DEFAULT_SPEC), help="the design file")
    sizing.add_argument("--limits", default=LIMITS, help="the specification's rows and corners")
    sizing.add_argument("--tables", default="build/gmid", help="the gm/ID tables' folder")
    sizing.add_argument("--out", default="build/sizing", help="where stage.json and the page go")
    sizing.add_argument("--jobs", type=jobs, help="candidates evaluated at once, 1 or more (default and ceiling: the "
                                                  "cores this process may use)")

    # extracted figures
    mirror = command("balance", "the comparators' mirror nets' capacitance in the extracted bank")
    mirror.add_argument("--netlist", default="build/extracted/cmp_bank.spice",
                        help="the extracted bank (signoff extract signoff/stage.toml cmp_bank)")
    mirror.add_argument("--bound-pct", type=bound, default=1.0, help="the largest difference of a pair, in %%")
    ratio = command("ratio-stats", "the ratio bench's figures of each side, from signoff's runs")
    ratio.add_argument("--runs", default="build/signoff/stage/spec/ratio", help="the ratio bench's run folders")
    ratio.add_argument("--corner", default="tt", help="the corner of the mismatch samples")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    commands = {"layout": layout, "netlist": make_netlist, "check": check, "gmid": gmid, "size": size,
                "ratio-stats": ratio_stats, "balance": balance}
    try:
        return commands[args.command](args) or 0
    except CanardError as error:
        print(f"canard {args.command}: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        where = f"{error.filename}: {error.strerror}" if error.filename is not None else error
        print(f"canard {args.command}: {where}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
