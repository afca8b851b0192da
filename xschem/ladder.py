"""Types out xschem/babad_ladder.sch, one side of the feedback ladder: identical rppd units with taps.

Run from the project root: python3 xschem/ladder.py > xschem/babad_ladder.sch
"""

UNITS = 30
TAPS = {6: "t4", 10: "t2", 15: "t1"}
PITCH = 80
UNIT = "w=5u l=5.511u"
PORTS = ("in", "out", "t4", "t2", "t1", "vss")


def main():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    body = []
    pins = {"in": "-40 0 2 0", "vss": "-40 200 2 0"}
    body.append("N -40 0 0 0 {lab=in}")

    x = 0
    for unit in range(UNITS):
        if unit in TAPS:
            tap = TAPS[unit]
            body.append(f"N {x} 0 {x + 40} 0 {{lab={tap}}}")
            body.append(f"N {x + 20} 0 {x + 20} 60 {{lab={tap}}}")
            body.append(f"T {{{unit} units}} {x + 25} 70 0 0 0.2 0.2 {{}}")
            pins[tap] = f"{x + 20} 60 1 0"
            x += 40
        body.append(f"C {{sg13g2_pr/rppd.sym}} {x + 30} 0 3 0 "
                    f"{{name=R{unit + 1} model=rppd spiceprefix=X {UNIT} b=0 m=1 body=vss}}")
        if unit < UNITS - 1:
            body.append(f"N {x + 60} 0 {x + PITCH} 0 {{}}")
        x += PITCH
    body.append(f"N {x - PITCH + 60} 0 {x} 0 {{lab=out}}")
    pins["out"] = f"{x} 0 0 0"

    # pin instances in port order, which sets the order of *.PININFO
    for number, port in enumerate(PORTS, start=1):
        lines.append(f"C {{iopin.sym}} {pins[port]} {{name=p{number} lab={port}}}")
    lines.extend(body)
    lines.append(f"T {{{UNITS} identical rppd units of 5 um x 5.511 um (300 Ohm), so each gain is set by a count of units\n"
                 "taps at 6, 10 and 15 units from the input for gains of four, two and one\n"
                 "typed out by xschem/ladder.py} 0 260 0 0 0.25 0.25 {}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
