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

def run(folder, device="nfet", corner="tt", lengths=LENGTHS, gates=GATES):
    """One model load for every point against one ngspice run a point, on the same points."""
    kit = pdk.kit()
    folder = Path(folder)
    whole = grid(lengths, gates)
    started = time.monotonic()
    tables.build(kit, device, corner, whole, folder / "one", folder / "one.npz")
    one_load = time.monotonic() - started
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

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meadow.benchmark")
    parser.add_argument("--device", default="nfet")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            result = run(folder, arguments.device, arguments.corner)
    except (tables.TableError, pdk.KitError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 2
    print(f"points = {result['points']}")
    print(f"one_load_s = {result['one_load_s']:.1f}")
    print(f"per_point_s = {result['per_point_s']:.1f}")
    print(f"ratio = {result['ratio']:.1f}")
    print(f"largest_gm_difference = {result['largest_gm_difference']:.2e}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
