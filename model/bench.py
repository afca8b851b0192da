import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from meas.core import MeasureError, bandwidth_3db, settling_time, slew_rate
from meas.post import SETTLE_FRACTION, falling_edge, load
from model.fit import fit_loop, input_capacitance, match_two, solve_rising

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "babad.spice")
OSDI = os.path.join(ROOT, "build", "model", "babad.osdi")
RUN_LIMIT_S = 900
FARTHEST_ZERO_HZ = 1e15
GAINS = (1, 2, 4)
FITTED_GAIN = 2
WAKE_TOLERANCE = 0.01
GAIN_TOLERANCE = 0.05

# the wake fit starts from the delay and lag that matched the typical corner, in proportion to the 50 % point
DELAY_PER_HALF = 0.75
LAG_PER_HALF = 0.38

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
vsel1 sel1 0 {sel1}
vsel2 sel2 0 {sel2}
vsel4 sel4 0 {sel4}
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

NODES_AC = """\
save inp inn outp outn
op
wrnodev {name}_nodes.txt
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


def selects(gain):
    """Select levels for one gain: the select of that gain at the digital supply, the others low."""
    if gain not in GAINS:
        raise MeasureError(f"no select for gain {gain}")
    return {f"sel{each}": "{vdd_digital}" if each == gain else "0" for each in GAINS}


def deck(title, includes, top, pd, inputs, control, name, extra="", osdi=None, gain=FITTED_GAIN):
    lines = [title] + [f'.include "{path}"' for path in includes] + [extra]
    lines.append(SOURCES.format(pd=pd, inputs=inputs, top=top, **selects(gain)))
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
        lines = log.read().splitlines()
    errors = [line.strip() for line in lines if re.search(r"\berror\b|aborted|interrupted", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice {name}.sp: exit {result.returncode}; " + "; ".join(errors[:3]))

    # an ac run is only as good as its op, and a transient op can leave a floating node anywhere
    if re.search(r"^ac\s", text, re.M) and any("transient op started" in line.lower() for line in lines):
        raise MeasureError(f"ngspice {name}.sp: the op of the ac run was reached only by a transient")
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


def release(time_axis, pd):
    """Fall of pd through half its starting level, interpolated between samples."""
    k = np.searchsorted(time_axis, falling_edge(time_axis, pd))
    if k == 0:
        raise MeasureError("pd is not high at the start of the record")
    level = pd[0] / 2
    return time_axis[k - 1] + (pd[k - 1] - level) / (pd[k - 1] - pd[k]) * (time_axis[k] - time_axis[k - 1])


def halfway(time_axis, signal, start, final):
    """First time after start at which the signal has gone half its way from its value at start to final."""
    initial = np.interp(start, time_axis, signal)
    span = final - initial
    if abs(span) < 1e-3:
        raise MeasureError("the output moves by less than 1 mV after the release")
    progress = (signal - initial) / span
    after = np.nonzero((time_axis > start) & (progress >= 0.5))[0]
    if len(after) == 0:
        raise MeasureError("the output never goes half its way")
    k = after[0]
    return time_axis[k - 1] + (0.5 - progress[k - 1]) / (progress[k] - progress[k - 1]) * (
        time_axis[k] - time_axis[k - 1]) - start


def wake_points(folder, name):
    """Times from the fall of pd to the differential output half its way and within 0.1 % of its active value."""
    final = final_value(folder, name)
    time_axis, vod, pd = load(folder, f"{name}.txt", "vod", "pd")
    start = release(time_axis, pd)
    return halfway(time_axis, vod, start, final), settled(time_axis, vod, final, start, name)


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
    seconds += run(folder, "transistor_ac_gain4", deck(
        "babad model bench, transistor ac at gain 4", includes, "babad", ACTIVE, AC_INPUTS, NODES_AC,
        "transistor_ac_gain4", gain=4))
    bandwidths = {4: closed_loop_bandwidth(folder, "transistor_ac_gain4", 4)}
    seconds += run(folder, "transistor_step", deck(
        "babad model bench, transistor step", includes, "babad", ACTIVE, STEP_INPUTS, STEP, "transistor_step"))
    seconds += run(folder, "transistor_wake", deck(
        "babad model bench, transistor wake", includes, "babad", RELEASE, WAKE_INPUTS, WAKE, "transistor_wake"))

    frequency, vod, vid, vxd, iin = load(folder, "transistor_ac.txt", "vod", "vid", "vxd", "iin")
    bandwidths[FITTED_GAIN] = bandwidth_3db(frequency, checked_gain(vod / vid, FITTED_GAIN))
    settle, slew = step_figures(folder, "transistor_step")
    return {"loop": fit_loop(frequency, vod / vxd),
            "cin": input_capacitance(frequency, iin, vxd, bandwidths[FITTED_GAIN]),
            "bw": bandwidths,
            "settle": settle,
            "slew": slew,
            "wake": wake_points(folder, "transistor_wake")}, seconds


def transistor_gain_one(folder, header, netlist):
    """Closed-loop bandwidth of the transistors at gain one, and the run's wall time.

    From a cold start Newton can fail at gain one (at typical gmin and source stepping both do), and ngspice then
    falls back to a transient op, which run() refuses for an ac run. The op therefore starts from the ladder of the
    model's gain-one op and from the rest of the transistors' gain-four op.
    """
    start = node_voltages(os.path.join(folder, "transistor_ac_gain4_nodes.txt"), "xdut.")
    start.update(node_voltages(os.path.join(folder, "model_ac_gain1_nodes.txt"), "xdut.xfb."))
    extra = "\n".join(f".nodeset v({node})={value}" for node, value in start.items())
    seconds = run(folder, "transistor_ac_gain1", deck(
        "babad model bench, transistor ac at gain 1", [header, netlist, TOP], "babad", ACTIVE, AC_INPUTS, AC,
        "transistor_ac_gain1", extra=extra, gain=1))
    return closed_loop_bandwidth(folder, "transistor_ac_gain1", 1), seconds


def node_voltages(path, prefix):
    """Voltages of the nodes under prefix from the .ic lines that ngspice's wrnodev writes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    voltages = {}
    for line in lines:
        match = re.match(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)$", line.strip(), re.I)
        if match and match.group(1).lower().startswith(prefix):
            try:
                voltages[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"{path}: unparsed voltage in {line.strip()}") from error
    if not voltages:
        raise MeasureError(f"{path}: no node under {prefix}")
    return voltages


def checked_gain(response, gain):
    """The closed-loop response, once its low-frequency gain is that of the select driven."""
    low = abs(response[0])
    if abs(low / gain - 1) > GAIN_TOLERANCE:
        raise MeasureError(f"the closed-loop gain is {low:.4g} with the select of gain {gain}")
    return response


def closed_loop_bandwidth(folder, name, gain):
    frequency, vod, vid = load(folder, f"{name}.txt", "vod", "vid")
    return bandwidth_3db(frequency, checked_gain(vod / vid, gain))


class Model:
    """The Verilog-A model in the feedback network, with the parameters of its last run."""

    def __init__(self, folder, header, netlist, values):
        self.folder = folder
        self.includes = [header, netlist]
        self.values = values
        self.seconds = {}
        self.wake_runs = 0

    def parameters(self):
        return " ".join(f"{key}={value:.6g}" for key, value in self.values.items())

    def run(self, kind, pd, inputs, control, gain=FITTED_GAIN):
        name = f"model_{kind}"
        text = deck(f"babad model bench, model {kind}", self.includes, "babad_model", pd, inputs, control, name,
                    extra=MODEL_TOP.format(parameters=self.parameters()), osdi=OSDI, gain=gain)
        self.seconds[kind] = run(self.folder, name, text)
        return name

    def bandwidth(self, gain):
        name = self.run(f"ac_gain{gain}", ACTIVE, AC_INPUTS, NODES_AC, gain=gain)
        return closed_loop_bandwidth(self.folder, name, gain)

    def step(self, slew_rate):
        self.values["slew_rate"] = slew_rate
        self.settle, slew = step_figures(self.folder, self.run("step", ACTIVE, STEP_INPUTS, STEP))
        return slew

    def wake(self, delay, lag):
        self.values["wake_delay"] = delay
        self.values["wake_lag"] = lag
        self.wake_runs += 1
        return wake_points(self.folder, self.run("wake", RELEASE, WAKE_INPUTS, WAKE))


def error_pct(model, transistor):
    return abs(model - transistor) / transistor * 100


def measure(folder, header, netlist):
    transistor, transistor_seconds = transistor_runs(folder, header, netlist)
    loop = transistor["loop"]
    fz = loop["fz"] if abs(loop["fz"]) < FARTHEST_ZERO_HZ else math.copysign(FARTHEST_ZERO_HZ, loop["fz"])
    half, settle = transistor["wake"]
    values = {"a0": loop["a0"], "fp1": loop["fp1"], "fp2": loop["fp2"], "fz": fz, "cin": transistor["cin"],
              "slew_rate": transistor["slew"], "wake_delay": DELAY_PER_HALF * half, "wake_lag": LAG_PER_HALF * half}
    model = Model(folder, header, netlist, values)
    bandwidths = {gain: model.bandwidth(gain) for gain in GAINS}
    transistor["bw"][1], seconds = transistor_gain_one(folder, header, netlist)
    transistor_seconds += seconds

    # the slew rate and the enable delay and lag are set so that the model's own step and wake give the
    # transistors' figures, and the small-signal parameters are never tuned to the bandwidth at any gain.
    # Where the transistors' step is limited by their bandwidth and not by slewing (slow_hot), the model's slope
    # stops rising a few percent short of theirs, and its slew rate is left where the slope stopped
    solve_rising(model.step, transistor["slew"], transistor["slew"], ceiling=True)
    (delay, lag), (model_half, model_settle), met = match_two(
        model.wake, (half, settle), (values["wake_delay"], values["wake_lag"]), tolerance=WAKE_TOLERANCE)
    if not met:
        print("note: the enable delay and lag miss the transistors' wake-up points by more than "
              f"{WAKE_TOLERANCE:.0%}, so the nearest fit is kept", file=sys.stderr)
    if (values["wake_delay"], values["wake_lag"]) != (delay, lag):
        model.wake(delay, lag)

    with open(os.path.join(folder, "babad_amp.spice"), "w") as handle:
        handle.write(f".model babad_amp_{os.environ.get('SIGNOFF_CORNER', 'corner')} babad_amp {model.parameters()}\n")

    model_seconds = sum(model.seconds.values())
    figures = {
        "a0_db": 20 * math.log10(values["a0"]),
        "fp1_khz": values["fp1"] / 1e3,
        "fp2_mhz": values["fp2"] / 1e6,
        "fz_mhz": values["fz"] / 1e6,
        "gbw_mhz": values["a0"] * values["fp1"] / 1e6,
        "cin_ff": values["cin"] * 1e15,
        "slew_vus": values["slew_rate"] / 1e6,
        "wake_delay_ns": delay * 1e9,
        "wake_lag_ns": lag * 1e9,
        "bw_mhz": bandwidths[FITTED_GAIN] / 1e6,
        "transistor_bw_mhz": transistor["bw"][FITTED_GAIN] / 1e6,
        "bw_error_pct": error_pct(bandwidths[FITTED_GAIN], transistor["bw"][FITTED_GAIN]),
    }
    for gain in GAINS:
        if gain != FITTED_GAIN:
            figures[f"bw_mhz_gain{gain}"] = bandwidths[gain] / 1e6
            figures[f"transistor_bw_mhz_gain{gain}"] = transistor["bw"][gain] / 1e6
            figures[f"bw_error_pct_gain{gain}"] = error_pct(bandwidths[gain], transistor["bw"][gain])
    figures.update({
        "settle_ns": model.settle * 1e9,
        "transistor_settle_ns": transistor["settle"] * 1e9,
        "transistor_slew_vus": transistor["slew"] / 1e6,
        "wake_half_ns": model_half * 1e9,
        "transistor_wake_half_ns": half * 1e9,
        "wake_half_error_pct": error_pct(model_half, half),
        "wake_ns": model_settle * 1e9,
        "transistor_wake_ns": settle * 1e9,
        "wake_error_pct": error_pct(model_settle, settle),
        "wake_runs": model.wake_runs,
        "model_run_s": model_seconds,
        "transistor_run_s": transistor_seconds,
        "runtime_ratio": model_seconds / transistor_seconds,
    })
    return figures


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
