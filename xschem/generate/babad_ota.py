"""Device table of babad_ota."""

import sys

from schematic import cmim, nmos, pmos, rppd, wire, write

PORTS = [("vdd", "inout"), ("vss", "inout"), ("vip", "in"), ("vin", "in"), ("vop", "out"), ("von", "out"),
         ("vbn", "in"), ("vbp", "in"), ("vcmfb", "in"), ("pd", "in"), ("pdb", "in")]
PAIR = dict(w=80, l=0.15, ng=16)
CASCODE = dict(w=240, l=1, ng=48)
LOAD = dict(w=120, l=1, ng=24)
SECOND = dict(w=300, l=0.3, ng=60)
SINK_CASCODE = dict(w=100, l=0.13, ng=20)
DIVIDER_W, DIVIDER_L = 0.5, 32


def sized(maker, name, drain, gate, source, size, note):
    return maker(name, drain, gate, source, size["w"], size["l"], size["ng"], note)


def side(tag, vi, first, pair_node, switch, sink, zero, out, index):
    m = lambda offset: f"M{index + offset}"
    return {
        "pair": [sized(nmos, m(0), pair_node, vi, "tail", PAIR, "l 0.15 for vgs headroom, gm/ID 21, 150 uA"),
                 sized(nmos, m(2), first, "casc", pair_node, CASCODE, "l 1 for gain, gm/ID 21")],
        "load": [sized(pmos, m(6), first, "vcmfb", "vdd", LOAD, "2 x cmfb diode, 176 uA"),
                 pmos(m(8), first, "pdb", "vdd", 2, 0.13, 1, "short, on in power-down")],
        "second": [sized(pmos, m(10), out, first, "vdd", SECOND, "vdsat 0.18 at 430 uA, slow_hot"),
                   sized(nmos, m(12), out, "sink_casc", switch, SINK_CASCODE, "short cascode, sink rout x 13"),
                   nmos(m(14), switch, "pdb", sink, 60, 0.13, 12, "short, off in power-down, 4 mV"),
                   nmos(m(16), sink, "vbn", "vss", 210, 0.5, 42, "350 uA at vds 0.16")],
        "compensation": [rppd(f"R{index}", first, zero, 2, 1.6, "240 Ohm, 1.3 / gm2"),
                         cmim(f"C{index}", zero, out, 45, 45, "3.0 pF, slew 25 V/us at slow_cold")],
    }


plus = side("p", "vip", "first_p", "pair_p", "switch_p", "sink_p", "zero_p", "vop", 1)
minus = side("n", "vin", "first_n", "pair_n", "switch_n", "sink_n", "zero_n", "von", 2)


def both(part):
    return [device for pair in zip(plus[part], minus[part]) for device in pair]


divider = [pmos("M19", "divider_top", "pd", "vdd", 1, 0.13, 1, "short, off in power-down")]
nets = ["divider_top", "divider_1", "casc", "divider_2", "divider_3", "divider_4", "divider_5", "vss"]
divider += [rppd(f"R{3 + index}", nets[index], nets[index + 1], DIVIDER_W, DIVIDER_L, "17 kOhm unit")
            for index in range(7)]

groups = [
    ("input pair and cascodes", both("pair")),
    ("tail", [nmos("M5", "tail_mirror", "vbn", "vss", 165, 0.5, 33, "300 uA at vds 0.25"),
              nmos("M6", "tail", "pdb", "tail_mirror", 80, 0.13, 16, "short, off in power-down, 4 to 9 mV")]),
    ("first-stage loads", both("load")),
    ("second stage", both("second")),
    ("compensation", both("compensation")),
    ("cascode bias", divider + [
        pmos("M20", "sink_top", "pd", "vdd", 10, 0.13, 2, "short, off in power-down"),
        pmos("M21", "sink_casc", "vbp", "sink_top", 20, 0.5, 4, "10 uA from vbp"),
        nmos("M22", "sink_casc", "sink_casc", "sink_drop", 3, 0.13, 1, "sink cascode density"),
        rppd("R10", "sink_drop", "sink_foot", 0.5, 29, "0.15 V sink vds"),
        nmos("M23", "sink_foot", "pdb", "vss", 1, 0.13, 1, "short, off in power-down"),
        nmos("M24", "sink_casc", "pd", "vss", 1, 0.13, 1, "sink cascodes off in power-down"),
    ]),
    ("wire estimates", [wire("C3", "vip", "20f"), wire("C4", "vin", "20f"), wire("C5", "vop", "30f"),
                        wire("C6", "von", "30f"), wire("C7", "vbn", "40f")]),
]
notes = [
    "the pair is cascoded because its own gds holds a plain first stage to about 28 dB",
    "cascode gate at 5/7 of vdd, which follows the first-stage level at every corner",
    "switches sit above the mirrors, because a drop under a mirror at gm/ID 18 costs 2 % of current per mV",
    "rz is rppd like the bias resistor, so rz gm2 stays near 1.3 and the zero stays near the second pole",
    "vbp feeds only the sink cascode bias",
]

write("babad_ota", PORTS, groups, notes, sys.argv[1])
