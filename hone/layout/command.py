"""The hone layout command."""

import sys

from hone.layout import LayoutError, write


def add_command(subparsers):
    """Add hone layout to the subcommands of hone."""
    command = subparsers.add_parser("layout", help="write the Magic Tcl of each cell and draw its GDS")
    command.add_argument("--sizes", default="designs/modulator/sizes.toml", help="sizes file")
    command.add_argument("--out", default="build", help="build folder, for layout/ and gds/")
    command.set_defaults(run=run_command)


def run_command(arguments):
    try:
        write(arguments.sizes, arguments.out)
    except LayoutError as error:
        print(f"hone layout: error: {error}", file=sys.stderr)
        return 2
    return 0
