"""gusset-bits: build cells and their views."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import cells, characterise, lef, liberty, milestone, rulecheck, spice, symmetry, trng_loop
from .draw import DrawError, Drawing
from .rules import RuleError, load

BUILD = Path("build")


def build(args):
    cell = cells.kind(args.cell)
    rules = load(args.rules) if args.rules else load()
    name, params = cells.resolve(cell, {"l": args.l, "w": args.w, "fingers": args.fingers,
                                        "style": args.style, "load_ratio": args.load_ratio}, rules)
    layout = cell.layout_module()
    drawing = Drawing(name, rules)
    layout.draw(drawing, params)
    out = Path(args.out)
    gds = out / "gds" / f"{name}.gds"
    cdl_text = spice.read(cell.cdl)
    if name != cell.name:
        cdl_text = spice.variant(cdl_text, cell, name, params)
    views = [(out / "lef" / f"{name}.lef",
              lef.write_text(drawing, name, cdl_text, klass=getattr(layout, "LEF_CLASS", "CORE")))]
    if name != cell.name:
        views.append((out / "cdl" / f"{name}.cdl", cdl_text))
    # Everything is made before anything is written, so a refused cell leaves no file behind.
    drawing.write(gds)
    for path, text in views:
        write_whole(path, text)
    print(f"{name}: {gds}")
    return 0


def mirror(args):
    gds = Path(args.gds or BUILD / "gds" / f"{args.cell}.gds")
    netlist = Path(args.netlist or BUILD / "extracted" / f"{args.cell}.spice")
    rules = load(args.rules) if args.rules else load()
    result = symmetry.check(gds, netlist, args.cell, rules)
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


def rules_check(args):
    table = load(args.rules) if args.rules else load()
    outcome = rulecheck.check(table, Path(args.run_dir))
    print("\n".join(outcome.lines()))
    return 0 if outcome.passed else 1


def lef_area(path):
    """Area in um2 from the SIZE line of a LEF macro."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise characterise.CharacteriseError(f"{path}: cannot read the LEF ({error.strerror})") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        raise characterise.CharacteriseError(f"{path}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def characterise_cells(args):
    names = args.cells or list(characterise.PLANS)
    unknown = [name for name in names if name not in characterise.PLANS]
    if unknown:
        raise characterise.CharacteriseError(f"no characterisation plan for {', '.join(unknown)}")
    plans = [characterise.PLANS[name] for name in names]
    every = characterise.corners()
    chosen = [corner for corner in every if not args.corners or corner.name in args.corners]
    missing = sorted(set(args.corners or ()) - {corner.name for corner in every})
    if missing:
        raise characterise.CharacteriseError(f"no corner {', '.join(missing)} in the specification")
    extracted = Path(args.extracted)
    netlists = {plan.name: extracted / f"{plan.name}.spice" for plan in plans}
    areas = {plan.name: lef_area(Path(args.lef) / f"{plan.name}.lef") for plan in plans}
    workers = args.jobs or len(os.sched_getaffinity(0))
    results = characterise.Characterisation(plans, chosen, netlists, areas, args.run_dir,
                                            workers).run()
    out = Path(args.out)
    texts = [(out / f"gusset_{corner.name}.lib",
              liberty.library(f"gusset_{corner.name}", corner, characterise.conventions(corner),
                              [results[(plan.name, corner.name)] for plan in plans]))
             for corner in chosen]
    for path, text in texts:
        write_whole(path, text)
        print(f"{path}")
    return 0


def views(args):
    typical = liberty.read(args.liberty)
    out = Path(args.out)
    signal_cells = [name for name, plan in characterise.PLANS.items() if plan.inputs or plan.output]
    for name in args.cells or signal_cells:
        write_whole(out / f"{name}_specify.vh", liberty.specify(typical, name))
    print(f"specify includes: {out}")
    return 0


def write_whole(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def release(args):
    text, reached = milestone.lines(milestone.load(args.report))
    print("\n".join(text))
    return 0 if reached else 1


def calibration_loop(args):
    corners = trng_loop.read(args.steps, args.noise)
    if args.offset_sigma is not None:
        offsets = trng_loop.draw_offsets(args.offset_sigma, args.samples, args.seed)
    elif args.offset_file:
        offsets = trng_loop.read_offsets(args.offset_file)
    else:
        offsets = args.offsets
    text, passed = trng_loop.report(corners, args.windows, offsets, args.seed)
    print("\n".join(text))
    return 0 if passed else 1


class Parser(argparse.ArgumentParser):
    """Reports a bad command line in one line, as every other refusal is reported."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def number(text):
    """A finite number; argparse reports anything else as an invalid number."""
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def positive(text):
    """A finite number above zero."""
    value = number(text)
    if value <= 0:
        raise ValueError(text)
    return value


def count(text):
    """A whole number of at least 1."""
    value = int(text)
    if value < 1:
        raise ValueError(text)
    return value


def seed(text):
    """A whole number of at least 0, as numpy's generators take."""
    value = int(text)
    if value < 0:
        raise ValueError(text)
    return value


def parser():
    top = Parser(prog="gusset-bits", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="draw one cell and write its GDS and LEF under build/")
    make.add_argument("--cell", required=True, help=f"one of {', '.join(sorted(cells.KINDS))}")
    make.add_argument("--l", type=number, help="gate length in um")
    make.add_argument("--w", type=number, help="device width in um, over all fingers")
    make.add_argument("--fingers", type=int, help="fingers of each device")
    make.add_argument("--style", help="layout style (mirrored)")
    make.add_argument("--load-ratio", type=number,
                      help="width of each load finger over the bit line's load, at least 1.0 (refgen)")
    make.add_argument("--rules", help="rule table (default rules/sg13g2.csv)")
    make.add_argument("--out", default=str(BUILD), help="build folder")
    make.set_defaults(run=build)
    check = commands.add_parser("symmetry", help="mirror-symmetry check of a built PUF bit or "
                                "random-bit latch")
    check.add_argument("--cell", default="gsb_pufcell_1", help="gsb_pufcell_1 or gsb_trng_1")
    check.add_argument("--gds", help="default build/gds/CELL.gds")
    check.add_argument("--netlist", help="default build/extracted/CELL.spice, from signoff extract")
    check.add_argument("--rules", help="rule table the cell was built with, which places the "
                       "random-bit latch's window (default rules/sg13g2.csv)")
    check.set_defaults(run=mirror)
    table = commands.add_parser("rules", help="the rule table")
    table_commands = table.add_subparsers(dest="action", required=True)
    proof = table_commands.add_parser("check", help="prove every row against the kit's DRC deck")
    proof.add_argument("--rules", help="rule table (default rules/sg13g2.csv)")
    proof.add_argument("--run-dir", default=str(BUILD / "rules"), help="drawings and deck runs")
    proof.set_defaults(run=rules_check)
    liberty_run = commands.add_parser("characterise", help="Liberty from ngspice runs on the extracted netlists")
    liberty_run.add_argument("--cells", nargs="*", help="default: every cell with a plan")
    liberty_run.add_argument("--corners", nargs="*", help="default: every corner of the specification")
    liberty_run.add_argument("--extracted", default=str(BUILD / "extracted"))
    liberty_run.add_argument("--lef", default=str(BUILD / "lef"))
    liberty_run.add_argument("--out", default=str(BUILD / "lib"))
    liberty_run.add_argument("--run-dir", default=str(BUILD / "characterise"))
    liberty_run.add_argument("--jobs", type=int,
                             help="workers, one ngspice run each (default: the cores this process may use)")
    liberty_run.set_defaults(run=characterise_cells)
    written = commands.add_parser("views", help="Verilog specify includes from the typical Liberty")
    written.add_argument("--liberty", default=str(BUILD / "lib" / "gusset_typ_1p20V_25C.lib"))
    written.add_argument("--cells", nargs="*", help="default: every cell with signal pins")
    written.add_argument("--out", default=str(BUILD / "verilog"))
    written.set_defaults(run=views)
    first = commands.add_parser("milestone", help="whether signoff's report reaches the first release")
    first.add_argument("--report", default=str(BUILD / "signoff" / "gusset" / "report.json"))
    first.set_defaults(run=release)
    loop = commands.add_parser("trng-loop", help="the random-bit latch's calibration loop over a step "
                               "and a noise table, which exits 1 if a check fails or a sample saturates")
    loop.add_argument("--steps", required=True, metavar="FILE", help="CSV of corner,kind,code,balance_mV")
    loop.add_argument("--noise", required=True, metavar="FILE", help="CSV of corner,noise_sigma_mV")
    loop.add_argument("--windows", type=count, nargs="+", required=True, metavar="BITS",
                      help="window lengths in bits")
    offsets = loop.add_mutually_exclusive_group(required=True)
    offsets.add_argument("--offset-sigma", type=positive, metavar="MV",
                         help="draw the offsets with this sigma in mV")
    offsets.add_argument("--offset-file", metavar="FILE", help="CSV of offset_mV")
    offsets.add_argument("--offsets", type=number, nargs="+", metavar="MV", help="offsets in mV")
    loop.add_argument("--samples", type=count, default=200, help="offsets drawn with --offset-sigma")
    loop.add_argument("--seed", type=seed, default=1, help="seed of the offsets and the noise")
    loop.set_defaults(run=calibration_loop)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (cells.ParameterError, DrawError, RuleError, spice.SpiceError, lef.LefError,
            symmetry.SymmetryError, milestone.MilestoneError, rulecheck.CheckError,
            characterise.CharacteriseError, trng_loop.LoopError) as error:
        print(f"gusset-bits: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
