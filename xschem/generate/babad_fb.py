"""Device table of babad_fb."""

import sys

from schematic import rppd, wire, write

PORTS = [("vxp", "inout"), ("vxn", "inout"), ("vop", "inout"), ("von", "inout"), ("inp", "inout"),
         ("inn", "inout"), ("vss", "inout")]
UNIT_W, UNIT_L = 8.0, 30.55


def chain(prefix, first, last, count, start, note):
    nets = [first] + [f"{prefix}{index}" for index in range(1, count)] + [last]
    return [rppd(f"R{start + index}", nets[index], nets[index + 1], UNIT_W, UNIT_L, note) for index in range(count)]


groups = [
    ("plus side", chain("ip", "inp", "vxp", 2, 1, "rin unit, 1 kOhm") + chain("fp", "vxp", "von", 4, 3, "rf unit, 1 kOhm")
     + [wire("C1", "vxp", "20f")]),
    ("minus side", chain("in", "inn", "vxn", 2, 7, "rin unit, 1 kOhm") + chain("fn", "vxn", "vop", 4, 9, "rf unit, 1 kOhm")
     + [wire("C2", "vxn", "20f")]),
]
notes = ["one unit of 8 um x 30.55 um throughout, so the gain of two is set by count",
         "unit size for a gain sigma of 0.065 %, which puts about 50 fF of its own on vxp and vxn"]

write("babad_fb", PORTS, groups, notes, sys.argv[1])
