"""Compare the extracted capacitance of the OTA core's differential node pairs."""

import argparse
import re
import sys
from collections import defaultdict

PAIRS = [("first_p", "first_n"), ("zero_p", "zero_n"), ("vop", "von"), ("source_p", "source_n"), ("pair_p", "pair_n"),
         ("vip", "vin")]
TOLERANCE_PCT = 2.0
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([afpnum]?)$", re.IGNORECASE)
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(Exception):
    pass


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value {text!r} in: {line}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    lines = []
    for raw in text.splitlines():
        raw = raw.strip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    return lines


def read(path):
    """Wiring capacitance in fF and diffusion area in um2 on each net."""
    wiring = defaultdict(float)
    diffusion = defaultdict(float)
    inside = False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside or keyword.startswith("."):
            continue
        elif keyword.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor without a value: {line}")
            first, second = words[1], words[2]
            farads = value(words[3], line)
            if farads < 0:
                raise NetlistError(f"negative capacitance: {line}")
            wiring[first] += farads * 1e15
            if second != first:
                wiring[second] += farads * 1e15
        elif keyword.startswith("x") and any(model in words for model in TRANSISTORS):
            model = next(word for word in words if word in TRANSISTORS)
            nodes = words[1:words.index(model)]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            if len(nodes) != 4 or "ad" not in parameters or "as" not in parameters:
                raise NetlistError(f"transistor without four nodes, ad and as: {line}")
            diffusion[nodes[0]] += value(parameters["ad"], line) * 1e12
            diffusion[nodes[2]] += value(parameters["as"], line) * 1e12
    if not wiring:
        raise NetlistError(f"no capacitor in {path}")
    return wiring, diffusion


def mismatch_pct(first, second):
    if first == second:
        return 0.0
    return 200.0 * abs(first - second) / (first + second)


def compare(path, pairs=PAIRS, tolerance=TOLERANCE_PCT):
    wiring, diffusion = read(path)
    rows = []
    for first, second in pairs:
        for net in (first, second):
            if net not in wiring:
                raise NetlistError(f"net {net} has no extracted capacitance in {path}")
        rows.append({
            "pair": f"{first}/{second}",
            "wiring": (wiring[first], wiring[second]),
            "diffusion": (diffusion[first], diffusion[second]),
            "wiring_pct": mismatch_pct(wiring[first], wiring[second]),
            "diffusion_pct": mismatch_pct(diffusion[first], diffusion[second]),
        })
    for row in rows:
        row["pass"] = row["wiring_pct"] <= tolerance and row["diffusion_pct"] <= tolerance
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PCT, help="percent")
    parser.add_argument("--pair", action="append", metavar="FIRST/SECOND", help="default: the OTA's six pairs")
    args = parser.parse_args()
    chosen = PAIRS
    if args.pair:
        if not all(text.count("/") == 1 for text in args.pair):
            parser.error("a pair is written FIRST/SECOND")
        chosen = [tuple(text.split("/")) for text in args.pair]
    try:
        rows = compare(args.netlist, chosen, args.tolerance)
    except NetlistError as error:
        print(f"pair capacitance: {error}", file=sys.stderr)
        return 2
    print(f"{'pair':16} {'wiring fF':>17} {'%':>6} {'diffusion um2':>17} {'%':>6}")
    for row in rows:
        verdict = "pass" if row["pass"] else f"over {args.tolerance:g} %"
        print(f"{row['pair']:16} {row['wiring'][0]:8.2f} {row['wiring'][1]:8.2f} {row['wiring_pct']:6.2f} "
              f"{row['diffusion'][0]:8.2f} {row['diffusion'][1]:8.2f} {row['diffusion_pct']:6.2f}  {verdict}")
    return 0 if all(row["pass"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
