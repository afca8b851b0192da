"""Device table of babad_bias."""

import sys

from schematic import nmos, pmos, rppd, wire, write

PORTS = [("vdd", "inout"), ("vss", "inout"), ("pd", "in"), ("pdr", "out"), ("pdb", "out"), ("vbn", "out"),
         ("vbp", "out")]
K = 8
REFERENCE_W, REFERENCE_FINGERS = 40.0, 8
CASCODE_W, CASCODE_FINGERS = 40.0, 8
MIRROR_W, MIRROR_FINGERS = 20.0, 4

restore = [
    nmos("M1", "pd", "vdd", "pda", 0.5, 0.13, 1, "pass, gate at vdd"),
    pmos("M2", "pda", "pdy", "vdd", 0.15, 1.0, 1, "weak keeper, lifts pda to vdd"),
    nmos("M3", "pdy", "pda", "vss", 2.0, 0.13, 1, "strong, trip point near 0.47 V"),
    pmos("M4", "pdy", "pda", "vdd", 0.15, 0.13, 1, "weak, trip point near 0.47 V"),
    nmos("M5", "pdr", "pdy", "vss", 1.0, 0.13, 1, "pdr driver, 0.2 pF"),
    pmos("M6", "pdr", "pdy", "vdd", 2.0, 0.13, 1, "pdr driver, 0.2 pF"),
    nmos("M7", "pdb", "pdr", "vss", 1.0, 0.13, 1, "pdb driver, 0.2 pF"),
    pmos("M8", "pdb", "pdr", "vdd", 2.0, 0.13, 1, "pdb driver, 0.2 pF"),
]

core = [
    nmos("M9", "vnc", "vnc", "ns1", REFERENCE_W, 0.5, REFERENCE_FINGERS, "gm/ID 27, 10 uA"),
    nmos("M10", "ncas", "vnc", "ns2", REFERENCE_W * K, 0.5, REFERENCE_FINGERS * K, f"{K} x M9, 10 uA"),
    rppd("R1", "ns2", "ns3", 1.0, 25.11, "6.5 kOhm, sets gm of M9"),
    nmos("M11", "ns1", "pdb", "vss", 2.0, 0.13, 1, "footer, same drop as M12"),
    nmos("M12", "ns3", "pdb", "vss", 2.0, 0.13, 1, "footer, same drop as M11"),
    nmos("M13", "vcas", "vcas", "vnc", CASCODE_W / 4, 0.5, CASCODE_FINGERS // 4, "quarter of M14, sets vcas"),
    nmos("M14", "vbp", "vcas", "ncas", CASCODE_W, 0.5, CASCODE_FINGERS, "holds M10 drain near vnc + 50 mV"),
    pmos("M15", "nd15", "vbp", "vdd", MIRROR_W, 0.5, MIRROR_FINGERS, "1:1 mirror of M17"),
    pmos("M16", "vcas", "pdr", "nd15", 4.0, 0.13, 1, "short, off in power-down"),
    pmos("M17", "vbp", "vbp", "vdd", MIRROR_W, 0.5, MIRROR_FINGERS, "vbp diode, 0.5 uA/um, 10 uA"),
    pmos("M18", "vbp", "pdb", "vdd", 0.5, 0.13, 1, "clamp, short, small for leakage"),
    nmos("M19", "vnc", "pdr", "vss", 0.5, 0.13, 1, "clamp, short, small for leakage"),
    wire("C1", "vbp", "30f"),
]

startup = [
    nmos("M20", "vbp", "sup", "vss", 0.3, 0.13, 1, "injector, short"),
    nmos("M21", "sup", "vnc", "vss", REFERENCE_W / REFERENCE_FINGERS, 0.5, 1, "detector, 1/8 of M9"),
    pmos("M22", "sup", "vss", "sen", 0.15, 10.0, 1, "weak, always on, M21 overrides it"),
    pmos("M23", "sen", "pdr", "vdd", 0.15, 0.13, 1, "short, off in power-down"),
    nmos("M24", "sup", "pdr", "vss", 0.15, 0.13, 1, "clamp, short, small for leakage"),
]

line = [
    pmos("M25", "nd25", "vbp", "vdd", 64.54, 0.5, 12, "3.2 x M17, width trimmed for 2.0 uA/um"),
    nmos("M26", "nd25", "pdb", "vbn", 4.0, 0.13, 1, "short, off in power-down"),
    nmos("M27", "vbn", "vbn", "vss", 17.5, 0.5, 7, "vbn diode, 33 uA, 22 uA at slow_cold"),
    nmos("M28", "vbn", "pdr", "vss", 0.5, 0.13, 1, "clamp, short, small for leakage"),
    wire("C2", "vbn", "50f"),
]

notes = [
    "constant gm",
    "M9 and M10 (8 x M9) share a gate and R1 takes the difference of their gate-source voltages, with M15 and M17 "
    "forcing equal currents, so gm of M9 is ln(8)/R1 in weak inversion. In this moderate inversion gm9 R1 is 1.76 "
    "at typical and stays within 7 % at every corner.",
    "M14 holds the drain of M10 near vnc, because the long NMOS of this kit has enough output conductance to move "
    "the current with vdd.",
    "pd may sit at 1.08 V under a vdd of 1.32 V, so it reaches only the source of M1, and M2 lifts pda to vdd once "
    "M3 has switched.",
    "M22 keeps sup high while the core carries no current, so that M20 pulls vbp down. Once M9 conducts, M21 pulls "
    "sup low and the injector is off. The zero-current state is then no operating point of the cell.",
]

write("babad_bias", PORTS, [("pd restore", restore), ("beta multiplier", core), ("start-up", startup),
                            ("vbn line", line)], notes, sys.argv[1])
