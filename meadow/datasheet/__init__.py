import json
import re
import tempfile
from pathlib import Path

from meadow.characterise import tree_state
from meadow.datasheet import plots, spec
from meadow.datasheet.sources import (DatasheetError, changed_inputs, existing, read_config, read_pending, read_ports,
                                      read_report, read_values, run_figure, run_figures)

DEFAULTS = {
    "report": "build/signoff/csa/report.json",
    "characterised": "build/characterise",
    "cell": "csa",
    "config": "signoff/csa.toml",
    "ports": "doc/csa.md",
    "pending": "signoff/pending",
    "output": "doc/datasheet_csa.md",
}

# BENCH FIGURES THAT NO ROW JUDGES
OTHER_FIGURES = [
    ("noise", "enc_bare_e", "e- rms", "equivalent noise charge without the pad network, zero leakage"),
    ("noise", "output_noise_uv", "uV rms", "output noise from 1 Hz to 10 GHz"),
    ("ac", "gbp_mhz", "MHz", "gain-bandwidth product of the gain stage"),
    ("ac", "vdd_gain_1k_db", "dB", "gain from vdd to the output at 1 kHz"),
    ("op", "baseline_v", "V", "output baseline"),
    ("tran", "peaking_ns", "ns", "time from the charge to the peak, 4 ke-"),
    ("tran", "undershoot_10ke_pct", "%", "fall below the baseline after 10 ke-, over the pulse height"),
]

NOISE_FIGURES = [
    ("output_noise_uv", "uV rms", "output noise from 1 Hz to 10 GHz"),
    ("enc_bare_e", "e- rms", "equivalent noise charge without the pad network, zero leakage"),
    ("onoise_1khz_nv", "nV/sqrt(Hz)", "output noise density at 1 kHz"),
    ("onoise_100khz_nv", "nV/sqrt(Hz)", "output noise density at 100 kHz"),
    ("onoise_1mhz_nv", "nV/sqrt(Hz)", "output noise density at 1 MHz"),
    ("onoise_10mhz_nv", "nV/sqrt(Hz)", "output noise density at 10 MHz"),
]

PULSE_FIGURES = [
    ("peak_{}ke_mv", "mV", "peak output shift"),
    ("gain_{}ke_mv_per_ke", "mV/ke-", "peak over charge"),
    ("peaking_{}ke_ns", "ns", "time from the charge to the peak"),
    ("undershoot_{}ke_pct", "%", "fall below the baseline within 16 us, over the pulse height"),
]

# the same quantity from a characterisation deck and from a sign-off bench
AGREEMENT = [
    (("leak_sweep", "shift_10na_mv"), ("leak", "shift_10na_mv")),
    (("noise_spectrum", "enc_bare_e"), ("noise", "enc_bare_e")),
    (("noise_spectrum", "output_noise_uv"), ("noise", "output_noise_uv")),
    (("pulses", "peaking_4ke_ns"), ("tran", "peaking_ns")),
]

PENDING_WORDS = {"spec": "specification row", "miss": "known miss", "release": "later release"}


# MARKDOWN
def cell_text(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell_text(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def percent(margin):
    value = margin.percent
    return "" if value is None else spec.short(value, 3)


def spec_table(lines, corners, signoff=True):
    header = ["Row", "Limit", "Unit"] + corners + ["Worst", "Margin", "Margin (%)", "Status"]
    if signoff:
        header.append("Sign-off")
    rows = []
    for line in lines:
        row = line.row
        cells = [f"`{row.name}`", row.limit_text, row.unit]
        if line.kind == "corners":
            for corner in corners:
                values = line.by_corner.get(corner, [])
                if not values:
                    cells.append("not printed")
                elif len(values) == 1:
                    cells.append(values[0].text)
                else:
                    cells.append(spec.worst(row, values).value.text)
            worst = f"{line.worst.value.text} ({line.worst.value.where})"
        elif line.kind == "samples":
            low, high = spec.least(line.values), spec.greatest(line.values)
            where = low.where.split(" sample")[0]
            summary = f"least {low.text}, greatest {high.text} of {len(line.values)} samples"
            cells += [summary if corner == where else "" for corner in corners]
            worst = f"{line.worst.value.text} ({line.worst.value.where})"
        elif line.kind == "other":
            cells += [""] * len(corners)
            worst = "; ".join(f"{value.text} ({value.where})" for value in line.values)
        else:
            cells += ["not printed"] * len(corners)
            worst = ""
        if line.worst is None:
            cells += [worst, "", "", line.status]
        else:
            cells += [worst, spec.short(line.worst.amount), percent(line.worst), line.status]
        if signoff:
            cells.append(line.signoff or "")
        rows.append(cells)
    return table(header, rows)


def figure_table(names, logs, corners):
    """names: (name, unit, description); logs: corner to a run log's figures."""
    rows = []
    for name, unit, description in names:
        cells = [f"`{name}`", unit]
        for corner in corners:
            printed = logs[corner][0].get(name)
            if printed is None:
                raise DatasheetError(f"{logs[corner][1]}: no line '{name} = number'")
            if len(printed) != 1:
                raise DatasheetError(f"{logs[corner][1]}: {len(printed)} lines '{name} = number'")
            cells.append(printed[0])
        rows.append(cells + [description])
    return table(["Figure", "Unit"] + corners + ["Description"], rows)


def bench_logs(folder, bench, corners):
    found = {}
    for corner in corners:
        path = Path(folder) / bench / corner / "run.log"
        found[corner] = (run_figures(path), path)
    return found


def pending_words(key):
    parts = key.split(":")
    if len(parts) < 3:
        return key
    owner, kind, item = parts[0], parts[1], ":".join(parts[2:])
    return f"{owner} {PENDING_WORDS.get(kind, kind)} {item}"


def command_line(arguments):
    words = ["python3 -m meadow datasheet", f"--report {arguments.report}"]
    for name in ("characterised", "cell", "config", "ports", "pending"):
        value = getattr(arguments, name)
        if value != DEFAULTS[name]:
            words.append(f"--{name} {value}")
    if arguments.no_plots:
        words.append("--no-plots")
    words.append(f"--output {arguments.output}")
    return " ".join(words)


def first_line(arguments, report, changed, root="."):
    # the datasheet being written and its plots are not part of the tree that it describes
    output = Path(arguments.output)
    commit, dirty = tree_state(root, own=[output, output.parent / output.stem])
    tree = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    count = len(report.inputs)
    if changed:
        names = ", ".join(f"{name} ({state})" for name, state in changed)
        inputs = (f"STALE: {len(changed)} of the {count} inputs that the report records no longer match the tree "
                  f"({names}), so its figures need not be those of this tree")
    else:
        inputs = f"the {count} inputs that the report records match the tree"
    return (f"Written by `{command_line(arguments)}` from {report.path} (SIGNOFF {report.verdict}), "
            f"tree at {tree}; {inputs}.")


# LEAKAGE SWEEP
def leakage_points(logs):
    curves = {}
    for corner, (figures, path) in logs.items():
        points = []
        for name, printed in figures.items():
            match = re.fullmatch(r"shift_(\d+)na_mv", name)
            if match:
                if len(printed) != 1:
                    raise DatasheetError(f"{path}: {len(printed)} lines '{name} = number'")
                points.append((int(match[1]), printed[0]))
        if not points:
            raise DatasheetError(f"{path}: no line 'shift_<N>na_mv = number'")
        curves[corner] = sorted(points)
    currents = {tuple(amps for amps, _ in points) for points in curves.values()}
    if len(currents) != 1:
        raise DatasheetError(f"the leakage sweeps do not hold the same currents at every corner: {sorted(currents)}")
    return curves


def leakage_table(curves, corners):
    currents = [amps for amps, _ in curves[corners[0]]]
    rows = [[str(amps)] + [dict(curves[corner])[amps] for corner in corners] for amps in currents]
    return table(["Leakage (nA)"] + [f"Shift at {corner} (mV)" for corner in corners], rows)


def leakage_plot(curves, path):
    floats = {corner: [(amps, float(shift)) for amps, shift in points] for corner, points in curves.items()}
    return plots.leakage(floats, path)


# CHARACTERISATION
def read_run_record(folder):
    path = existing(Path(folder) / "run.json", "record of make characterise, which it writes when it ends")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    keys = ("commit", "uncommitted_changes", "date", "seconds", "samples", "commands")
    missing = [key for key in keys if not isinstance(record, dict) or key not in record]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    forms = {}
    for entry in record["commands"]:
        if not isinstance(entry, dict) or not {"form", "command", "exit", "seconds"} <= set(entry):
            raise DatasheetError(f"{path}: a command without form, command, exit and seconds")
        forms[entry["form"]] = entry
    needed = ["mismatch", "leak_sweep", "noise_spectrum", "pulses"]
    absent = [form for form in needed if form not in forms]
    if absent:
        raise DatasheetError(f"{path}: no command for {', '.join(absent)}")
    return path, record, forms


def characterisation(arguments, config, report, images):
    folder = Path(arguments.characterised)
    corners = config.corners
    if not folder.exists():
        return [f"No characterisation is shown, because {folder}, which `make characterise` writes, does not "
                "exist. Its mismatch samples, leakage sweep to 100 nA, noise spectra and pulses up to 30 ke- are "
                "absent from this edition."], []
    path, record, forms = read_run_record(folder)
    state = " with uncommitted changes" if record["uncommitted_changes"] else ""
    text = [f"These figures come from `make characterise` ({path}), run at commit {record['commit']}{state} "
            f"from {record['date']} for {record['seconds']} s. Each form is a `signoff sim` run on the extracted "
            "layout, which is not a sign-off. signoff sim exits 1 when a row is missed as well as when a run fails, "
            "and every figure below was read from its run's values or log."]
    text.append(table(["Form", "Command", "Exit", "Seconds"],
                      [[entry["form"], f"`{entry['command']}`", str(entry["exit"]), str(entry["seconds"])]
                       for entry in forms.values()]))
    drawn = []

    # mismatch
    samples = record["samples"]
    if not isinstance(samples, int) or samples < 1:
        raise DatasheetError(f"{path}: samples must be a count")
    values = read_values(folder / "mismatch" / "spec" / "values.csv")
    lines = [line for line in spec.lines(config, values, None, samples=samples) if line.kind != "absent"]
    text.append(f"### Mismatch, {samples} samples\n\nThe tran bench at every corner, and {samples} fixed-seed "
                "mismatch samples of it at the typical corner, with the rows that read it.")
    text.append(spec_table(lines, corners, signoff=False))
    sampled = [line for line in lines if line.kind == "samples"]
    if not sampled:
        raise DatasheetError(f"{folder / 'mismatch' / 'spec' / 'values.csv'}: no mismatch samples")
    if images is not None:
        line = sampled[0]
        points = sorted((value.sample, float(value.value)) for value in line.values)
        name = "characterise_mismatch.png"
        drawn.append(plots.samples(points, as_float(line.row.minimum), as_float(line.row.maximum), line.row.unit,
                                   images / name, histogram=True))
        text.append(image(images, name, f"Row {line.row.name} over {samples} mismatch samples at tt, from the "
                          "values of the characterisation run, with the limits drawn."))

    # leakage
    logs = bench_logs(folder / "leak_sweep" / "spec", "leak_sweep", corners)
    curves = leakage_points(logs)
    text.append("### Leakage\n\nThe output baseline shift against input leakage drawn out of the input node, from "
                "the leak_sweep bench.")
    text.append(leakage_table(curves, corners))
    if images is not None:
        name = "characterise_leakage.png"
        drawn.append(leakage_plot(curves, images / name))
        text.append(image(images, name, "Baseline shift against input leakage up to the largest current of the "
                          "leak_sweep bench, at each corner."))

    # noise
    logs = bench_logs(folder / "noise_spectrum" / "spec", "noise_spectrum", corners)
    text.append("### Noise\n\nThe noise_spectrum bench, without the pad network and with zero leakage.")
    text.append(figure_table(NOISE_FIGURES, logs, corners))
    if images is not None:
        spectra = {corner: plots.read_columns(logs[corner][1].parent / "onoise.txt") for corner in corners}
        name = "characterise_noise.png"
        drawn.append(plots.noise_spectrum(spectra, images / name))
        text.append(image(images, name, "Output noise spectrum at each corner, as the noise_spectrum bench wrote "
                          "it (onoise.txt in each run's folder)."))

    # pulses
    logs = bench_logs(folder / "pulses" / "spec", "pulses", corners)
    charges = sorted({int(match[1]) for figures, _ in logs.values() for name in figures
                      if (match := re.fullmatch(r"peak_(\d+)ke_mv", name))})
    if not charges:
        raise DatasheetError(f"{logs[corners[0]][1]}: no line 'peak_<N>ke_mv = number'")
    names = [(pattern.format(charge), unit, f"{description}, {charge} ke-")
             for pattern, unit, description in PULSE_FIGURES for charge in charges]
    text.append("### Pulses\n\nThe pulses bench, each charge as a 1 ns current pulse after a settled baseline.")
    text.append(figure_table(names, logs, corners))
    if images is not None:
        settle = plots.settle_time(logs[corners[0]][1].parent / "run.sp")
        traces = {corner: {charge * 1000: plots.read_columns(logs[corner][1].parent / f"pulse_{charge}ke.txt")
                           for charge in charges} for corner in corners}
        name = "characterise_pulses.png"
        drawn.append(plots.pulses_per_charge(traces, settle, images / name))
        text.append(image(images, name, "Output shift over charge, at each corner, as the pulses bench wrote it "
                          "(pulse_<N>ke.txt in each run's folder)."))

    # agreement
    rows = []
    for (deck, name), (bench, signed) in AGREEMENT:
        for corner in corners:
            mine = run_figure(folder / deck / "spec" / deck / corner / "run.log", name)
            theirs = run_figure(report.folder / "spec" / bench / corner / "run.log", signed)
            rows.append([f"`{deck}.{name}`", f"`{bench}.{signed}`", corner, mine, theirs])
    text.append("### Against the sign-off run\n\nThe characterisation decks repeat some figures of the sign-off "
                "benches, which are shown side by side as each run printed them.")
    text.append(table(["Characterisation", "Sign-off", "Corner", "Characterisation value", "Sign-off value"], rows))
    return text, drawn


def listed(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def as_float(value):
    return None if value is None else float(value)


def image(images, name, caption):
    alt = Path(name).stem.replace("_", " ")
    return f"![{alt}]({images.name}/{name})\n\n{caption}"


# SIGN-OFF RUN PLOTS
def signoff_plots(report, config, lines, images, work):
    spec_folder = report.folder / "spec"
    spiceinit = report.folder / "spice" / ".spiceinit"
    corners = config.corners
    text, drawn = [], []

    traces = {}
    for corner in corners:
        run = spec_folder / "tran" / corner
        waves = plots.rerun(run, spiceinit, [("alterparam electrons = 4000", ["wrdata pulse_1ke.txt v(out)"]),
                                             (".endc", ["wrdata pulse_10ke.txt v(out)"])],
                            ["pulse_1ke.txt", "pulse_10ke.txt"], Path(work) / "tran" / corner)
        traces[corner] = {"1 ke-": waves["pulse_1ke.txt"], "10 ke-": waves["pulse_10ke.txt"]}
    settle = plots.settle_time(spec_folder / "tran" / corners[0] / "run.sp")
    drawn.append(plots.pulse_response(traces, settle, images / "pulse_response.png"))
    text.append(image(images, "pulse_response.png",
                      f"Output after 1 ke- and 10 ke- at {', '.join(corners)}. This is a rerun of the tran bench's "
                      f"own deck of the run ({spec_folder}/tran/CORNER/run.sp with its cells.spice and the run's "
                      "ngspice settings) with a wrdata of v(out) added, and the rerun printed exactly the figures "
                      "of the run's log."))

    run = spec_folder / "noise" / corners[0]
    waves = plots.rerun(run, spiceinit, [("setplot noise2", ["setplot noise1", "wrdata onoise.txt onoise_spectrum"])],
                        ["onoise.txt"], Path(work) / "noise")
    drawn.append(plots.noise_spectrum({corners[0]: waves["onoise.txt"]}, images / "noise_spectrum.png"))
    text.append(image(images, "noise_spectrum.png",
                      f"Output noise spectrum at {corners[0]}, without the pad network and with zero leakage. This is "
                      f"a rerun of the noise bench's own deck of the run ({run}/run.sp) with a wrdata of "
                      "onoise_spectrum added, and the rerun printed exactly the figures of the run's log."))

    sampled = [line for line in lines if line.kind == "samples"]
    if not sampled:
        raise DatasheetError(f"{spec_folder / 'values.csv'}: no mismatch samples")
    line = sampled[0]
    points = sorted((value.sample, float(value.value)) for value in line.values)
    drawn.append(plots.samples(points, as_float(line.row.minimum), as_float(line.row.maximum), line.row.unit,
                               images / "sensitivity_mismatch.png"))
    text.append(image(images, "sensitivity_mismatch.png",
                      f"Row {line.row.name} at each of its {len(points)} mismatch samples, from the run's values, "
                      f"with the limits {line.row.limit_text} {line.row.unit} drawn."))

    curves = leakage_points(bench_logs(spec_folder, "leak", corners))
    drawn.append(leakage_plot(curves, images / "leakage_sweep.png"))
    text.append(image(images, "leakage_sweep.png",
                      "Output baseline shift against input leakage at each corner, from the leak bench's "
                      "shift_<N>na_mv lines in the run's logs."))
    return text, drawn


# DOCUMENT
def write(arguments):
    report = read_report(arguments.report, arguments.cell)
    changed = changed_inputs(report)
    headline = first_line(arguments, report, changed)
    values = read_values(report.folder / "spec" / "values.csv")
    config = read_config(arguments.config, arguments.cell)
    port_header, ports = read_ports(arguments.ports, config.ports)
    pending = read_pending(arguments.pending, arguments.cell)
    lines = spec.lines(config, values, report)
    corners = config.corners
    other_logs = {bench: bench_logs(report.folder / "spec", bench, corners)
                  for bench in dict.fromkeys(bench for bench, *_ in OTHER_FIGURES)}
    output = Path(arguments.output)
    images = None if arguments.no_plots else output.parent / output.stem
    netlists = sorted({value.netlist for value in values})

    binding = [line for line in lines if not line.row.stretch]
    stretch = [line for line in lines if line.row.stretch]
    missed = [line.row.name for line in binding if line.status == "missed"]
    unmeasured = [line.row.name for line in binding if line.status == "not measured"]

    parts = [headline, f"# {arguments.cell.upper()} datasheet"]
    parts.append(
        f"The {arguments.cell.upper()} is a charge-sensitive amplifier, a folded-cascode gain stage with a continuous "
        "Krummenacher reset on the kit's thick-oxide devices (see the design note CSA first cut). Every figure here "
        f"comes from the sign-off run named above, on the {' and '.join(netlists)} netlist as values.csv names it, "
        f"at the corners {', '.join(corners)}.")
    met = len(binding) - len(missed) - len(unmeasured)
    clauses = [f"{met} {'is' if met == 1 else 'are'} met"]
    if missed:
        clauses.append(f"{listed(missed)} {'is' if len(missed) == 1 else 'are'} missed")
    if unmeasured:
        clauses.append(f"{listed(unmeasured)} {'is' if len(unmeasured) == 1 else 'are'} not measured "
                       "(see Open items)")
    summary = f"Of {len(binding)} binding rows, {listed(clauses)}."
    stretch_missed = [line.row.name for line in stretch if line.status == "missed"]
    if stretch_missed:
        summary += (f" Of the {len(stretch)} stretch rows, {listed(stretch_missed)} "
                    f"{'is' if len(stretch_missed) == 1 else 'are'} missed.")
    parts.append(summary)

    parts.append("## Ports\n\n" + table(port_header, ports))

    corner_rows = []
    for name in corners:
        corner_rows.append([name] + corner_conditions(config, name))
    parts.append("## Corners\n\nAs the sign-off configuration defines them.\n\n" +
                 table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives", "Parameters"], corner_rows))

    parts.append(
        "## Specification\n\n"
        f"Limits and row descriptions are read from {' and '.join(config.files)}. Each figure is as printed in "
        f"{report.folder / 'spec' / 'values.csv'}. Worst is the figure nearest to its limit or furthest past it, "
        "and its margin is the distance to that limit, negative when missed, in the row's unit and in percent of "
        "the limit. A figure exactly at its limit is met with zero margin. Where a bench prints a figure twice at "
        "one corner (the ac bench prints gain_db as a measure and as an echo), the worse is shown. Sign-off is the "
        "row's item in the report, and pending means that the row fails and stands on the pending list.")
    parts.append(spec_table(binding, corners))
    parts.append("### Stretch rows\n\nThese are printed and gate nothing.")
    parts.append(spec_table(stretch, corners, signoff=False))
    parts.append("### Rows\n\n" + table(["Row", "Figure", "Description"],
                                        [[f"`{line.row.name}`", f"`{line.row.figure}`", line.row.about]
                                         for line in lines]))

    parts.append("## Other figures of the benches\n\nNo row judges these. Each is the run's log line "
                 "'name = number' at each corner.")
    rows = []
    for bench, name, unit, description in OTHER_FIGURES:
        cells = [f"`{bench}.{name}`", unit]
        for corner in corners:
            figures, path = other_logs[bench][corner]
            cells.append(run_figure(path, name))
        rows.append(cells + [description])
    parts.append(table(["Figure", "Unit"] + corners + ["Description"], rows))

    drawn = []
    with tempfile.TemporaryDirectory(prefix="datasheet_") as work:
        parts.append("## Plots")
        if images is None:
            parts.append("The plots were left out of this edition (--no-plots), so no bench was rerun.")
        else:
            images.mkdir(parents=True, exist_ok=True)
            text, made = signoff_plots(report, config, lines, images, work)
            parts += text
            drawn += made

        parts.append("## Characterisation")
        text, made = characterisation(arguments, config, report, images)
        parts += text
        drawn += made

    parts.append("## Open items\n\nThe pending list holds these rows for the "
                 f"{arguments.cell.upper()} and for the project's own items. Each is still run and printed where it "
                 "can be, and none is signed off.")
    if pending:
        parts.append(table(["Item", "Key", "Reason"],
                           [[pending_words(key), f"`{key}`", reason] for key, reason in pending]))
    else:
        parts.append(f"{arguments.pending} holds no row for {arguments.cell} or meadow.")

    if changed:
        parts.append("## Stale inputs\n\nThese inputs of the run differ from the tree, so its figures need not be "
                     "those of this tree.\n\n" + table(["File", "State"], changed))

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n\n".join(parts) + "\n")
    if images is not None:
        kept = {path.name for path in drawn}
        for path in images.glob("*.png"):
            if path.name not in kept:
                path.unlink()
    return output, drawn


def corner_conditions(config, name):
    entry = config.corner_entries[name]
    passives = f"res {entry['res']}, cap {entry['cap']}" if "res" in entry else "nominal"
    parameters = ", ".join(f"{key} = {value:g}" if isinstance(value, float) else f"{key} = {value}"
                           for key, value in entry.get("params", {}).items())
    return [entry.get("process", ""), f"{entry.get('vdd', '')}", f"{entry.get('temp', '')}", passives, parameters]


def command(arguments):
    output, drawn = write(arguments)
    print(f"wrote {output}")
    for path in drawn:
        print(f"wrote {path}")
    return 0
