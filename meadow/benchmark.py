import argparse
import dataclasses
import sys
import tempfile
import time
from pathlib import Path

from meadow import lookup, pdk, tables

LENGTHS = (0.5, 1.0, 4.0, 20.0)
GATES = (0.6, 0.8, 1.0, 1.2, 1.4)

def grid(lengths=LENGTHS, gates=GATES):
    step = round(gates[1] - gates[0], 9) if len(gates) > 1 else 0.1
    return tables.Grid(name="benchmark", widths=(5.0,), lengths=tuple(lengths), fingers=(1,),
                       vgs_start=gates[0], vgs_stop=gates[-1], vgs_step=step, vds=(1.5,), vsb=(0.0,), temps=(27.0,),
                       noise_vgs=(gates[0],), noise_vds=(1.5,), noise_vsb=(0.0,))

def run(folder, device="nfet", corner="tt", lengths=LENGTHS, gates=GATES, repeats=3):
    """One model load for every point against one ngspice run a point, on the same points."""
    kit = pdk.kit()
    folder = Path(folder)
    whole = grid(lengths, gates)
    # the one-load run is short beside the disk cache and clock, so it is repeated and the median taken
    times = []
    for _ in range(repeats):
        started = time.monotonic()
        tables.build(kit, device, corner, whole, folder / "one", folder / "one.npz")
        times.append(time.monotonic() - started)
    one_load = sorted(times)[len(times) // 2]
    shared = lookup.Table(folder / "one.npz")

    started = time.monotonic()
    worst = 0.0
    for length in lengths:
        for vgs in gates:
            single = dataclasses.replace(whole, lengths=(length,), vgs_start=vgs, vgs_stop=vgs, noise_vgs=(vgs,))
            path = folder / f"point_{length:g}_{vgs:g}.npz"
            tables.build(kit, device, corner, single, folder / "point", path)
            alone = lookup.Table(path).point(width=5.0, length=length, vgs=vgs, vds=1.5, vsb=0.0, temp=27.0)
            together = shared.point(width=5.0, length=length, vgs=vgs, vds=1.5, vsb=0.0, temp=27.0)
            worst = max(worst, abs(alone["gm"] / together["gm"] - 1))
    per_point = time.monotonic() - started
    return {"points": len(lengths) * len(gates), "one_load_s": one_load, "per_point_s": per_point,
            "ratio": per_point / one_load, "largest_gm_difference": worst}

# off the grid in L, VDS and VSB, each as gm/ID, L (um), VDS (V), VSB (V)
POINTS = ((15.0, 1.2, 1.2, 0.3), (10.0, 5.0, 0.8, 0.6), (5.0, 15.0, 2.2, 0.0), (18.0, 3.5, 1.7, 0.4))


def accuracy(folder, tables_folder, corner="tt", points=POINTS, width=5.0, temp=27.0):
    """Lookups by gm/ID between grid points against a direct simulation at the VGS that the lookup gives."""
    kit = pdk.kit()
    rows = []
    for device in kit.devices:
        table = lookup.load(device, corner, folder=tables_folder)
        for number, (gm_id, length, vds, vsb) in enumerate(points):
            found = table.at_gm_id(gm_id, width=width, length=length, vds=vds, vsb=vsb, temp=temp)
            sim = tables.direct(kit, device, corner, Path(folder) / f"{device}_{number}", width=width,
                                length=length, vgs=round(found["vgs"], 6), vds=vds, vsb=vsb, temp=temp)
            rows.append({"device": device, "gm_id": gm_id, "length": length, "vds": vds, "vsb": vsb,
                         "vgs": found["vgs"], "simulated_gm_id": sim["gm_op"] / sim["id"],
                         "id": found["id"] / sim["id"] - 1, "gm": found["gm"] / sim["gm_op"] - 1,
                         "gds": found["gds"] / sim["gds_difference"] - 1, "cgg": found["cgg"] / sim["cgg_ac"] - 1})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meadow.benchmark")
    parser.add_argument("--device", default="nfet")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--accuracy", action="store_true",
                        help="lookups between grid points of build/tables against direct simulations")
    parser.add_argument("--tables", default="build/tables")
    arguments = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            if arguments.accuracy:
                rows = accuracy(folder, arguments.tables, arguments.corner)
            else:
                result = run(folder, arguments.device, arguments.corner)
    except (tables.TableError, pdk.KitError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 2
    if arguments.accuracy:
        print("| Device | gm/ID | L (um) | VDS (V) | VSB (V) | VGS (V) | simulated gm/ID | ID | gm | gds | Cgg |")
        print("|---|---|---|---|---|---|---|---|---|---|---|")
        for row in rows:
            print(f"| {row['device']} | {row['gm_id']:g} | {row['length']:g} | {row['vds']:g} | {row['vsb']:g} "
                  f"| {row['vgs']:.4f} | {row['simulated_gm_id']:.3f} | {row['id']:+.1%} | {row['gm']:+.1%} "
                  f"| {row['gds']:+.1%} | {row['cgg']:+.1%} |")
        return 0
    print(f"points = {result['points']}")
    print(f"one_load_s = {result['one_load_s']:.1f}")
    print(f"per_point_s = {result['per_point_s']:.1f}")
    print(f"ratio = {result['ratio']:.1f}")
    print(f"largest_gm_difference = {result['largest_gm_difference']:.2e}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
