import argparse
import os
import re
import sys
from pathlib import Path

from . import check, drive, kit, knobs, ladder, model, params, size, spice, sweep, switch, tables, well, writer

REFUSED = (kit.KitError, tables.TableError, model.ModelError, spice.SpiceError, well.WellError,
           ladder.LadderError, params.ParamsError, writer.WriterError)
COMMANDS = ("size", "write", "drive", "check", "ladder", "knobs")
# infeasible: one flavour asked for and no point holds every row
INFEASIBLE = 3


class Parser(argparse.ArgumentParser):
    """Refused options end with status 2 and one line, as every refused input does."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def count(text):
    """A whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of at least 1")
    return value


def quantity(text):
    """A number with an optional SPICE scale (109meg, 0.4p); trailing units are refused, since SPICE
    reads 109MHz as 109 mHz."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number with an optional SPICE scale "
                                         f"(t, g, meg, k, m, u, n, p, f); 109 MHz is 109meg")
    return float(match.group(1)) * spice.SCALE.get(match.group(2) or "", 1.0)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    line = " ".join(["arledsizer"] + argv)
    # no command is the sizing command
    if not argv or (argv[0] not in COMMANDS and argv[0] not in ("-h", "--help")):
        argv.insert(0, "size")
    parser = Parser(prog="arledsizer", description="Size passive pseudo-balun envelope detectors. With no command, "
                                                   "size the letter's case for every flavour.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, help, rst, extracted=True):
        """A command on the drawn block's sources, with jobs and a reStructuredText output."""
        found = commands.add_parser(name, help=help)
        found.add_argument("--params", default=str(params.DRAWN))
        found.add_argument("--tables", default=str(tables.FOLDER))
        found.add_argument("--switch", default=str(switch.PATH))
        if extracted:
            found.add_argument("--extracted", default="build/well/envdet.spice")
        found.add_argument("--jobs", type=count, default=os.cpu_count() or 1)
        found.add_argument("--rst", help=f"write {rst} in reStructuredText")
        return found

    case = sweep.Case()
    found = command("size", "size a case for each flavour (the default command)", "the answers", extracted=False)
    found.add_argument("--carrier", type=quantity, default=case.carrier, help="Hz (default 109meg)")
    found.add_argument("--bandwidth", type=quantity, default=case.bandwidth, help="Hz at ss (default 33.3)")
    found.add_argument("--load", type=quantity, default=case.cload, help="F on each output (default 0.4p)")
    found.add_argument("--supply", type=quantity, default=case.vdd, help="V at tt (default 0.4)")
    found.add_argument("--flavour", nargs="+", default=list(kit.FLAVOURS))
    found.add_argument("--q", type=quantity, default=case.q, help="the coil's Q (default 60)")
    found.add_argument("--stages", nargs=2, type=int, default=[1, max(sweep.STAGES)], metavar=("LOW", "HIGH"),
                       help="the range of N (default 1 8)")
    found.add_argument("--length", type=quantity, help="L in um, held fixed (default: searched)")
    found.add_argument("--multiples", nargs="+", type=quantity, default=list(sweep.MULTIPLES),
                       help="Cc and Ch in node capacitances (default 0.5 1 2 4 8)")
    found.add_argument("--temperature", type=quantity, default=case.temperature, help="C (default 27)")
    found.add_argument("--out", default=size.OUT, help="results folder (default build/size)")
    found = commands.add_parser("write", help="the xschem views of envdet and its testbench from a parameter file")
    found.add_argument("params_file", metavar="PARAMS")
    found.add_argument("--out", default="build/xschem", help="folder of the views (default build/xschem)")
    found.add_argument("--netlist", help="also netlist envdet through xschem to this file")
    found = commands.add_parser("drive", help="A_V and the carrier's peak at rf for a port power, from R_in and C_in")
    found.add_argument("--rin", type=quantity, required=True, help="Ohm at the carrier (10.1meg)")
    found.add_argument("--cin", type=quantity, required=True, help="F at the carrier (0.062p)")
    found.add_argument("--carrier", type=quantity, default=case.carrier, help="Hz (default 109meg)")
    found.add_argument("--q", type=quantity, default=case.q, help="the coil's Q (default 60)")
    found.add_argument("--power", type=float, default=drive.POWER_DBM, help="dBm at the matched 50 Ohm port "
                                                                            "(default -80.5)")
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
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    try:
        if args.command == "size":
            case = sweep.Case(carrier=args.carrier, bandwidth=args.bandwidth, cload=args.load, vdd=args.supply,
                              q=args.q, temperature=args.temperature)
            answers, _ = size.run(line, case, args.flavour, tuple(args.stages), args.multiples, args.length,
                                  args.jobs, args.tables, args.switch, params_file=args.params, out=args.out,
                                  rst=args.rst, log=lambda message: print(message, file=sys.stderr, flush=True))
            return INFEASIBLE if len(answers) == 1 and answers[0].chosen is None else 0
        if args.command == "write":
            written = writer.write(args.params_file, args.out)
            if args.netlist:
                written.append(writer.netlist(args.out, "envdet", args.netlist))
                # the references beside the block, each under its own name
                for half in writer.reference_sizes(args.params_file):
                    cell = f"envdet_ref_{half}"
                    written.append(writer.netlist(args.out, cell, Path(args.netlist).with_name(f"{cell}.spice")))
            print(f"arledsizer: wrote {', '.join(str(path) for path in written)}", file=sys.stderr)
            return 0
        if args.command == "drive":
            gain = drive.passive_gain(args.rin, args.cin, args.carrier, args.q)
            peak = gain * drive.port_peak(args.power)
            print(f"A_V {gain:.1f} ({drive.decibels(gain):.2f} dB) at the matched port (Q = {args.q:g}); "
                  f"{args.power:g} dBm gives {1e3 * peak:.4g} mV peak at rf")
            return 0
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
