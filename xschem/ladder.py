"""Types out xschem/babad_fb.sch, the feedback ladder of identical rppd units.

Run from the project root: python3 xschem/ladder.py > xschem/babad_fb.sch
"""

UNITS = 30
INPUT_UNITS = 10
PITCH = 80
UNIT = "w=8u l=8.975u"
PORTS = ("vxp", "vxn", "vop", "von", "inp", "inn", "vss")


def side(lines, pins, counter, top, pin, tap, output, caption):
    y = top
    lines.append(f"T {{{caption}}} -40 {y - 200} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{rin, {INPUT_UNITS} units}} 40 {y - 60} 0 0 0.2 0.2 {{}}")
    rf_x = 40 + INPUT_UNITS * PITCH + 40
    lines.append(f"T {{rf, {UNITS - INPUT_UNITS} units}} {rf_x} {y - 60} 0 0 0.2 0.2 {{}}")
    lines.append(f"N -40 {y} 0 {y} {{lab={pin}}}")
    pins[pin] = f"-40 {y} 2 0"

    x = 0
    for unit in range(UNITS):
        if unit == INPUT_UNITS:
            # tap to the ota input, with the wire estimate below it
            lines.append(f"N {x} {y} {x + 40} {y} {{lab={tap}}}")
            lines.append(f"N {x + 20} {y} {x + 20} {y - 60} {{lab={tap}}}")
            pins[tap] = f"{x + 20} {y - 60} 3 0"
            lines.append(f"N {x + 20} {y} {x + 20} {y + 30} {{lab={tap}}}")
            lines.append(f"C {{capa.sym}} {x + 20} {y + 60} 0 0 {{name=C{counter['cap']} m=1 value=20f}}")
            lines.append(f"C {{lab_pin.sym}} {x + 20} {y + 90} 3 0 {{name=l{counter['label']} lab=vss}}")
            lines.append(f"T {{wire estimate}} {x + 35} {y + 50} 0 0 0.2 0.2 {{}}")
            counter["cap"] += 1
            counter["label"] += 1
            x += 40
        name = f"R{counter['resistor']}"
        counter["resistor"] += 1
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x + 30} {y} 3 0 "
                     f"{{name={name} model=rppd spiceprefix=X {UNIT} b=0 m=1 body=vss}}")
        if unit < UNITS - 1:
            lines.append(f"N {x + 60} {y} {x + PITCH} {y} {{}}")
        x += PITCH
    lines.append(f"N {x - PITCH + 60} {y} {x} {y} {{lab={output}}}")
    pins[output] = f"{x} {y} 0 0"


def main():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    counter = {"resistor": 1, "cap": 1, "label": 1}
    pins = {"vss": "-40 600 2 0"}
    body = []
    side(body, pins, counter, -100, "inp", "vxp", "von", "plus side")
    side(body, pins, counter, 350, "inn", "vxn", "vop", "minus side")

    # pin instances in port order, which sets the order of *.PININFO
    for number, port in enumerate(PORTS, start=1):
        lines.append(f"C {{iopin.sym}} {pins[port]} {{name=p{number} lab={port}}}")
    lines.extend(body)
    lines.append("T {30 identical units of 8 um x 8.975 um (300 Ohm) per side, so the gain is set by count\n"
                 "taps for gains of four and one will fall at 6 and 15 units from the input pin\n"
                 "typed out by xschem/ladder.py} -40 660 0 0 0.25 0.25 {}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
