import argparse
import sys
from pathlib import Path

import numpy as np

from meadow import lookup
from meadow.pdk import KitError
from meadow.tables import TableError

CORNERS = ("tt", "ss", "ff")
STYLES = {"tt": "-", "ss": "--", "ff": ":"}
LENGTHS = (0.5, 1, 2, 8, 20)
WIDTH, VDS, VSB, TEMP = 5, 1.5, 0, 27
PLOTS = {
    "gm_id_vs_id_w": ("ID/W (A/m)", "gm/ID (1/V)", "id_w", "gm_id", True, False, False),
    "gain_vs_gm_id": ("gm/ID (1/V)", "gm/gds", "gm_id", "gm_gds", False, True, True),
    "ft_vs_gm_id": ("gm/ID (1/V)", "fT (Hz)", "gm_id", "ft", False, True, True),
}


def curve(table, length, width=WIDTH, vds=VDS, vsb=VSB, temp=TEMP, strong=False):
    """Figures along the tabulated VGS of one geometry; strong keeps the run over which gm/ID only falls."""
    rows = []
    for vgs in table.axes["vgs"]:
        point = table.point(width=width, length=length, vgs=float(vgs), vds=vds, vsb=vsb, temp=temp)
        if point["id"] > 0:
            rows.append(point)
    if not rows:
        raise TableError(f"{table}: no current at L = {length:g} um")
    if strong:
        rows = rows[lookup.strong_tail(np.array([row["gm_id"] for row in rows])):]
    return {name: np.array([row[name] for row in rows]) for name in rows[0]}


def draw(folder, output, lengths=LENGTHS, corners=CORNERS):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for device in ("nfet", "pfet"):
        loaded = {corner: lookup.load(device, corner, folder=folder) for corner in corners}
        for name, (xlabel, ylabel, x, y, logx, logy, strong) in PLOTS.items():
            curves = {(corner, length): curve(table, length, strong=strong)
                      for corner, table in loaded.items() for length in lengths}
            figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=90)
            for index, length in enumerate(lengths):
                for corner in corners:
                    data = curves[(corner, length)]
                    axes.plot(data[x], data[y], STYLES.get(corner, "-"), color=f"C{index}", linewidth=1.2,
                              label=f"L = {length:g} um" if corner == corners[0] else None)
            axes.set_xscale("log" if logx else "linear")
            axes.set_yscale("log" if logy else "linear")
            if y == "ft":
                # below this the deep weak-inversion tail only stretches the axis
                axes.set_ylim(bottom=1e5)
            axes.set_xlabel(xlabel)
            axes.set_ylabel(ylabel)
            axes.set_title(f"{device}_g5v0d10v5, W = {WIDTH} um, VDS = {VDS} V, VSB = {VSB} V, {TEMP} C "
                           f"({', '.join(f'{c} {STYLES[c]}' for c in corners)})", fontsize=8)
            axes.grid(True, which="both", linewidth=0.3)
            axes.legend(fontsize=7)
            figure.tight_layout()
            path = output / f"{device}_{name}.png"
            figure.savefig(path)
            pyplot.close(figure)
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meadow.plots")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--output", default="doc/tables")
    arguments = parser.parse_args(argv)
    try:
        for path in draw(arguments.tables, arguments.output):
            print(f"wrote {path}")
    except (TableError, KitError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
