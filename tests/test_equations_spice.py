import math
import subprocess

import jinja2
import numpy as np
import pytest

from conftest import ROOT
from meadow import equations
from meadow.equations import BOLTZMANN

CELSIUS = 27.0
TEMP = CELSIUS + equations.ZERO_CELSIUS
CHARGE = 1e-15  # over 1 ns, short against every time constant of the channel


def first_cut(**changes):
    """A channel near the first cut at tt, with the tail node, a protection resistor and every kind of source."""
    kt4 = 4 * BOLTZMANN * TEMP
    noise = (
        equations.Noise("m4", (("gate", 1.0),), white=kt4 * 1.0 / 5.4e-5, flicker=5.2e-14, exponent=0.89),
        equations.Noise("m3", (("in", 1.0),), white=kt4 * 0.56 * 5.6e-8, flicker=1.5e-29, exponent=0.88),
        equations.Noise("m1", (("in", -1.0), ("tail", 1.0)), white=kt4 * 0.94 * 1.8e-7, flicker=5e-27, exponent=0.89),
        equations.Noise("m13", (("tail", -1.0),), white=kt4 * 1.16 * 2.9e-7),
        equations.Noise("m2", (("k", -1.0), ("tail", 1.0)), white=kt4 * 0.98 * 1.8e-7),
        equations.Noise("leak", (("det", 1.0),), white=equations.shot_density(10e-9)),
        equations.Noise("mirror", (("tail", -1.0),), white=kt4 * 1.2 * 2.9e-7, flicker=2e-26, exponent=0.89,
                        corner=90e3),
    )
    values = dict(gm=5.4e-5, a0=5e6, cz=55e-15, cf=10.4e-15, cin=61e-15, cdet=100e-15, gmn=1.8e-7, gmp=5.6e-8,
                  ck=1.59e-12, rs=2e3, ct=38e-15, gmbs_n=6.8e-8, c_out_tail=8.2e-15, c_tail_out=5.1e-15,
                  c_in_tail=4.7e-15, c_k_tail=4.7e-15, temp=TEMP, noise=noise)
    values.update(changes)
    return equations.Channel(**values)


def paper_point(**changes):
    """A channel deep inside the assumptions of (3): no tail node, a large A0, C_Z large against C_F, and
    tau1/tau2 and tau2/tau3 near 100, because (3) is off by about tau3/tau2 near the pole of tau2."""
    kt4 = 4 * BOLTZMANN * TEMP
    gm = 20e-3
    noise = (equations.Noise("en", (("gate", 1.0),), white=kt4 * 1.0 / gm),
             equations.Noise("in", (("in", 1.0),), white=kt4 * 1.0 * 3e-7))
    values = dict(gm=gm, a0=1e8, cz=1e-12, cf=10e-15, cin=0.0, cdet=130e-15, gmn=3e-7, gmp=3e-7, ck=10e-12,
                  temp=TEMP, noise=noise)
    values.update(changes)
    return equations.Channel(**values)


def spice_sources(channel):
    """Each white part as a 1 Mohm resistor and each flicker part as a resistor of kf = 1, scaled by the gain
    of the F sources that copy its current into the nodes."""
    sources = []
    names = {"in": "in", "out": "out", "k": "nk", "det": "det", "tail": "tail"}
    for number, source in enumerate(channel.noise):
        nodes = []
        for node, weight in source.nodes:
            if node == "gate":
                # the gate voltage drives gm out of the output node
                nodes.append(("out", -channel.gm * weight))
            elif node == "tail" and channel.ct == 0:
                raise ValueError("the linear deck has no tail node without ct")
            else:
                nodes.append((names[node], weight))
        if source.white > 0:
            scale = math.sqrt(source.white / (4 * BOLTZMANN * channel.temp / 1e6))
            sources.append(dict(name=f"w{number}", resistance=1e6, model=None, bias=0, corner=source.corner,
                                nodes=[(node, weight * scale) for node, weight in nodes]))
        if source.flicker > 0:
            scale = math.sqrt(source.flicker * 1e3 ** source.exponent)
            sources.append(dict(name=f"f{number}", resistance=1e15, model=f"flicker{number}", bias=1, kf=1,
                                exponent=source.exponent, corner=source.corner,
                                nodes=[(node, weight * scale) for node, weight in nodes]))
    return sources


def couplings(channel):
    """The tail's charge couplings as dQ_to/dV_source."""
    return [dict(to="out", source="tail", value=-channel.c_out_tail),
            dict(to="tail", source="out", value=-channel.c_tail_out),
            dict(to="in", source="tail", value=channel.c_in_tail),
            dict(to="nk", source="tail", value=channel.c_k_tail)]


def run_linear(channel, folder):
    template = jinja2.Template((ROOT / "tests" / "cases" / "channel_linear.sp.j2").read_text())
    deck = template.render(celsius=channel.temp - equations.ZERO_CELSIUS, det="det" if channel.rs > 0 else "in",
                           rs=channel.rs, cdet=channel.cdet, cin=channel.cin + (0 if channel.rs > 0 else channel.cdet),
                           cf=channel.cf, gm=channel.gm, go=channel.gm / channel.a0, cz=channel.cz, ct=channel.ct,
                           couplings=couplings(channel), gmn=channel.gmn, gmbs=channel.gmbs_n, gmp=channel.gmp,
                           ck=channel.ck,
                           sources=spice_sources(channel), ac_file="ac.txt", spectrum_file="spectrum.txt",
                           charge=CHARGE, stop=3e-6, tran_file="tran.txt")
    (folder / "linear.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "linear.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    total = [line for line in result.stdout.splitlines() if line.startswith("onoise_total = ")]
    assert len(total) == 1, result.stdout
    ac = np.loadtxt(folder / "ac.txt")
    spectrum = np.loadtxt(folder / "spectrum.txt")
    pulse = np.loadtxt(folder / "tran.txt")
    return {"time": pulse[:, 0], "pulse": pulse[:, 1], "frequency": ac[:, 0], "response": ac[:, 1] + 1j * ac[:, 2], "noise_frequency": spectrum[:, 0],
            "spectrum": spectrum[:, 1], "total": float(total[0].split("=")[1])}


@pytest.fixture(scope="module")
def first_cut_run(tmp_path_factory):
    return run_linear(first_cut(), tmp_path_factory.mktemp("first_cut"))


@pytest.fixture(scope="module")
def paper_run(tmp_path_factory):
    return run_linear(paper_point(), tmp_path_factory.mktemp("paper"))


def test_channel_response_is_the_linear_circuit(first_cut_run):
    channel = first_cut()
    predicted = channel.response(first_cut_run["frequency"])
    simulated = first_cut_run["response"]
    assert np.max(np.abs(np.abs(predicted) / np.abs(simulated) - 1)) < 0.02
    # the phase too, so a swapped sign shows
    assert np.max(np.abs(np.angle(predicted / simulated))) < math.radians(2)


def test_channel_noise_is_the_linear_circuit(first_cut_run):
    channel = first_cut()
    predicted = sum(channel.output_noise(1.0, 1e10).values())
    assert math.sqrt(predicted) / first_cut_run["total"] == pytest.approx(1, abs=0.02)
    density = sum(channel.output_spectrum(first_cut_run["noise_frequency"]).values())
    assert np.max(np.abs(np.sqrt(density) / first_cut_run["spectrum"] - 1)) < 0.02


def test_paper_transfer_function_against_the_linear_circuit(paper_run):
    channel = paper_point()
    frequency = paper_run["frequency"]
    simulated = paper_run["response"]
    cd = channel.cdet + channel.cin
    gbp = equations.gain_bandwidth_from_gm(channel.gm, channel.cz)
    paper = equations.transfer(frequency, channel.gmn, channel.gmp, channel.ck, channel.cf, cd, gbp)
    band = np.abs(simulated) > 0.01 * np.abs(simulated).max()
    assert np.max(np.abs(np.abs(paper[band]) / np.abs(simulated[band]) - 1)) < 0.02
    assert np.max(np.abs(np.angle(paper[band] / simulated[band]))) < math.radians(2)


def test_paper_noise_integral_against_the_linear_circuit(paper_run):
    channel = paper_point()
    cd = channel.cdet + channel.cin
    gbp = equations.gain_bandwidth_from_gm(channel.gm, channel.cz)
    integral = equations.output_noise_integral(channel.gm, 1.0, channel.gmn, channel.gmp, 1.0, channel.ck, channel.cf,
                                               cd, gbp, TEMP)
    assert math.sqrt(integral) / paper_run["total"] == pytest.approx(1, abs=0.02)


def test_channel_pulse_and_undershoot_against_the_linear_circuit(first_cut_run):
    # the first cut's 38 fF tail gives an undershoot near 13%, so the sense and size of the tail term show
    channel = first_cut()
    times, values = channel.pulse()
    predicted = equations.pulse_undershoot(times, values)
    simulated = equations.pulse_undershoot(first_cut_run["time"], first_cut_run["pulse"])
    assert predicted > 0.05
    assert predicted == pytest.approx(simulated, rel=0.03)
    peak = channel.peak()
    assert first_cut_run["pulse"].max() / CHARGE == pytest.approx(peak.value, rel=0.02)
    assert first_cut_run["time"][np.argmax(first_cut_run["pulse"])] == pytest.approx(peak.time, abs=2e-9)


def test_a_small_tail_leaves_the_kappa_term(first_cut_run):
    channel = first_cut(ct=5e-15)
    undershoot = equations.pulse_undershoot(*channel.pulse())
    floor = equations.undershoot(channel.gmn, channel.gmp, channel.cf, channel.ck)
    assert undershoot == pytest.approx(floor, rel=0.3)
