import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
ZERO_CELSIUS = 273.15


class EquationError(ValueError):
    pass


def number(name, value, *, zero=False, negative=False):
    """A finite float, refused with the parameter's name when missing, garbled or out of range."""
    if value is None:
        raise EquationError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise EquationError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise EquationError(f"{name} = {value} is not finite")
    if not negative and (value < 0 or (value == 0 and not zero)):
        raise EquationError(f"{name} = {value:g} must be {'zero or more' if zero else 'positive'}")
    return value


def kelvin(celsius):
    value = number("temperature", celsius, zero=True, negative=True) + ZERO_CELSIUS
    if value <= 0:
        raise EquationError(f"temperature {celsius:g} C is below absolute zero")
    return value


def thermal_voltage(temp):
    return BOLTZMANN * number("temperature (K)", temp) / ELECTRON


def electrons(charge):
    return number("charge", charge, zero=True) / ELECTRON


def _frequency(frequency):
    values = np.asarray(frequency, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise EquationError("frequencies must be finite and positive")
    return values


# GAIN STAGE, (1) AND (2)
def gain_stage(frequency, a0, f0):
    """A(j 2 pi f) of the dominant-pole gain stage, (1)."""
    a0, f0 = number("A0", a0), number("f0", f0)
    return -a0 / (1 + 1j * _frequency(frequency) / f0)


def gain_bandwidth(a0, f0):
    return number("A0", a0) * number("f0", f0)


def gain_bandwidth_from_gm(gm, cz):
    return number("gm", gm) / (2 * math.pi * number("C_Z", cz))


def output_capacitance(gm, gbp):
    """C_Z that gives the GBP with the input device's gm, (2)."""
    return number("gm", gm) / (2 * math.pi * number("GBP", gbp))


def decibels(gain):
    return 20 * math.log10(number("gain", gain))


def from_decibels(db):
    return 10 ** (number("gain (dB)", db, zero=True, negative=True) / 20)


# TRANSFER FUNCTION, (3)
def time_constants(gmn, gmp, ck, cf, cd, gbp):
    """tau1, tau2 and tau3 of (3); cd is C'_D."""
    gmn, gmp, ck, cf, cd, gbp = _paper(gmn, gmp, ck, cf, cd, gbp)
    return ck / gmp, 2 * cf / gmn, (cd + cf) / (2 * math.pi * cf * gbp)


def transfer(frequency, gmn, gmp, ck, cf, cd, gbp):
    """F(j 2 pi f) = Vo/Q of (3), in V/C."""
    tau1, tau2, tau3 = time_constants(gmn, gmp, ck, cf, cd, gbp)
    s = 2j * math.pi * _frequency(frequency)
    return 2 * ck / (gmn * gmp) * s / ((1 + s * tau1) * (1 + s * tau2) * (1 + s * tau3))


def _paper(gmn, gmp, ck, cf, cd, gbp):
    return (number("gm_n", gmn), number("gm_p", gmp), number("C_K", ck), number("C_F", cf),
            number("C'_D", cd, zero=True), number("GBP", gbp))


# CHARGE SENSITIVITY, (4) TO (6)
def h1_argument(gmn, cf, cd, gbp):
    """x of (5), which is tau3/tau2."""
    gmn, cf, cd, gbp = number("gm_n", gmn), number("C_F", cf), number("C'_D", cd, zero=True), number("GBP", gbp)
    return gmn * (cd + cf) / (4 * math.pi * cf ** 2 * gbp)


def h1(gmn, cf, cd, gbp):
    x = h1_argument(gmn, cf, cd, gbp)
    if x >= 1:
        raise EquationError(f"x = {x:.4g} in (5) is not below 1: the rise (tau3) is not faster than the "
                            f"return (tau2), so (4) does not hold")
    return x * (1 + math.log(1 / x))


def h2(gmn, gmp, cf, ck):
    return 2 * number("gm_p", gmp) * number("C_F", cf) / (number("gm_n", gmn) * number("C_K", ck))


def charge_sensitivity(gmn, gmp, ck, cf, cd, gbp):
    """G_Q of (4), in V/C."""
    return (1 - h1(gmn, cf, cd, gbp) - h2(gmn, gmp, cf, ck)) / number("C_F", cf)


@dataclasses.dataclass(frozen=True)
class Peak:
    value: float
    time: float


def transfer_peak(gmn, gmp, ck, cf, cd, gbp):
    """Peak of the inverse Laplace transform of (3), found numerically: G_Q in V/C and the peaking time."""
    tau1, tau2, tau3 = time_constants(gmn, gmp, ck, cf, cd, gbp)
    gain = 2 * ck / (gmn * gmp)
    # cascade 1/(1 + s tau3), 1/(1 + s tau2), s/(1 + s tau1); the output is the last state's derivative
    a = np.array([[-1 / tau3, 0, 0], [1 / tau2, -1 / tau2, 0], [0, 1 / tau1, -1 / tau1]])
    start = np.array([1 / tau3, 0, 0])
    output = gain * np.array([0, 1 / tau1, -1 / tau1])
    return impulse_peak(a, start, output)


def hierarchy(gmn, gmp, ck, cf, cd, gbp):
    """How far (4) is from the numerical peak of (3), beside the ratios it assumes to be large."""
    tau1, tau2, tau3 = time_constants(gmn, gmp, ck, cf, cd, gbp)
    exact = transfer_peak(gmn, gmp, ck, cf, cd, gbp).value
    closed = charge_sensitivity(gmn, gmp, ck, cf, cd, gbp)
    ratios = {"tau1_tau2": tau1 / tau2, "tau2_tau3": tau2 / tau3}
    return {**ratios, "least": min(ratios, key=ratios.get), "closed": closed, "exact": exact,
            "error": closed / exact - 1}


# NUMERICAL RESPONSE
def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result = term = np.eye(len(matrix))
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _time_span(a):
    rates = np.abs(np.linalg.eigvals(a))
    rates = rates[rates > 0]
    if rates.size == 0 or not np.all(np.isfinite(rates)):
        raise EquationError("the model has no finite time constant")
    return 1e-3 / rates.max(), 30 / rates.min()


def impulse(a, start, output, *, per_decade=200):
    """Times and output of dx/dt = a x with x(0+) = start, from a thousandth of the fastest time constant
    to thirty times the slowest, on uniform steps within each decade."""
    first, last = _time_span(a)
    times, values = [0.0], [float(output @ start)]
    state, now = np.array(start, dtype=float), 0.0
    edge = first
    while now < last:
        span = edge - now
        count = per_decade if now > 0 else 1
        step = expm(a * (span / count))
        for _ in range(count):
            state = step @ state
            now += span / count
            times.append(now)
            values.append(float(output @ state))
        edge *= 10
    return np.array(times), np.array(values)


def impulse_peak(a, start, output):
    times, values = impulse(a, start, output)
    if not np.all(np.isfinite(values)):
        raise EquationError("the impulse response is not finite")
    index = int(np.argmax(values))
    if index == 0 or index == len(values) - 1:
        raise EquationError("the impulse response has no peak inside the time span")
    left, right = times[index - 1], times[index + 1]
    base = expm(a * left) @ np.asarray(start, dtype=float)

    def value(t):
        return float(output @ (expm(a * (t - left)) @ base))

    # golden section between the neighbours of the largest sample
    ratio = (math.sqrt(5) - 1) / 2
    low, high = left, right
    for _ in range(60):
        one, two = high - ratio * (high - low), low + ratio * (high - low)
        if value(one) < value(two):
            low = one
        else:
            high = two
    time = (low + high) / 2
    return Peak(value(time), time)


# NOISE, (13) TO (19)
def series_density(gm, gamma, temp):
    """de_n^2/df of (13), V^2/Hz."""
    return 4 * BOLTZMANN * number("temperature (K)", temp) * number("gamma", gamma) / number("gm", gm)


def parallel_density(gm, gamma, temp):
    """di_n^2/df of (14), A^2/Hz."""
    return 4 * BOLTZMANN * number("temperature (K)", temp) * number("gamma", gamma) * number("gm", gm)


def output_noise_closed(gm, gamma_n, gmn, gmp, gamma_p, ck, cf, cd, gbp, temp):
    """Mean square output noise of (16), V^2."""
    gmn, gmp, ck, cf, cd, gbp = _paper(gmn, gmp, ck, cf, cd, gbp)
    kappa = gmp / gmn
    series = math.pi * number("gamma_n", gamma_n) / number("gm", gm) * (cd + cf) * gbp
    return (2 * BOLTZMANN * number("temperature (K)", temp) / cf * (series + number("gamma_p", gamma_p) * kappa)
            / (1 + 2 * kappa * cf / ck))


def output_noise_integral(gm, gamma_n, gmn, gmp, gamma_p, ck, cf, cd, gbp, temp, *, per_decade=100):
    """Mean square output noise of (15) with F(s) of (3), integrated numerically, V^2."""
    tau = time_constants(gmn, gmp, ck, cf, cd, gbp)
    series = series_density(gm, gamma_n, temp)
    parallel = parallel_density(gmp, gamma_p, temp)
    frequencies = band(1 / (2 * math.pi * max(tau)) * 1e-4, 1 / (2 * math.pi * min(tau)) * 1e4, per_decade)
    omega = 2 * math.pi * frequencies
    density = (np.abs(transfer(frequencies, gmn, gmp, ck, cf, cd, gbp)) ** 2
               * (omega ** 2 * (cd + cf) ** 2 * series + parallel))
    return integrate(frequencies, density)


def enc0_squared(gm, gamma_n, gmn, gmp, gamma_p, ck, cf, cd, gbp, temp):
    """ENC_0^2 of (19), C^2."""
    return output_noise_closed(gm, gamma_n, gmn, gmp, gamma_p, ck, cf, cd, gbp, temp) * number("C_F", cf) ** 2


def enc_closed(gm, gamma_n, gmn, gmp, gamma_p, ck, cf, cd, gbp, temp):
    """ENC of (18), C."""
    return math.sqrt(enc0_squared(gm, gamma_n, gmn, gmp, gamma_p, ck, cf, cd, gbp, temp)
                     * (1 + 2 * h1(gmn, cf, cd, gbp)))


def enc(output_noise, gq):
    """ENC of (17) from the mean square output noise (V^2) and G_Q (V/C), C."""
    return math.sqrt(number("output noise", output_noise, zero=True)) / number("G_Q", gq)


def band(low, high, per_decade):
    low, high = number("lowest frequency", low), number("highest frequency", high)
    if high <= low:
        raise EquationError(f"the band {low:g} Hz to {high:g} Hz is empty")
    count = max(2, math.ceil(math.log10(high / low) * per_decade) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(frequencies, density):
    """Trapezoid rule in the logarithm of frequency."""
    frequencies, density = np.asarray(frequencies), np.asarray(density)
    if not np.all(np.isfinite(density)):
        raise EquationError("the noise density is not finite")
    weighted = density * frequencies
    return float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(np.log(frequencies))))


# EXTENSIONS: SOURCES OF NOISE
def input_capacitance(cdet, cin, cprotect=0.0):
    """C'_D: detector, amplifier input and input protection."""
    return number("C_D", cdet, zero=True) + number("C_in", cin, zero=True) + number("C_protect", cprotect, zero=True)


def resistor_density(resistance, temp):
    """4kTR of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * number("temperature (K)", temp) * number("R", resistance, zero=True)


def shot_density(current):
    """2qI, A^2/Hz."""
    return 2 * ELECTRON * number("current", current, zero=True)


def flicker_density(frequency, at_1k, exponent):
    """A flicker density given at 1 kHz, at other frequencies."""
    return number("flicker density at 1 kHz", at_1k, zero=True) * (1e3 / _frequency(frequency)) ** number(
        "flicker exponent", exponent)


def referred_density(gm_input, drain_density):
    """A drain noise current density (A^2/Hz) referred to the gate of the input device, V^2/Hz."""
    return number("drain noise density", drain_density, zero=True) / number("gm of the input device", gm_input) ** 2


def thermal_factor(drain_density, gm, temp):
    """gamma = S_id / (4 k T gm)."""
    return number("drain noise density", drain_density) / (4 * BOLTZMANN * number("temperature (K)", temp)
                                                          * number("gm", gm))


def slope_factor(gm_id, temp):
    """n from the weak-inversion gm/ID, which is 1/(n U_T)."""
    return 1 / (number("gm/ID", gm_id) * thermal_voltage(temp))


# EXTENSIONS: BASELINE AND RECOVERY
def kappa(gmn, gmp):
    return number("gm_p", gmp) / number("gm_n", gmn)


def undershoot(gmn, gmp, cf, ck):
    """Baseline undershoot after a pulse, as a fraction of its height: 2 kappa_g C_F / C_K."""
    return 2 * kappa(gmn, gmp) * number("C_F", cf) / number("C_K", ck)


def pulse_undershoot(times, output):
    """Largest fall below the baseline after the peak, as a fraction of the peak, for a pulse from zero."""
    values = np.asarray(output, dtype=float)
    if len(times) != len(values) or len(values) < 3 or not np.all(np.isfinite(values)):
        raise EquationError("the pulse needs three or more finite points, one a time")
    top = int(np.argmax(values))
    height = values[top]
    if height <= 0 or top == len(values) - 1:
        raise EquationError("the pulse has no peak to measure an undershoot from")
    return max(0.0, -float(values[top:].min()) / height)


def undershoot_time_constant(ck, gmp):
    return number("C_K", ck) / number("gm_p", gmp)


def linear_limit(cf, temp):
    """Charge above which the Krummenacher pair leaves its linear region, 3 v_T C_F."""
    return 3 * thermal_voltage(temp) * number("C_F", cf)


def return_time(height, ik, gmn, cf, level):
    """Time for the output to fall from height to level (volts above the baseline).

    The pair steers I_K tanh(v/V_S) with V_S = I_K/gm_n, so C_F discharges at (I_K/2) tanh(v/V_S): the
    constant slope I_K/(2 C_F) of (9) far above V_S and the exponential of (8) close to the baseline.
    """
    height, ik, gmn, cf = number("pulse height", height), number("I_K", ik), number("gm_n", gmn), number("C_F", cf)
    level = number("level", level)
    if level >= height:
        raise EquationError(f"the level {level:g} V is not below the pulse height {height:g} V")
    scale = ik / gmn
    return 2 * cf / gmn * (_log_sinh(height / scale) - _log_sinh(level / scale))


def _log_sinh(x):
    # ln sinh x without overflow for large x
    return x + math.log1p(-math.exp(-2 * x)) - math.log(2) if x > 1 else math.log(math.sinh(x))


def recovery_time(height, ik, gmn, gmp, cf, ck, peaking, *, band_fraction=0.01):
    """Last exit from the band of +-band_fraction of the pulse height around the baseline, after the peak
    at the peaking time; an undershoot larger than the band decays with C_K/gm_p."""
    band_fraction = number("band", band_fraction)
    time = number("peaking time", peaking, zero=True) + return_time(height, ik, gmn, cf, band_fraction * height)
    depth = undershoot(gmn, gmp, cf, ck)
    if depth > band_fraction:
        time += undershoot_time_constant(ck, gmp) * math.log(depth / band_fraction)
    return time


# TIME OVER THRESHOLD, (10) TO (12)
def time_over_threshold(charge, threshold, cf, ik):
    """ToT of (10) for a charge, the threshold voltage and the return current."""
    charge, threshold = number("charge", charge), number("threshold", threshold, zero=True)
    cf, ik = number("C_F", cf), number("I_K", ik)
    if charge <= threshold * cf:
        raise EquationError(f"a charge of {electrons(charge):.0f} e- does not cross a threshold of "
                            f"{electrons(threshold * cf):.0f} e-")
    return 2 * (charge - threshold * cf) / ik


def krummenacher_current(charge_max, tot_max):
    """I_K of (11)."""
    return 2 * number("Q_MAX", charge_max) / number("ToT_MAX", tot_max)


def clock_period(tot_max, bits=5, edges=2):
    """T_ToT of (12): a counter of the given bits that counts on that many clock edges a period."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise EquationError(f"bits must be a whole number of at least 1, not {bits!r}")
    if edges not in (1, 2):
        raise EquationError(f"a counter counts on one or two edges, not {edges!r}")
    return edges * number("ToT_MAX", tot_max) / 2 ** bits


def feedback_capacitance(charge_max, swing):
    """C_F that maps Q_MAX onto the output range: Q_MAX / Delta V_MAX."""
    return number("Q_MAX", charge_max) / number("Delta V_MAX", swing)


# SMALL NETWORKS BEHIND A SOURCE
def network_response(frequency, g, c, injection, output_g, output_c=None, direct=0.0):
    """Output current of a linear network, output_g V + s output_c V + direct, for a unit current injected
    with the given weights, where (G + sC) V = injection and G and C hold the currents leaving each node."""
    frequencies = _frequency(frequency)
    g, c = np.asarray(g, dtype=float), np.asarray(c, dtype=float)
    injection, output_g = np.asarray(injection, dtype=float), np.asarray(output_g, dtype=float)
    output_c = np.zeros(len(g)) if output_c is None else np.asarray(output_c, dtype=float)
    s = 2j * math.pi * frequencies
    y = g[None, :, :] + s[:, None, None] * c[None, :, :]
    right = np.broadcast_to(injection.astype(complex), (len(s), len(g)))[:, :, None]
    voltages = np.linalg.solve(y, right)[:, :, 0]
    return voltages @ output_g + s * (voltages @ output_c) + direct


# THE CHANNEL AS A LINEAR CIRCUIT
@dataclasses.dataclass(frozen=True)
class Noise:
    """A noise source: a current density (A^2/Hz) injected with the given weights at the nodes, or a voltage
    density (V^2/Hz) at the gate of the input device for the node 'gate'. A weight is a number or a function
    of frequency that returns complex weights, for a source that reaches the nodes through a network of its
    own. A corner above zero passes it through a first-order low-pass, as a bias node with its filter
    capacitor does."""
    name: str
    nodes: tuple
    white: float = 0.0
    flicker: float = 0.0
    exponent: float = 1.0
    corner: float = 0.0

    def density(self, frequency):
        white = number(f"{self.name}: white density", self.white, zero=True)
        frequency = _frequency(frequency)
        value = np.full(np.shape(frequency), white)
        if self.flicker != 0:
            value = value + flicker_density(frequency, self.flicker, self.exponent)
        if self.corner != 0:
            value = value / (1 + (frequency / number(f"{self.name}: corner", self.corner)) ** 2)
        return value


@dataclasses.dataclass(frozen=True)
class Channel:
    """The CSA of Fig. 1 as a linear circuit: the gain stage as gm with output conductance gm/A0 and C_Z on
    the output, C_F, the Krummenacher pair M1 and M2 (gm_n each) with M3 (gm_p) driven from node K, and a
    series resistor rs from the detector node to the amplifier input when rs > 0.

    cin is the capacitance on the amplifier input and cdet the one on the detector node; with rs = 0 the two
    nodes are one and C'_D = cdet + cin. cz is dQ/dV of the output, M2's gate included.

    With ct > 0 the pair's common source (the tail) is a node of its own: ct is its dQ/dV, gmbs_n the body
    effect of each pair device, and the charge of the model's devices couples it to three nodes, which is
    not reciprocal. c_out_tail is -dQ_out/dV_tail (M2's gate on the output), c_tail_out is -dQ_tail/dV_out
    (M2's source charge), c_in_tail is dQ_in/dV_tail (M1's drain charge) and c_k_tail is dQ_k/dV_tail (M2's
    drain charge). With ct = 0 the tail follows half of the output at once, which steers gm_n/2 of current
    each way as in (3).
    """
    gm: float
    a0: float
    cz: float
    cf: float
    cin: float
    cdet: float
    gmn: float
    gmp: float
    ck: float
    rs: float = 0.0
    ct: float = 0.0
    gmbs_n: float = 0.0
    c_out_tail: float = 0.0
    c_tail_out: float = 0.0
    c_in_tail: float = 0.0
    c_k_tail: float = 0.0
    temp: float = 300.15
    noise: tuple = ()

    def __post_init__(self):
        for name in ("gm", "a0", "cz", "cf", "gmn", "gmp", "ck", "temp"):
            number(name, getattr(self, name))
        for name in ("cin", "cdet", "rs", "ct", "gmbs_n"):
            number(name, getattr(self, name), zero=True)
        couplings = ("c_out_tail", "c_tail_out", "c_in_tail", "c_k_tail")
        for name in couplings:
            number(name, getattr(self, name), negative=True)
        if self.rs > 0 and self.cdet == 0:
            raise EquationError("a series resistor needs a capacitance on the detector node")
        if self.cin + (self.cdet if self.rs == 0 else 0) == 0:
            raise EquationError("the amplifier input has no capacitance")
        if self.ct == 0 and (self.gmbs_n > 0 or any(getattr(self, name) != 0 for name in couplings)):
            raise EquationError("gmbs_n and the tail's couplings need the tail node, which ct = 0 leaves out")
        for source in self.noise:
            if not isinstance(source, Noise):
                raise EquationError(f"{source!r} is not a noise source")
            for node, _ in source.nodes:
                if node not in ("gate", "in", "out", "k", "det", "tail"):
                    raise EquationError(f"{source.name}: no node {node!r}")

    @property
    def nodes(self):
        return ("in", "out", "k") + (("det",) if self.rs > 0 else ()) + (("tail",) if self.ct > 0 else ())

    def index(self, node):
        if node == "det" and self.rs == 0:
            node = "in"
        return self.nodes.index(node)

    def injections(self, source):
        """A source's weights at the nodes of the model; without a tail node, current into the tail divides
        equally between the sources of M1 and M2, which is half into the input and half into node K."""
        weights = []
        for node, weight in source.nodes:
            if node == "tail" and self.ct == 0:
                weights += [("in", weight / 2), ("k", weight / 2)]
            else:
                weights.append((node, weight))
        return weights

    def matrices(self):
        """Conductance and capacitance matrices, with currents leaving each node."""
        size = len(self.nodes)
        g, c = np.zeros((size, size)), np.zeros((size, size))
        i, o, k = 0, 1, 2
        cin = self.cin + (self.cdet if self.rs == 0 else 0)
        c[i, i] += cin + self.cf
        c[o, o] += self.cz + self.cf
        c[i, o] -= self.cf
        c[o, i] -= self.cf
        c[k, k] += self.ck
        g[o, o] += self.gm / self.a0
        g[o, i] += self.gm
        # M3 sources less into the input as node K rises
        g[i, k] += self.gmp
        if self.ct == 0:
            # M1 sinks gm_n/2 v_out less from the input, M2 as much more from node K
            g[i, o] -= self.gmn / 2
            g[k, o] += self.gmn / 2
        else:
            t = self.index("tail")
            source = self.gmn + self.gmbs_n
            # M1 from the input into the tail, gate at AC ground
            g[i, t] -= source
            g[t, t] += source
            # M2 from node K into the tail, gate on the output
            g[k, o] += self.gmn
            g[k, t] -= source
            g[t, o] -= self.gmn
            g[t, t] += source
            c[t, t] += self.ct
            c[o, t] -= self.c_out_tail
            c[t, o] -= self.c_tail_out
            c[i, t] += self.c_in_tail
            c[k, t] += self.c_k_tail
        if self.rs > 0:
            d = self.index("det")
            c[d, d] += self.cdet
            g[i, i] += 1 / self.rs
            g[d, d] += 1 / self.rs
            g[i, d] -= 1 / self.rs
            g[d, i] -= 1 / self.rs
        return g, c

    def impedances(self, frequency):
        """Z[f, out, node]: output voltage for a unit current into each node."""
        frequencies = _frequency(frequency)
        g, c = self.matrices()
        y = g[None, :, :] + 2j * math.pi * frequencies[:, None, None] * c[None, :, :]
        return np.linalg.inv(y)[:, 1, :]

    def response(self, frequency):
        """Vo/Q for collected electrons, V/C: the charge arrives on the detector node as negative current."""
        return -self.impedances(frequency)[:, self.index("det")]

    def state_space(self):
        g, c = self.matrices()
        inverse = np.linalg.inv(c)
        start = np.zeros(len(self.nodes))
        start[self.index("det")] = -1.0
        output = np.zeros(len(self.nodes))
        output[1] = 1.0
        return -inverse @ g, inverse @ start, output

    def peak(self):
        """G_Q as the peak of the output for a unit charge (V/C), and the peaking time."""
        return impulse_peak(*self.state_space())

    def pulse(self):
        """Times and output for a unit charge."""
        return impulse(*self.state_space())

    def sources(self):
        sources = list(self.noise)
        if self.rs > 0:
            sources.append(Noise("series resistor", (("in", 1.0), ("det", -1.0)),
                                 white=4 * BOLTZMANN * self.temp / self.rs))
        return sources

    def gain(self, frequency, source):
        """|output / source|^2 for a noise source."""
        frequencies = _frequency(frequency)
        z = self.impedances(frequencies)
        total = np.zeros(len(z), dtype=complex)
        for node, weight in self.injections(source):
            if callable(weight):
                weight = weight(frequencies)
            if node == "gate":
                # a voltage at the gate drives gm into the output node, which leaves it
                total += -self.gm * weight * z[:, 1]
            else:
                total += weight * z[:, self.index(node)]
        return np.abs(total) ** 2

    def output_noise(self, low=1.0, high=1e10, per_decade=100):
        """Mean square output noise of each source over the band, V^2."""
        frequencies = band(low, high, per_decade)
        return {source.name: integrate(frequencies, self.gain(frequencies, source) * source.density(frequencies))
                for source in self.sources()}

    def output_spectrum(self, frequency):
        frequencies = _frequency(frequency)
        return {source.name: self.gain(frequencies, source) * source.density(frequencies)
                for source in self.sources()}

    def enc(self, low=1.0, high=1e10, per_decade=100, peak=None):
        """ENC in electrons, with each source's share of ENC^2 and G_Q from the peak (found here unless given)."""
        noise = self.output_noise(low, high, per_decade)
        gq = (peak or self.peak()).value
        total = sum(noise.values())
        if total <= 0:
            raise EquationError("the channel has no noise source")
        terms = {name: math.sqrt(value) / gq / ELECTRON for name, value in noise.items()}
        shares = {name: value / total for name, value in noise.items()}
        return {"enc_e": math.sqrt(total) / gq / ELECTRON, "terms_e": terms, "shares": shares,
                "output_noise_v2": total, "gq": gq}
