import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from meadow import design as designs
from meadow import pdk, predict, rawfile
from meadow.tables import TableError
from meadow.views import veriloga

from conftest import ROOT

MODEL = ROOT / "build" / "views" / "csa.va"
EXTRACTED = ROOT / "build" / "reduced" / "csa.spice"
CHARGES = (1000, 10000)
SETTLE = 300e-6
WINDOW = 4e-6
BAND = 0.01
PEAK_TOLERANCE = 0.05
RETURN_TOLERANCE = 0.10
SLOPE_TOLERANCE = 0.05
FITTED_TOLERANCE = 0.005
ELECTRON = 1.602177e-19

# what the extracted netlist gave at tt, as the writer's measuring deck prints it
PRINTED = {"baseline_v": "1.09218", "in_v": "0.786666", "ibias_v": "1.4614", "ikrum_v": "2.24795",
           "idd_ua": "4.46406", "tail_na": "21.4037", "m1_na": "11.8244", "node_k_v": "1.99674",
           "gain_db": "131.567", "gain_1meg_db": "44.3146", "gbp_mhz": "94.6331", "shift_mv": "1.20256"}


def wrapper(osdi):
    """Deck lines that put the compiled model in place of the subcircuit csa, and its .spiceinit."""
    lines = [".subckt csa in out ibias ikrum vdd vss", "nmodel in out ibias ikrum vdd vss csa_model", ".ends csa",
             ".model csa_model csa"]
    return lines, [f"osdi {osdi}"]


def extracted_header():
    kit = pdk.kit()
    return [f".lib {kit.library_path()} tt", f".include {EXTRACTED}", ".temp 27"], list(kit.init)


@pytest.fixture(scope="module")
def corner():
    return predict.corners(ROOT / "signoff" / "csa.limits.toml")["tt"]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert MODEL.is_file(), "make views writes build/views/csa.va"
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not on PATH")
    path = tmp_path_factory.mktemp("osdi") / "csa.osdi"
    result = subprocess.run(["openvaf", str(MODEL), "-o", str(path)], capture_output=True, text=True)
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


# CHARGE INJECTION
def tran_deck(header, corner):
    """The circuit of the tran bench around header, with a 1 ke- and a 10 ke- run, each written to a raw file."""
    bench = (ROOT / "benches" / "tran.sp").read_text().splitlines()
    circuit = bench[1:bench.index(".control")]
    runs = []
    for charge in CHARGES:
        runs += [f"alterparam electrons = {charge}", "reset", f"tran 1u {(SETTLE + WINDOW) * 1e6:g}u",
                 f"write q{charge}.raw v(out)"]
    params = f".param vdd={corner.vdd:g} cdet={corner.cdet:g} cload={corner.cload:g}"
    return "\n".join([bench[0], *header, params, *circuit, ".control", *runs, ".endc", ".end"]) + "\n"


def pulse_figures(path):
    """Peak above the baseline at the pulse, and the time from the pulse to the last fall below 1% of it."""
    plot = rawfile.read(path)[0]
    time = plot.vector("time").real
    out = plot.vector("v(out)").real
    after = time >= SETTLE
    time, shift = time[after], out[after] - np.interp(SETTLE, plot.vector("time").real, out)
    top = int(np.argmax(shift))
    peak = shift[top]
    assert peak > 0, f"{path}: the pulse does not rise above its baseline"
    above = np.nonzero(shift[top:] > BAND * peak)[0]
    last = top + int(above[-1])
    assert last + 1 < len(shift), f"{path}: the output is still above 1% of its peak at the end of the window"
    fraction = (BAND * peak - shift[last]) / (shift[last + 1] - shift[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return {"peak_mv": peak * 1e3, "return_us": (crossing - SETTLE) * 1e6, "time": time, "shift": shift}


def simulate(folder, header, init, corner):
    veriloga.run(folder, tran_deck(header, corner), init, "tran")
    return {charge: pulse_figures(folder / f"q{charge}.raw") for charge in CHARGES}


@pytest.fixture(scope="module")
def pulses(tmp_path_factory, osdi, corner):
    assert EXTRACTED.is_file(), "make extracted writes build/reduced/csa.spice"
    folder = tmp_path_factory.mktemp("pulses")
    return {"model": simulate(folder / "model", *wrapper(osdi), corner),
            "transistor": simulate(folder / "transistor", *extracted_header(), corner)}


@pytest.mark.parametrize("charge", CHARGES)
def test_model_follows_the_extracted_pulse(pulses, charge):
    model, transistor = pulses["model"][charge], pulses["transistor"][charge]
    text = (f"{charge} e-: peak {model['peak_mv']:.4g} mV against {transistor['peak_mv']:.4g} mV, return "
            f"{model['return_us']:.4g} us against {transistor['return_us']:.4g} us (model against transistor level)")
    print(text)
    assert abs(model["peak_mv"] / transistor["peak_mv"] - 1) <= PEAK_TOLERANCE, text
    assert abs(model["return_us"] / transistor["return_us"] - 1) <= RETURN_TOLERANCE, text


def model_parameters():
    return {name: float(value) for name, value in
            re.findall(r"^parameter real (\w+) = (\S+);", MODEL.read_text(), re.MULTILINE)}


def test_return_slope_closed_form(pulses):
    """Steepest fall after 10 ke- against the current that the pair leaves M3 to return on C_F.

    At the output's height there, the pair gives M1 tail (1 - tanh(gmid_pair v / 2 + atanh(1 - 2 share))) / 2,
    and M3 still supplies its share of the tail at rest, so C_F discharges at the difference.
    """
    p = model_parameters()
    run = pulses["model"][10000]
    time, shift = run["time"], run["shift"]
    falling = time > SETTLE + 10e-9
    slope = np.gradient(shift[falling], time[falling])
    steepest = int(np.argmin(slope))
    height = shift[falling][steepest]
    tail = p["tail_ratio"] * p["ikrum0"]
    m1 = tail * (1 - math.tanh(p["gmid_pair"] * height / 2 + math.atanh(1 - 2 * p["share"]))) / 2
    closed_form = -(tail * p["share"] - m1) / p["cf"]
    text = (f"steepest fall {slope[steepest] * 1e-6:.4g} V/us at {height * 1e3:.4g} mV, "
            f"closed form {closed_form * 1e-6:.4g} V/us")
    print(text)
    assert abs(slope[steepest] / closed_form - 1) <= SLOPE_TOLERANCE, text


# FITTED FIGURES
def test_model_gives_the_figures_it_was_fitted_to(tmp_path, osdi, corner):
    """The writer's measuring deck on the model against the same deck on the extracted netlist."""
    design = designs.load(ROOT / "designs" / "csa.toml")
    wanted = veriloga.MEASURED
    extracted = veriloga.measure(design, corner, EXTRACTED, tmp_path / "transistor")
    header, init = wrapper(osdi)
    text = veriloga.deck(design, corner, header, what="behavioural model")
    model = veriloga.parse(veriloga.run(tmp_path / "model", text, init), wanted)
    print("; ".join(f"{name} {model[name]:.6g} against {extracted[name]:.6g}" for name in wanted))
    misses = [f"{name}: {model[name]:.5g} against {extracted[name]:.5g}" for name in wanted
              if abs(model[name] / extracted[name] - 1) > FITTED_TOLERANCE]
    assert not misses, "; ".join(misses)


# WRITER FAILURES
def printed(changes=None):
    lines = [f"{name} = {value}" for name, value in {**PRINTED, **(changes or {})}.items() if value is not None]
    return "Doing analysis at TEMP = 27.000000\n" + "\n".join(lines) + "\n"


def test_parse_reads_the_printed_figures():
    names = [*veriloga.MEASURED, *veriloga.PROBES, *veriloga.NODES]
    assert veriloga.parse(printed(), names) == {name: float(PRINTED[name]) for name in names}


@pytest.mark.parametrize("changes, says", [
    ({"gbp_mhz": "9.46O"}, "unreadable gbp_mhz"),
    ({"shift_mv": "nan"}, "not a finite number"),
    ({"tail_na": None}, "found 0"),
])
def test_parse_refuses_a_garbled_or_missing_line(changes, says):
    with pytest.raises(veriloga.ModelError, match=says):
        veriloga.parse(printed(changes), [*veriloga.MEASURED, *veriloga.PROBES, *veriloga.NODES])


def test_parse_refuses_a_figure_printed_twice():
    with pytest.raises(veriloga.ModelError, match="found 2"):
        veriloga.parse(printed() + "idd_ua = 4.5\n", veriloga.MEASURED)


def test_writer_fails_on_a_garbled_measured_line(tmp_path, monkeypatch):
    monkeypatch.setattr(veriloga, "run", lambda *arguments, **options: printed({"ikrum_v": "2.2479S"}))
    design = designs.load(ROOT / "designs" / "csa.toml")
    with pytest.raises(veriloga.ModelError, match="unreadable ikrum_v"):
        veriloga.write(design, tmp_path, extracted=EXTRACTED, tables=ROOT / "build" / "tables",
                       limits=ROOT / "signoff" / "csa.limits.toml")
    assert not (tmp_path / "csa.va").exists()


def test_writer_fails_on_missing_tables(tmp_path):
    design = designs.load(ROOT / "designs" / "csa.toml")
    with pytest.raises(TableError, match="is missing"):
        veriloga.write(design, tmp_path, extracted=EXTRACTED, tables=tmp_path / "tables",
                       limits=ROOT / "signoff" / "csa.limits.toml")
    assert not (tmp_path / "csa.va").exists()


def test_views_command_fails_without_the_extracted_netlist(tmp_path):
    for path in ("designs/csa.toml", "signoff/csa.limits.toml"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    result = subprocess.run([sys.executable, "-m", "meadow", "views", "designs/csa.toml", "--output", "out",
                             "--only", "veriloga"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "build/reduced/csa.spice: no extracted netlist" in result.stderr
    assert not (tmp_path / "out" / "csa.va").exists()


def test_node_k_conductance_refuses_a_falling_baseline():
    with pytest.raises(veriloga.ModelError, match="cannot give"):
        veriloga.node_k_conductance(-1.2e-3, 10e-9, 21.4e-9, 0.5524, 18.18, 5.629)
