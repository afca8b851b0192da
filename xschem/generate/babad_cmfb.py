"""Device table of babad_cmfb."""

import sys

from schematic import cmim, nmos, pmos, rppd, wire, write

PORTS = [("vdd", "inout"), ("vss", "inout"), ("vop", "in"), ("von", "in"), ("vocm", "in"), ("vbn", "in"),
         ("vcmfb", "out"), ("pd", "in"), ("pdb", "in")]
DIVIDER_W, DIVIDER_L = 0.5, 58.0
PAIR_W, PAIR_L, PAIR_FINGERS = 12.0, 0.2, 6


def divider(pin, tag):
    top, upper, sense, lower = f"top_{tag}", f"upper_{tag}", f"sense_{tag}", f"lower_{tag}"
    return [
        pmos(f"MS{tag.upper()}", top, "pd", "vdd", 1.0, 0.13, 1, "short, off in power-down"),
        rppd(f"RU{tag.upper()}1", top, upper, DIVIDER_W, DIVIDER_L, "two bars per half, 59 kOhm, 5 uA"),
        rppd(f"RU{tag.upper()}2", upper, sense, DIVIDER_W, DIVIDER_L, "upper half"),
        rppd(f"RL{tag.upper()}1", sense, lower, DIVIDER_W, DIVIDER_L, "lower half"),
        rppd(f"RL{tag.upper()}2", lower, pin, DIVIDER_W, DIVIDER_L, "lower half"),
        cmim(f"C{tag.upper()}", sense, pin, 4.0, 4.0, "24 fF across the lower half"),
        wire(f"CW{tag.upper()}", sense, "10f"),
    ]


def pair(name, drain, gate, side):
    return [nmos(name, drain, gate, f"source_{side}", PAIR_W, PAIR_L, PAIR_FINGERS,
                 "l 0.2 for source headroom, gm/ID 17, 45 uA"),
            rppd(f"RS{side.upper()}", f"source_{side}", f"common_{side[0]}", 1.5, 4.0,
                 "0.74 kOhm, linear to full scale")]


def tail(side):
    return [
        nmos(f"MF{side.upper()}", f"common_{side}", "pdb", f"cascode_{side}", 36.0, 0.13, 12,
             "short, off in power-down"),
        nmos(f"MC{side.upper()}", f"cascode_{side}", "vocm", f"tail_{side}", 37.5, 0.3, 8,
             "gate at vocm, ota pair density, l 0.3"),
        nmos(f"MT{side.upper()}", f"tail_{side}", "vbn", "vss", 43.8, 0.5, 9, "90 uA, 1/3.9 of the ota tail"),
    ]


groups = [
    ("dividers to vdd", divider("vop", "op") + divider("von", "on") + divider("vocm", "cm")),
    ("difference pairs", pair("MAOP", "vcmfb", "sense_op", "aop") + pair("MACM", "mirror_cm", "sense_cm", "acm")
     + pair("MBON", "vcmfb", "sense_on", "bon") + pair("MBCM", "mirror_cm", "sense_cm", "bcm")),
    ("tails", tail("a") + tail("b")),
    ("diode loads", [
        pmos("MDCM", "vcmfb", "vcmfb", "vdd", 60.0, 1.0, 12, "master of the ota loads, ratio 2, 89 uA"),
        pmos("MDREF", "mirror_cm", "mirror_cm", "vdd", 60.0, 1.0, 12, "same as MDCM, equal pair drains"),
        pmos("MPU", "vcmfb", "pdb", "vdd", 1.0, 0.13, 1, "short, lifts vcmfb in power-down"),
        wire("CWCMFB", "vcmfb", "40f"),
        wire("CWVBN", "vbn", "20f"),
    ]),
]
notes = [
    "each divider halves the output swing and lifts it to (v + vdd) / 2, so every pair stays within 0.125 V of "
    "balance at full scale",
    "cascode gates at vocm hold each tail drain near the ota tail drain at every corner, which keeps the tail ratio",
    "the vcmfb diode is the master of the two ota loads, each twice its size",
]

write("babad_cmfb", PORTS, groups, notes, sys.argv[1])
