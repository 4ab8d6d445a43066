import argparse
import os
import sys

from . import check, kit, knobs, ladder, model, params, spice, switch, tables, well

REFUSED = (kit.KitError, tables.TableError, model.ModelError, spice.SpiceError, well.WellError,
           ladder.LadderError, params.ParamsError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arledsizer", description="Size passive pseudo-balun envelope detectors.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("check", help="hold the model against ngspice on the drawn core")
    command.add_argument("--params", default=str(params.DRAWN))
    command.add_argument("--tables", default=str(tables.FOLDER))
    command.add_argument("--switch", default=str(switch.PATH))
    command.add_argument("--extracted", default="build/well/envdet.spice")
    command.add_argument("--netlist", nargs="+", choices=("schematic", "extracted"), default=["schematic", "extracted"])
    command.add_argument("--corner", nargs="+", choices=kit.CORNERS, default=list(kit.CORNERS))
    command.add_argument("--vbulk", nargs="+", type=float, default=[0.10, 0.14, 0.18])
    command.add_argument("--multiple", nargs="+", type=float, default=[1.0, 2.0, 8.0])
    command.add_argument("--feed", nargs="+", choices=("held", "tap"), default=["held", "tap"])
    command.add_argument("--ked", action="store_true",
                         help="also run the k_ED transients at tt with vbulk held (the judged netlist at the middle bias)")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--work", default="build/check")
    command.add_argument("--rst", help="write the comparison as a reStructuredText table")
    command = commands.add_parser("ladder", help="the ladder's vbulk, current and code a corner; --check holds them "
                                                  "against the ladder and trim benches")
    command.add_argument("--params", default=str(params.DRAWN))
    command.add_argument("--tables", default=str(tables.FOLDER))
    command.add_argument("--switch", default=str(switch.PATH))
    command.add_argument("--extracted", default="build/well/envdet.spice")
    command.add_argument("--corner", nargs="+", choices=kit.CORNERS, default=list(kit.CORNERS))
    command.add_argument("--check", action="store_true", help="run the ladder and trim benches on the judged netlist")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--work", default="build/ladder")
    command.add_argument("--rst", help="write the comparison as a reStructuredText table")
    command = commands.add_parser("knobs", help="the gain ratio at ss, the bias that ss needs, C_in and k_ED against "
                                                 "each sizing knob")
    command.add_argument("--params", default=str(params.DRAWN))
    command.add_argument("--tables", default=str(tables.FOLDER))
    command.add_argument("--switch", default=str(switch.PATH))
    command.add_argument("--extracted", default="build/well/envdet.spice")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--rst", help="write the table as reStructuredText")
    args = parser.parse_args(argv)

    line = "python -m arledsizer " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        if args.command == "check":
            return check.run(line, args.params, args.tables, args.extracted, args.netlist, args.corner, args.vbulk,
                             args.multiple, args.feed, args.ked, args.jobs, args.work, args.rst, args.switch)
        if args.command == "knobs":
            return knobs.run(line, args.params, args.tables, args.switch, args.extracted, args.jobs, args.rst)
        return ladder.run(line, args.params, args.tables, args.switch, args.extracted, args.corner, args.check,
                          args.jobs, args.work, args.rst)
    except REFUSED as problem:
        print(f"arledsizer: {problem}", file=sys.stderr)
        return 2
