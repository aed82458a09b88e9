import argparse
import os
import sys
from pathlib import Path

from meadow import design as designs
from meadow import netlist, pdk, tables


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


def tables_command(arguments):
    import concurrent.futures
    import threading

    kit = pdk.kit(arguments.kit)
    devices = list(kit.devices) if arguments.device == "all" else [arguments.device]
    corners = list(kit.corners) if arguments.corner == "all" else [arguments.corner]
    for device in devices:
        kit.model(device)
    for corner in corners:
        kit.check_corner(corner)
    grid = tables.load_grid(arguments.grid_file, arguments.grid)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    if jobs < 1:
        raise tables.TableError("--jobs must be at least 1")
    output = Path(arguments.output)
    tasks = [(device, corner) for device in devices for corner in corners]
    count = len(grid.geometries())
    lock = threading.Lock()

    def say(text):
        with lock:
            print(f"tables: {text}", flush=True)

    say(f"{len(tasks)} tables of {count} geometries on the {grid.name} grid, {min(jobs, len(tasks))} at a time")
    finished = []

    def one(task):
        device, corner = task
        say(f"{device} {corner}: screening")
        meta = tables.build(kit, device, corner, grid, output / "runs" / f"{device}_{corner}",
                            tables.table_path(output, device, corner), progress=say)
        with lock:
            finished.append(task)
            done = len(finished)
        say(f"{device} {corner}: {count - len(meta['refused'])} geometries in {meta['seconds']['total']:.0f} s, "
            f"{len(meta['refused'])} refused ({done}/{len(tasks)})")

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, task) for task in tasks]
        errors = [future.exception() for future in futures if future.exception() is not None]
    if errors:
        raise errors[0]
    say(f"wrote {tables.write_manifest(output)}")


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

    command = commands.add_parser("tables", help="gm/ID tables of the thick-oxide devices from batch ngspice")
    command.add_argument("--device", default="all", help="nfet, pfet or all")
    command.add_argument("--corner", default="all", help="tt, ss, ff, sf, fs or all")
    command.add_argument("--grid", default="sizing", help="a grid of the grid file: sizing or full")
    command.add_argument("--grid-file", default="designs/tables.toml")
    command.add_argument("--output", default="build/tables")
    command.add_argument("--jobs", type=int, default=0, help="ngspice runs at once (default: one a core)")
    command.add_argument("--kit", default=None, help="process kit (default: $PDK or sky130A)")
    command.set_defaults(run=tables_command)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (designs.DesignError, pdk.KitError, tables.TableError) as error:
        print(f"meadow: {error}", file=sys.stderr)
        return 2
    return 0
