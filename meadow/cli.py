import argparse
import sys

from meadow import design as designs
from meadow import netlist


def netlist_command(arguments):
    design = designs.load(arguments.design)
    path = netlist.write(design, arguments.output, f"python3 -m meadow netlist {arguments.design} -o {arguments.output}")
    print(f"wrote {path}")


def layout_command(arguments):
    from meadow import layout

    design = designs.load(arguments.design)
    tcl = layout.write_tcl(design, arguments.tcl, arguments.gds)
    print(f"wrote {tcl}")
    if not arguments.tcl_only:
        layout.run_magic(tcl)
        print(f"wrote {arguments.gds}")


def budget_command(arguments):
    from meadow import budget

    design = designs.load(arguments.design)
    for name, amps in budget.branches(design).items():
        print(f"{name} = {amps * 1e9:.2f} nA")
    print(f"idd_ua = {budget.supply_current(design) * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meadow")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render the CSA schematic from a design")
    command.add_argument("design", nargs="?", default="designs/csa.toml")
    command.add_argument("-o", "--output", default="cells/csa.spice")
    command.set_defaults(run=netlist_command)

    command = commands.add_parser("layout", help="write the Magic Tcl of the CSA layout and run Magic")
    command.add_argument("design", nargs="?", default="designs/csa.toml")
    command.add_argument("--tcl", default="build/layout/csa.tcl")
    command.add_argument("--gds", default="build/gds/csa.gds")
    command.add_argument("--tcl-only", action="store_true")
    command.set_defaults(run=layout_command)

    command = commands.add_parser("budget", help="supply current from the mirror ratios")
    command.add_argument("design", nargs="?", default="designs/csa.toml")
    command.set_defaults(run=budget_command)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except designs.DesignError as error:
        print(f"meadow: {error}", file=sys.stderr)
        return 2
    return 0
