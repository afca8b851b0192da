"""Stage-equation predictions for the BABAD driver, held against the schematic at typical."""

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

MIRROR_DENSITY = 2.0e-6  # A per um of W at L = 0.5 um on vbn, typical
LOAD_CAPACITANCE = 1e-12
DIVIDER = 120e3
NETWORK_NODE_CAPACITANCE = 0.15e-12  # rppd network and wiring on each feedback node, estimate
GOAL_PCT = 15.0
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PredictError(Exception):
    pass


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
    def __init__(self, path, process="tt", temperature=27):
        with open(path) as handle:
            self.curves = json.load(handle)["curves"]
        self.process, self.temperature = process, temperature

    def lengths(self, device):
        prefix = f"{device}/{self.process}/{self.temperature}/"
        return sorted(float(key[len(prefix):]) for key in self.curves if key.startswith(prefix))

    def at_density(self, device, length_um, density):
        """gm/ID, gm/gds and Cgg per um at a current density, interpolated in log L."""
        lengths = self.lengths(device)
        if not lengths:
            raise PredictError(f"no curves for {device} at {self.process} {self.temperature} C")
        if length_um <= lengths[0] or length_um >= lengths[-1]:
            bracket = [min(lengths, key=lambda known: abs(known - length_um))]
        else:
            upper = next(known for known in lengths if known >= length_um)
            lower = max(known for known in lengths if known <= length_um)
            bracket = [lower, upper] if lower != upper else [lower]
        rows = []
        for length in bracket:
            curve = self.curves[f"{device}/{self.process}/{self.temperature}/{length:g}"]
            id_w = np.array(curve["id_w"])
            order = np.argsort(id_w)
            point = [float(np.interp(math.log(density), np.log(id_w[order]), np.array(curve[name])[order]))
                     for name in ("gm_id", "gm_gds", "cgg_w")]
            rows.append(point)
        if len(bracket) == 1:
            return rows[0]
        weight = (math.log(length_um) - math.log(bracket[0])) / (math.log(bracket[1]) - math.log(bracket[0]))
        return [low + weight * (high - low) for low, high in zip(*rows)]


def width_um(parameters):
    return value(parameters["w"]) * 1e6


def length_um(parameters):
    return value(parameters["l"]) * 1e6


def classify(devices):
    """Find the roles of the two-stage OTA from its connectivity (nodes are drain, gate, source, body)."""
    mos = [device for device in devices if device[2].startswith("sg13_lv")]
    nmos = [device for device in mos if device[2] == "sg13_lv_nmos"]

    def single(found, role):
        if len(found) != 1:
            raise PredictError(f"expected one {role}, found {len(found)}")
        return found[0]

    def mirror_below(node):
        # through cascodes and power-down switches down to the vbn mirror
        for _ in range(4):
            mirror = [device for device in nmos if device[1][0] == node and device[1][1] == "vbn"]
            if mirror:
                return single(mirror, f"mirror below {node}")
            node = single([device for device in nmos if device[1][0] == node], f"device below {node}")[1][2]
        raise PredictError(f"no vbn mirror below {node}")

    pair = single([device for device in nmos if device[1][1] == "vip"], "input device")
    cascode = [device for device in nmos if device[1][2] == pair[1][0]]
    first = cascode[0][1][0] if cascode else pair[1][0]
    load = single([device for device in mos if device[2] == "sg13_lv_pmos" and device[1][1] == "vcmfb"
                   and device[1][0] == first], "first-stage load")
    second = single([device for device in mos if device[2] == "sg13_lv_pmos" and device[1][1] == first
                     and device[1][0] in ("vop", "von")], "second-stage device")
    output = second[1][0]
    miller = [device for device in devices if device[2] == "cap_cmim" and output in device[1]]
    nulling = [device for device in devices if device[2] == "rppd" and first in device[1][:2]]
    sink_cascode = [device for device in nmos if device[1][0] == output and device[1][1] != "vbn"]
    return {"pair": pair, "cascode": cascode[0] if cascode else None, "load": load, "second": second,
            "tail": mirror_below(pair[1][2]), "sink": mirror_below(output),
            "sink_cascode": sink_cascode[0] if sink_cascode else None,
            "miller": single(miller, "miller capacitor"), "nulling": nulling}


def rppd_ohm(parameters, sheet=260.0, contact=70e-6):
    w = value(parameters["w"])
    return sheet * value(parameters["l"]) / (w + 6e-9) + contact / w


def cmim_farad(parameters, area=1.5e-3, perimeter=40e-12):
    w, l = value(parameters["w"]), value(parameters["l"])
    return w * l * area + 2 * (w + l) * perimeter


def predict(netlist, tables):
    roles = classify(read_subckt(netlist, "babad_ota"))
    # Rin and Rf of one side, read from the feedback ladder beside the OTA netlist
    ladder = read_subckt(os.path.join(os.path.dirname(netlist), "babad_fb.spice"), "babad_fb")
    rin = string_resistance(ladder, "inp", "vxp")
    rf = string_resistance(ladder, "inp", "von") - rin
    beta = rin / (rin + rf)
    tail_current = width_um(roles["tail"][3]) * MIRROR_DENSITY
    sink_current = width_um(roles["sink"][3]) * MIRROR_DENSITY
    half = tail_current / 2

    def small_signal(role, current, device):
        parameters = roles[role][3]
        width, length = width_um(parameters), length_um(parameters)
        gm_id, gm_gds, cgg_w = tables.at_density(device, length, current / width)
        gm = gm_id * current
        return gm, gm / gm_gds, cgg_w * width

    def cascoded(role, current, below):
        """Output resistance of a cascode over a device of output conductance below."""
        if roles[role] is None:
            return 1 / below
        gm, gds, _ = small_signal(role, current, "nmos")
        return gm / (gds * below)

    gm1, gds1, cgg1 = small_signal("pair", half, "nmos")
    gm3, gds3, _ = small_signal("load", half, "pmos")
    gm2, gds2, cgg2 = small_signal("second", sink_current, "pmos")
    _, gds_sink, _ = small_signal("sink", sink_current, "nmos")

    miller = cmim_farad(roles["miller"][3])
    nulling = sum(rppd_ohm(device[3]) for device in roles["nulling"])

    # in the closed loop each output sees Rf to the virtual ground at the feedback node
    first_resistance = 1 / (gds3 + 1 / cascoded("cascode", half, gds1))
    output_conductance = gds2 + 1 / cascoded("sink_cascode", sink_current, gds_sink) + 1 / rf + 1 / DIVIDER
    first_gain = gm1 * first_resistance
    second_gain = gm2 / output_conductance
    gain = first_gain * second_gain

    first_node = cgg2 + 0.1e-12
    output_node = LOAD_CAPACITANCE + 0.1e-12
    gbw = gm1 / (2 * math.pi * miller)
    second_pole = gm2 * miller / (first_node * output_node + miller * (first_node + output_node)) / (2 * math.pi)
    zero_time = miller * (1 / gm2 - nulling)
    feedback_pole = 1 / (2 * math.pi * (rin * rf / (rin + rf)) * (cgg1 + NETWORK_NODE_CAPACITANCE))

    frequency = np.logspace(3, 10, 4000)
    s = 2j * math.pi * frequency
    first_pole = gbw / gain
    opamp = gain * (1 - s * zero_time) / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))
    loop = beta * opamp / (1 + s / (2 * math.pi * feedback_pole))
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    margin = 180 + math.degrees(np.unwrap(np.angle(loop))[k])
    unity = np.nonzero(np.abs(opamp) < 1)[0][0]

    # each output of a differential step slews at its own limit: the rising one from half the tail into Cc
    # (the load keeps its half), the falling one from what the sink has left after the network and divider
    rising = tail_current / 2 / miller
    falling = min(rising, (sink_current - 95e-6) / (LOAD_CAPACITANCE + miller))
    slew = (rising + falling) / 2
    return {
        "gbw_mhz": frequency[unity] / 1e6,
        "pm_deg": margin,
        "a0_db": 20 * math.log10(gain),
        "slew_vus": slew / 1e6,
        "supply_ma": driver_current(netlist) * 1e3,
    }, {"gm1_ms": gm1 * 1e3, "gm2_ms": gm2 * 1e3, "gm3_ms": gm3 * 1e3, "first_gain_db": 20 * math.log10(first_gain),
        "second_gain_db": 20 * math.log10(second_gain), "miller_pf": miller * 1e12, "nulling_ohm": nulling,
        "rin_ohm": rin, "rf_ohm": rf, "second_pole_mhz": second_pole / 1e6, "feedback_pole_mhz": feedback_pole / 1e6,
        "zero_mhz": (1 / (2 * math.pi * zero_time) / 1e6) if zero_time else float("inf"),
        "input_capacitance_pf": cgg1 * 1e12}


# resistor strings fed from vdd: cell, top net, bottom net, bottom voltage at typical
STRINGS = [("babad_ota", "divider_top", "vss", 0.0),
           ("babad_cmfb", "top_op", "vop", 0.6), ("babad_cmfb", "top_on", "von", 0.6), ("babad_cmfb", "top_cm", "vocm", 0.6)]
VDD = 1.2
VBP_DENSITY = 0.5e-6


def string_resistance(devices, top, bottom):
    """Series resistance of an unbranched rppd string from top to bottom."""
    resistors = [device for device in devices if device[2] == "rppd"]
    total, node = 0.0, top
    while node != bottom:
        step = [device for device in resistors if node in device[1][:2]]
        if len(step) != 1:
            raise PredictError(f"the string from {top} branches or stops at {node}")
        resistors.remove(step[0])
        total += rppd_ohm(step[0][3])
        node = step[0][1][1] if step[0][1][0] == node else step[0][1][0]
    return total


def driver_current(ota_netlist):
    """Supply current of the driver from the mirror ratios of every cell and its resistor strings."""
    folder = os.path.dirname(ota_netlist)
    total = 0.0
    cells = {}
    for cell in ("babad_ota", "babad_cmfb", "babad_bias", "babad_fb"):
        cells[cell] = read_subckt(os.path.join(folder, cell + ".spice"), cell)
        for name, nodes, model, parameters in cells[cell]:
            if model == "sg13_lv_nmos" and nodes[1] == "vbn" and nodes[0] != "vbn":
                total += width_um(parameters) * MIRROR_DENSITY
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


def report(predicted, details, simulated, path):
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
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)
    try:
        predicted, details = predict(args.netlist, Tables(args.tables))
        simulated = schematic_figures(args.config)
    except (PredictError, OSError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    misses = report(predicted, details, simulated, args.report)
    print(f"predict: {len(misses)} of {len(SIMULATED)} figures outside {GOAL_PCT:g} %, listed in {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
