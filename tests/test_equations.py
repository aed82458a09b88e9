import math

import numpy as np
import pytest

from meadow import equations
from meadow.equations import BOLTZMANN, ELECTRON, EquationError

TEMP = 300.15
THERMAL_VOLTAGE = BOLTZMANN * TEMP / ELECTRON  # 25.865 mV


# THE PAPER'S OWN NUMBERS
def test_gain_bandwidth_from_a0_and_f0():
    # 76 dB is a gain of 10^3.8 = 6309.6, times 140 kHz
    assert equations.from_decibels(76) == pytest.approx(6309.57, rel=1e-5)
    assert equations.gain_bandwidth(equations.from_decibels(76), 140e3) == pytest.approx(883.34e6, rel=1e-5)


def test_output_capacitance_from_gm():
    # C_Z = 67 uA/V / (2 pi 883.34 MHz) = 12.07 fF
    gbp = equations.gain_bandwidth(equations.from_decibels(76), 140e3)
    assert equations.output_capacitance(67e-6, gbp) == pytest.approx(12.072e-15, rel=1e-3)
    assert equations.gain_bandwidth_from_gm(67e-6, 12.072e-15) == pytest.approx(gbp, rel=1e-3)


def test_gain_stage_is_three_decibels_down_at_f0():
    a0 = equations.from_decibels(76)
    value = equations.gain_stage(140e3, a0, 140e3)
    assert abs(value) == pytest.approx(a0 / math.sqrt(2), rel=1e-9)
    assert np.angle(value, deg=True) == pytest.approx(135.0)


def test_recovery_current_from_charge_and_time_over_threshold():
    # 2 x 30000 x 1.602e-19 C / 400 ns = 24.03 nA, the paper's "about 25 nA"
    current = equations.krummenacher_current(30e3 * ELECTRON, 400e-9)
    assert current == pytest.approx(24.03e-9, rel=1e-3)
    assert current == pytest.approx(25e-9, rel=0.05)


def test_feedback_capacitance_from_charge_and_swing():
    # 30000 x 1.602e-19 C / 450 mV = 10.68 fF, the paper's "about 10 fF"
    assert equations.feedback_capacitance(30e3 * ELECTRON, 0.45) == pytest.approx(10.68e-15, rel=1e-3)


def test_clock_period_of_a_dual_edge_five_bit_counter():
    # 400 ns = 2^5 T / 2, so T = 25 ns; a single-edge counter would need 12.5 ns
    assert equations.clock_period(400e-9) == pytest.approx(25e-9)
    assert equations.clock_period(400e-9, edges=1) == pytest.approx(12.5e-9)


def test_time_over_threshold_slope():
    # (10): 2 (Q - V_TH C_F)/I_K; with I_K = 25 nA each ke- adds 2 x 160.2 aC / 25 nA = 12.8 ns
    cf, ik = 10e-15, 25e-9
    threshold = 600 * ELECTRON / cf
    low = equations.time_over_threshold(10e3 * ELECTRON, threshold, cf, ik)
    high = equations.time_over_threshold(11e3 * ELECTRON, threshold, cf, ik)
    assert high - low == pytest.approx(12.82e-9, rel=1e-3)
    assert low == pytest.approx(2 * 9400 * ELECTRON / ik)


def paper_pair():
    """gm_n of M1 or M2 at I_K/2 in weak inversion, with I_K from (11) and a thin-oxide slope factor of 1.4."""
    ik = equations.krummenacher_current(30e3 * ELECTRON, 400e-9)
    return ik / 2 / (1.4 * THERMAL_VOLTAGE)


def test_halving_cf_raises_h1_about_four_times():
    # C'_D = 130 fF (C_D* of Section II), GBP = 883.34 MHz, gm_n = 12.02 nA / (1.4 x 25.865 mV) = 331.8 nS
    gmn = paper_pair()
    assert gmn == pytest.approx(331.8e-9, rel=1e-3)
    gbp = 883.34e6
    # x = gm_n (C'_D + C_F) / (4 pi C_F^2 GBP): 0.01121 at 20 fF and 0.04185 at 10 fF
    x_low = equations.h1_argument(gmn, 20e-15, 130e-15, gbp)
    x_high = equations.h1_argument(gmn, 10e-15, 130e-15, gbp)
    assert x_low == pytest.approx(0.01121, rel=2e-3)
    assert x_high == pytest.approx(0.04185, rel=2e-3)
    # the factor of four of Section II-A is that of x; with the logarithm of (5), h1 rises 2.84 times
    assert x_high / x_low == pytest.approx(4 * 140 / 150, rel=1e-9)
    h1_low = equations.h1(gmn, 20e-15, 130e-15, gbp)
    h1_high = equations.h1(gmn, 10e-15, 130e-15, gbp)
    assert h1_low == pytest.approx(0.01121 * (1 + math.log(1 / 0.01121)), rel=3e-3)
    assert h1_high / h1_low == pytest.approx(2.84, abs=0.02)


def test_charge_sensitivity_of_table_one():
    # 15 mV/ke- at 10 fF and 7.5 at 20 fF are the bare 1/C_F; (4) takes h1 and h2 off them
    gmn, gmp, ck, gbp = paper_pair(), paper_pair(), 430e-15, 883.34e6
    for cf, nominal in ((10e-15, 16.0e-3), (20e-15, 8.0e-3)):
        gq = equations.charge_sensitivity(gmn, gmp, ck, cf, 130e-15, gbp)
        bare = 1000 * ELECTRON / cf
        assert bare == pytest.approx(nominal, rel=0.01)
        h = equations.h1(gmn, cf, 130e-15, gbp) + equations.h2(gmn, gmp, cf, ck)
        assert gq * 1000 * ELECTRON == pytest.approx(bare * (1 - h))


def test_enc0_goes_with_the_root_of_cf():
    # Section II-E: ENC_0 is proportional to sqrt(C_F) while C_F is small against C'_D and C_K
    values = dict(gm=67e-6, gamma_n=1.0, gmn=3e-7, gmp=3e-7, gamma_p=1.0, ck=100e-12, cd=10e-12, gbp=883e6,
                  temp=TEMP)
    small = equations.enc0_squared(cf=10e-15, **values)
    large = equations.enc0_squared(cf=20e-15, **values)
    assert math.sqrt(large / small) == pytest.approx(math.sqrt(2), rel=2e-3)


def test_enc0_depends_on_gbp_over_gm_only():
    values = dict(gamma_n=1.0, gmn=3e-7, gmp=3e-7, gamma_p=1.0, ck=430e-15, cf=10e-15, cd=130e-15, temp=TEMP)
    one = equations.enc0_squared(gm=67e-6, gbp=883e6, **values)
    other = equations.enc0_squared(gm=2 * 67e-6, gbp=2 * 883e6, **values)
    assert one == pytest.approx(other, rel=1e-12)


def test_enc0_by_hand():
    # series term pi (1/67 uS) 140 fF 883.34 MHz = 5.80; feedback term 1; denominator 1 + 2 x 10/430
    # ENC_0^2 = 2 x 4.144e-21 J x 10 fF x 6.80 / 1.0465 = 5.386e-34 C^2, ENC_0 = 2.321e-17 C = 144.8 e-
    value = equations.enc0_squared(67e-6, 1.0, 3e-7, 3e-7, 1.0, 430e-15, 10e-15, 130e-15, 883.34e6, TEMP)
    series = math.pi / 67e-6 * 140e-15 * 883.34e6
    assert series == pytest.approx(5.799, rel=1e-3)
    assert math.sqrt(value) / ELECTRON == pytest.approx(144.8, rel=2e-3)


# TRANSFER FUNCTION AND PEAK
def test_transfer_function_by_hand():
    # far below every pole F = 2 C_K s / (gm_n gm_p): 2 x 430 fF x 2 pi 10 Hz / (0.3 uS)^2 = 600.4 V/C
    value = equations.transfer(10.0, 3e-7, 3e-7, 430e-15, 10e-15, 130e-15, 883e6)
    assert abs(value) == pytest.approx(600.4, rel=1e-3)
    assert np.angle(value, deg=True) == pytest.approx(90, abs=0.1)


def test_time_constants_by_hand():
    tau1, tau2, tau3 = equations.time_constants(3e-7, 2e-7, 430e-15, 10e-15, 130e-15, 883e6)
    assert tau1 == pytest.approx(430e-15 / 2e-7)
    assert tau2 == pytest.approx(2 * 10e-15 / 3e-7)
    assert tau3 == pytest.approx(140e-15 / (2 * math.pi * 10e-15 * 883e6))
    # x of (5) is tau3/tau2 and h2 of (6) is tau2/tau1
    assert equations.h1_argument(3e-7, 10e-15, 130e-15, 883e6) == pytest.approx(tau3 / tau2)
    assert equations.h2(3e-7, 2e-7, 10e-15, 430e-15) == pytest.approx(tau2 / tau1)


def test_peak_of_two_poles_by_hand():
    # with tau1 very long, (3) is (1/C_F) / ((1 + s tau2)(1 + s tau3)), whose peak is x^(x/(1-x)) / C_F
    gmn, cf, cd, gbp = 3e-7, 10e-15, 130e-15, 883e6
    x = equations.h1_argument(gmn, cf, cd, gbp)
    peak = equations.transfer_peak(gmn, 1e-12, 1.0, cf, cd, gbp)
    assert peak.value * cf == pytest.approx(x ** (x / (1 - x)), rel=1e-6)
    tau2, tau3 = 2 * cf / gmn, x * 2 * cf / gmn
    assert peak.time == pytest.approx(tau2 * tau3 / (tau2 - tau3) * math.log(tau2 / tau3), rel=1e-6)


def test_ideal_amplifier_peak_is_one_over_cf():
    # (7) and (8): with A0, f0 and C_K all large the response is Q/C_F exp(-gm_n t / 2 C_F)
    peak = equations.transfer_peak(3e-7, 1e-12, 1.0, 10e-15, 130e-15, 1e15)
    assert peak.value == pytest.approx(1 / 10e-15, rel=1e-4)


def test_equal_time_constants_have_a_peak():
    # tau2 = tau3 gives a double pole, which a partial-fraction inverse cannot take
    gmn, cf, cd = 3e-7, 10e-15, 130e-15
    tau2 = 2 * cf / gmn
    gbp = (cd + cf) / (2 * math.pi * cf * tau2)
    peak = equations.transfer_peak(gmn, 1e-12, 1.0, cf, cd, gbp)
    # (1/C_F) t/tau^2 exp(-t/tau) peaks at t = tau with 1/(e C_F)
    assert peak.time == pytest.approx(tau2, rel=1e-6)
    assert peak.value == pytest.approx(1 / (math.e * cf), rel=1e-6)


def test_closed_form_error_is_reported_where_the_hierarchy_fails():
    held = equations.hierarchy(3e-7, 3e-7, 10e-12, 10e-15, 130e-15, 10e9)
    assert held["tau1_tau2"] > 10 and held["tau2_tau3"] > 10
    assert abs(held["error"]) < 0.05
    # tau2/tau3 = 2.4: (4) is still a number, and its error is reported
    failed = equations.hierarchy(3e-7, 3e-7, 10e-12, 10e-15, 130e-15, 80e6)
    assert failed["tau2_tau3"] < 3
    assert failed["error"] < -0.3
    assert failed["least"] == "tau2_tau3"


def test_closed_form_error_at_the_papers_own_parameters():
    # tau1/tau2 = 21.5 and tau2/tau3 = 23.9 at 10 fF, yet (4) is 10.1% below the peak of (3)
    gmn = paper_pair()
    order = equations.hierarchy(gmn, gmn, 430e-15, 10e-15, 130e-15, 883.34e6)
    assert order["tau1_tau2"] == pytest.approx(21.5, rel=1e-3)
    assert order["tau2_tau3"] == pytest.approx(23.9, rel=2e-3)
    assert order["error"] == pytest.approx(-0.101, abs=0.003)


def test_least_ratio_in_both_orders():
    # tau1/tau2 the smaller one: small C_K
    small_ck = equations.hierarchy(3e-7, 3e-7, 50e-15, 10e-15, 130e-15, 10e9)
    assert small_ck["tau1_tau2"] < small_ck["tau2_tau3"]
    assert small_ck["least"] == "tau1_tau2"
    small_gbp = equations.hierarchy(3e-7, 3e-7, 10e-12, 10e-15, 130e-15, 300e6)
    assert small_gbp["tau2_tau3"] < small_gbp["tau1_tau2"]
    assert small_gbp["least"] == "tau2_tau3"


def test_expm_of_a_jordan_block():
    value = equations.expm([[-1.0, 1.0], [0.0, -1.0]])
    assert value == pytest.approx(np.array([[math.exp(-1), math.exp(-1)], [0, math.exp(-1)]]), rel=1e-12)
    stiff = equations.expm(np.diag([-1e9 * 1e-6, -1e3 * 1e-6]))
    assert stiff[0, 0] == pytest.approx(math.exp(-1e3), abs=1e-300)
    assert stiff[1, 1] == pytest.approx(math.exp(-1e-3), rel=1e-12)


# NOISE
def test_closed_noise_against_the_integral():
    # inside the hierarchy (16) and the numerical (15) agree within a per cent
    values = (67e-6, 1.0, 3e-7, 3e-7, 1.0, 430e-15, 10e-15, 130e-15, 883e6, TEMP)
    closed = equations.output_noise_closed(*values)
    integral = equations.output_noise_integral(*values)
    assert integral / closed == pytest.approx(1, abs=0.01)


def test_densities_by_hand():
    # 4kT = 1.6576e-20 J at 300.15 K
    assert equations.series_density(67e-6, 1.0, TEMP) == pytest.approx(1.6576e-20 / 67e-6, rel=1e-4)
    assert equations.parallel_density(3e-7, 0.5, TEMP) == pytest.approx(1.6576e-20 * 0.5 * 3e-7, rel=1e-4)
    assert equations.resistor_density(1e3, TEMP) == pytest.approx(1.6576e-17, rel=1e-4)
    # 2 x 1.602e-19 C x 10 nA
    assert equations.shot_density(10e-9) == pytest.approx(3.204e-27, rel=1e-3)
    assert equations.flicker_density(10.0, 1e-14, 1.0) == pytest.approx(1e-12)
    assert equations.referred_density(5e-5, 4e-20) == pytest.approx(1.6e-11)


def test_thermal_factor_and_slope_factor_by_hand():
    assert equations.thermal_factor(1.6576e-20 * 0.72 * 5e-5, 5e-5, TEMP) == pytest.approx(0.72, rel=1e-4)
    # gm/ID = 17.2 /V in weak inversion: n = 1 / (17.2 x 25.865 mV) = 2.248
    assert equations.slope_factor(17.2, TEMP) == pytest.approx(2.248, rel=1e-3)


def test_enc_from_noise_and_gain():
    # 1.62 mV rms at 12.78 mV/ke- is 126.8 e-
    gq = 12.78e-3 / (1000 * ELECTRON)
    assert equations.enc(1.62e-3 ** 2, gq) / ELECTRON == pytest.approx(126.76, rel=1e-3)


def test_series_resistor_seen_through_the_detector():
    # where omega Rs C_D is small, Rs acts as 4kTRs in series with C_D: |F|^2 omega^2 C_D^2 4kTRs
    channel = equations.Channel(gm=5e-5, a0=1e6, cz=50e-15, cf=10e-15, cin=60e-15, cdet=100e-15, gmn=1.8e-7,
                                gmp=5e-8, ck=1.5e-12, rs=1e3, temp=TEMP)
    frequency = np.array([1e6])
    source = channel.sources()[-1]
    assert source.name == "series resistor"
    value = channel.gain(frequency, source) * source.density(frequency)
    expected = (np.abs(channel.response(frequency)) ** 2 * (2 * math.pi * 1e6 * 100e-15) ** 2
                * equations.resistor_density(1e3, TEMP))
    assert value[0] == pytest.approx(expected[0], rel=1e-3)


def test_tail_node_tends_to_the_ideal_split():
    noise = (equations.Noise("m1", (("in", -1.0), ("tail", 1.0)), white=1e-27),
             equations.Noise("m13", (("tail", -1.0),), white=1e-27))
    values = dict(gm=5e-5, a0=1e6, cz=50e-15, cf=10e-15, cin=60e-15, cdet=100e-15, gmn=1.8e-7, gmp=5e-8,
                  ck=1.5e-12, temp=TEMP, noise=noise)
    ideal = equations.Channel(**values)
    tiny = equations.Channel(ct=1e-21, gmbs_n=7e-8, **values)
    frequency = np.logspace(2, 6, 9)
    assert np.abs(ideal.response(frequency)) == pytest.approx(np.abs(tiny.response(frequency)), rel=1e-4)
    for source in noise:
        assert ideal.gain(frequency, source) == pytest.approx(tiny.gain(frequency, source), rel=1e-4)
    # half of M1's noise reaches the input when the tail follows at once
    half = equations.Noise("half", (("in", -0.5), ("k", 0.5)), white=1e-27)
    assert ideal.gain(frequency, noise[0]) == pytest.approx(ideal.gain(frequency, half), rel=1e-12)


def test_channel_peak_tends_to_the_paper():
    # with a large A0 and C_Z and no tail node the channel's peak is that of (3)
    gmn, gmp, ck, cf, cd = 3e-7, 3e-7, 10e-12, 10e-15, 130e-15
    channel = equations.Channel(gm=20e-3, a0=1e8, cz=1e-12, cf=cf, cin=0.0, cdet=cd, gmn=gmn, gmp=gmp, ck=ck,
                                temp=TEMP)
    gbp = equations.gain_bandwidth_from_gm(20e-3, 1e-12)
    assert channel.peak().value == pytest.approx(equations.transfer_peak(gmn, gmp, ck, cf, cd, gbp).value, rel=0.02)


def test_enc_shares_add_up():
    noise = (equations.Noise("one", (("gate", 1.0),), white=3e-16),
             equations.Noise("two", (("in", 1.0),), white=1e-27, flicker=1e-26, exponent=0.9))
    channel = equations.Channel(gm=5e-5, a0=1e6, cz=50e-15, cf=10e-15, cin=60e-15, cdet=100e-15, gmn=1.8e-7,
                                gmp=5e-8, ck=1.5e-12, temp=TEMP, noise=noise)
    result = channel.enc()
    assert sum(result["shares"].values()) == pytest.approx(1)
    assert result["enc_e"] ** 2 == pytest.approx(sum(value ** 2 for value in result["terms_e"].values()))


# BASELINE AND RECOVERY
def test_undershoot_by_hand():
    # kappa_g = 51/182 = 0.280; 2 x 0.280 x 9.25 fF / 1.47 pF = 0.353%; C_K/gm_p = 1.47 pF / 51 nS = 28.8 us
    assert equations.undershoot(182e-9, 51e-9, 9.25e-15, 1.47e-12) == pytest.approx(3.527e-3, rel=1e-3)
    assert equations.undershoot_time_constant(1.47e-12, 51e-9) == pytest.approx(28.82e-6, rel=1e-3)


def test_linear_limit_by_hand():
    # 3 x 25.865 mV x 10 fF = 0.776 fC = 4843 e-
    assert equations.linear_limit(10e-15, TEMP) / ELECTRON == pytest.approx(4843, rel=1e-3)


def test_return_time_limits():
    cf, ik, gmn = 10e-15, 20e-9, 180e-9
    scale = ik / gmn
    # far above V_S = I_K/gm_n the slope is I_K/(2 C_F) of (9), less 2 C_F V_S ln 2 / I_K
    height = 100 * scale
    assert equations.return_time(height, ik, gmn, cf, 50 * scale) == pytest.approx(2 * cf * 50 * scale / ik, rel=1e-6)
    # far below it the decay is exp(-gm_n t / 2 C_F) of (8)
    small = 1e-3 * scale
    assert equations.return_time(small, ik, gmn, cf, small / 100) == pytest.approx(2 * cf / gmn * math.log(100),
                                                                                 rel=1e-5)


def test_recovery_adds_the_undershoot_only_past_the_band():
    args = dict(height=0.145, ik=20e-9, gmn=180e-9, cf=9.25e-15, peaking=40e-9)
    small = equations.recovery_time(gmp=50e-9, ck=1.47e-12, **args)
    base = 40e-9 + equations.return_time(0.145, 20e-9, 180e-9, 9.25e-15, 0.00145)
    assert small == pytest.approx(base)
    # 2 kappa_g C_F / C_K = 2% decays to 1% in C_K/gm_p ln 2
    gmp = 0.02 * 180e-9 * 0.5e-12 / (2 * 9.25e-15)
    large = equations.recovery_time(gmp=gmp, ck=0.5e-12, **args)
    assert large == pytest.approx(base + 0.5e-12 / gmp * math.log(2), rel=1e-9)


# REFUSALS
def test_x_at_one_is_refused():
    gmn, cf, cd = 3e-7, 10e-15, 130e-15
    gbp = gmn * (cd + cf) / (4 * math.pi * cf ** 2)
    with pytest.raises(EquationError, match="not below 1"):
        equations.h1(gmn, cf, cd, gbp)
    with pytest.raises(EquationError, match="not below 1"):
        equations.h1(gmn, cf, cd, gbp * 0.9999)
    assert equations.h1(gmn, cf, cd, gbp * 1.0001) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(EquationError, match="not below 1"):
        equations.charge_sensitivity(gmn, 3e-7, 430e-15, cf, cd, gbp)


@pytest.mark.parametrize("value", [0.0, -10e-15, None, "10f", float("nan"), float("inf"), True])
def test_a_bad_capacitance_is_refused(value):
    with pytest.raises(EquationError, match="C_F"):
        equations.charge_sensitivity(3e-7, 3e-7, 430e-15, value, 130e-15, 883e6)


@pytest.mark.parametrize("value", [0.0, -25e-9, None])
def test_a_bad_current_is_refused(value):
    with pytest.raises(EquationError, match="I_K"):
        equations.return_time(0.1, value, 180e-9, 10e-15, 0.001)
    with pytest.raises(EquationError, match="current"):
        equations.shot_density(-1e-9 if value is not None else None)


def test_a_missing_parameter_is_refused():
    with pytest.raises(TypeError):
        equations.time_constants(3e-7, 3e-7, 430e-15, 10e-15, 130e-15)
    with pytest.raises(EquationError, match="gm_p is missing"):
        equations.h2(3e-7, None, 10e-15, 430e-15)


def test_a_bad_channel_is_refused():
    values = dict(gm=5e-5, a0=1e6, cz=50e-15, cf=10e-15, cin=60e-15, cdet=100e-15, gmn=1.8e-7, gmp=5e-8,
                  ck=1.5e-12, temp=TEMP)
    for name, value in (("cz", 0.0), ("ck", -1e-12), ("gmn", None), ("a0", "large")):
        with pytest.raises(EquationError, match=name):
            equations.Channel(**{**values, name: value})
    with pytest.raises(EquationError, match="detector node"):
        equations.Channel(**{**values, "rs": 1e3, "cdet": 0.0})
    with pytest.raises(EquationError, match="no node"):
        equations.Channel(**values, noise=(equations.Noise("odd", (("drain", 1.0),), white=1e-27),))
    with pytest.raises(EquationError, match="tail node"):
        equations.Channel(**values, gmbs_n=1e-8)


def test_no_charge_below_the_threshold():
    with pytest.raises(EquationError, match="does not cross"):
        equations.time_over_threshold(500 * ELECTRON, 600 * ELECTRON / 10e-15, 10e-15, 25e-9)


@pytest.mark.parametrize("bits, edges", [(0, 2), (5.0, 2), (5, 3)])
def test_a_bad_counter_is_refused(bits, edges):
    with pytest.raises(EquationError):
        equations.clock_period(400e-9, bits=bits, edges=edges)


def test_low_pass_source_by_hand():
    # at its corner a first-order low-pass halves the density, and a decade above it passes 1/101
    source = equations.Noise("bias", (("in", 1.0),), white=4e-27, corner=90e3)
    assert source.density(np.array([90e3, 900e3])) == pytest.approx([2e-27, 4e-27 / 101])
    with pytest.raises(EquationError, match="corner"):
        equations.Noise("bias", (("in", 1.0),), white=4e-27, corner=-1.0).density(np.array([1e3]))


# UNDERSHOOT OF A PULSE
@pytest.mark.parametrize("first, second", [(-0.02, -0.05), (-0.05, -0.02)])
def test_pulse_undershoot_takes_the_deepest_dip(first, second):
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 1, 0.4, first, 0, second, 0]
    assert equations.pulse_undershoot(times, values) == pytest.approx(0.05)


def test_pulse_undershoot_ignores_the_dip_before_the_peak():
    assert equations.pulse_undershoot([0, 1, 2, 3, 4], [0, -0.3, 2, 1, 0]) == 0


def test_pulse_undershoot_of_a_known_shape():
    # s^2/(s+1)^3 answers an impulse with (1 - 2x + x^2/2) e^-x, which starts at its peak of 1 and
    # dips to (1 - sqrt 3) e^-(3 - sqrt 3) at x = 3 - sqrt 3
    x = np.linspace(0, 40, 400001)
    shape = (1 - 2 * x + x ** 2 / 2) * np.exp(-x)
    expected = (math.sqrt(3) - 1) * math.exp(-(3 - math.sqrt(3)))
    assert equations.pulse_undershoot(x, shape) == pytest.approx(expected, rel=1e-6)
    assert equations.pulse_undershoot(x, 2 * shape) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("times, values, message", [
    ([0, 1, 2], [0, 1], "one a time"),
    ([0, 1, 2], [0, float("nan"), 0], "finite"),
    ([0, 1], [0, 1], "three or more"),
    ([0, 1, 2], [0, 1, 2], "no peak"),
    ([0, 1, 2], [0, -1, -2], "no peak"),
])
def test_pulse_undershoot_refuses_bad_pulses(times, values, message):
    with pytest.raises(EquationError, match=message):
        equations.pulse_undershoot(times, values)
