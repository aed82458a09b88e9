import dataclasses
import math
from pathlib import Path

from meadow import budget, equations, lookup, operating
from meadow import design as designs
from meadow.design import DesignError
from meadow.equations import ELECTRON

KILO_ELECTRONS = 1000 * ELECTRON


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    cdet: float
    cload: float
    ileak: float


def corners(path="signoff/csa.limits.toml"):
    """The specification's corners with their test conditions."""
    path = Path(path)
    data = designs.read_toml(path, "limits file")
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise DesignError(f"{path}: 'corner' must be a list of [[corner]] tables")
    found = {}
    for entry in entries:
        where = f"{path}: corner {entry.get('name')!r}"
        try:
            params = entry["params"]
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("cap", "nominal"), float(params["cdet"]),
                                          float(params["cload"]), float(params["ileak"]))
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{where} lacks a readable {error}") from None
    if not found:
        raise DesignError(f"{path}: no corners")
    return found


@dataclasses.dataclass(frozen=True)
class Protection:
    """The input protection as the equation layer sees it: a series resistor from the bump pad, capacitance on
    either side of it, and the diodes' leakage into the input node."""
    rs: float = 0.0
    pad_side: float = 0.0
    input_side: float = 0.0
    diode_leakage: float = 0.0


def channel(design, point, corner, *, protection=Protection(), parasitics=True, leakage=0.0, m3=None, stack=None):
    """The equation layer's linear channel for an operating point. stack lists the units of M3 with their
    channel noise, from the drain end (stack_noise); without it M3's channel noise is that of one
    quasi-static device."""
    devices = point.devices
    temp = equations.kelvin(point.temp)
    extra = design.parasitics if parasitics else {}
    m1, m2, m3 = devices["m1"], devices["m2"], m3 or devices["m3"]
    m4, m6, m9 = devices["m4"], devices["m6"], devices["m9"]
    booster = devices["m7"].gm / (devices["m7"].gds + devices["m8"].gds)
    fold_gain = m4.gm / (m6.gm * (1 + booster))

    cf = design.capacitors["cf"].farads(corner.passives) + extra.get("cf", 0.0)
    ck = design.capacitors["ck"].farads(corner.passives) + extra.get("nk", 0.0)
    cin = m4.cgg + m4.cgd * fold_gain + m1.cdd + m3.cdd + extra.get("in", 0.0) + protection.input_side
    cz = corner.cload + m9.cgd + m6.cgd + m2.cgg + extra.get("out", 0.0)
    tail = m1.css + m2.css + devices["m13"].cdd + extra.get("tail", 0.0)

    gm4 = m4.gm
    gate = (("gate", 1.0),)
    noise = [
        equations.Noise("M4 thermal", gate, white=equations.series_density(gm4, m4.gamma, temp)),
        equations.Noise("M4 flicker", gate, flicker=m4.flicker_vg2_1k, exponent=m4.flicker_exponent),
        device_noise("M5", devices["m5"], temp, gate, gm_input=gm4),
        device_noise("M10", devices["m10"], temp, gate, gm_input=gm4),
        *m3_noise(m3, stack, temp),
        device_noise("M1", m1, temp, (("in", -1.0), ("tail", 1.0))),
        device_noise("M13", devices["m13"], temp, (("tail", -1.0),)),
        device_noise("M2", m2, temp, (("k", -1.0), ("tail", 1.0))),
        device_noise("M14", devices["m14"], temp, (("k", 1.0),)),
    ]
    paths = booster_paths(devices, extra)
    noise += [equations.Noise(label, paths, white=devices[name].thermal(temp), flicker=devices[name].flicker_1k(),
                              exponent=devices[name].flicker_exponent)
              for label, name in (("M7", "m7"), ("M8", "m8"))]
    noise += mirror_noise(design, devices, temp, corner, paths, extra)
    if protection.diode_leakage > 0:
        noise.append(equations.Noise("diode leakage", (("in", 1.0),),
                                     white=equations.shot_density(protection.diode_leakage)))
    if leakage > 0:
        noise.append(equations.Noise("detector leakage", (("det", 1.0),), white=equations.shot_density(leakage)))

    detector = corner.cdet + protection.pad_side
    return equations.Channel(gm=gm4, a0=dc_gain(point), cz=cz, cf=cf, cin=cin, cdet=detector, gmn=m1.gm, gmp=m3.gm,
                             ck=ck, rs=protection.rs, ct=tail, gmbs_n=m1.gmbs, c_out_tail=m2.cgs,
                             c_tail_out=-m2.csg, c_in_tail=m1.cds, c_k_tail=m2.cds, temp=temp, noise=tuple(noise))


def device_noise(label, device, temp, nodes, *, gain=1.0, corner=0.0, gm_input=None):
    """A device's drain noise, channel and flicker, times a current gain, at the given nodes; referred to
    the gate of the input device when its gm is given."""
    white, flicker = gain ** 2 * device.thermal(temp), gain ** 2 * device.flicker_1k()
    if gm_input is not None:
        white, flicker = equations.referred_density(gm_input, white), equations.referred_density(gm_input, flicker)
    return equations.Noise(label, nodes, white=white, flicker=flicker, exponent=device.flicker_exponent,
                           corner=corner)


def m3_noise(m3, stack, temp):
    if stack is None:
        return [device_noise("M3", m3, temp, (("in", 1.0),))]
    sources = [equations.Noise(f"M3 unit {number}", (("in", transfer),), white=density)
               for number, (density, transfer) in enumerate(stack, 1)]
    # flicker noise lies far below the inner nodes' corners, where the stack is one device
    sources.append(equations.Noise("M3 flicker", (("in", 1.0),), flicker=m3.flicker_1k(),
                                   exponent=m3.flicker_exponent))
    return sources


def stack_noise(units, densities):
    """Channel noise of each unit of M3 with its path into the input, from the drain end.

    The units form a chain from the input to vdd whose inner nodes carry the units' source and drain
    charge. Well below the inner nodes' corners a unit's noise is degenerated by the units beside it, as in
    one long device; above them the inner nodes are held and the drain unit's noise reaches the input
    whole. The gate (node K, under C_K) and the bulk are at AC ground, and the input is a virtual ground.
    """
    count = len(units)
    inner = count - 1
    g, c = [[0.0] * inner for _ in range(inner)], [[0.0] * inner for _ in range(inner)]
    for number, unit in enumerate(units):
        # unit number sits between node number - 1 (drain side, -1 is the input) and node number
        drain, source = number - 1, number
        conductance = unit["gm"] + unit["gmbs"] + unit["gds"]
        if source < inner:
            g[source][source] += conductance
            c[source][source] += unit["css"]
            if drain >= 0:
                g[source][drain] -= unit["gds"]
        if drain >= 0:
            g[drain][drain] += unit["gds"]
            c[drain][drain] += unit["cdd"]
            if source < inner:
                g[drain][source] -= conductance
                c[drain][source] += unit["cds"]
    first = units[0]
    output_g = [first["gm"] + first["gmbs"] + first["gds"]] + [0.0] * (inner - 1)
    output_c = [-first["cds"]] + [0.0] * (inner - 1)
    result = []
    for number, density in enumerate(densities):
        injection = [0.0] * inner
        if number < inner:
            injection[number] -= 1.0
        if number >= 1:
            injection[number - 1] += 1.0
        direct = 1.0 if number == 0 else 0.0

        def transfer(frequency, injection=injection, direct=direct):
            return equations.network_response(frequency, g, c, injection, output_g, output_c, direct)

        result.append((density, transfer))
    return result


def booster_paths(devices, extra):
    """Where a current into gp, the booster node of the PMOS cascode, goes: functions of frequency giving the
    current into the input and into the output per unit current.

    The booster M7 holds the folding node, so the current moves it by i/g_m7 below the booster loop's
    bandwidth and by the ratio of the two nodes' capacitances above it. The folding node reaches the input
    through M4's gate-drain capacitance, which the CSA's transimpedance makes the larger path, and the
    output through M6 as the current that the folding node's conductance and capacitance draw.
    """
    m4, m5, m6, m7, m8 = (devices[name] for name in ("m4", "m5", "m6", "m7", "m8"))
    through = m6.gm + m6.gmbs + m6.gds
    # fold, gp
    g = [[m4.gds + m5.gds + through, -m6.gm], [m7.gm, m7.gds + m8.gds]]
    c = [[m4.cdd + m5.cdd + m6.css + m7.cgg + extra.get("fold", 0.0), m6.csg - m7.cgd],
         [-m6.cgs - m7.cgd, m6.cgg + m7.cdd + m8.cdd + extra.get("gp", 0.0)]]

    def into_input(frequency):
        return equations.network_response(frequency, g, c, [0.0, 1.0], [0.0, 0.0], [m4.cgd, 0.0])

    def into_output(frequency):
        return equations.network_response(frequency, g, c, [0.0, 1.0], [through, -m6.gm], [-m6.cds, m6.cgd])

    return (("in", into_input), ("out", into_output))


def mirror_noise(design, devices, temp, corner, paths, extra):
    """Noise of the bias diodes and their legs, carried to the devices that they bias.

    Each bias node is the diode's 1/gm with the gate capacitance on the node (and the filter capacitor where
    there is one), so its noise reaches the mirror outputs below the corner gm/(2 pi C). On nb the two
    outputs, M10 and the booster's sink M8, are summed with their signs; the correlation between the
    outputs of the other nodes (M5, M12, the NMOS leg and the replica leg all hang on ibias) is left out.
    """
    def gates(*names):
        return sum(devices[name].cgg for name in names)

    def corner_of(diode, capacitance):
        return devices[diode].gm / (2 * math.pi * capacitance)

    gm4 = devices["m4"].gm
    gate = (("gate", 1.0),)
    ibias = corner_of("mpb", gates("mpb", "mpn", "m5", "m12", "mpr"))
    nbias = corner_of("mnb", gates("mnb", "m10", "m8") + extra.get("nb", 0.0))
    kbias = corner_of("mkd", gates("mkd", "m13") + design.capacitors["ctail"].farads(corner.passives))
    ikrum = corner_of("mkp", gates("mkp", "mkl", "m14"))
    vref = corner_of("mr", gates("mr", "m1") + design.capacitors["cref"].farads(corner.passives))
    m5, m10, m13, m14, m1 = (devices[name] for name in ("m5", "m10", "m13", "m14", "m1"))
    def term(label, source, ratio, nodes, corner, **referred):
        return device_noise(label, devices[source], temp, nodes, gain=ratio, corner=corner, **referred)

    # M10's path and M8's path through the booster are of opposite sense, so they partly cancel
    m8 = devices["m8"]
    into_input, into_output = (dict(paths)[node] for node in ("in", "out"))
    nb_paths = (("out", lambda frequency: -m10.gm / devices["mnb"].gm - m8.gm / devices["mnb"].gm
                 * into_output(frequency)),
                ("in", lambda frequency: -m8.gm / devices["mnb"].gm * into_input(frequency)))
    return [
        term("MPB to M5", "mpb", m5.gm / devices["mpb"].gm, gate, ibias, gm_input=gm4),
        term("MNB to M10 and M8", "mnb", 1.0, nb_paths, nbias),
        term("MPN to M10 and M8", "mpn", 1.0, nb_paths, nbias),
        term("MKD to M13", "mkd", m13.gm / devices["mkd"].gm, (("tail", -1.0),), kbias),
        term("MKL to M13", "mkl", m13.gm / devices["mkd"].gm, (("tail", -1.0),), kbias),
        term("MKP to M14", "mkp", m14.gm / devices["mkp"].gm, (("k", 1.0),), ikrum),
        # V_REF moves M1's gate, which steers gm1 v of current from the input into the tail
        term("MR to V_REF", "mr", m1.gm / devices["mr"].gm, (("in", -1.0), ("tail", 1.0)), vref),
        term("MPR to V_REF", "mpr", m1.gm / devices["mr"].gm, (("in", -1.0), ("tail", 1.0)), vref),
    ]


def dc_gain(point):
    """gm4 times the output resistance of the two regulated cascodes."""
    d = point.devices
    fold = 1 / (d["m4"].gds + d["m5"].gds)
    upper_boost = d["m7"].gm / (d["m7"].gds + d["m8"].gds)
    lower_boost = d["m11"].gm / (d["m11"].gds + d["m12"].gds)
    r6, r9, r10 = 1 / d["m6"].gds, 1 / d["m9"].gds, 1 / d["m10"].gds
    upper = r6 + fold + (d["m6"].gm + d["m6"].gmbs) * (1 + upper_boost) * r6 * fold
    lower = r9 + r10 + (d["m9"].gm + d["m9"].gmbs) * (1 + lower_boost) * r9 * r10
    # part of M4's signal current is lost to the folding node's own conductance
    share = fold / (fold + 1 / (d["m6"].gm * (1 + upper_boost)))
    return d["m4"].gm * share * upper * lower / (upper + lower)


def figures(design, nfet, pfet, corner, *, protection=Protection(), parasitics=True, charge=10e3 * ELECTRON):
    """Predicted figures of a design at a corner, from the tables and the equation layer."""
    point = operating.solve(design, nfet, pfet, vdd=corner.vdd, temp=corner.temp, corner=corner.name)
    model = channel(design, point, corner, protection=protection, parasitics=parasitics,
                    stack=m3_stack(design, point, pfet, point.devices["m3"].current))
    temp = model.temp
    d = point.devices
    gm4, gmn, gmp = model.gm, model.gmn, model.gmp
    cd = model.cdet + model.cin
    gbp = equations.gain_bandwidth_from_gm(gm4, model.cz)
    tau1, tau2, tau3 = equations.time_constants(gmn, gmp, model.ck, model.cf, cd, gbp)
    peak = model.peak()
    order = equations.hierarchy(gmn, gmp, model.ck, model.cf, cd, gbp)
    noise = model.enc(peak=peak)
    result = {
        "dc_gain_db": equations.decibels(model.a0),
        "gbp_mhz": gbp / 1e6,
        "f0_khz": gbp / model.a0 / 1e3,
        "cz_ff": model.cz * 1e15,
        "cin_ff": model.cin * 1e15,
        "cd_ff": cd * 1e15,
        "cf_ff": model.cf * 1e15,
        "ck_pf": model.ck * 1e12,
        "crossover_mhz": gbp * model.cf / (cd + model.cf) / 1e6,
        "tau1_us": tau1 * 1e6,
        "tau2_ns": tau2 * 1e9,
        "tau3_ns": tau3 * 1e9,
        "x": equations.h1_argument(gmn, model.cf, cd, gbp),
        "h1": equations.h1(gmn, model.cf, cd, gbp),
        "h2": equations.h2(gmn, gmp, model.cf, model.ck),
        "gain_closed_mv_per_ke": order["closed"] * KILO_ELECTRONS * 1e3,
        "gain_f3_mv_per_ke": order["exact"] * KILO_ELECTRONS * 1e3,
        "gain_mv_per_ke": peak.value * KILO_ELECTRONS * 1e3,
        "peaking_ns": peak.time * 1e9,
        "enc_e": noise["enc_e"],
        "enc_15_e": math.sqrt(equations.output_noise_integral(gm4, d["m4"].gamma, gmn, gmp, d["m3"].gamma, model.ck,
                                                              model.cf, cd, gbp, temp)) / order["exact"] / ELECTRON,
        "enc_18_e": equations.enc_closed(gm4, d["m4"].gamma, gmn, gmp, d["m3"].gamma, model.ck, model.cf, cd, gbp,
                                            temp) / ELECTRON,
        "enc0_e": math.sqrt(equations.enc0_squared(gm4, d["m4"].gamma, gmn, gmp, d["m3"].gamma, model.ck, model.cf,
                                                   cd, gbp, temp)) / ELECTRON,
        "output_noise_uv": math.sqrt(noise["output_noise_v2"]) * 1e6,
        "kappa_g": equations.kappa(gmn, gmp),
        "undershoot_pct": equations.undershoot(gmn, gmp, model.cf, model.ck) * 100,
        "undershoot_tau_us": equations.undershoot_time_constant(model.ck, gmp) * 1e6,
        "undershoot_channel_pct": equations.pulse_undershoot(*model.pulse()) * 100,
        "ct_ff": model.ct * 1e15,
        "recovery_us": equations.recovery_time(charge * peak.value, d["m13"].current, gmn, gmp, model.cf,
                                               model.ck, peak.time) * 1e6,
        "linear_limit_e": equations.linear_limit(model.cf, temp) / ELECTRON,
        "gamma_m4": d["m4"].gamma,
        "gamma_m3": d["m3"].gamma,
        "slope_nfet": equations.slope_factor(_weak(nfet, design.devices["m4"], d["m4"], point.temp), temp),
        "slope_pfet": equations.slope_factor(_weak(pfet, design.devices["m3"], d["m3"], point.temp), temp),
        "idd_ua": budget.supply_current(design) * 1e6,
    }
    leaky = _leaky(design, point, corner, pfet, protection, parasitics)
    result["enc_leak_e"] = leaky.enc()["enc_e"]
    return {"figures": result, "terms_e": noise["terms_e"], "shares": noise["shares"], "operating": point,
            "channel": model, "charge": charge, "hierarchy": order}


def _weak(table, transistor, device, temp):
    return operating.weak_inversion_gm_id(table, width=transistor.w, length=transistor.l,
                                          vds=device.vds, vsb=device.vsb, temp=temp)


def _leaky(design, point, corner, pfet, protection, parasitics):
    """The channel with the detector's leakage drawn through M3 and its shot noise added."""
    transistor = design.devices["m3"]
    m3 = point.devices["m3"]
    leaky_m3 = operating.evaluate(pfet, transistor, m3.current + corner.ileak, vds=m3.vds, vsb=m3.vsb,
                                  temp=point.temp)
    return channel(design, point, corner, protection=protection, parasitics=parasitics, leakage=corner.ileak,
                   m3=leaky_m3, stack=m3_stack(design, point, pfet, leaky_m3.current))


def m3_stack(design, point, pfet, current):
    """The units of M3 at a current with their channel noise and paths, or None for a single device."""
    transistor = design.devices["m3"]
    if transistor.stack < 2:
        return None
    units = operating.stack_units(pfet, transistor, current, span=point.vdd - point.nodes["in"], temp=point.temp)
    densities = [operating.unit_thermal(pfet, transistor, unit, point.temp) for unit in units]
    return stack_noise(units, densities)


def tables_for(corner, folder="build/tables", kit=None):
    return (lookup.load("nfet", corner.process, folder, kit), lookup.load("pfet", corner.process, folder, kit))
