import dataclasses
import math
import re
from pathlib import Path

from meadow import netlist, operating, pdk, predict, reduce, spice
from meadow import design as designs

EXTRACTED = "build/reduced/csa.spice"
TABLES = "build/tables"
LIMITS = "signoff/csa.limits.toml"
CORNER = "tt"
DIGITS = 4
SPOT_HZ = 1e6  # the gain-bandwidth product of the dominant pole is read here
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|abort|\bfailed\b|singular|no such vector", re.IGNORECASE)
WARNING = re.compile(r"^warning", re.IGNORECASE)

# pair and tail devices found in the extracted netlist by their nets: kind, gate, drain and source
PROBES = {
    "tail_na": ("nfet", "kb", {"tail", "vss"}),
    "m1_na": ("nfet", "vref", {"in", "tail"}),
}
NODES = {"node_k_v": "xdut.nk"}
MEASURED = ("baseline_v", "in_v", "ibias_v", "ikrum_v", "idd_ua", "gain_db", "gain_1meg_db", "gbp_mhz", "shift_mv")


class ModelError(designs.DesignError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameter:
    name: str
    value: float
    source: str


def significant(value, digits=DIGITS):
    return float(f"{value:.{digits - 1}e}")


# MEASUREMENT
def probes(path, cell):
    """ngspice paths of the tail sink and of M1's fingers in an extracted netlist, found by their nets."""
    kit = pdk.kit()
    models = {model: kind for kind, model in kit.devices.items()}
    _, body = netlist.subcircuit(designs.read_text(path, "extracted netlist", ModelError), cell, ModelError,
                                 str(path))
    found = {name: [] for name in PROBES}
    for _, line in body:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x") or len(words) != 6 or words[5] not in models:
            continue
        drain, gate, source = (reduce.piece_net(word) for word in words[1:4])
        for name, (kind, wanted_gate, ends) in PROBES.items():
            if models[words[5]] == kind and gate == wanted_gate and {drain, source} == ends:
                found[name].append(f"m.xdut.{words[0].lower()}.m{words[5]}")
    missing = [name for name, paths in found.items() if not paths]
    if missing:
        raise ModelError(f"{path}: no device for {', '.join(missing)} (by the nets of M13 and M1)")
    return found


def deck(design, corner, header, *, what, currents=(), nodes=()):
    template = netlist.environment().get_template("veriloga_measure.sp.j2")
    return template.render(cell=design.cell, what=what, corner=corner, header=header,
                           ibias=f"{design.ibias_na:g}n", ikrum=f"{design.ikrum_na:g}n",
                           currents=list(currents), nodes=list(nodes))


def run(folder, text, init, name="measure"):
    """The output of one batch ngspice run of a deck in folder, with init as its .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join([*init, "set num_threads=1"]) + "\n")
    (folder / f"{name}.sp").write_text(text)
    # ngspice warns of each failed homotopy step on its way to an operating point, so warnings pass
    return spice.batch(folder, f"{name}.sp", ModelError, timeout=600, log=f"{name}.log", failed=ERROR_LINE,
                       excused=WARNING)


def parse(output, names, where="ngspice output"):
    """The figures of names printed as 'name = value', each exactly once and finite."""
    printed = {}
    for match in FIGURE.finditer(output):
        if match["name"] in names:
            printed.setdefault(match["name"], []).append(match["value"])
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise ModelError(f"{where}: expected one line '{name} = VALUE', found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise ModelError(f"{where}: unreadable {name}: {values[0]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{where}: {name} = {values[0]} is not a finite number")
        figures[name] = value
    return figures


def measure(design, corner, extracted, folder):
    """Figures of the extracted netlist at a corner from one ngspice run: operating point, open-loop gain
    and the shift of the baseline under the corner's leakage."""
    extracted = Path(extracted)
    if not extracted.is_file():
        raise ModelError(f"{extracted}: no extracted netlist (make extracted writes it)")
    kit = pdk.kit()
    found = probes(extracted, design.cell)
    header = [f".lib {kit.library_path()} {kit.check_corner(corner.process)}",
              f".include {extracted.resolve()}", f".temp {corner.temp:g}"]
    text = deck(design, corner, header, what=f"extracted {extracted.as_posix()}", currents=found.items(),
                nodes=NODES.items())
    output = run(folder, text, kit.init)
    return parse(output, [*MEASURED, *PROBES, *NODES], str(Path(folder) / "measure.log"))


# PARAMETERS
def open_loop(gm, tau, cout_total, cf, frequency):
    """-v(out)/v(in) of the model's gain stage: gm behind one pole at 1/(2 pi tau), into C_F and the output."""
    omega = 2 * math.pi * frequency
    return (gm / (1 + 1j * omega * tau) - 1j * omega * cf) / (1j * omega * cout_total)


def fit_gain_stage(gm, cf, spot_gain, unity_hz):
    """Total output capacitance and the second pole's time constant that give the measured gain at
    SPOT_HZ and unity gain at unity_hz."""
    if not SPOT_HZ < unity_hz:
        raise ModelError(f"unity gain at {unity_hz / 1e6:.4g} MHz lies below {SPOT_HZ / 1e6:g} MHz")
    tau, total = 0.0, None
    for _ in range(50):
        total = abs(open_loop(gm, tau, 1.0, cf, SPOT_HZ)) / spot_gain
        if abs(open_loop(gm, 0.0, total, cf, unity_hz)) < 1:
            raise ModelError(f"the gain at {SPOT_HZ / 1e6:g} MHz falls below unity before "
                             f"{unity_hz / 1e6:.4g} MHz with one pole, so no second pole fits")
        low, high = 0.0, 1.0 / (2 * math.pi * unity_hz) * 1e3
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if abs(open_loop(gm, middle, total, cf, unity_hz)) > 1 else (low, middle)
        if math.isclose(low, tau, rel_tol=1e-12):
            break
        tau = low
    return total, tau


def node_k_conductance(shift, leakage, tail, share, gmid_pair, gmid_m3):
    """DC conductance of node K that gives the measured shift of the baseline under leakage.

    M3 supplies the leakage, so node K falls by delta. The shift of the output steers extra current of the
    tail into M2, and node K's conductance carries that extra current at delta."""
    steer = math.tanh(gmid_pair * shift / 2 + math.atanh(1 - 2 * share))
    extra = tail * (1 + steer) / 2 - tail * (1 - share)
    delta = math.log((tail * (1 - steer) / 2 + leakage) / (tail * share)) / gmid_m3
    if shift <= 0 or extra <= 0 or delta <= 0:
        raise ModelError(f"a leakage of {leakage * 1e9:g} nA moves the baseline by {shift * 1e3:.4g} mV, "
                         f"which node K of the model cannot give (it needs a rise)")
    return extra / delta


def parameters(design, point, channel, corner, measured):
    """The model's parameters, each rounded, with its source."""
    devices = point.devices
    ibias, ikrum = design.ibias_na * 1e-9, design.ikrum_na * 1e-9
    gm4, cf = significant(devices["m4"].gm), significant(channel.cf)
    spot_gain = 10 ** (measured["gain_1meg_db"] / 20)
    total, tau = fit_gain_stage(gm4, cf, spot_gain, measured["gbp_mhz"] * 1e6)
    cout = total - corner.cload - cf
    if cout <= 0:
        raise ModelError(f"the measured gain needs {total * 1e15:.4g} fF on out, less than the bench's "
                         f"{corner.cload * 1e15:g} fF with C_F")
    tail, share = measured["tail_na"] * 1e-9, measured["m1_na"] / measured["tail_na"]
    if not 0 < share < 1:
        raise ModelError(f"M1 carries {measured['m1_na']:.4g} nA of a tail of {measured['tail_na']:.4g} nA")
    gmid_pair, gmid_m3 = significant(devices["m1"].gm_id), significant(devices["m3"].gm_id)
    gk = node_k_conductance(measured["shift_mv"] * 1e-3, corner.ileak, significant(tail), significant(share),
                            gmid_pair, gmid_m3)
    at = f"extracted netlist at {corner.name}"
    values = [
        ("REFERENCE PINS", None, None),
        ("ibias0", ibias, "design current out of ibias"),
        ("vsg_ibias", corner.vdd - measured["ibias_v"], f"vdd less v(ibias), op of the {at}"),
        ("gmid_ibias", devices["mpb"].gm_id, "gm/ID of MPB, equation layer"),
        ("ikrum0", ikrum, "design current out of ikrum (I_K)"),
        ("vsg_ikrum", corner.vdd - measured["ikrum_v"], f"vdd less v(ikrum), op of the {at}"),
        ("gmid_ikrum", devices["mkp"].gm_id, "gm/ID of MKP, equation layer"),
        ("GAIN STAGE", None, None),
        ("gm4", gm4, "gm of M4, equation layer"),
        ("a0", 10 ** (measured["gain_db"] / 20), f"open-loop gain at 1 Hz, ac of the {at}"),
        ("cout", cout, f"gives the gain at 1 MHz ({spot_gain:.4g}) of the {at} with C_F and the bench's "
                       f"{corner.cload * 1e15:g} fF"),
        ("tau", tau, f"second pole, gives unity gain at {measured['gbp_mhz']:.4g} MHz (GBP of the {at})"),
        ("cin", channel.cin, "C_in, equation layer"),
        ("gin", devices["m1"].gds + devices["m3"].gds, "drain conductance of M1 and M3, equation layer"),
        ("vin0", measured["in_v"], f"v(in), op of the {at}"),
        ("CHARGE GAIN", None, None),
        ("cf", cf, "C_F with the in-out coupling, equation layer"),
        ("vbase", measured["baseline_v"], f"baseline v(out), op of the {at}"),
        ("KRUMMENACHER NETWORK", None, None),
        ("tail_ratio", tail / ikrum, f"M13's current over I_K, op of the {at}"),
        ("share", share, f"M1's share of the tail, op of the {at}"),
        ("gmid_pair", gmid_pair, "gm/ID of M1, equation layer"),
        ("gmid_m3", gmid_m3, "gm/ID of M3, equation layer"),
        ("ck", channel.ck, "C_K with node K's wiring, equation layer"),
        ("vsg_k", corner.vdd - measured["node_k_v"], f"vdd less v(nk), op of the {at}"),
        ("gk", gk, f"gives the shift of {measured['shift_mv']:.4g} mV at {corner.ileak * 1e9:g} nA of leakage, "
                   f"leak of the {at}"),
        ("SUPPLY", None, None),
        ("idd0", measured["idd_ua"] * 1e-6, f"idd, op of the {at}"),
    ]
    return [name if value is None else Parameter(name, significant(value), source) for name, value, source in values]


# MODEL
BODY = """\
real ib, ik, gm, tail, steer;

analog begin
  // REFERENCE PINS
  ib = ibias0 * limexp(gmid_ibias * (V(vdd, ibias) - vsg_ibias));
  ik = ikrum0 * limexp(gmid_ikrum * (V(vdd, ikrum) - vsg_ikrum));
  I(vdd, ibias) <+ ib;
  I(vdd, ikrum) <+ ik;

  // GAIN STAGE
  gm = gm4 * ib / ibias0;
  I(pole, vss) <+ gm4 * (V(pole, vss) - V(in, vss) + vin0) + gm4 * tau * ddt(V(pole, vss));
  I(out, vss) <+ gm * V(pole, vss) + gm / a0 * (V(out, vss) - vbase) + cout * ddt(V(out, vss));
  I(in, vss) <+ cin * ddt(V(in, vss)) + gin * (V(in, vss) - vin0);
  I(in, out) <+ cf * ddt(V(in, out));

  // KRUMMENACHER NETWORK
  tail = tail_ratio * ik;
  steer = tanh(gmid_pair * (V(out, vss) - vbase) / 2 + atanh(1 - 2 * share));
  I(in, vss) <+ tail * (1 - steer) / 2;  // M1
  I(k, vss) <+ tail * (1 + steer) / 2;  // M2
  I(vdd, k) <+ tail * (1 - share) + gk * (V(vdd, k) - vsg_k) + ck * ddt(V(vdd, k));  // M14
  I(vdd, in) <+ tail_ratio * ikrum0 * share * limexp(gmid_m3 * (V(vdd, k) - vsg_k));  // M3

  // SUPPLY
  I(vdd, vss) <+ (idd0 - ibias0 - (1 + tail_ratio) * ikrum0) * ib / ibias0;
end
endmodule
"""

LEFT_OUT = ("noise, mismatch, process corners and temperature, supply rejection, large-signal limits other "
            "than the Krummenacher return (output swing, slewing and the saturation of the cascodes), the "
            "input pad network, start-up, the capacitance of the reference pins, and the gain stage's poles above the "
            "second")


def render(design, entries, extracted):
    lines = [
        f"// Behavioural model of {design.cell} at {CORNER}; it leaves out {LEFT_OUT}.",
        f"// Written by python3 -m meadow views {design.source} (make views) from the design, the tables at "
        f"{CORNER} and ngspice runs of {extracted}. Do not edit.",
        '`include "disciplines.vams"',
        "",
        f"module {design.cell}(in, out, ibias, ikrum, vdd, vss);",
        "inout in, out, ibias, ikrum, vdd, vss;",
        "electrical in, out, ibias, ikrum, vdd, vss;",
        "electrical pole, k;  // gain-stage pole, node K",
    ]
    for entry in entries:
        if isinstance(entry, str):
            lines += ["", f"// {entry}"]
        else:
            lines.append(f"parameter real {entry.name} = {entry.value:.{DIGITS}g};  // {entry.source}")
    return "\n".join(lines) + "\n\n" + BODY


def write(design, output_dir, *, extracted=EXTRACTED, tables=TABLES, limits=LIMITS):
    output_dir, extracted = Path(output_dir), Path(extracted)
    if not extracted.is_file():
        raise ModelError(f"{extracted}: no extracted netlist (make extracted writes it)")
    corners = predict.corners(limits)
    if CORNER not in corners:
        raise ModelError(f"{limits} has no corner {CORNER!r}")
    corner = corners[CORNER]
    nfet, pfet = predict.tables_for(corner, tables)
    measured = measure(design, corner, extracted, output_dir / f"{design.cell}_va_run")
    point = operating.solve(design, nfet, pfet, vdd=corner.vdd, temp=corner.temp, corner=corner.name)
    channel = predict.channel(design, point, corner)
    entries = parameters(design, point, channel, corner, measured)
    path = output_dir / f"{design.cell}.va"
    path.write_text(render(design, entries, extracted.as_posix()))
    return path
