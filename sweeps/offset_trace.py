import argparse
import csv
import math
import os
import re
import sys

GROUPS = {
    "pair": ["XM1", "XM2"],
    "cascode": ["XM3", "XM4"],
    "load": ["XM7", "XM8"],
    "second": ["XM11", "XM12"],
    "sink_cascode": ["XM13", "XM14"],
    "sink": ["XM17", "XM18"],
    "tail": ["XM5", "XM6", "XM25"],
    "bias": ["XM9", "XM10", "XM19", "XM20", "XM21", "XM22", "XM23", "XM24"],
}

# sg13g2_lv_nmos_dl_mm and sg13g2_lv_pmos_dl_mm of the kit's mismatch library: one length draw per instance
LENGTH_SIGMA = 2e-9

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rppd", "cap_cmim")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)

MONTE_CARLO = ("schematic", "split_all")
NOMINAL_ROW = "offset_nominal"
SAMPLED_ROW = "offset_trace"


class TraceError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise TraceError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def device(line):
    words = line.split()
    model = next((word for word in words if word in TRANSISTORS + PASSIVES), None)
    if model is None:
        raise TraceError(f"unknown device line: {line}")
    at = words.index(model)
    params = {}
    for word in words[at + 1:]:
        if "=" not in word:
            raise TraceError(f"parameter without a value in: {line}")
        key, text = word.split("=", 1)
        params[key] = text
    return {"name": words[0], "nodes": words[1:at], "model": model, "params": params}


def line_of(dev):
    if isinstance(dev, str):
        return dev
    params = " ".join(f"{key}={text}" for key, text in dev["params"].items())
    return " ".join([dev["name"], *dev["nodes"], dev["model"], params])


def is_transistor(dev):
    return not isinstance(dev, str) and dev["model"] in TRANSISTORS


def finger_count(dev):
    return int(dev["params"].get("ng", "1"))


def fingers(dev):
    # one instance a finger, each with its own mismatch draw, as Magic extracts the drawn core
    count = finger_count(dev)
    if dev["params"].get("m", "1") != "1":
        raise TraceError(f"{dev['name']} has m, which the split would hide")
    if count == 1:
        return [dev]
    parts = []
    for index in range(1, count + 1):
        part = {**dev, "name": f"{dev['name']}_{index}", "params": dict(dev["params"])}
        for key, unit, scale in (("w", "u", 1e6), ("ps", "u", 1e6), ("pd", "u", 1e6), ("as", "p", 1e12),
                                 ("ad", "p", 1e12)):
            part["params"][key] = f"{value(dev['params'][key]) / count * scale:.6g}{unit}"
        part["params"]["ng"] = "1"
        parts.append(part)
    return parts


def lengthened(devices, name, step=LENGTH_SIGMA):
    out = []
    found = False
    for dev in devices:
        if is_transistor(dev) and dev["name"] == name:
            length = (value(dev["params"]["l"]) + step) * 1e6
            dev = {**dev, "params": {**dev["params"], "l": f"{length:.6g}u"}}
            found = True
        out.append(dev)
    if not found:
        raise TraceError(f"no transistor {name} in the cell")
    return out


def read_cell(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    head = [line for line in lines if line.startswith((".subckt", "*.PININFO"))]
    if not any(line.startswith(".subckt") for line in head) or ".ends" not in lines:
        raise TraceError(f"{path} holds no whole subcircuit")
    body = []
    for line in lines:
        if line.startswith("X"):
            body.append(device(line))
        elif line.startswith("C"):
            body.append(line)
        elif line.strip() and not line.startswith(("*", ".subckt", ".ends")):
            raise TraceError(f"unread line in {path}: {line}")
    return head, body


def check_groups(devices):
    names = [dev["name"] for dev in devices if is_transistor(dev)]
    grouped = [name for group in GROUPS.values() for name in group]
    missing = [name for name in names if name not in grouped]
    if missing:
        raise TraceError(f"transistors in no group: {' '.join(missing)}")
    stale = [name for name in grouped if name not in names]
    if stale:
        raise TraceError(f"grouped devices not in the cell: {' '.join(stale)}")


def split(devices):
    out = []
    for dev in devices:
        out.extend(fingers(dev) if is_transistor(dev) else [dev])
    return out


def multi_finger(devices):
    return [dev for dev in devices if is_transistor(dev) and finger_count(dev) > 1]


def variants(devices):
    check_groups(devices)
    table = {"schematic": devices, "split_all": split(devices)}
    for dev in multi_finger(devices):
        table[f"longer_{dev['name'].lower()}"] = lengthened(devices, dev["name"])
    return table


def write(path, head, devices):
    with open(path, "w") as handle:
        handle.write("\n".join([
            "** written by sweeps/offset_trace.py from the OTA schematic netlist; not to be edited",
            *head, *(line_of(dev) for dev in devices), ".ends", "",
        ]))


def read_row(folder, row):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = [entry for entry in csv.DictReader(handle) if entry.get("row") == row]
    except OSError as error:
        raise TraceError(f"no figures in {folder}: {error.strerror}") from None
    if len(rows) != 1:
        raise TraceError(f"{path} has {len(rows)} values of row {row}")
    try:
        figure = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise TraceError(f"{path} has no number for row {row}") from None
    if not math.isfinite(figure):
        raise TraceError(f"{path} has no finite value for row {row}")
    return figure


def length_terms(devices, runs):
    # offset moved by a one-sigma length error of each device, as drawn and split into fingers
    check_groups(devices)
    nominal = read_row(os.path.join(runs, "nominal"), NOMINAL_ROW)
    terms = {}
    for dev in multi_finger(devices):
        moved = read_row(os.path.join(runs, f"longer_{dev['name'].lower()}"), NOMINAL_ROW)
        shift = moved - nominal
        terms[dev["name"]] = {"shift": shift, "fingers": finger_count(dev),
                              "drawn": shift ** 2, "split": shift ** 2 / finger_count(dev)}
    return nominal, terms


def report(devices, runs):
    nominal, terms = length_terms(devices, runs)
    lines = [f"nominal offset without mismatch: {nominal:.4f} mV", "",
             "| group | device | fingers | shift for +2 nm (mV) |", "|---|---|---|---|"]
    for group, names in GROUPS.items():
        for name in names:
            if name in terms:
                term = terms[name]
                lines.append(f"| {group} | {name} | {term['fingers']} | {term['shift']:+.4f} |")

    total = sum(term["drawn"] - term["split"] for term in terms.values())
    lines += ["", "| group | length sigma as drawn (mV) | split (mV) | share of the variance removed |",
              "|---|---|---|---|"]
    for group, names in GROUPS.items():
        drawn = sum(terms[name]["drawn"] for name in names if name in terms)
        parted = sum(terms[name]["split"] for name in names if name in terms)
        share = (drawn - parted) / total if total > 0 else 0.0
        lines.append(f"| {group} | {math.sqrt(drawn):.3f} | {math.sqrt(parted):.3f} | {100 * share:.1f} % |")
    lines += ["", f"variance removed by the split: {total:.3f} mV^2"]

    sampled = {}
    for name in MONTE_CARLO:
        folder = os.path.join(runs, name)
        if os.path.isdir(folder):
            sampled[name] = read_row(folder, SAMPLED_ROW)
            lines.append(f"{name} sigma: {sampled[name]:.3f} mV")
    if "schematic" in sampled:
        rest = sampled["schematic"] ** 2 - total
        if rest <= 0:
            raise TraceError("the length terms exceed the schematic variance")
        lines.append(f"schematic sigma less the length terms removed by the split: {math.sqrt(rest):.3f} mV")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=("netlists", "report"))
    parser.add_argument("--cell", default="build/xschem/babad_ota.spice")
    parser.add_argument("--out", default="build/offset_trace/netlists")
    parser.add_argument("--runs", default="build/offset_trace")
    args = parser.parse_args(argv)
    try:
        head, devices = read_cell(args.cell)
        if args.action == "netlists":
            os.makedirs(args.out, exist_ok=True)
            for name, table in variants(devices).items():
                write(os.path.join(args.out, f"babad_ota.{name}.spice"), head, table)
        else:
            sys.stdout.write(report(devices, args.runs))
    except (OSError, TraceError) as error:
        print(f"offset_trace: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
