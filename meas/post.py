import math
import os
import sys

import numpy as np

from meas.core import (
    MeasureError,
    bandwidth_3db,
    column,
    gain_error_pct,
    harmonic_levels,
    input_noise_nv,
    loop_gain,
    lowest,
    phase_margin,
    read_table,
    settling_time,
    slew_rate,
    tones,
    unity_frequency,
)

SETTLE_FRACTION = 1e-3
BIAS_FRACTION = 1e-2
WAKE_LIMIT = 500e-9
# the gain of the driver at the end of a wake record, against the selected gain of two
NOMINAL_GAIN = 2.0
GAIN_TOLERANCE = 0.01
DRIFT_FRACTION = 1e-2
# at -40 C about 0.1 nA of power-down leakage still creeps by a few pA after 500 us, which the 1 % would refuse
DRIFT_FLOOR = 10e-12


def load(folder, name, *vectors):
    path = os.path.join(folder, name)
    table = read_table(path)
    return [table["scale"]] + [column(table, vector, path) for vector in vectors]


def single(folder, name, *vectors):
    """Values of an operating point written as one row."""
    values = load(folder, name, *vectors)[1:]
    return [float(np.real(value[0])) for value in values]


def falling_edge(time, control):
    """Time at which a control signal that starts high first falls through half its high level."""
    high = control[0]
    if high < 0.5:
        raise MeasureError("control signal does not start high")
    below = np.nonzero(control < high / 2)[0]
    if len(below) == 0:
        raise MeasureError("control signal never falls")
    return time[below[0]]


def rising_edge(time, signal, threshold, after):
    """First time after a given instant at which a signal that is low there rises through a threshold."""
    start = np.searchsorted(time, after)
    if start >= len(time) or signal[start] >= threshold:
        raise MeasureError("signal is not low at the start of the search")
    above = np.nonzero(signal[start:] >= threshold)[0]
    if len(above) == 0:
        raise MeasureError("signal never rises")
    index = start + above[0]
    # linear interpolation between the two samples around the threshold
    t0, t1, v0, v1 = time[index - 1], time[index], signal[index - 1], signal[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def closed_loop(folder, prefix=""):
    frequency, vod, vid = load(folder, f"{prefix}ac.txt", "vod", "vid")
    response = vod / vid
    return {"bw_mhz": bandwidth_3db(frequency, response) / 1e6,
            "gain_lf": abs(response[0])}


def double_injection(folder, prefix):
    frequency, return_voltage, forward_voltage = load(folder, f"{prefix}_v.txt", "va", "vb")
    _, return_current, forward_current = load(folder, f"{prefix}_i.txt", "ia", "ib")
    return frequency, loop_gain(return_voltage, forward_voltage, return_current, forward_current)


def loop_dm(folder, prefix=""):
    margins, crossovers, gains = [], [], []
    for level in ("dm_zero", "dm_full"):
        frequency, loop = double_injection(folder, prefix + level)
        margin, crossover = phase_margin(frequency, loop)
        margins.append(margin)
        crossovers.append(crossover)
        # the current run is the closed loop itself, excited at the feedback node
        _, ota_input, vod = load(folder, f"{prefix}{level}_i.txt", "vb", "vod")
        gains.append(vod / ota_input)
    return {"pm_deg": lowest(margins),
            "a0_db": 20 * np.log10(lowest(abs(gain[0]) for gain in gains)),
            "crossover_mhz": lowest(crossovers) / 1e6,
            "gbw_mhz": unity_frequency(frequency, gains[0]) / 1e6}


def loop_cm(folder):
    frequency, loop = double_injection(folder, "cm")
    margin, crossover = phase_margin(frequency, loop)
    return {"pm_deg": margin, "crossover_mhz": crossover / 1e6, "t0_db": 20 * np.log10(abs(loop[0]))}


def step(folder, prefix="", nominal=2.0):
    vod_high, vid_high, cm_high = single(folder, f"{prefix}op_high.txt", "vod", "vid", "vcm_err")
    vod_low, vid_low, cm_low = single(folder, f"{prefix}op_low.txt", "vod", "vid", "vcm_err")
    _, _, cm_zero = single(folder, f"{prefix}op_zero.txt", "vod", "vid", "vcm_err")
    time, vod, vid = load(folder, f"{prefix}tran.txt", "vod", "vid")

    # the input edge starts where the pins leave their low level
    start = time[np.nonzero(vid > vid_low + 0.01 * (vid_high - vid_low))[0][0]]
    settle = settling_time(time, vod, vod_high, SETTLE_FRACTION * abs(vod_high), start)
    if settle is None:
        print("note: the step output ends outside the band of its operating point", file=sys.stderr)
        settle = time[-1] - start

    slew = slew_rate(time, vod, vod_low, vod_high)
    return {"settle_ns": settle * 1e9,
            "gain_error_pct": gain_error_pct(vid_high, vod_high, vid_low, vod_low, nominal),
            "vcm_err_mv": max(abs(cm_high), abs(cm_low), abs(cm_zero)) * 1e3,
            "slew_vus": slew / 2 / 1e6}


GAINS = (1, 4)
# the closed-loop gain at 1 kHz may differ from the selected gain by this fraction before the select is taken
# to have failed
SELECT_TOLERANCE = 0.1


def gains(folder):
    """The closed-loop, loop, step and noise figures at each gain, each name ending in its gain."""
    figures = {}
    for gain in GAINS:
        prefix = f"gain{gain}_"
        response = closed_loop(folder, prefix)
        if not abs(response["gain_lf"] / gain - 1) < SELECT_TOLERANCE:
            raise MeasureError(f"the closed loop has a gain of {response['gain_lf']:.3g} with gain {gain} selected")
        for measured in (response, loop_dm(folder, prefix), step(folder, prefix, float(gain)), noise(folder, prefix)):
            figures.update({f"{name}_gain{gain}": value for name, value in measured.items()})
    return figures


def wake_settling(folder, name):
    time, vod, vid, pd, vcm_err, ready = load(folder, name, "vod", "vid", "pd", "vcm_err", "ready")
    release = falling_edge(time, pd)
    if time[-1] < release + WAKE_LIMIT:
        raise MeasureError(f"{name} ends less than {WAKE_LIMIT * 1e9:.0f} ns after release")

    # the output held at the end must be the active driver's, twice the input at the pins
    final = held_value(time, vod, time[-1], name)
    gain = final / window_average(time, vid, time[-1] - HOLD_AVERAGE, time[-1])
    if abs(gain / NOMINAL_GAIN - 1) > GAIN_TOLERANCE:
        raise MeasureError(f"{name} ends at a gain of {gain:.4f}, not that of the active driver")
    settle = settling_time(time, vod, final, SETTLE_FRACTION * abs(final), release)
    at_limit = np.interp(release + WAKE_LIMIT, time, vcm_err)

    # ready is judged against the digital level that pd starts at
    ready_rise = rising_edge(time, ready, pd[0] / 2, release)
    return final, settle, at_limit, ready_rise - (release + settle)


def wake(folder):
    final, settle, cm_error, wake_margin = wake_settling(folder, "wake.txt")
    recovered, recover, _, recover_margin = wake_settling(folder, "recover.txt")
    if abs(recovered - final) > SETTLE_FRACTION * abs(final):
        raise MeasureError("the two releases end at different outputs")
    return {"settle_ns": settle * 1e9, "recover_ns": recover * 1e9, "vcm_err_mv": abs(cm_error) * 1e3,
            "ready_margin_ns": lowest([wake_margin, recover_margin]) * 1e9}


HOLD_AVERAGE = 20e-9
HOLD_CHECK = 100e-9


def held_value(time, vod, end, name):
    """Output averaged over the last 20 ns before end; the last 100 ns must lie within the settling band."""
    final = window_average(time, vod, end - HOLD_AVERAGE, end)
    inside = (time >= end - HOLD_CHECK) & (time <= end)
    if not np.any(inside):
        raise MeasureError(f"{name} holds no samples before {end * 1e9:.1f} ns")
    if np.max(np.abs(vod[inside] - final)) > SETTLE_FRACTION * abs(final):
        raise MeasureError(f"{name}: the output still moves in the 100 ns before {end * 1e9:.1f} ns")
    return final


def gain_change(folder):
    time, vod, pd, sel1, sel4, ready = load(folder, "change.txt", "vod", "pd", "sel1", "sel4", "ready")
    threshold = pd[0] / 2

    # the make edges: sel4 rises for gain four, then sel1 rises again for gain one
    up = rising_edge(time, sel4, threshold, time[0])
    released = np.nonzero((time > up) & (sel1 < threshold))[0]
    if len(released) == 0:
        raise MeasureError("sel1 never falls after the change to gain four")
    down = rising_edge(time, sel1, threshold, time[released[0]])
    figures = {}
    margins = []
    for label, start, end in (("up", up, down), ("down", down, time[-1])):
        final = held_value(time, vod, end, f"gain change {label}")
        settle = settling_time(time[time < end], vod[time < end], final, SETTLE_FRACTION * abs(final), start)
        if settle is None:
            raise MeasureError(f"gain change {label} ends outside its band")
        cleared = np.nonzero((time >= start) & (time < end) & (ready < threshold))[0]
        if len(cleared) == 0:
            raise MeasureError(f"ready is not cleared at the change {label}")
        ready_rise = rising_edge(time, ready, threshold, time[cleared[0]])
        if ready_rise > end:
            raise MeasureError(f"ready does not rise before the next change after the change {label}")
        figures[f"settle_{label}_ns"] = settle * 1e9
        figures[f"vod_{label}_v"] = final
        margins.append(ready_rise - (start + settle))
    figures["settle_ns"] = max(figures["settle_up_ns"], figures["settle_down_ns"])
    figures["ready_margin_ns"] = lowest(margins) * 1e9
    return figures


def noise(folder, prefix=""):
    _, onoise = load(folder, f"{prefix}noise.txt", "onoise_spectrum")
    _, vod, vid = load(folder, f"{prefix}gain.txt", "vod", "vid")
    return {"vin_nv": input_noise_nv(float(np.real(onoise[0])), vod[0] / vid[0])}


def window_mean(time, signal, begin, end):
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few points between {begin} and {end}")
    return float(np.mean(signal[inside]))


def window_average(time, signal, begin, end):
    """Time average over a window, by trapezoids between the simulator's own time points.

    The step control keeps a signal close to linear between those points, so a flat stretch may hold few.
    """
    if begin < time[0] or end > time[-1]:
        raise MeasureError(f"window {begin} to {end} lies outside the record")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the record")
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(grid, time, signal)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1])) / 2 / (end - begin))


def settled_average(time, signal, begin, end, name):
    """Time average over a window and its drift in percent, the mean of its last fifth less that of its first.

    A drift beyond 1 % of the average, or beyond 10 pA where that is larger, means the window still moves.
    """
    average = window_average(time, signal, begin, end)
    if not average > 0:
        raise MeasureError(f"window {name} draws no current from its supply ({average:.3g} A)")
    part = (end - begin) / 5
    drift = window_average(time, signal, end - part, end) - window_average(time, signal, begin, begin + part)
    if not abs(drift) <= max(DRIFT_FRACTION * abs(average), DRIFT_FLOOR):
        raise MeasureError(f"window {name} still moves: {drift:.3g} A across it, against an average of {average:.3g} A")
    return average, drift / average * 100


def rising_edges(time, signal, threshold, begin, end):
    inside = (time >= begin) & (time <= end)
    above = signal[inside] >= threshold
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def delivered(ivdd, pins):
    """Current taken from vdd and from every other source that drives current into the macro.

    A pin current that flows out of the macro came from vdd and is already counted there.
    """
    return ivdd + sum(np.maximum(current, 0.0) for current in pins)


def supply(folder):
    time, ivdd, ivocm, ipd, iinp, iinn, pd, idigital, controller_pd, clock, *selects = load(
        folder, "supply.txt", "ivdd", "ivocm", "ipd", "iinp", "iinn", "pd", "idigital", "controller_pd", "clk",
        "isel1", "isel2", "isel4")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    digital = float(os.environ.get("SIGNOFF_VDD_DIGITAL", "nan"))

    # macro
    windows = {"active": (0.7e-6, 0.95e-6, 0.0), "pd_vdd": (401e-6, 501e-6, vdd),
               "pd_low": (551e-6, 601e-6, min(vdd, 1.08))}
    for name, (begin, end, level) in windows.items():
        seen = window_average(time, pd, begin, end)
        if not abs(seen - level) < 0.02:
            raise MeasureError(f"pd is {seen:.3f} V in window {name}, not {level:.3f} V")
    total = delivered(ivdd, (ivocm, ipd, iinp, iinn, *selects))
    active, active_drift = settled_average(time, ivdd, *windows["active"][:2], "active")
    down = {name: settled_average(time, total, *windows[name][:2], name) for name in ("pd_vdd", "pd_low")}

    # controller, with the clock running for a whole number of periods and then stopped
    clock_windows = {"digital_pd": (45e-9, 245e-9, 10), "digital_leak": (551e-6, 601e-6, 0)}
    for name, (begin, end, edges) in clock_windows.items():
        seen = window_average(time, controller_pd, begin, end)
        if not abs(seen - digital) < 0.02:
            raise MeasureError(f"the controller's pd is {seen:.3f} V in window {name}, not {digital:.3f} V")
        counted = rising_edges(time, clock, digital / 2, begin, end)
        if counted != edges:
            raise MeasureError(f"the clock rises {counted} times in window {name}, not {edges}")
    running, running_drift = settled_average(time, idigital, *clock_windows["digital_pd"][:2], "digital_pd")
    stopped, stopped_drift = settled_average(time, idigital, *clock_windows["digital_leak"][:2], "digital_leak")

    return {"idd_ma": active * 1e3, "ipd_ua": max(down["pd_vdd"][0], down["pd_low"][0]) * 1e6,
            "digital_pd_ua": running * 1e6, "digital_leak_ua": stopped * 1e6,
            "active_drift_pct": active_drift, "pd_vdd_drift_pct": down["pd_vdd"][1],
            "pd_low_drift_pct": down["pd_low"][1], "digital_pd_drift_pct": running_drift,
            "digital_leak_drift_pct": stopped_drift}


def bias_start(folder):
    (reference,) = single(folder, "bias_ref.txt", "iprobe")
    if reference < 1e-6:
        raise MeasureError(f"reference operating point carries {reference:.3g} A: the bias is not running")
    band = BIAS_FRACTION * reference

    time, current, pd = load(folder, "release.txt", "iprobe", "pd")
    release = falling_edge(time, pd)
    released = settling_time(time, current, reference, band, release)
    if released is None:
        print("note: the bias current ends outside 1 % of the active operating point after release", file=sys.stderr)
        released = time[-1] - release

    time, current, vdd = load(folder, "ramp.txt", "iprobe", "vdd")
    ramp_end = time[np.nonzero(vdd >= vdd.max() * (1 - 1e-6))[0][0]]
    powered = settling_time(time, current, reference, band, ramp_end)
    if powered is None:
        print("note: the bias current ends outside 1 % of the active operating point after the ramp", file=sys.stderr)
        powered = time[-1] - ramp_end
    return {"release_ns": released * 1e9, "power_on_ns": powered * 1e9}


def offset(folder):
    time, vod = load(folder, "tran.txt", "vod")
    return {"vos_mv": window_mean(time, vod, time[-1] - 50e-9, time[-1]) / 2 * 1e3}


DISTORTION_RUNS = {"1mhz": 1e6, "5mhz": 5e6}
# the window read starts no earlier than this, and the levels must hold still over the second half of it
DISTORTION_SETTLE = 0.5e-6
SCAN_STEP = 10e-9
SETTLED_DB = 0.1
# a level below this is a floor of the simulation, and its wander is not a settling
FLOOR_DBC = -120.0


def distortion_levels(time, vod, vcm, frequency, begin, end):
    """Fundamental of vod, its second and third harmonics and the 2f component of vcm against it (dBc)."""
    fundamental, (hd2, hd3) = harmonic_levels(time, vod, frequency, begin, end)
    (common,) = tones(time, vcm, frequency, begin, end, (2,))
    return fundamental, hd2, hd3, 20 * math.log10(max(abs(common), 1e-300) / fundamental)


def settled_start(time, vod, vcm, frequency, begin):
    """Earliest start of a one-period window from which every later start up to begin, by SCAN_STEP, reads the
    same levels as the window at begin within SETTLED_DB."""
    period = 1 / frequency

    def levels(start):
        read = distortion_levels(time, vod, vcm, frequency, start, start + period)
        return [max(level, FLOOR_DBC) for level in read[1:]]

    reference = levels(begin)
    settled = begin
    for start in SCAN_STEP * np.arange(math.ceil(begin / SCAN_STEP - 1e-6) - 1, -1, -1):
        if max(abs(a - b) for a, b in zip(levels(start), reference)) > SETTLED_DB:
            break
        settled = start
    return settled


def distortion(folder):
    figures = {}
    for name, frequency in DISTORTION_RUNS.items():
        time, vod, vcm = load(folder, f"sine_{name}.txt", "vod", "vcm")
        end = time[-1]
        periods = math.floor((end - DISTORTION_SETTLE) * frequency + 1e-6)
        if periods < 1:
            raise MeasureError(f"sine_{name}.txt ends {end * 1e6:.3g} us in, short of a period after settling")
        begin = end - periods / frequency
        fundamental, hd2, hd3, common = distortion_levels(time, vod, vcm, frequency, begin, end)
        settled = settled_start(time, vod, vcm, frequency, begin)
        if settled > begin / 2:
            raise MeasureError(f"sine_{name}.txt: the levels still move {settled * 1e9:.0f} ns in, "
                               f"later than half the {begin * 1e9:.0f} ns before the window")
        figures[f"fundamental_{name}_v"] = fundamental
        figures[f"hd2_below_fundamental_{name}_db"] = -hd2
        figures[f"hd3_below_fundamental_{name}_db"] = -hd3
        figures[f"cm_2f_below_fundamental_{name}_db"] = -common
        figures[f"settled_{name}_ns"] = settled * 1e9
    return figures


BENCHES = {
    "closed_loop": closed_loop,
    "loop_dm": loop_dm,
    "loop_cm": loop_cm,
    "step": step,
    "gains": gains,
    "wake": wake,
    "noise": noise,
    "supply": supply,
    "bias_start": bias_start,
    "offset": offset,
    "distortion": distortion,
    "gain_change": gain_change,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
