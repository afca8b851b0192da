"""Stage-equation predictions for the BABAD driver, held against the schematic at typical."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

LOAD_CAPACITANCE = 1e-12
DIVIDER = 120e3
GOAL_PCT = 15.0
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# kit passives by corner
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_CONTACT = 70e-6
RPPD_TC = (170e-6, 0.4e-6)
RPPD_CONTACT_TC = -950e-6
RPPD_HEAD = 0.86e-6
RPPD_AREA_CAPACITANCE = 90e-6
RPPD_PERIMETER_CAPACITANCE = 25e-12
CMIM_AREA = {"typ": 1.5e-3, "bcs": 0.9 * 1.5e-3, "wcs": 1.1 * 1.5e-3}
CMIM_PERIMETER = 40e-12

# sg13_lv nmos junction at zero bias, bottom and edge
JUNCTION_AREA = 0.97636e-3
JUNCTION_PERIMETER = 2.5279e-11

# full-scale sine for the third harmonic: differential peak at the pins
TONE = 5e6
FULL_SCALE = 0.25


class PredictError(Exception):
    pass


class Corner:
    def __init__(self, name="typical", process="tt", temp=27, vdd=1.2, res="typ", cap="typ"):
        if res not in RPPD_SHEET or cap not in CMIM_AREA:
            raise PredictError(f"corner {name}: no passives for res {res!r} and cap {cap!r}")
        self.name, self.process, self.temp, self.vdd, self.res, self.cap = name, process, temp, vdd, res, cap

    def rppd_ohm(self, parameters):
        w = value(parameters["w"])
        rise = self.temp - 27
        body = RPPD_SHEET[self.res] * value(parameters["l"]) / (w + 6e-9)
        return (body * (1 + RPPD_TC[0] * rise + RPPD_TC[1] * rise ** 2)
                + RPPD_CONTACT / w * (1 + RPPD_CONTACT_TC * rise))

    def cmim_farad(self, parameters):
        w, l = value(parameters["w"]), value(parameters["l"])
        return w * l * CMIM_AREA[self.cap] + 2 * (w + l) * CMIM_PERIMETER


TYPICAL = Corner()


def corners(path):
    """The locked corners of a limits file, typical first."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("corner", [])
    if not rows:
        raise PredictError(f"no corners in {path}")
    found = [Corner(row["name"], row["process"], row["temp"], row["vdd"], row.get("res", "typ"), row.get("cap", "typ"))
             for row in rows]
    return sorted(found, key=lambda corner: corner.name != "typical")


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise PredictError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def read_subckt(path, name):
    """Devices of one subcircuit: (instance, nodes, model, parameters)."""
    devices, inside = [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt" and words[1] == name:
                inside = True
                continue
            if words[0].lower().startswith(".ends"):
                inside = False
                continue
            if not inside:
                continue
            parameters = {word.split("=")[0].lower(): word.split("=")[1] for word in words if "=" in word}
            positional = [word for word in words if "=" not in word]
            if positional[0][0].upper() == "C":
                devices.append((positional[0], positional[1:3], "wire", {"c": value(positional[3])}))
            else:
                devices.append((positional[0], positional[1:-1], positional[-1], parameters))
    if not devices:
        raise PredictError(f"no subcircuit {name} in {path}")
    return devices


class Tables:
    def __init__(self, path, process="tt", temperature=27, curves=None):
        if curves is None:
            with open(path) as handle:
                curves = json.load(handle)["curves"]
        self.path, self.curves, self.process, self.temperature = path, curves, process, temperature

    def at(self, process, temperature):
        return Tables(self.path, process, temperature, self.curves)

    def lengths(self, device):
        prefix = f"{device}/{self.process}/{self.temperature}/"
        return sorted(float(key[len(prefix):]) for key in self.curves if key.startswith(prefix))

    def bracket(self, device, length_um):
        """Curves around a length, with their weights in log L."""
        lengths = self.lengths(device)
        if not lengths:
            raise PredictError(f"no curves for {device} at {self.process} {self.temperature} C")
        if length_um <= lengths[0] or length_um >= lengths[-1]:
            nearest = min(lengths, key=lambda known: abs(known - length_um))
            return [(self.curve(device, nearest), 1.0)]
        upper = next(known for known in lengths if known >= length_um)
        lower = max(known for known in lengths if known <= length_um)
        if upper == lower:
            return [(self.curve(device, lower), 1.0)]
        weight = (math.log(length_um) - math.log(lower)) / (math.log(upper) - math.log(lower))
        return [(self.curve(device, lower), 1 - weight), (self.curve(device, upper), weight)]

    def covers(self, device, length_um, density):
        return all(min(curve["id_w"]) <= density <= max(curve["id_w"])
                   for curve, _ in self.bracket(device, length_um))

    def curve(self, device, length):
        return self.curves[f"{device}/{self.process}/{self.temperature}/{length:g}"]

    def at_density(self, device, length_um, density, names=("gm_id", "gm_gds", "cgg_w")):
        """Table columns at a current density, interpolated in log L."""
        result = [0.0] * len(names)
        for curve, weight in self.bracket(device, length_um):
            missing = [name for name in names if name not in curve]
            if missing:
                raise PredictError(f"the tables carry no {', '.join(missing)}; rebuild them with model/gmid.py")
            id_w = np.array(curve["id_w"])
            order = np.argsort(id_w)
            for k, name in enumerate(names):
                point = float(np.interp(math.log(density), np.log(id_w[order]), np.array(curve[name])[order]))
                result[k] += weight * point
        return result

    def third_order(self, device, length_um, density, window=0.04):
        """gm/ID and c3 / (gm/ID)^2 of a differential pair of this device at a current density."""
        # with I1 + I2 held by the tail, I1 - I2 = g1 v (1 + c3 v^2) and c3 = g3 / (24 g1) - g2^2 / (8 g1^2),
        # g1 to g3 the derivatives of one device's current in vgs; c3 is -(gm/ID)^2 / 12 for an exponential
        # and -(gm/ID)^2 / 32 for a square law, and short channels flatten it further
        gm_id = curvature = 0.0
        for curve, weight in self.bracket(device, length_um):
            vgs, id_w = np.array(curve["vgs"]), np.array(curve["id_w"])
            centre = float(np.interp(math.log(density), np.log(id_w), vgs))
            near = np.abs(vgs - centre) <= window
            if near.sum() < 8:
                raise PredictError(f"too few points of {device} around {density:.3g} A/um")
            fit = np.polyfit(vgs[near] - centre, np.log(id_w[near]), 4)
            first, second, third = fit[-2], 2 * fit[-3], 6 * fit[-4]
            g1, g2, g3 = first, second + first ** 2, third + 3 * first * second + first ** 3
            gm_id += weight * first
            curvature += weight * (g3 / (24 * g1) - g2 ** 2 / (8 * g1 ** 2)) / first ** 2
        return gm_id, curvature


def width_um(parameters):
    return value(parameters["w"]) * 1e6


def length_um(parameters):
    return value(parameters["l"]) * 1e6


def junction_farad(parameters, terminal):
    area, perimeter = value(parameters.get(f"a{terminal}", "0")), value(parameters.get(f"p{terminal}", "0"))
    return area * JUNCTION_AREA + perimeter * JUNCTION_PERIMETER


def one(found, role):
    if len(found) != 1:
        raise PredictError(f"expected one {role}, found {len(found)}")
    return found[0]


def classify(devices):
    """Find the roles of the two-stage OTA from its connectivity (nodes are drain, gate, source, body)."""
    mos = [device for device in devices if device[2].startswith("sg13_lv")]
    nmos = [device for device in mos if device[2] == "sg13_lv_nmos"]

    def mirror_below(node):
        # through cascodes and power-down switches down to the vbn mirror
        for _ in range(4):
            mirror = [device for device in nmos if device[1][0] == node and device[1][1] == "vbn"]
            if mirror:
                return one(mirror, f"mirror below {node}")
            node = one([device for device in nmos if device[1][0] == node], f"device below {node}")[1][2]
        raise PredictError(f"no vbn mirror below {node}")

    pair = one([device for device in nmos if device[1][1] == "vip"], "input device")
    cascode = [device for device in nmos if device[1][2] == pair[1][0]]
    first = cascode[0][1][0] if cascode else pair[1][0]
    load = one([device for device in mos if device[2] == "sg13_lv_pmos" and device[1][1] == "vcmfb"
                   and device[1][0] == first], "first-stage load")
    second = one([device for device in mos if device[2] == "sg13_lv_pmos" and device[1][1] == first
                     and device[1][0] in ("vop", "von")], "second-stage device")
    output = second[1][0]
    miller = [device for device in devices if device[2] == "cap_cmim" and output in device[1]]
    nulling = [device for device in devices if device[2] == "rppd" and first in device[1][:2]]
    sink_cascode = [device for device in nmos if device[1][0] == output and device[1][1] != "vbn"]
    return {"pair": pair, "cascode": cascode[0] if cascode else None, "load": load, "second": second,
            "tail": mirror_below(pair[1][2]), "sink": mirror_below(output),
            "sink_cascode": sink_cascode[0] if sink_cascode else None,
            "miller": one(miller, "miller capacitor"), "nulling": nulling}


def classify_bias(devices):
    """Roles of the beta multiplier and of the vbn branch (nodes are drain, gate, source, body)."""
    nmos = [device for device in devices if device[2] == "sg13_lv_nmos"]
    pmos = [device for device in devices if device[2] == "sg13_lv_pmos"]

    def single(found, role):
        return one(found, f"{role} in the bias cell")

    def feed_above(node):
        # up through cascodes and switches to the pmos on vbp that feeds a node
        for _ in range(4):
            feed = [device for device in pmos if device[1][0] == node and device[1][1] == "vbp"]
            if feed:
                return single(feed, f"vbp device above {node}")
            node = single([device for device in nmos if device[1][2] == node and device[1][0] != node]
                          + [device for device in pmos if device[1][0] == node and device[1][1] != "vbp"
                             and device[1][2] != "vdd"], f"device above {node}")
            node = node[1][0] if node[2] == "sg13_lv_nmos" else node[1][2]
        raise PredictError(f"no vbp device above {node}")

    resistor = single([device for device in devices if device[2] == "rppd"], "bias resistor")
    scaled = single([device for device in nmos if device[1][2] in resistor[1][:2] and device[1][2] != "vss"],
                    "device on the resistor")
    unit = single([device for device in nmos if device[1][0] == device[1][1] == scaled[1][1]], "unit diode")
    diode = single([device for device in pmos if device[1][0] == device[1][1] == "vbp"], "vbp diode")
    vbn_diode = single([device for device in nmos if device[1][0] == device[1][1] == "vbn"], "vbn diode")
    return {"resistor": resistor, "scaled": scaled, "unit": unit, "diode": diode,
            "unit_feed": feed_above(unit[1][0]), "vbn_diode": vbn_diode, "vbn_feed": feed_above("vbn")}


def bias_density(devices, tables, corner):
    """Current density on vbn from the beta multiplier: vgs(unit) = vgs(scaled) + I R, body effect left out."""
    roles = classify_bias(devices)
    resistance = corner.rppd_ohm(roles["resistor"][3])
    unit, scaled = roles["unit"][3], roles["scaled"][3]
    mirror = width_um(roles["unit_feed"][3]) / width_um(roles["diode"][3])

    def excess(current):
        high, = tables.at_density("nmos", length_um(unit), mirror * current / width_um(unit), ("vgs",))
        low, = tables.at_density("nmos", length_um(scaled), current / width_um(scaled), ("vgs",))
        return high - low - current * resistance

    # bracket the crossing where both densities lie inside the tables
    inside = [current for current in np.logspace(-9, -2, 141)
              if tables.covers("nmos", length_um(unit), mirror * current / width_um(unit))
              and tables.covers("nmos", length_um(scaled), current / width_um(scaled))]
    crossing = [(low, high) for low, high in zip(inside[:-1], inside[1:]) if excess(low) > 0 >= excess(high)]
    if len(crossing) != 1:
        raise PredictError(f"the beta multiplier has no single operating point at {corner.name}")
    lower, upper = crossing[0]
    for _ in range(60):
        current = math.sqrt(lower * upper)
        lower, upper = (current, upper) if excess(current) > 0 else (lower, current)
    vbn_current = current * width_um(roles["vbn_feed"][3]) / width_um(roles["diode"][3])
    return vbn_current / width_um(roles["vbn_diode"][3]), length_um(roles["vbn_diode"][3])


def ladder_chain(devices, start, end):
    """Units of an unbranched rppd string from start to end, each with the node it leads to."""
    resistors = [device for device in devices if device[2] == "rppd"]
    chain, node = [], start
    while node != end:
        step = [device for device in resistors if node in device[1][:2]]
        if len(step) != 1:
            raise PredictError(f"the string from {start} branches or stops at {node}")
        resistors.remove(step[0])
        node = step[0][1][1] if step[0][1][0] == node else step[0][1][0]
        chain.append((step[0], node))
    return chain


def gain_two_string(path):
    """The plus side of the feedback network at gain two as one rppd string from inp through vxp to von.

    The ladder instance is expanded, and its gain-two tap is joined to vxp, as the selected pass device joins
    them; the pass devices themselves and the other taps are left out.
    """
    network = read_subckt(path, "babad_fb")
    units = read_subckt(path, "babad_ladder")
    ports = ("in", "out", "t4", "t2", "t1", "vss")
    plus = [device for device in network if device[2] == "babad_ladder" and "inp" in device[1]]
    if len(plus) != 1:
        raise PredictError(f"no single ladder instance on inp in {path}")
    names = dict(zip(ports, plus[0][1]))
    names[ports[3]] = "vxp"
    string = []
    for instance, nodes, model, parameters in units:
        mapped = [names.get(node, f"{plus[0][0]}.{node}") for node in nodes]
        string.append((instance, mapped, model, parameters))
    string += [device for device in network if device[2] == "wire" and "vxp" in device[1]]
    return string


def string_resistance(devices, top, bottom, corner=TYPICAL):
    """Series resistance of an unbranched rppd string from top to bottom."""
    return sum(corner.rppd_ohm(unit[3]) for unit, _ in ladder_chain(devices, top, bottom))


def rppd_end_farad(parameters):
    """Parasitic capacitance of an rppd at each of its ends, as the kit's model spreads it."""
    w, l = value(parameters["w"]), value(parameters["l"])
    return (RPPD_AREA_CAPACITANCE * 0.5 * (l + RPPD_HEAD) * w
            + RPPD_PERIMETER_CAPACITANCE * (l + RPPD_HEAD + w))


def feedback_factor(ladder, frequency, input_capacitance, corner=TYPICAL, source="inp", node="vxp",
                    output="von"):
    """v(node) / v(output) of the ladder from a grounded source, every unit with its end capacitance."""
    chain = ladder_chain(ladder, source, output)
    if node not in [step for _, step in chain]:
        raise PredictError(f"the string from {source} to {output} does not pass {node}")
    shunt = {}

    def add(where, capacitance):
        shunt[where] = shunt.get(where, 0.0) + capacitance

    for (unit, step), start in zip(chain, [source] + [step for _, step in chain[:-1]]):
        add(start, rppd_end_farad(unit[3]))
        add(step, rppd_end_farad(unit[3]))
    for _, nodes, model, parameters in ladder:
        if model == "wire" and "vss" in nodes:
            add(nodes[0] if nodes[1] == "vss" else nodes[1], parameters["c"])
    add(node, input_capacitance)

    # walk up from the grounded source with a unit current into it
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    voltage = np.zeros_like(s)
    current = np.ones_like(s)
    tapped = None
    for k, (unit, step) in enumerate(chain):
        voltage = voltage + corner.rppd_ohm(unit[3]) * current
        if step == node:
            tapped = voltage
        if k < len(chain) - 1:
            current = current + s * shunt.get(step, 0.0) * voltage
    return tapped / voltage


def stages(netlist, tables, corner=TYPICAL):
    """Small-signal stage figures of the driver at one corner."""
    folder = os.path.dirname(netlist)
    roles = classify(read_subckt(netlist, "babad_ota"))
    ladder = gain_two_string(os.path.join(folder, "babad_fb.spice"))
    density, mirror_length = bias_density(read_subckt(os.path.join(folder, "babad_bias.spice"), "babad_bias"),
                                          tables, corner)
    for role in ("tail", "sink"):
        if abs(length_um(roles[role][3]) - mirror_length) > 1e-6:
            raise PredictError(f"the {role} mirror is not at the length of the vbn diode")
    rin = string_resistance(ladder, "inp", "vxp", corner)
    rf = string_resistance(ladder, "inp", "von", corner) - rin
    tail_current = width_um(roles["tail"][3]) * density
    sink_current = width_um(roles["sink"][3]) * density
    half = tail_current / 2

    def small_signal(role, current, device, names=("gm_id", "gm_gds", "cgg_w")):
        parameters = roles[role][3]
        width, length = width_um(parameters), length_um(parameters)
        gm_id, gm_gds, *rest = tables.at_density(device, length, current / width, names)
        gm = gm_id * current
        return [gm, gm / gm_gds] + [number * width for number in rest]

    def cascoded(role, current, below):
        """Output resistance of a cascode over a device of output conductance below."""
        if roles[role] is None:
            return 1 / below
        gm, gds, _ = small_signal(role, current, "nmos")
        return gm / (gds * below)

    gm1, gds1, cgg1, source_overlap1, drain_overlap1 = small_signal(
        "pair", half, "nmos", ("gm_id", "gm_gds", "cgg_w", "cgsol_w", "cgdol_w"))
    gm3, gds3, _ = small_signal("load", half, "pmos")
    gm2, gds2, cgg2 = small_signal("second", sink_current, "pmos")
    _, gds_sink, _ = small_signal("sink", sink_current, "nmos")

    miller = corner.cmim_farad(roles["miller"][3])
    nulling = sum(corner.rppd_ohm(device[3]) for device in roles["nulling"])

    # in the closed loop each output sees Rf to the virtual ground at the feedback node
    first_resistance = 1 / (gds3 + 1 / cascoded("cascode", half, gds1))
    output_conductance = gds2 + 1 / cascoded("sink_cascode", sink_current, gds_sink) + 1 / rf + 1 / DIVIDER
    first_gain = gm1 * first_resistance
    second_gain = gm2 / output_conductance
    gain = first_gain * second_gain

    # the cascode's source node is the pair's drain: a pole at its conductance over its capacitance, and the
    # pair's gate-drain overlap seen from the input multiplied by that node's gain
    if roles["cascode"] is not None:
        gm_cascode, gds_cascode, source_self, source_overlap = small_signal(
            "cascode", half, "nmos", ("gm_id", "gm_gds", "css_w", "cgsol_w"))
        body_ratio, = tables.at_density("nmos", length_um(roles["cascode"][3]),
                                        half / width_um(roles["cascode"][3]), ("gmb_gm",))
        cascode_conductance = gm_cascode * (1 + body_ratio) + gds_cascode + gds1
        cascode_capacitance = (source_self + source_overlap + drain_overlap1
                               + junction_farad(roles["cascode"][3], "s") + junction_farad(roles["pair"][3], "d"))
        cascode_pole = cascode_conductance / (2 * math.pi * cascode_capacitance)
        drain_gain = gm1 / cascode_conductance
    else:
        cascode_capacitance, cascode_pole, drain_gain = 0.0, math.inf, first_gain
    input_capacitance = cgg1 + source_overlap1 + drain_overlap1 * (1 + drain_gain)

    first_node = cgg2 + 0.1e-12
    output_node = LOAD_CAPACITANCE + 0.1e-12
    return {
        "corner": corner, "roles": roles, "ladder": ladder, "density": density,
        "tail_current": tail_current, "sink_current": sink_current, "half": half,
        "gm1": gm1, "gm2": gm2, "gm3": gm3, "first_gain": first_gain, "second_gain": second_gain, "gain": gain,
        "miller": miller, "nulling": nulling, "rin": rin, "rf": rf,
        "gbw": gm1 / (2 * math.pi * miller),
        "second_pole": gm2 * miller / (2 * math.pi * (first_node * output_node + miller * (first_node + output_node))),
        "zero_time": miller * (1 / gm2 - nulling),
        "cascode_pole": cascode_pole, "cascode_capacitance": cascode_capacitance,
        "input_capacitance": input_capacitance,
    }


def opamp_response(stage, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    first_pole = stage["gbw"] / stage["gain"]
    return (stage["gain"] * (1 - s * stage["zero_time"])
            / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * stage["second_pole"]))
               * (1 + s / (2 * math.pi * stage["cascode_pole"]))))


def loop_response(stage, frequency):
    beta = feedback_factor(stage["ladder"], frequency, stage["input_capacitance"], stage["corner"])
    return beta * opamp_response(stage, frequency)


def predict(netlist, tables, corner=TYPICAL):
    stage = stages(netlist, tables, corner)
    frequency = np.logspace(3, 10, 4000)
    opamp = opamp_response(stage, frequency)
    loop = loop_response(stage, frequency)
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    margin = 180 + math.degrees(np.unwrap(np.angle(loop))[k])
    unity = np.nonzero(np.abs(opamp) < 1)[0][0]
    beta = feedback_factor(stage["ladder"], frequency[k], stage["input_capacitance"], corner)

    # each output of a differential step slews at its own limit: the rising one from half the tail into Cc
    # (the load keeps its half), the falling one from what the sink has left after the network and divider
    miller, tail_current, sink_current = stage["miller"], stage["tail_current"], stage["sink_current"]
    rising = tail_current / 2 / miller
    falling = min(rising, (sink_current - 95e-6) / (LOAD_CAPACITANCE + miller))
    slew = (rising + falling) / 2
    zero_time = stage["zero_time"]
    return {
        "gbw_mhz": frequency[unity] / 1e6,
        "pm_deg": margin,
        "a0_db": 20 * math.log10(stage["gain"]),
        "slew_vus": slew / 1e6,
        "supply_ma": driver_current(netlist, stage["density"]) * 1e3,
    }, {"gm1_ms": stage["gm1"] * 1e3, "gm2_ms": stage["gm2"] * 1e3, "gm3_ms": stage["gm3"] * 1e3,
        "first_gain_db": 20 * math.log10(stage["first_gain"]),
        "second_gain_db": 20 * math.log10(stage["second_gain"]),
        "miller_pf": miller * 1e12, "nulling_ohm": stage["nulling"], "rin_ohm": stage["rin"], "rf_ohm": stage["rf"],
        "second_pole_mhz": stage["second_pole"] / 1e6,
        "zero_mhz": (1 / (2 * math.pi * zero_time) / 1e6) if zero_time else float("inf"),
        "cascode_pole_mhz": stage["cascode_pole"] / 1e6, "cascode_node_pf": stage["cascode_capacitance"] * 1e12,
        "input_capacitance_pf": stage["input_capacitance"] * 1e12,
        "crossover_mhz": frequency[k] / 1e6,
        "feedback_lag_deg": -math.degrees(float(np.angle(beta))),
        "vbn_density_ua_um": stage["density"] * 1e6}


def third_harmonic(stage, tables, frequency=TONE, full_scale=FULL_SCALE):
    """Third harmonic of a full-scale sine from the pair's third-order term, cut by the loop at 3 f."""
    pair = stage["roles"]["pair"][3]
    peak = full_scale * stage["rf"] / stage["rin"] / 2
    m = stage["miller"] * 2 * math.pi * frequency * peak / stage["half"]
    gm_id, curvature = tables.third_order("nmos", length_um(pair), stage["half"] / width_um(pair))
    term = m ** 2 * abs(curvature)
    # the harmonic current meets the OTA's own gain at 3 f, a third of it in the integrator, and the loop there
    opamp = opamp_response(stage, [frequency, 3 * frequency])
    loop = loop_response(stage, [3 * frequency])[0]
    level = term * abs(opamp[1] / opamp[0]) / abs(1 + loop)
    return {"tail_ua": stage["tail_current"] * 1e6, "peak_v": peak, "m": m, "gm_id": gm_id,
            "term_db": 20 * math.log10(term), "loop_15mhz": abs(loop), "hd3_dbc": 20 * math.log10(level)}


# resistor strings fed from vdd: cell, top net, bottom net, bottom voltage at typical
STRINGS = [("babad_ota", "divider_top", "vss", 0.0),
           ("babad_cmfb", "top_op", "vop", 0.6), ("babad_cmfb", "top_on", "von", 0.6), ("babad_cmfb", "top_cm", "vocm", 0.6)]
VDD = 1.2
VBP_DENSITY = 0.5e-6


def driver_current(ota_netlist, density):
    """Supply current of the driver from the mirror ratios of every cell and its resistor strings."""
    folder = os.path.dirname(ota_netlist)
    total = 0.0
    cells = {}
    for cell in ("babad_ota", "babad_cmfb", "babad_bias", "babad_fb"):
        cells[cell] = read_subckt(os.path.join(folder, cell + ".spice"), cell)
        for name, nodes, model, parameters in cells[cell]:
            if model == "sg13_lv_nmos" and nodes[1] == "vbn" and nodes[0] != "vbn":
                total += width_um(parameters) * density
            elif model == "sg13_lv_pmos" and nodes[1] == "vbp":
                total += width_um(parameters) * VBP_DENSITY
    for cell, top, bottom, voltage in STRINGS:
        total += (VDD - voltage) / string_resistance(cells[cell], top, bottom)
    return total


SIMULATED = {
    "gbw_mhz": ("loop_dm", "gbw_mhz"),
    "pm_deg": ("loop_dm", "pm_deg"),
    "a0_db": ("loop_dm", "a0_db"),
    "slew_vus": ("step", "slew_vus"),
    "supply_ma": ("supply", "idd_ma"),
}


def schematic_figures(config):
    """Figures of the typical corner from the benches, as the sign-off command's design runs print them."""
    figures = {}
    for bench in sorted({bench for bench, _ in SIMULATED.values()}):
        command = ["signoff", "sim", config, bench, "--corner", "typical", "--schematic"]
        result = subprocess.run(command, capture_output=True, text=True)
        line = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} typical:")), None)
        if line is None:
            raise PredictError(f"bench {bench} printed no figures:\n{result.stdout}{result.stderr}")
        for pair in line.split(":", 1)[1].split(","):
            name, _, number = pair.strip().partition("=")
            try:
                figures[(bench, name)] = float(number)
            except ValueError:
                pass
    return figures


HARMONIC_TEXT = """The third harmonic of a full-scale differential sine at 5 MHz is predicted from the input pair
alone. Full scale is 0.25 V peak at the pins, which at the gain of two is 0.25 V peak on each output into 1 pF (1
Vpp differential). The pair carries m of its bias current (half the tail current) into the Miller capacitor, m = Cc
2 pi f Vpeak / (Itail / 2). With the tail holding the sum of both drain currents, the pair's third-order term at
that current is m^2 |c3| / (gm/ID)^2 of the fundamental, where c3 follows from the first three derivatives of the
device's current in vgs, fitted to the gm/ID table at the pair's density, length and corner. It is m^2 / 12 in weak
inversion and m^2 / 32 for a square law. The harmonic current meets the OTA's gain at 15 MHz against that at 5 MHz
(about a third, from the Miller integrator) and is cut by |1 + T| at 15 MHz, with T the loop gain of the stage
equations. The tail current comes from the beta multiplier solved on the gm/ID tables at each corner. The second
stage and the high output's compression are left out, so the figure is the pair's share alone and bounds nothing."""


def report(predicted, details, simulated, harmonics, path):
    lines = ["# Stage-equation predictions against the schematic at typical", "",
             "| figure | predicted | schematic | error | within 15 % |", "|---|---|---|---|---|"]
    misses = []
    for name, (bench, figure) in SIMULATED.items():
        measured = simulated.get((bench, figure))
        if measured is None:
            lines.append(f"| {name} | {predicted[name]:.4g} | not printed by {bench} | | no |")
            misses.append(f"{name}: bench {bench} printed no {figure}")
            continue
        error = (predicted[name] - measured) / measured * 100
        good = abs(error) <= GOAL_PCT
        lines.append(f"| {name} | {predicted[name]:.4g} | {measured:.4g} | {error:+.1f} % | {'yes' if good else 'no'} |")
        if not good:
            misses.append(f"{name}: predicted {predicted[name]:.4g}, schematic {measured:.4g} ({error:+.1f} %)")
    lines += ["", "## Stage figures", "", "| quantity | value |", "|---|---|"]
    lines += [f"| {name} | {number:.4g} |" for name, number in details.items()]
    lines += ["", "## Third harmonic at 5 MHz", "", HARMONIC_TEXT.replace("\n", " "), "",
              "| corner | process, supply, temperature | tail (uA) | m | pair gm/ID (1/V) | third-order term (dB) "
              "| loop gain at 15 MHz | HD3 at 5 MHz (dBc) |", "|---|---|---|---|---|---|---|---|"]
    for corner, figures in harmonics:
        passives = "" if corner.res == "typ" else f", {corner.res} passives"
        lines.append(f"| {corner.name} | {corner.process}, {corner.vdd:g} V, {corner.temp:g} C{passives} "
                     f"| {figures['tail_ua']:.0f} | {figures['m']:.3f} | {figures['gm_id']:.1f} "
                     f"| {figures['term_db']:.1f} | {figures['loop_15mhz']:.2f} | {figures['hd3_dbc']:.1f} |")
    lines += ["", "## Misses", ""] + ([f"- {miss}" for miss in misses] if misses else ["none"])
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", required=True)
    parser.add_argument("--netlist", default="build/xschem/babad_ota.spice")
    parser.add_argument("--config", default="signoff/babad.toml")
    parser.add_argument("--limits", default="signoff/babad.limits.toml")
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)
    try:
        tables = Tables(args.tables)
        predicted, details = predict(args.netlist, tables)
        harmonics = []
        for corner in corners(args.limits):
            at_corner = tables.at(corner.process, corner.temp)
            harmonics.append((corner, third_harmonic(stages(args.netlist, at_corner, corner), at_corner)))
        simulated = schematic_figures(args.config)
    except (PredictError, OSError, KeyError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    misses = report(predicted, details, simulated, harmonics, args.report)
    for corner, figures in harmonics:
        print(f"predict: hd3 at 5 MHz, {corner.name}: {figures['hd3_dbc']:.1f} dBc")
    print(f"predict: {len(misses)} of {len(SIMULATED)} figures outside {GOAL_PCT:g} %, listed in {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
