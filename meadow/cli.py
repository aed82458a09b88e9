import argparse
import os
import sys
from pathlib import Path

from meadow import design as designs
from meadow import equations, netlist, pdk, tables


def output_file(path, what):
    path = Path(path)
    if path.is_dir():
        raise designs.DesignError(f"{path}: is a directory, not a file for the {what}")
    if path.parent.exists() and not path.parent.is_dir():
        raise designs.DesignError(f"{path}: {path.parent} is a file, not a directory")
    return path


def netlist_command(arguments):
    output_file(arguments.output, "netlist")
    design = designs.load(arguments.design)
    path = netlist.write(design, arguments.output, f"python3 -m meadow netlist {arguments.design} -o {arguments.output}")
    print(f"wrote {path}")


def layout_command(arguments):
    from meadow import layout

    output_file(arguments.tcl, "Magic Tcl")
    output_file(arguments.gds, "GDS")
    design = designs.load(arguments.design)
    tcl = layout.write_tcl(design, arguments.tcl, arguments.gds)
    print(f"wrote {tcl}")
    if not arguments.tcl_only:
        layout.run_magic(tcl)
        print(f"wrote {arguments.gds}")


def allowance_command(arguments):
    from meadow import allowance

    allowance.command(arguments)


def reduce_command(arguments):
    from meadow import reduce

    output_file(arguments.output, "reduced netlist")
    nets = tuple(net for net in arguments.merge.split(",") if net)
    reduction = reduce.write(arguments.extracted, arguments.output, arguments.cell, nets)
    for net, count in reduction.resistors.items():
        print(f"{net}: {count} wiring resistors merged")
    print(f"{reduction.kept} wiring resistors kept on the other nets, {reduction.capacitors} capacitors shorted")
    print(f"wrote {arguments.output}")


def guardring_command(arguments):
    from meadow import guardring

    return guardring.command(arguments)


def views_command(arguments):
    from meadow import views

    return views.command(arguments)


def datasheet_command(arguments):
    from meadow import datasheet

    return datasheet.command(arguments)


def characterise_command(arguments):
    from meadow import characterise

    return characterise.command(arguments)


def budget_command(arguments):
    from meadow import budget

    design = designs.load(arguments.design)
    for name, amps in budget.branches(design).items():
        print(f"{name} = {amps * 1e9:.2f} nA")
    print(f"idd_ua = {budget.supply_current(design) * 1e6:.4f}")


EQUATION_FIGURES = [
    ("GAIN STAGE", [
        ("dc_gain_db", "dB", "gm4 times the resistance of both regulated cascodes"),
        ("gbp_mhz", "MHz", "GBP = gm4 / (2 pi C_Z), (2)"),
        ("f0_khz", "kHz", "GBP / A0, (1)"),
        ("cz_ff", "fF", "C_Z, the load included"),
        ("crossover_mhz", "MHz", "GBP C_F / (C'_D + C_F)"),
    ]),
    ("CHARGE SENSITIVITY", [
        ("cin_ff", "fF", "C_in"),
        ("cd_ff", "fF", "C'_D = C_D + C_in + protection"),
        ("cf_ff", "fF", "C_F with the in-out coupling"),
        ("ck_pf", "pF", "C_K with node K's wiring"),
        ("tau1_us", "us", "C_K / gm_p"),
        ("tau2_ns", "ns", "2 C_F / gm_n"),
        ("tau3_ns", "ns", "(C'_D + C_F) / (2 pi C_F GBP)"),
        ("x", "", "x of (5)"),
        ("h1", "", "(5)"),
        ("h2", "", "(6)"),
        ("gain_closed_mv_per_ke", "mV/ke-", "G_Q of (4)"),
        ("gain_f3_mv_per_ke", "mV/ke-", "peak of the inverse transform of (3)"),
        ("gain_mv_per_ke", "mV/ke-", "peak of the linear channel"),
        ("peaking_ns", "ns", "time of that peak"),
    ]),
    ("NOISE AT ZERO LEAKAGE", [
        ("enc_e", "e-", "linear channel, every source, 1 Hz to 10 GHz"),
        ("enc_15_e", "e-", "(15) integrated with F(s) of (3) over the peak of (3)"),
        ("enc_18_e", "e-", "(18)"),
        ("enc0_e", "e-", "ENC_0 of (19)"),
        ("output_noise_uv", "uV", "rms at out"),
        ("gamma_m4", "", "thermal factor of M4 from the tables"),
        ("gamma_m3", "", "thermal factor of M3 from the tables"),
        ("slope_nfet", "", "slope factor of the nfet at M4's geometry"),
        ("slope_pfet", "", "slope factor of the pfet at M3's geometry"),
        ("enc_leak_e", "e-", "with the leakage through M3 and its shot noise"),
    ]),
    ("BASELINE", [
        ("kappa_g", "", "gm_p / gm_n"),
        ("undershoot_pct", "%", "2 kappa_g C_F / C_K"),
        ("undershoot_channel_pct", "%", "after 1 ke-, linear channel with the tail C_T"),
        ("ct_ff", "fF", "C_T, pair sources, tail sink's drain and wiring"),
        ("undershoot_tau_us", "us", "C_K / gm_p"),
        ("recovery_us", "us", "after 10 ke-, last exit from +-1% of the height"),
        ("linear_limit_e", "e-", "3 v_T C_F, above which the pair saturates"),
        ("idd_ua", "uA", "mirror ratios, references included"),
    ]),
]


def equations_command(arguments):
    from meadow import operating, predict

    design = designs.load(arguments.design)
    known = predict.corners(arguments.limits)
    names = list(known) if arguments.corner == "all" else arguments.corner.split(",")
    for name in names:
        if name not in known:
            raise designs.DesignError(f"{arguments.limits} has no corner {name!r} (known: {', '.join(known)})")
    protection = predict.Protection(rs=arguments.rs, pad_side=arguments.pad_side * 1e-15,
                                    input_side=arguments.input_side * 1e-15, diode_leakage=arguments.diode_leakage * 1e-9)
    for number, name in enumerate(names):
        corner = known[name]
        nfet, pfet = predict.tables_for(corner, arguments.tables)
        result = predict.figures(design, nfet, pfet, corner, protection=protection,
                                 parasitics=not arguments.schematic)
        if number:
            print()
        print(f"{design.cell} from {design.source} at {name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
              f"cap {corner.passives}, C_D = {corner.cdet * 1e15:g} fF, C_L = {corner.cload * 1e15:g} fF")
        print(f"tables from {arguments.tables} ({nfet.meta.get('grid')} grid); "
              + ("no wiring or junctions" if arguments.schematic else "wiring and junctions from [parasitics]") + "; "
              + (f"Rs = {protection.rs:g} ohm" if protection.rs or protection.input_side or protection.pad_side
                 else "no input protection"))
        point = result["operating"]
        print("nodes: " + ", ".join(f"{node} {volts:.3f} V" for node, volts in point.nodes.items() if node != "vdd"))
        device, margin = point.least_margin(operating.SATURATED)
        print(f"least saturation margin: {device} at {margin * 1e3:.0f} mV above VDsat")
        for device in point.devices.values():
            for note in device.notes:
                print(f"note: {device.name} {note}")
        figures = result["figures"]
        for title, rows in EQUATION_FIGURES:
            print(f"# {title}")
            for key, unit, meaning in rows:
                print(f"{key} = {figures[key]:.4g}" + (f" {unit}" if unit else "") + f"  ({meaning})")
            if title == "CHARGE SENSITIVITY":
                order = result["hierarchy"]
                # (4) is already about 10% low with both ratios near 20, so its error is printed at every corner
                print(f"closed_form_error_pct = {order['error'] * 100:+.1f} %  ((4) against the peak of (3), "
                      f"tau1/tau2 = {order['tau1_tau2']:.3g}, tau2/tau3 = {order['tau2_tau3']:.3g})")
            if title == "NOISE AT ZERO LEAKAGE":
                print(f"{'source':<16} {'ENC (e-)':>9} {'share of ENC^2':>15}")
                for source, electrons in sorted(result["terms_e"].items(), key=lambda item: -item[1]):
                    print(f"{source:<16} {electrons:9.1f} {result['shares'][source] * 100:14.1f}%")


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
    if output.exists() and not output.is_dir():
        raise tables.TableError(f"{output}: is a file, not a directory for the tables")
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

    command = commands.add_parser("guardring", help="prove from the GDS that a vss p+ ring encloses the input node")
    command.add_argument("gds", nargs="?", default="build/gds/csa.gds")
    command.add_argument("--cell", default=None, help="cell to check (default: the file's stem)")
    command.add_argument("--net", default="in", help="label of the guarded net")
    command.add_argument("--ground", default="vss", help="label that the ring's net must carry")
    command.set_defaults(run=guardring_command)

    command = commands.add_parser("views", help="write the symbol, LEF and Verilog-A model of the CSA")
    command.add_argument("design", nargs="?", default="designs/csa.toml")
    command.add_argument("--output", default="build/views")
    command.add_argument("--only", default="", help="some of symbol, lef and veriloga, with commas")
    command.set_defaults(run=views_command)

    command = commands.add_parser("datasheet", help="write the datasheet from a sign-off run's report",
                                  description="Write the datasheet of a cell from a sign-off run's report.json and "
                                  "the spec/values.csv and run logs beside it. A report whose recorded inputs no "
                                  "longer match the tree is named as stale on the first line, and its figures are "
                                  "still shown.")
    command.add_argument("--report", default="build/signoff/csa/report.json")
    command.add_argument("--characterised", default="build/characterise",
                         help="folder of make characterise, shown where present")
    command.add_argument("--cell", default="csa")
    command.add_argument("--config", default="signoff/csa.toml", help="sign-off configuration with the rows' limits")
    command.add_argument("--ports", default="doc/csa.md", help="design note whose section Ports holds the port table")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--no-plots", action="store_true",
                         help="leave out the plots and the ngspice reruns that they need, for a quick look")
    command.add_argument("--output", default="doc/datasheet_csa.md")
    command.set_defaults(run=datasheet_command)

    command = commands.add_parser("characterise", help="the full forms of the benches, outside CI, through signoff sim")
    command.add_argument("config", nargs="?", default="signoff/csa.toml")
    command.add_argument("--output", default="build/characterise")
    command.add_argument("--samples", type=int, default=300, help="mismatch samples of the tran bench at tt")
    command.add_argument("--jobs", type=int, default=0, help="cores for signoff sim (default: every core)")
    command.set_defaults(run=characterise_command)

    command = commands.add_parser("budget", help="supply current from the mirror ratios")
    command.add_argument("design", nargs="?", default="designs/csa.toml")
    command.set_defaults(run=budget_command)

    command = commands.add_parser("allowance", help="extracted capacitance of each node against [parasitics]")
    command.add_argument("design")
    command.add_argument("extracted")
    command.add_argument("--limits", default="signoff/csa.limits.toml")
    command.add_argument("--corner", default="tt", help="the corner of the operating point of the junctions")
    command.add_argument("--work", default="build/allowance", help="folder of the ngspice run")
    command.set_defaults(run=allowance_command)

    command = commands.add_parser("reduce", help="merge the supply wiring resistance of Magic's RC extraction")
    command.add_argument("extracted")
    command.add_argument("output")
    command.add_argument("--cell", default="csa")
    command.add_argument("--merge", default="vdd,vss", help="nets whose wiring resistance is merged, with commas")
    command.set_defaults(run=reduce_command)

    command = commands.add_parser("equations", help="figures of a design predicted by the equation layer")
    command.add_argument("design", nargs="?", default="designs/csa.toml")
    command.add_argument("--corner", default="tt", help="a corner of the limits file, several with commas, or all")
    command.add_argument("--limits", default="signoff/csa.limits.toml")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--schematic", action="store_true", help="leave out the wiring and junction allowances")
    command.add_argument("--rs", type=float, default=0.0, help="series protection resistor (ohm)")
    command.add_argument("--pad-side", type=float, default=0.0, help="protection capacitance on the bump pad (fF)")
    command.add_argument("--input-side", type=float, default=0.0, help="protection capacitance on in (fF)")
    command.add_argument("--diode-leakage", type=float, default=0.0, help="diode leakage into in (nA)")
    command.set_defaults(run=equations_command)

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
        status = arguments.run(arguments)
    except (designs.DesignError, pdk.KitError, tables.TableError, equations.EquationError) as error:
        print(f"meadow: {error}", file=sys.stderr)
        return getattr(error, "status", 2)
    # unreadable or unwritable paths
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"meadow: {where}{error.strerror or error}", file=sys.stderr)
        return 2
    return status or 0
