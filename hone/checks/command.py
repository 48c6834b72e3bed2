"""The hone check command."""

from hone.checks import guard_ring


def add_command(subparsers):
    """Add hone check and its checks to the subcommands of hone."""
    command = subparsers.add_parser("check", help="run a layout check of HONE")
    checks = command.add_subparsers(dest="check", required=True, metavar="CHECK")
    check = checks.add_parser("guard-ring", help="check the p+ tap ring around the OTA input pair")
    guard_ring.add_arguments(check)
    check.set_defaults(run=run_command)


def run_command(arguments):
    return guard_ring.run(arguments)
