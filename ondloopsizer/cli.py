import argparse
import importlib
import sys
from importlib import metadata

PROG = "ondloopsizer"
DESIGN = "designs/vco.toml"

COMMANDS = {  # subcommand: (module, fixed leading arguments, reads --design, help)
    "sweep": ("ondloopsizer.hbt", [], False, "sweep the HBT for its peak-fT current density"),
    "size": ("ondloopsizer.sizer", [], True, "size the VCO from the design and the HBT sweep"),
    "draw": ("ondloopsizer.flow", ["coil"], True, "draw the layouts (today the tank coil)"),
    "extract": ("ondloopsizer.extract", [], False, "extract a cell from the kit's LVS database"),
}


def build_parser():
    parser = argparse.ArgumentParser(prog=PROG, description="Sizes, draws and extracts the 80 GHz VCO.",
                                     epilog=f"'{PROG} SUBCOMMAND --help' lists the options of a subcommand.")
    parser.add_argument("--version", action="version", version=f"{PROG} {metadata.version(PROG)}")
    commands = parser.add_subparsers(dest="command", metavar="SUBCOMMAND", required=True)
    for name, (*_, text) in COMMANDS.items():
        # The subcommand's own module parses its options, so its help comes from there too.
        commands.add_parser(name, help=text, add_help=False)
    return parser


def check_design(command, argv):
    """Read the --design file of argv with the flow's reader; returns an error line, or None if it reads."""
    inspection = argparse.ArgumentParser(prog=f"{PROG} {command}", add_help=False)
    inspection.add_argument("--design", default=DESIGN)
    inspection.add_argument("-h", "--help", action="store_true")
    arguments, _ = inspection.parse_known_args(argv)

    # A request for help skips the check, so that it works outside the project folder.
    if arguments.help:
        return None

    flow = importlib.import_module("ondloopsizer.flow")
    try:
        flow.read_design(arguments.design)
    except flow.DesignError as error:
        return f"{PROG}: bad design file {arguments.design}: {error}"
    return None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = build_parser()
    arguments, _ = parser.parse_known_args(argv)

    # The top level has no options but --help and --version, which exit, so the subcommand comes first.
    if argv[0] != arguments.command:
        parser.error(f"unrecognized arguments before {arguments.command}: {' '.join(argv[:argv.index(arguments.command)])}")
    rest = argv[1:]
    module_name, leading, reads_design, _ = COMMANDS[arguments.command]

    if reads_design:
        problem = check_design(arguments.command, rest)
        if problem:
            print(problem, file=sys.stderr)
            return 2

    module = importlib.import_module(module_name)
    return module.main([*leading, *rest])


if __name__ == "__main__":
    sys.exit(main())
