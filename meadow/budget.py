from meadow.design import DesignError


def _ratio(design, name, reference):
    device, diode = design.devices[name], design.devices[reference]
    if device.kind != diode.kind or device.l != diode.l or device.w != diode.w:
        raise DesignError(f"{name} does not mirror {reference} by equal units (kind, w and l must match)")
    if diode.fingers != 1 or diode.stack != 1:
        raise DesignError(f"the reference diode {reference} must be a single unit")
    return device.fingers / device.stack


def branches(design):
    """Currents from vdd by the mirror ratios, in amperes, at zero leakage."""
    ibias = design.ibias_na * 1e-9
    ikrum = design.ikrum_na * 1e-9
    nbias = ibias * _ratio(design, "mpn", "mpb")
    tail_leg = ikrum * _ratio(design, "mkl", "mkp")
    tail = tail_leg * _ratio(design, "m13", "mkd")
    node_k = ikrum * _ratio(design, "m14", "mkp")
    return {
        "ibias": ibias,
        "m5": ibias * _ratio(design, "m5", "mpb"),
        "m12": ibias * _ratio(design, "m12", "mpb"),
        "mpn": nbias,
        "mpr": ibias * _ratio(design, "mpr", "mpb"),
        "m7": nbias * _ratio(design, "m8", "mnb"),
        "ikrum": ikrum,
        "mkl": tail_leg,
        "m14": node_k,
        # M3 supplies what the tail takes beyond M14, which is I_K/2 with no leakage
        "m3": tail - node_k,
    }


def supply_current(design):
    return sum(branches(design).values())


def device_currents(design):
    """Drain current of every transistor at zero leakage, in amperes, from the mirror ratios."""
    branch = branches(design)
    folded = branch["mpn"] * _ratio(design, "m10", "mnb")
    tail = branch["mkl"] * _ratio(design, "m13", "mkd")
    if folded >= branch["m5"]:
        raise DesignError(f"the folded branch ({folded * 1e9:.0f} nA) takes all of M5's {branch['m5'] * 1e9:.0f} nA, "
                          f"so M4 has no current")
    return {
        "m4": branch["m5"] - folded, "m5": branch["m5"], "m6": folded, "m7": branch["m7"], "m8": branch["m7"],
        "m9": folded, "m10": folded, "m11": branch["m12"], "m12": branch["m12"],
        "m1": tail / 2, "m2": tail / 2, "m3": branch["m3"], "m13": tail, "m14": branch["m14"],
        "mpb": branch["ibias"], "mpn": branch["mpn"], "mnb": branch["mpn"],
        "mkp": branch["ikrum"], "mkl": branch["mkl"], "mkd": branch["mkl"],
        "mpr": branch["mpr"], "mr": branch["mpr"],
    }
