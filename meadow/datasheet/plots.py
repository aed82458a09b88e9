import re
import shutil
from pathlib import Path

from meadow import netlist, spice
from meadow.datasheet.sources import DatasheetError, existing, run_figures

SIZE = (6.4, 4.0)  # inches
DPI = 100
STYLES = {"tt": "-", "ss": "--", "ff": ":"}
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
RERUN_SECONDS = 1800


# RERUNS
def insert(text, marker, added, deck):
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.strip() == marker]
    if len(hits) != 1:
        raise DatasheetError(f"{deck}: {len(hits)} lines '{marker}', where one is needed to add {added[-1]!r}")
    lines[hits[0]:hits[0]] = added
    return "\n".join(lines) + "\n"


def read_columns(path):
    """Two columns of numbers, as ngspice's wrdata writes one real vector."""
    path = existing(path, "waveform of a rerun")
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise DatasheetError(f"{path}:{index}: unparsed line {line!r}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise DatasheetError(f"{path}:{index}: unparsed line {line!r}") from None
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return [row[0] for row in rows], [row[1] for row in rows]


def rerun(run, spiceinit, inserts, outputs, work):
    """A copy of a run's deck with lines added before markers, run again in work.

    Every 'name = number' line that the copy prints must equal the run's own, so the waveforms are
    those of the run. Returns each output file's two columns.
    """
    run = Path(run)
    deck = existing(run / "run.sp", "deck of a sign-off run")
    cells = existing(run / "cells.spice", "cells of a sign-off run")
    log = existing(run / "run.log", "log of a sign-off run")
    spiceinit = existing(spiceinit, "ngspice settings of a sign-off run")
    text = deck.read_text()
    for marker, added in inserts:
        text = insert(text, marker, added, deck)

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    shutil.copyfile(cells, work / "cells.spice")
    shutil.copyfile(spiceinit, work / ".spiceinit")
    try:
        spice.batch(work, "run.sp", DatasheetError, timeout=RERUN_SECONDS, log="run.log", failed=ERROR)
    except DatasheetError as error:
        raise DatasheetError(f"the rerun of {deck} failed: {error}") from None

    printed, original = run_figures(work / "run.log"), run_figures(log)
    if printed != original:
        differing = sorted(name for name in set(printed) | set(original) if printed.get(name) != original.get(name))
        name = differing[0]
        again, before = (", ".join(found.get(name, ["nothing"])) for found in (printed, original))
        raise DatasheetError(f"the rerun of {deck} printed {name} = {again} against {before} in {log}, so its "
                             "waveforms are not the run's")
    return {name: read_columns(work / name) for name in outputs}


def settle_time(deck):
    """The time of the pulse, from the deck's 'let settle = ...' line."""
    for line in existing(deck, "deck of a sign-off run").read_text().splitlines():
        match = re.fullmatch(r"let settle = (\S+)", line.strip())
        if match:
            return netlist.number(match[1])
    raise DatasheetError(f"{deck}: no line 'let settle = time'")


# DRAWING
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as module

    return module


def save(figure, path):
    figure.tight_layout()
    # no Software entry, so the file follows only the data
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot().close(figure)
    return path


def pulse_response(traces, settle, path):
    """traces: corner to charge label to (time, v(out)); the shift is read from the first point."""
    plt = pyplot()
    charges = list(next(iter(traces.values())))
    figure, axes = plt.subplots(1, len(charges), figsize=SIZE)
    for panel, charge in zip(axes, charges):
        for corner, waves in traces.items():
            time, volts = waves[charge]
            shown = [(moment - settle) * 1e6 for moment in time]
            shift = [(volt - volts[0]) * 1e3 for volt in volts]
            kept = [index for index, moment in enumerate(shown) if moment >= -0.5]
            panel.plot([shown[index] for index in kept], [shift[index] for index in kept], STYLES.get(corner, "-"),
                       linewidth=1.2, label=corner)
        # the return to the baseline
        panel.set_xlim(-0.2, 2)
        panel.set_xlabel("time after the charge (us)")
        panel.set_ylabel("output shift (mV)")
        panel.set_title(charge, fontsize=9)
        panel.grid(True, linewidth=0.3)
        panel.legend(fontsize=7)
    return save(figure, path)


def noise_spectrum(curves, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for label, (frequency, density) in curves.items():
        axes.loglog(frequency, [value * 1e9 for value in density], STYLES.get(label, "-"), linewidth=1.2, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    return save(figure, path)


def samples(points, minimum, maximum, unit, path, histogram=False):
    """points: (sample, value) pairs; the limits are drawn as lines."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    values = [value for _, value in points]
    if histogram:
        axes.hist(values, bins=30, color="C0")
        for bound in (minimum, maximum):
            if bound is not None:
                axes.axvline(bound, color="C3", linewidth=1.2)
        axes.set_xlabel(f"charge sensitivity ({unit})")
        axes.set_ylabel("samples")
    else:
        axes.plot([sample for sample, _ in points], values, "o", markersize=4)
        for bound in (minimum, maximum):
            if bound is not None:
                axes.axhline(bound, color="C3", linewidth=1.2)
        axes.set_xlabel("mismatch sample")
        axes.set_ylabel(f"charge sensitivity ({unit})")
    axes.grid(True, linewidth=0.3)
    return save(figure, path)


def leakage(curves, path):
    """curves: corner to (nA, mV) pairs."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, points in curves.items():
        axes.plot([amps for amps, _ in points], [shift for _, shift in points], STYLES.get(corner, "-"), marker="o",
                  markersize=3, linewidth=1.2, label=corner)
    axes.set_xlabel("input leakage (nA)")
    axes.set_ylabel("output baseline shift (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return save(figure, path)


def pulses_per_charge(traces, settle, path):
    """traces: corner to electrons to (time, v(out)); each shift is divided by its charge in ke-."""
    plt = pyplot()
    figure, axes = plt.subplots(1, len(traces), figsize=SIZE, sharey=True)
    for panel, (corner, waves) in zip(axes, traces.items()):
        for electrons, (time, volts) in waves.items():
            shown = [(moment - settle) * 1e6 for moment in time]
            kept = [index for index, moment in enumerate(shown) if -0.2 <= moment <= 2]
            panel.plot([shown[index] for index in kept],
                       [(volts[index] - volts[0]) * 1e3 / (electrons / 1000) for index in kept],
                       linewidth=1.0, label=f"{electrons // 1000} ke-")
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("time (us)")
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylabel("output shift per charge (mV/ke-)")
    axes[-1].legend(fontsize=7)
    return save(figure, path)
