import argparse
import os
import sys

from . import check, kit, knobs, ladder, model, params, spice, sweep, switch, tables, well

REFUSED = (kit.KitError, tables.TableError, model.ModelError, spice.SpiceError, well.WellError,
           ladder.LadderError, params.ParamsError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arledsizer", description="Size passive pseudo-balun envelope detectors.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, help, rst):
        """A command on the drawn block's sources, with jobs and a reStructuredText output."""
        found = commands.add_parser(name, help=help)
        found.add_argument("--params", default=str(params.DRAWN))
        found.add_argument("--tables", default=str(tables.FOLDER))
        found.add_argument("--switch", default=str(switch.PATH))
        found.add_argument("--extracted", default="build/well/envdet.spice")
        found.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
        found.add_argument("--rst", help=f"write {rst} in reStructuredText")
        return found

    found = command("check", "hold the model against ngspice on the drawn core", "the comparison")
    found.add_argument("--netlist", nargs="+", choices=("schematic", "extracted"), default=["schematic", "extracted"])
    found.add_argument("--corner", nargs="+", choices=kit.CORNERS, default=list(kit.CORNERS))
    found.add_argument("--vbulk", nargs="+", type=float, default=[0.10, 0.14, 0.18])
    found.add_argument("--multiple", nargs="+", type=float, default=[1.0, 2.0, 8.0])
    found.add_argument("--feed", nargs="+", choices=("held", "tap"), default=["held", "tap"])
    found.add_argument("--ked", action="store_true",
                       help="also run the k_ED transients at tt with vbulk held (the judged netlist at the middle bias)")
    found.add_argument("--work", default="build/check")
    found = command("ladder", "the ladder's vbulk, current and code a corner; --check holds them against the ladder "
                              "and trim benches", "the comparison")
    found.add_argument("--corner", nargs="+", choices=kit.CORNERS, default=list(kit.CORNERS))
    found.add_argument("--check", action="store_true", help="run the ladder and trim benches on the judged netlist")
    found.add_argument("--work", default="build/ladder")
    command("knobs", "the gain ratio at ss, the bias that ss needs, C_in and k_ED against each sizing knob", "the table")
    found = command("sweep", "the sizing sweep of the letter's case for each flavour, with the drawn block beside it",
                    "the answers")
    found.add_argument("--flavour", nargs="+", default=list(kit.FLAVOURS))
    found.add_argument("--out", default="build/sweep", help="folder for each chosen point's parameter file")
    args = parser.parse_args(argv)

    line = "python -m arledsizer " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        if args.command == "check":
            return check.run(line, args.params, args.tables, args.extracted, args.netlist, args.corner, args.vbulk,
                             args.multiple, args.feed, args.ked, args.jobs, args.work, args.rst, args.switch)
        if args.command == "sweep":
            sweep.run(line, flavours=args.flavour, jobs=args.jobs, tables_folder=args.tables,
                      switch_table=args.switch, params_file=args.params, out=args.out, rst=args.rst,
                      log=lambda message: print(message, file=sys.stderr, flush=True))
            return 0
        if args.command == "knobs":
            return knobs.run(line, args.params, args.tables, args.switch, args.extracted, args.jobs, args.rst)
        return ladder.run(line, args.params, args.tables, args.switch, args.extracted, args.corner, args.check,
                          args.jobs, args.work, args.rst)
    except REFUSED as problem:
        print(f"arledsizer: {problem}", file=sys.stderr)
        return 2
