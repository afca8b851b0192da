import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from meas.core import MeasureError, bandwidth_3db, settling_time, slew_rate
from meas.post import SETTLE_FRACTION, falling_edge, load
from model.fit import fit_loop, input_capacitance, solve_rising

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "babad.spice")
OSDI = os.path.join(ROOT, "build", "model", "babad.osdi")
RUN_LIMIT_S = 900
FARTHEST_ZERO_HZ = 1e15

# the stimuli of benches/step.sp and benches/wake.sp, with the edges moved early to shorten the runs
PIN_LOW = 0.621875
PIN_HIGH = 0.878125
STEP_AT_NS = 10
STEP_RECORD_NS = 200
RELEASE_AT_NS = 20
WAKE_RECORD_NS = 400

SOURCES = """\
vsup vdd 0 {{vdd}}
vcm vocm 0 0.6
{pd}
{inputs}
rsp sp inp 50
rsn sn inn 50
vsel1 sel1 0 0
vsel2 sel2 0 {{vdd_digital}}
vsel4 sel4 0 0
xdut vdd 0 inp inn outp outn vocm pd sel1 sel2 sel4 {top}
cloadp outp 0 1p
cloadn outn 0 1p
"""

ACTIVE = "vpd pd 0 0"
RELEASE = f"vpd pd 0 dc 0 pwl(0 {{vdd}} {RELEASE_AT_NS}n {{vdd}} {RELEASE_AT_NS + 5}n 0)"
AC_INPUTS = "vsp sp 0 dc 0.75 ac 0.5\nvsn sn 0 dc 0.75 ac -0.5"
STEP_INPUTS = (f"vsp sp 0 dc {PIN_LOW} pwl(0 {PIN_LOW} {STEP_AT_NS}n {PIN_LOW} {STEP_AT_NS + 1}n {PIN_HIGH})\n"
               f"vsn sn 0 dc {PIN_HIGH} pwl(0 {PIN_HIGH} {STEP_AT_NS}n {PIN_HIGH} {STEP_AT_NS + 1}n {PIN_LOW})")
WAKE_INPUTS = f"vsp sp 0 {PIN_HIGH}\nvsn sn 0 {PIN_LOW}"

# the ota's input current is taken through two sources between the feedback nodes and its inputs
SENSES = "vsensep vxp vip 0\nvsensen vxn vin 0"
SENSED_AC = """\
save inp inn outp outn vxp vxn vsensep#branch vsensen#branch
ac dec 20 100 2g
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vxd = v(vxp) - v(vxn)
let iin = (vsensep#branch - vsensen#branch) / 2
wrdata {name}.txt vod vid vxd iin
"""

AC = """\
save inp inn outp outn
ac dec 20 100 2g
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata {name}.txt vod vid
"""

STEP = f"""\
save inp inn outp outn
alter vsp dc = {PIN_HIGH}
alter vsn dc = {PIN_LOW}
op
let vod = v(outp) - v(outn)
wrdata {{name}}_final.txt vod
alter vsp dc = {PIN_LOW}
alter vsn dc = {PIN_HIGH}
tran 0.2n {STEP_AT_NS + STEP_RECORD_NS}n 0 0.2n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata {{name}}.txt vod vid
"""

WAKE = f"""\
save outp outn pd
op
let vod = v(outp) - v(outn)
wrdata {{name}}_final.txt vod
let supply = @vsup[dc]
alter vpd dc = $&supply
tran 0.2n {RELEASE_AT_NS + WAKE_RECORD_NS}n 0 0.2n
let vod = v(outp) - v(outn)
wrdata {{name}}.txt vod pd
"""

MODEL_TOP = """\
.subckt babad_model vdd vss inp inn outp outn vocm pd sel1 sel2 sel4
namp vdd vss vxp vxn outp outn vocm pd amp
xfb vdd vss vxp vxn outp outn inp inn sel1 sel2 sel4 babad_fb
.ends babad_model
.model amp babad_amp {parameters}
"""


def sensed_top(text):
    """The top level as babad_sensed, whose ota inputs vip and vin are brought out beside vxp and vxn."""
    match = re.search(r"^\.subckt\s+babad\s+(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError("no subcircuit babad in the top level")
    ports, body = match.group(1).split(), match.group(2)
    lines = [line for line in body.strip().splitlines() if line.strip()]
    nets = {word for line in lines for word in line.split()[1:]}
    if {"vip", "vin"} & nets or not {"vxp", "vxn"} <= nets:
        raise MeasureError("the top level lacks vxp and vxn or uses vip and vin")
    ota = [k for k, line in enumerate(lines) if line.split()[0].lower() == "xota"]
    if len(ota) != 1:
        raise MeasureError("the top level has no single instance xota")
    words = lines[ota[0]].split()
    if words.count("vxp") != 1 or words.count("vxn") != 1:
        raise MeasureError("xota does not take vxp and vxn once each")
    lines[ota[0]] = " ".join({"vxp": "vip", "vxn": "vin"}.get(word, word) for word in words)
    return "\n".join([f".subckt babad_sensed {' '.join(ports)} vxp vxn vip vin", *lines, ".ends babad_sensed", ""])


def deck(title, includes, top, pd, inputs, control, name, extra="", osdi=None):
    lines = [title] + [f'.include "{path}"' for path in includes] + [extra]
    lines.append(SOURCES.format(pd=pd, inputs=inputs, top=top))
    lines.append(".control")
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", control.format(name=name), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """Run one deck in batch mode and return its wall time; any ngspice error fails the bench."""
    for old in os.listdir(folder):
        if old.startswith(name) and old.endswith(".txt"):
            os.remove(os.path.join(folder, old))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=RUN_LIMIT_S)
    elapsed = time.monotonic() - start
    with open(log_path) as log:
        errors = [line.strip() for line in log if re.search(r"\berror\b|aborted|interrupted", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice {name}.sp: exit {result.returncode}; " + "; ".join(errors[:3]))
    return elapsed


def final_value(folder, name):
    (value,) = load(folder, f"{name}_final.txt", "vod")[1:]
    return float(np.real(value[0]))


def settled(time_axis, vod, final, start, name):
    """Settling to 0.1 %; a record that ends outside the band gives its own length, as the benches do."""
    settle = settling_time(time_axis, vod, final, SETTLE_FRACTION * abs(final), start)
    if settle is None:
        print(f"note: {name} ends outside 0.1 % of its final value, so its record length is given", file=sys.stderr)
        settle = time_axis[-1] - start
    return settle


def step_figures(folder, name):
    """Settling from the input edge, and the 20-80 % slew of the differential output in V/s."""
    final = final_value(folder, name)
    time_axis, vod, vid = load(folder, f"{name}.txt", "vod", "vid")
    change = np.abs(vid - vid[0])
    moved = np.nonzero(change > 0.01 * change.max())[0]
    if len(moved) == 0:
        raise MeasureError(f"{name}: the input never steps")
    start = time_axis[moved[0]]
    return settled(time_axis, vod, final, start, name), slew_rate(time_axis, vod, vod[0], final)


def wake_figure(folder, name):
    """Time from the fall of pd to the differential output within 0.1 % of its active value."""
    final = final_value(folder, name)
    time_axis, vod, pd = load(folder, f"{name}.txt", "vod", "pd")
    return settled(time_axis, vod, final, falling_edge(time_axis, pd), name)


def transistor_runs(folder, header, netlist):
    with open(TOP) as handle:
        sensed = sensed_top(handle.read())
    sensed_path = os.path.join(folder, "babad_sensed.spice")
    with open(sensed_path, "w") as handle:
        handle.write(sensed)
    includes = [header, netlist, TOP]

    seconds = run(folder, "transistor_ac", deck(
        "babad model bench, transistor ac", [header, netlist, sensed_path], "vxp vxn vip vin babad_sensed",
        ACTIVE, AC_INPUTS, SENSED_AC, "transistor_ac", extra=SENSES))
    seconds += run(folder, "transistor_step", deck(
        "babad model bench, transistor step", includes, "babad", ACTIVE, STEP_INPUTS, STEP, "transistor_step"))
    seconds += run(folder, "transistor_wake", deck(
        "babad model bench, transistor wake", includes, "babad", RELEASE, WAKE_INPUTS, WAKE, "transistor_wake"))

    frequency, vod, vid, vxd, iin = load(folder, "transistor_ac.txt", "vod", "vid", "vxd", "iin")
    bandwidth = bandwidth_3db(frequency, vod / vid)
    settle, slew = step_figures(folder, "transistor_step")
    return {"loop": fit_loop(frequency, vod / vxd),
            "cin": input_capacitance(frequency, iin, vxd, bandwidth),
            "bw": bandwidth,
            "settle": settle,
            "slew": slew,
            "wake": wake_figure(folder, "transistor_wake")}, seconds


class Model:
    """The Verilog-A model in the feedback network, with the parameters of its last run."""

    def __init__(self, folder, header, netlist, values):
        self.folder = folder
        self.includes = [header, netlist]
        self.values = values
        self.seconds = {}

    def parameters(self):
        return " ".join(f"{key}={value:.6g}" for key, value in self.values.items())

    def run(self, kind, pd, inputs, control):
        name = f"model_{kind}"
        text = deck(f"babad model bench, model {kind}", self.includes, "babad_model", pd, inputs, control, name,
                    extra=MODEL_TOP.format(parameters=self.parameters()), osdi=OSDI)
        self.seconds[kind] = run(self.folder, name, text)
        return name

    def bandwidth(self):
        frequency, vod, vid = load(self.folder, self.run("ac", ACTIVE, AC_INPUTS, AC) + ".txt", "vod", "vid")
        return bandwidth_3db(frequency, vod / vid)

    def step(self, slew_rate):
        self.values["slew_rate"] = slew_rate
        self.settle, slew = step_figures(self.folder, self.run("step", ACTIVE, STEP_INPUTS, STEP))
        return slew

    def wake(self, tau):
        self.values["wake_tau"] = tau
        return wake_figure(self.folder, self.run("wake", RELEASE, WAKE_INPUTS, WAKE))


def measure(folder, header, netlist):
    transistor, transistor_seconds = transistor_runs(folder, header, netlist)
    loop = transistor["loop"]
    fz = loop["fz"] if abs(loop["fz"]) < FARTHEST_ZERO_HZ else math.copysign(FARTHEST_ZERO_HZ, loop["fz"])
    values = {"a0": loop["a0"], "fp1": loop["fp1"], "fp2": loop["fp2"], "fz": fz, "cin": transistor["cin"],
              "slew_rate": transistor["slew"], "wake_tau": transistor["wake"] / math.log(1 / SETTLE_FRACTION)}
    model = Model(folder, header, netlist, values)
    bandwidth = model.bandwidth()

    # slew rate and enable time constant are set so that the model's own step and wake give the
    # transistor figures; the small-signal parameters are never tuned to the bandwidth
    # where the transistors' step is limited by their bandwidth and not by slewing (slow_hot), the model's slope
    # stops rising a few percent short of theirs, and its slew rate is left where the slope stopped
    solve_rising(model.step, transistor["slew"], transistor["slew"], ceiling=True)
    _, wake = solve_rising(model.wake, transistor["wake"], values["wake_tau"])

    with open(os.path.join(folder, "babad_amp.spice"), "w") as handle:
        handle.write(f".model babad_amp_{os.environ.get('SIGNOFF_CORNER', 'corner')} babad_amp {model.parameters()}\n")

    model_seconds = sum(model.seconds.values())
    return {
        "a0_db": 20 * math.log10(values["a0"]),
        "fp1_khz": values["fp1"] / 1e3,
        "fp2_mhz": values["fp2"] / 1e6,
        "fz_mhz": values["fz"] / 1e6,
        "gbw_mhz": values["a0"] * values["fp1"] / 1e6,
        "cin_ff": values["cin"] * 1e15,
        "slew_vus": values["slew_rate"] / 1e6,
        "wake_tau_ns": values["wake_tau"] * 1e9,
        "bw_mhz": bandwidth / 1e6,
        "transistor_bw_mhz": transistor["bw"] / 1e6,
        "bw_error_pct": abs(bandwidth - transistor["bw"]) / transistor["bw"] * 100,
        "settle_ns": model.settle * 1e9,
        "transistor_settle_ns": transistor["settle"] * 1e9,
        "transistor_slew_vus": transistor["slew"] / 1e6,
        "wake_ns": wake * 1e9,
        "transistor_wake_ns": transistor["wake"] * 1e9,
        "model_run_s": model_seconds,
        "transistor_run_s": transistor_seconds,
        "runtime_ratio": model_seconds / transistor_seconds,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    if not os.path.isfile(OSDI):
        print(f"{OSDI} is missing: build it with make model", file=sys.stderr)
        return 2
    try:
        figures = measure(folder, header, netlist)
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
