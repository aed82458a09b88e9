import json
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFERENCES = ROOT / "tests" / "cases" / "calibration"
ELECTRON = 1.602177e-19
BOLTZMANN = 1.380649e-23
CORNER = "tt"

# The charge of every deck arrives as a 1 ns trapezoid, whose centroid is 0.55 ns after its start.
CENTROID = 0.55e-9

# INTEGRATOR REFERENCE
OPEN_LOOP_GAIN = 1e4
GBP_HZ = 1e-3 / (2 * math.pi * 159.155e-15)
FEEDBACK_CAP = 10e-15
FEEDBACK_RES = 100e6
REFERENCE_CURRENT = 2e-6
BIAS_CURRENTS = 300e-9 + 20e-9  # ib and ik of the decks, drawn from vdd through the bias ports

# SHAPER REFERENCE
SHAPER_CAP = 10e-15
SHAPER_TAU = 100e-9

# SLOW TAIL REFERENCE
TAIL_CAP = 1e-15
FAST_TAU = 300e-9
SLOW_TAU = 8e-6
TAIL_SHARE = 0.006

# DRIFTING BASELINE REFERENCE
DRIFT_BOUND_PCT = 0.1  # a tenth of the 1% undershoot row
DRIFT_RAMP = "pwl(0 0 1 1)"

# The tran deck judges the undershoot over the first of these spans in which the return crosses its baseline
# and reaches its least value within the first three quarters of the span.
SPANS = (4e-6, 16e-6, 64e-6)
TURN = 0.75

# FOLLOWER REFERENCE
LAG_TAU = 10e-6
OUTPUT_RES = 100e3
RAMP = 10e-6


class SimulationFailed(Exception):
    pass


ABSENT = None  # an expected figure that the deck must leave out


# CONFIGURATION

def corner():
    limits = tomllib.loads((ROOT / "signoff" / "csa.limits.toml").read_text())
    matches = [entry for entry in limits["corner"] if entry["name"] == CORNER]
    assert len(matches) == 1, f"corner {CORNER} is not in the CSA limits"
    return matches[0]


def bench_entry(name):
    config = tomllib.loads((ROOT / "signoff" / "csa.toml").read_text())
    matches = [entry for entry in config["bench"] if entry["name"] == name]
    assert len(matches) == 1 and "deck" in matches[0], f"no deck bench {name} in the CSA configuration"
    return matches[0]


def toml_value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    return json.dumps(value)


def table(header, entry):
    return f"[[{header}]]\n" + "".join(f"{key} = {toml_value(value)}\n" for key, value in entry.items())


def deck_text(bench):
    return (ROOT / bench_entry(bench)["deck"]).read_text()


def plant(text, old, new):
    assert text.count(old) == 1, f"the planted change no longer applies: {old!r}"
    return text.replace(old, new)


# SIGNOFF RUN

def simulate(folder, bench, reference, text=None, cell=None):
    """Render one deck of the CSA configuration around a reference cell by signoff sim, and return its log.

    The folder is laid out as a small project of its own, so that signoff renders the deck exactly as it
    renders it for the cell, with the bench entry and the corner taken from the CSA configuration.
    """
    if not shutil.which("signoff"):
        raise SimulationFailed("signoff is not on PATH")
    entry = dict(bench_entry(bench), deck=f"benches/{bench}.sp")
    for subfolder in ("benches", "cells", "signoff"):
        (folder / subfolder).mkdir(parents=True)
    (folder / "benches" / f"{bench}.sp").write_text(deck_text(bench) if text is None else text)
    if cell is None:
        shutil.copy(REFERENCES / f"{reference}.spice", folder / "cells" / "reference.spice")
    else:
        (folder / "cells" / "reference.spice").write_text(cell)
    cell = {"name": "csa", "schematic": "cells/reference.spice", "ports": "in out ibias ikrum vdd vss"}
    config = 'kind = "analog"\nkit = "sky130"\n\n' + "\n".join(
        [table("cell", cell), table("bench", entry), table("corner", corner())])
    (folder / "signoff" / "calibration.toml").write_text(config)

    command = ["signoff", "sim", "signoff/calibration.toml", bench, "--corner", CORNER, "--schematic",
               "--samples", "0"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        raise SimulationFailed(f"{bench} on {reference} timed out") from error
    if result.returncode != 0:
        raise SimulationFailed(result.stdout + result.stderr)
    logs = list(folder.glob(f"build/signoff/*/spec/{bench}/{CORNER}/run.log"))
    if len(logs) != 1:
        raise SimulationFailed(f"expected one run log of {bench}, found {len(logs)}")
    return logs[0].read_text()


def read_figures(log, names):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def misses(figures, expected):
    """Expected figures that are missing, or printed at least once outside their tolerance, and figures
    expected to be left out that are printed."""
    found = []
    for name, expectation in expected.items():
        printed = figures.get(name, [])
        if expectation is ABSENT:
            if printed:
                found.append(name)
            continue
        value, tolerance = expectation
        if not printed or any(not math.isfinite(item) or abs(item - value) > tolerance for item in printed):
            found.append(name)
    return found


def calibrate(log, expected):
    figures = read_figures(log, set(expected))
    return misses(figures, expected), figures


def describe(figures, expected):
    return "; ".join(f"{name} printed {figures.get(name)} against {value:.6g} +- {tolerance:.3g}"
                     for name, (value, tolerance) in expected.items())


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    logs = {}

    def run_bench(bench, reference, cell=None):
        if (bench, reference, cell) not in logs:
            logs[bench, reference, cell] = simulate(tmp_path_factory.mktemp(f"{bench}_{reference}"), bench, reference,
                                                    cell=cell)
        return logs[bench, reference, cell]

    return run_bench


# HAND VALUES

def integrator_terms():
    """Input node of the integrator reference with the detector capacitance C_D on it.

    With A(s) = A0 / (1 + s / w0) and v(in) = v(ref) - v(out) / A(s), a current i drawn out of the
    input gives v(out) / i = 1 / (a0 + a1 s + a2 s^2), where
      a0 = (1 + 1/A0) / R_F
      a1 = C_F (1 + 1/A0) + C_D / A0 + 1 / (R_F A0 w0)
      a2 = (C_F + C_D) / (A0 w0)
    The roots give a fall time constant near R_F C_F and a rise near (C_F + C_D) / (C_F 2 pi GBP).
    """
    detector = corner()["params"]["cdet"]
    gain_bandwidth = 2 * math.pi * GBP_HZ
    a0 = (1 + 1 / OPEN_LOOP_GAIN) / FEEDBACK_RES
    a1 = (FEEDBACK_CAP * (1 + 1 / OPEN_LOOP_GAIN) + detector / OPEN_LOOP_GAIN
          + 1 / (FEEDBACK_RES * gain_bandwidth))
    a2 = (FEEDBACK_CAP + detector) / gain_bandwidth
    root = math.sqrt(a1 ** 2 - 4 * a0 * a2)
    return a0, a1, (a1 + root) / (2 * a0), (a1 - root) / (2 * a0)


def integrator_pulse():
    """Peak, peak time and 1% exit of the integrator after a charge Q.

    The impulse response is Q / (a0 (tf - tr)) (exp(-t/tf) - exp(-t/tr)). With x = tf / tr it peaks at
    t_p = tf tr ln(x) / (tf - tr) with Q / (a0 tf) x^(-1/(x-1)), which is 1% under Q / C_F for this
    reference, and falls to 1% of the peak at tf (ln 100 + ln(x / (x - 1)) + ln(x) / (x - 1)).
    Times are from the start of the pulse, so the centroid is added.
    """
    a0, _, fall, rise = integrator_terms()
    ratio = fall / rise
    volts_per_electron = ELECTRON / (a0 * fall) * ratio ** (-1 / (ratio - 1))
    peaking = fall * rise * math.log(ratio) / (fall - rise) + CENTROID
    recovery = fall * (math.log(100) + math.log(ratio / (ratio - 1)) + math.log(ratio) / (ratio - 1)) + CENTROID
    return volts_per_electron, peaking, recovery


def integrator_noise():
    """Output noise of R_F, the only noisy element, and the shot noise of the detector leakage.

    The integral of |1 / (a0 + a1 s + a2 s^2)|^2 over 0 to infinity in f is 1 / (4 a0 a1), so R_F gives
    4kT / R_F / (4 a0 a1), which is close to kT / C_F, and a leakage I gives 2qI / (4 a0 a1).
    """
    a0, a1, _, _ = integrator_terms()
    thermal = BOLTZMANN * (corner()["temp"] + 273.15) / (FEEDBACK_RES * a0 * a1)
    shot = 2 * ELECTRON * corner()["params"]["ileak"] / (4 * a0 * a1)
    return thermal, shot


def shaper_pulse():
    """Charge step Q / C on cint through CR, RC and CR, all of time constant tau.

    The output is Q / C u (1 - u/2) exp(-u) with u = t / tau. It peaks at u = 2 - sqrt(2) with
    (sqrt(2) - 1) exp(sqrt(2) - 2) and falls to its least at u = 2 + sqrt(2), so the undershoot is
    (3 + 2 sqrt(2)) exp(-2 sqrt(2)) = 34.45% of the height, for every charge. The last exit from
    the 1% band lies on the return from the minimum, found by bisection.
    """
    root = math.sqrt(2)
    height = (root - 1) * math.exp(root - 2)
    undershoot = (3 + 2 * root) * math.exp(-2 * root)

    low, high = 2 + root, 40.0
    for _ in range(100):
        middle = (low + high) / 2
        if middle * (middle / 2 - 1) * math.exp(-middle) > 0.01 * height:
            low = middle
        else:
            high = middle
    return (ELECTRON / SHAPER_CAP * height, (2 - root) * SHAPER_TAU + CENTROID, undershoot,
            low * SHAPER_TAU + CENTROID)


def bisect(function, low, high):
    """Root of function between low and high, where it changes sign."""
    assert (function(low) > 0) != (function(high) > 0), "no sign change to bisect"
    for _ in range(200):
        middle = (low + high) / 2
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def tail_shape(time):
    """A charge step Q / C on cint through CR-RC of the fast constant, less a share k of CR-RC of the slow one:
    out / (Q / C) = (t / tf) exp(-t / tf) - k (t / ts) exp(-t / ts)."""
    return (time / FAST_TAU * math.exp(-time / FAST_TAU)
            - TAIL_SHARE * time / SLOW_TAU * math.exp(-time / SLOW_TAU))


def tail_slope(time):
    return ((1 - time / FAST_TAU) * math.exp(-time / FAST_TAU) / FAST_TAU
            - TAIL_SHARE * (1 - time / SLOW_TAU) * math.exp(-time / SLOW_TAU) / SLOW_TAU)


def tail_pulse():
    """Peak, crossing, least value and 1% exit of the slow-tail reference, times from the start of the charge.

    The peak lies between tf / 2 and tf, the return crosses the baseline after 2 us, and the least value lies
    near ts. The tail is smaller than the 1% band, so the last exit from the band is on the fast return.
    """
    peak_time = bisect(tail_slope, FAST_TAU / 2, FAST_TAU)
    height = tail_shape(peak_time)
    crossing = bisect(tail_shape, FAST_TAU, SLOW_TAU)
    low_time = bisect(tail_slope, crossing, 3 * SLOW_TAU)
    undershoot = -tail_shape(low_time) / height
    assert undershoot < 0.01
    recovery = bisect(lambda time: tail_shape(time) - 0.01 * height, peak_time, crossing)
    return (ELECTRON / TAIL_CAP * height, peak_time + CENTROID, crossing + CENTROID, low_time + CENTROID, undershoot,
            recovery + CENTROID)


def judged_span(crossing, low_time):
    """The first span of the deck that holds the crossing, with the least value in its first three quarters."""
    for span in SPANS:
        if crossing < span and low_time < TURN * span:
            return span
    return None


def drift_slope(fraction):
    """Ramp of the drifting baseline, in V/s, that drifts by a fraction of the bound over the first span.

    The baseline is the output when the pulse starts, and the drift is its change over the span before that.
    The 1 ke- height is the shaper's peak plus the ramp's rise from the pulse start to the peak.
    """
    volts_per_electron, peaking, _, _ = shaper_pulse()
    height = volts_per_electron * 1000
    drift = fraction * DRIFT_BOUND_PCT / 100
    return drift * height / (SPANS[0] - drift * peaking)


def drifting_cell(fraction):
    slope = drift_slope(fraction)
    return plant((REFERENCES / "drifting_baseline.spice").read_text(), DRIFT_RAMP, f"pwl(0 0 1 {slope:.9g})")


def relative(value, fraction):
    return value, abs(value) * fraction


# EXPECTED FIGURES

def expected_op():
    """idd is the 2 uA source plus the deck's bias currents, and the output rests at A0 / (1 + A0) of vdd / 3."""
    return {"idd_ua": relative((REFERENCE_CURRENT + BIAS_CURRENTS) * 1e6, 0.01),
            "baseline_v": relative(corner()["vdd"] / 3 * OPEN_LOOP_GAIN / (1 + OPEN_LOOP_GAIN), 0.001)}


def expected_ac():
    """-v(out) / v(in) is A(s) itself, so the gain is A0 and the unity crossing f0 sqrt(A0^2 - 1)."""
    crossing = GBP_HZ / OPEN_LOOP_GAIN * math.sqrt(OPEN_LOOP_GAIN ** 2 - 1)
    return {"gain_db": (20 * math.log10(OPEN_LOOP_GAIN), 0.1), "gbp_mhz": relative(crossing / 1e6, 0.01)}


def expected_tran_integrator():
    """Peak time is held to 1 ns, the largest step near the peak. The output never falls below its baseline,
    so the deck tries every span and prints no undershoot."""
    volts_per_electron, peaking, recovery = integrator_pulse()
    return {"gain_mv_per_ke": relative(volts_per_electron * 1e6, 0.01), "peaking_ns": (peaking * 1e9, 1.0),
            "recovery_us": relative(recovery * 1e6, 0.01), "undershoot_pct": ABSENT, "undershoot_10ke_pct": ABSENT,
            "window_1ke_us": (SPANS[-1] * 1e6, 1e-3), "window_10ke_us": (SPANS[-1] * 1e6, 1e-3),
            "drift_1ke_pct": (0.0, 1e-3), "drift_10ke_pct": (0.0, 1e-3)}


def expected_tran_shaper():
    volts_per_electron, peaking, undershoot, recovery = shaper_pulse()
    return {"gain_mv_per_ke": relative(volts_per_electron * 1e6, 0.01), "peaking_ns": (peaking * 1e9, 1.0),
            "recovery_us": relative(recovery * 1e6, 0.01), "undershoot_pct": relative(undershoot * 100, 0.01),
            "undershoot_10ke_pct": relative(undershoot * 100, 0.01), "window_1ke_us": (SPANS[0] * 1e6, 1e-3),
            "drift_1ke_pct": (0.0, 1e-3)}


def expected_tran_slow_tail():
    """Peak time is held to 1 ns, and the undershoot to 1% of itself, about 0.006% of the height."""
    volts_per_electron, peaking, crossing, low_time, undershoot, recovery = tail_pulse()
    span = judged_span(crossing, low_time)
    assert crossing > 2e-6 and span == SPANS[1]
    return {"gain_mv_per_ke": relative(volts_per_electron * 1e6, 0.01), "peaking_ns": (peaking * 1e9, 1.0),
            "recovery_us": relative(recovery * 1e6, 0.01), "undershoot_pct": relative(undershoot * 100, 0.01),
            "undershoot_10ke_pct": relative(undershoot * 100, 0.01), "window_1ke_us": (span * 1e6, 1e-3),
            "window_10ke_us": (span * 1e6, 1e-3), "drift_1ke_pct": (0.0, 1e-3)}


def expected_tran_drift(fraction):
    """The ramp drifts by the same voltage over each span, so every drift figure is the same share of the
    1 ke- height. Within the bound the shaper's own undershoot comes out, and past it none is printed."""
    _, _, undershoot, _ = shaper_pulse()
    drift = relative(fraction * DRIFT_BOUND_PCT, 0.002)
    figure = relative(undershoot * 100, 0.01) if fraction <= 1 else ABSENT
    return {"drift_1ke_pct": drift, "drift_4ke_pct": drift, "drift_10ke_pct": drift,
            "undershoot_pct": figure, "undershoot_10ke_pct": figure, "window_1ke_us": (SPANS[0] * 1e6, 1e-3)}


LEAK_POINTS = {"1n": 1e-9, "2n": 2e-9, "5n": 5e-9, "10n": 10e-9}


def expected_leak(sign=1):
    """The leakage flows through R_F, and the loop keeps all but 1 / (1 + A0) of its drop at the output.
    The sweep's points keep their sign, while the largest and the row's point are magnitudes."""
    per_amp = FEEDBACK_RES * OPEN_LOOP_GAIN / (1 + OPEN_LOOP_GAIN) * 1e3
    found = {f"shift_{name}a_mv": relative(sign * amps * per_amp, 0.01) for name, amps in LEAK_POINTS.items()}
    found["shift_max_mv"] = relative(max(LEAK_POINTS.values()) * per_amp, 0.01)
    found["shift_mv"] = relative(corner()["params"]["ileak"] * per_amp, 0.01)
    return found


def expected_noise():
    """ENC is the output noise over the peak per electron of the deck's own 1 ke- pulse."""
    thermal, shot = integrator_noise()
    volts_per_electron, _, _ = integrator_pulse()
    return {"output_noise_uv": relative(math.sqrt(thermal) * 1e6, 0.01),
            "enc_bare_e": relative(math.sqrt(thermal) / volts_per_electron, 0.01),
            "enc_leak_e": relative(math.sqrt(thermal + shot) / volts_per_electron, 0.01)}


def expected_zout():
    """rout in parallel with cload at 1 MHz."""
    load = corner()["params"]["cload"]
    impedance = OUTPUT_RES / math.hypot(1, 2 * math.pi * 1e6 * OUTPUT_RES * load)
    return {"zout_kohm": relative(impedance / 1e3, 0.01)}


def expected_startup():
    """The lag follows vdd / 2 ramped over T = 10 us and trails it by (vdd / 2) (tau / T) (1 - exp(-T / tau))
    when the ramp ends, which then decays with tau into the 10 mV band."""
    half = corner()["vdd"] / 2
    trail = half * LAG_TAU / RAMP * (1 - math.exp(-RAMP / LAG_TAU))
    settle = RAMP + LAG_TAU * math.log(trail / 10e-3)
    return {"settle_us": relative(settle * 1e6, 0.01), "final_mv": (0.0, 0.01)}


DRIFT_INSIDE = 0.98
DRIFT_PAST = 1.02

CALIBRATIONS = {
    "op": ("integrator", expected_op),
    "ac": ("integrator", expected_ac),
    "tran": ("integrator", expected_tran_integrator),
    "tran_shaper": ("shaper", expected_tran_shaper),
    "tran_slow_tail": ("slow_tail", expected_tran_slow_tail),
    "tran_drift_inside": ("drifting_baseline", lambda: expected_tran_drift(DRIFT_INSIDE)),
    "tran_drift_past": ("drifting_baseline", lambda: expected_tran_drift(DRIFT_PAST)),
    "leak": ("integrator", expected_leak),
    "noise": ("integrator", expected_noise),
    "zout": ("follower", expected_zout),
    "startup": ("follower", expected_startup),
}


# Cells that a case plants into its reference before the run
CELLS = {
    "tran_drift_inside": lambda: drifting_cell(DRIFT_INSIDE),
    "tran_drift_past": lambda: drifting_cell(DRIFT_PAST),
}


def bench_of(case):
    return case.split("_")[0]


def cell_of(case):
    return CELLS[case]() if case in CELLS else None


def reasons_missing(log, expected):
    """Figures expected to be left out that have no plain line, without '=', saying why."""
    lines = [line for line in log.splitlines() if "=" not in line]
    return [name for name, value in expected.items()
            if value is ABSENT and not any(line.startswith(f"{name} left out:") for line in lines)]


# DECKS ON THEIR REFERENCES

@pytest.mark.parametrize("case", list(CALIBRATIONS))
def test_deck_gives_hand_value(run, case):
    reference, expected_figures = CALIBRATIONS[case]
    expected = expected_figures()
    log = run(bench_of(case), reference, cell_of(case))
    found, figures = calibrate(log, expected)
    assert found == [], describe(figures, expected)
    assert reasons_missing(log, expected) == []


# PLANTED CHANGES
# Deliberate test bugs: each is applied to a copy of one deck and must be caught by its calibration.
# 1 ke- drift window
FIRST_EARLY = "let early = settle - {span}\n  tran 1u $&stop\n  let shift = v(out) - v(out)[0]\n  meas tran base1 find"
PLANTED = {
    "op_supply_sign": ("op", "-i(vdd) * 1e6", "i(vdd) * 1e6", "idd_ua"),
    "ac_gain_doubled": ("ac", "let gain = -v(out) / v(in)", "let gain = -2 * v(out) / v(in)", "gain_db"),
    "ac_gain_at_1meg": ("ac", "find gain_mag at=1\n", "find gain_mag at=1meg\n", "gain_db"),
    "tran_charge_1p1": ("tran", "{electrons * 1.602177e-19", "{1.1 * electrons * 1.602177e-19", "gain_mv_per_ke"),
    "tran_charge_2": ("tran", "{electrons * 1.602177e-19", "{2 * electrons * 1.602177e-19", "gain_mv_per_ke"),
    "tran_shaper_over_peak": ("tran_shaper", "(base1 - low1) * 100 / height1",
                              "(base1 - low1) * 100 / (peak1 + v(out)[0])", "undershoot_pct"),
    "tran_zero_when_not_crossed": ("tran", 'echo "undershoot_pct left out: the return after 1 ke- has not crossed',
                                   'echo "undershoot_pct = 0"\n  echo "the return after 1 ke- has not crossed',
                                   "undershoot_pct"),
    "tran_one_span": ("tran_slow_tail", "set spans = ( 4u 16u 64u )", "set spans = ( 4u )", "undershoot_pct"),
    "tran_no_turn": ("tran_slow_tail", "let turn = 0.75", "let turn = 1.01", "undershoot_pct"),
    "tran_drift_over_50ns": ("tran_drift_past", FIRST_EARLY.format(span="$span"), FIRST_EARLY.format(span="50n"),
                             "undershoot_pct"),
    "tran_drift_bound_1pct": ("tran_drift_past", "let drift_bound_pct = 0.1", "let drift_bound_pct = 1",
                              "undershoot_pct"),
    "tran_drift_over_4ke": ("tran_drift_inside", "let drift_1ke_pct = (base1 - early1) * 100 / height1",
                            "let drift_1ke_pct = (base1 - early1) * 100 / (peak1 - base1) / 4", "drift_1ke_pct"),
    "leak_sign": ("leak", "il in 0", "il 0 in", "shift_10na_mv"),
    "leak_least_for_largest": ("leak", "if abs(shift) > abs(largest)", "if abs(shift) < abs(largest)", "shift_max_mv"),
    "leak_row_at_first_point": ("leak", "alterparam leakage = 0\nalterparam leaking = 1",
                                "alterparam leakage = 1n\nalterparam leaking = 0", "shift_mv"),
    "noise_charge_2": ("noise", "{1000 * 1.602177e-19", "{2000 * 1.602177e-19", "enc_bare_e"),
    "zout_source_doubled": ("zout", "iout 0 out dc 0 ac 1", "iout 0 out dc 0 ac 2", "zout_kohm"),
    "startup_band_doubled": ("startup", "$target) - 10m", "$target) - 20m", "settle_us"),
}


@pytest.mark.parametrize("name", list(PLANTED))
def test_planted_change_is_caught(tmp_path, name):
    case, old, new, figure = PLANTED[name]
    bench = bench_of(case)
    reference, expected_figures = CALIBRATIONS[case]
    expected = expected_figures()
    log = simulate(tmp_path, bench, reference, plant(deck_text(bench), old, new), cell=cell_of(case))
    found, figures = calibrate(log, expected)
    assert figure in found, describe(figures, expected)


# LEAKAGE SWEEP
REVERSED_SWEEP = ("foreach amps 1n 2n 5n 10n", "foreach amps 10n 5n 2n 1n")
INJECTED = ("il in 0", "il 0 in")


@pytest.mark.parametrize("changes", [[REVERSED_SWEEP], [INJECTED], [INJECTED, REVERSED_SWEEP]],
                         ids=["reversed", "injected", "injected_reversed"])
def test_leak_sweep_in_either_order_and_sense(tmp_path, changes):
    text = deck_text("leak")
    for old, new in changes:
        text = plant(text, old, new)
    expected = expected_leak(sign=-1 if INJECTED in changes else 1)
    found, figures = calibrate(simulate(tmp_path, "leak", "integrator", text), expected)
    assert found == [], describe(figures, expected)


def test_signed_largest_is_caught_when_injected(tmp_path):
    # Deliberate test bug: the largest shift keeps its sign, which only shows when the shifts are negative.
    text = plant(plant(deck_text("leak"), *INJECTED), "let largest = abs($largest)", "let largest = $largest")
    expected = expected_leak(sign=-1)
    found, figures = calibrate(simulate(tmp_path, "leak", "integrator", text), expected)
    assert found == ["shift_max_mv"], describe(figures, expected)


# A second CSA in the same deck with no leakage gives the shift at 5 nA from one plain op.
SEPARATE_POINT = """CSA output at 5 nA of leakage against a second CSA without leakage
xdut in out ibias ikrum vdd 0 csa
xbase inb outb ibiasb ikrumb vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
ibb ibiasb 0 300n
ikb ikrumb 0 20n
cd in 0 {cdet}
cl out 0 {cload}
cdb inb 0 {cdet}
clb outb 0 {cload}
il in 0 dc 5n

.control
op
let shift = (v(out) - v(outb)) * 1e3
echo "shift_mv = $&shift"
.endc
.end
"""


def test_sweep_point_matches_a_separate_op_on_the_csa(tmp_path):
    schematic = (ROOT / "cells" / "csa.spice").read_text()
    swept = read_figures(simulate(tmp_path / "sweep", "leak", "csa", cell=schematic), {"shift_5na_mv"})
    separate = read_figures(simulate(tmp_path / "separate", "leak", "csa", SEPARATE_POINT, cell=schematic), {"shift_mv"})
    assert len(swept.get("shift_5na_mv", [])) == 1 and len(separate.get("shift_mv", [])) == 1, (swept, separate)
    assert swept["shift_5na_mv"][0] == pytest.approx(separate["shift_mv"][0], rel=0.01, abs=1e-3)
    assert abs(separate["shift_mv"][0]) > 0.05  # a shift of zero would match anything


def test_reversed_pulse_voids_tran(tmp_path):
    # Deliberate test bug: the charge is injected into the input instead of drawn out of it.
    # The output then never rises above its baseline, and the deck's check on the height divides by zero.
    with pytest.raises(SimulationFailed, match="divide"):
        simulate(tmp_path, "tran", "integrator", plant(deck_text("tran"), "iq in 0 pulse", "iq 0 in pulse"))


# SUPPLY REJECTION
# The ac deck's second run drives vdd alone, so v(out) / v(vdd) of a reference is its supply path.
SUPPLY_FIGURES = {"vdd_gain_1k_db": 1e3, "vdd_gain_1m_db": 1e6}
SUPPLY_TOLERANCE_DB = 0.5


def supply_cell(name, changes=()):
    text = (REFERENCES / f"{name}.spice").read_text()
    for old, new in changes:
        text = plant(text, old, new)
    return text


def expected_divider(top=9e3, bottom=1e3):
    """A resistive divider from vdd to the tap that the output follows."""
    gain = 20 * math.log10(bottom / (top + bottom))
    return {name: (gain, SUPPLY_TOLERANCE_DB) for name in SUPPLY_FIGURES}


def expected_coupling(coupling=1e-12, resistance=1e6):
    """A capacitor from vdd into a resistor on the tap, with cload on the tap through the follower."""
    load = corner()["params"]["cload"]
    found = {}
    for name, frequency in SUPPLY_FIGURES.items():
        product = 2 * math.pi * frequency * resistance
        gain = 20 * math.log10(abs(1j * product * coupling / (1 + 1j * product * (coupling + load))))
        found[name] = (gain, SUPPLY_TOLERANCE_DB)
    return found


def supply_misses(folder, name, expected, changes=()):
    log = simulate(folder, "ac", name, cell=supply_cell(name, changes))
    found, figures = calibrate(log, expected)
    return found, describe(figures, expected)


@pytest.mark.parametrize("name, expected", [("supply_divider", expected_divider),
                                            ("supply_capacitor", expected_coupling)])
def test_supply_path_gives_hand_value(tmp_path, name, expected):
    found, text = supply_misses(tmp_path, name, expected())
    assert found == [], text


def test_coupling_reference_spans_the_band():
    expected = expected_coupling()
    assert expected["vdd_gain_1k_db"][0] < -40 and expected["vdd_gain_1m_db"][0] > -1


# Deliberate test bugs: each change miswires the supply path of a reference cell.
WRONG_SUPPLY_PATHS = [
    ("divider swapped", "supply_divider", [("rtop vdd tap 9k", "rtop vdd tap 1k"),
                                           ("rbottom tap vss 1k", "rbottom tap vss 9k")],
     ["vdd_gain_1k_db", "vdd_gain_1m_db"]),
    ("divider bottom doubled", "supply_divider", [("rbottom tap vss 1k", "rbottom tap vss 2k")],
     ["vdd_gain_1k_db", "vdd_gain_1m_db"]),
    ("capacitor swapped", "supply_capacitor", [("ccouple vdd tap 1p", "ccouple tap vss 1p"),
                                               ("rbottom tap vss 1meg", "rbottom vdd tap 1meg")],
     ["vdd_gain_1k_db", "vdd_gain_1m_db"]),
    ("capacitor doubled", "supply_capacitor", [("ccouple vdd tap 1p", "ccouple vdd tap 2p")],
     ["vdd_gain_1k_db"]),
]


@pytest.mark.parametrize("change, name, edits, missed", WRONG_SUPPLY_PATHS, ids=[row[0] for row in WRONG_SUPPLY_PATHS])
def test_wrong_supply_path_misses(tmp_path, change, name, edits, missed):
    expected = expected_divider() if name == "supply_divider" else expected_coupling()
    found, text = supply_misses(tmp_path, name, expected, edits)
    assert found == missed, text


@pytest.mark.parametrize("offset_db, missed", [(0.4, []), (0.6, ["vdd_gain_1k_db", "vdd_gain_1m_db"]),
                                               (-0.4, []), (-0.6, ["vdd_gain_1k_db", "vdd_gain_1m_db"])])
def test_supply_tolerance_edge(tmp_path, offset_db, missed):
    ratio = 0.1 * 10 ** (offset_db / 20)
    bottom = 9e3 * ratio / (1 - ratio)
    found, text = supply_misses(tmp_path, "supply_divider", expected_divider(),
                                [("rbottom tap vss 1k", f"rbottom tap vss {bottom:.6g}")])
    assert found == missed, text


# THE CHECK ITSELF

def test_tolerance_edges():
    expected = {"gain": (10.0, 0.1)}
    assert misses({"gain": [10.09]}, expected) == []
    assert misses({"gain": [10.11]}, expected) == ["gain"]
    assert misses({"gain": [9.89]}, expected) == ["gain"]


def test_every_printed_value_is_held():
    expected = {"gain": (10.0, 0.1)}
    assert misses({"gain": [10.0, 12.0]}, expected) == ["gain"]
    assert misses({"gain": [12.0, 10.0]}, expected) == ["gain"]


def test_figure_printed_where_left_out_is_a_miss():
    expected = {"gain": (10.0, 0.1), "undershoot": ABSENT}
    assert misses({"gain": [10.0]}, expected) == []
    assert misses({"gain": [10.0], "undershoot": [0.0]}, expected) == ["undershoot"]
    assert misses({"undershoot": [0.5]}, expected) == ["gain", "undershoot"]


def test_figure_left_out_needs_a_reason():
    expected = {"undershoot_pct": ABSENT, "gain": (10.0, 0.1)}
    assert reasons_missing("undershoot_pct left out: the return has not crossed\n", expected) == []
    assert reasons_missing("gain = 10\n", expected) == ["undershoot_pct"]
    assert reasons_missing("undershoot_pct left out: x = 1\n", expected) == ["undershoot_pct"]


def test_judged_span_follows_the_deck():
    assert judged_span(1e-6, 2e-6) == 4e-6
    assert judged_span(1e-6, 3.1e-6) == 16e-6
    assert judged_span(5e-6, 6e-6) == 16e-6
    assert judged_span(20e-6, 30e-6) == 64e-6
    assert judged_span(1e-6, 50e-6) is None


def test_missing_or_unreadable_figure_is_a_miss():
    expected = {"gain": (10.0, 0.1), "phase": (0.0, 1.0)}
    assert misses({"gain": [10.0]}, expected) == ["phase"]
    assert misses({"gain": [math.nan], "phase": [0.0]}, expected) == ["gain"]
    assert misses({}, expected) == ["gain", "phase"]


def test_figure_lines_are_read_like_the_log():
    log = "gain_db             =  8.000000e+01\ngain_db = 80\nDoing analysis at TEMP = 27\npeak = 1.1 at= 1e-7\n"
    assert read_figures(log, {"gain_db", "peak"}) == {"gain_db": [80.0, 80.0], "peak": [1.1]}
    with pytest.raises(ValueError):
        read_figures("gain_db = 8O\n", {"gain_db"})


def test_failed_deck_is_not_a_result(tmp_path):
    with pytest.raises(SimulationFailed):
        simulate(tmp_path, "op", "integrator", plant(deck_text("op"), "v(out)", "v(nowhere)"))
