import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from meas.core import MeasureError, bandwidth_3db, read_table, slew_rate
from model import bench
from model.fit import fit_loop, input_capacitance, match_two, solve_rising, two_pole_zero

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FREQUENCY = np.logspace(2, 9.3, 147)


# loop fit

@pytest.mark.parametrize("a0, fp1, fp2, fz", [
    (1628.0, 91.4e3, 566e6, -524e6),
    (345.0, 110e3, 95e6, -52e6),
    (3000.0, 30e3, 150e6, 400e6),
    (1000.0, 100e3, 300e6, math.inf),
])
def test_fit_returns_gain_poles_and_zero(a0, fp1, fp2, fz):
    fit = fit_loop(FREQUENCY, two_pole_zero(FREQUENCY, a0, fp1, fp2, fz))
    assert fit["a0"] == pytest.approx(a0, rel=1e-3)
    assert fit["fp1"] == pytest.approx(fp1, rel=1e-3)
    assert fit["fp2"] == pytest.approx(fp2, rel=1e-3)
    if math.isinf(fz):
        assert abs(fit["fz"]) > 1e12
    else:
        assert fit["fz"] == pytest.approx(fz, rel=1e-3)


def test_fit_orders_the_poles_and_keeps_the_zero_sign():
    right = fit_loop(FREQUENCY, two_pole_zero(FREQUENCY, 1000.0, 300e6, 100e3, -500e6))
    left = fit_loop(FREQUENCY, two_pole_zero(FREQUENCY, 1000.0, 300e6, 100e3, 500e6))
    assert right["fp1"] == pytest.approx(100e3, rel=1e-3)
    assert right["fp2"] == pytest.approx(300e6, rel=1e-3)
    assert right["fz"] == pytest.approx(-500e6, rel=1e-3)
    assert left["fz"] == pytest.approx(500e6, rel=1e-3)


def test_fit_follows_the_phase_past_180_degrees():
    fit = fit_loop(FREQUENCY, two_pole_zero(FREQUENCY, 200.0, 150e3, 40e6, -12e6))
    assert fit["fp2"] == pytest.approx(40e6, rel=1e-3)
    assert fit["fz"] == pytest.approx(-12e6, rel=1e-3)


def test_fit_refuses_a_resonance():
    s = 2j * math.pi * FREQUENCY
    natural = 2 * math.pi * 50e6
    response = 1000 / (1 + s / (2 * math.pi * 100e3)) * natural ** 2 / (s ** 2 + s * natural / 4 + natural ** 2)
    with pytest.raises(MeasureError):
        fit_loop(FREQUENCY, response)


@pytest.mark.parametrize("damage", ["nan", "short", "lengths", "falling", "below_unity", "inverted"])
def test_fit_refuses_garbled_input(damage):
    frequency = FREQUENCY.copy()
    response = two_pole_zero(frequency, 1000.0, 100e3, 300e6, -500e6)
    if damage == "nan":
        response[40] = np.nan
    elif damage == "short":
        frequency, response = frequency[:5], response[:5]
    elif damage == "lengths":
        response = response[:-1]
    elif damage == "falling":
        frequency = frequency[::-1]
    elif damage == "below_unity":
        response = response / 5000
    elif damage == "inverted":
        response = -response
    with pytest.raises(MeasureError):
        fit_loop(frequency, response)


# input capacitance

def test_input_capacitance_of_a_leaky_capacitor():
    voltage = np.full(len(FREQUENCY), 1e-3 + 0j)
    current = (2e-6 + 2j * math.pi * FREQUENCY * 72e-15) * voltage
    assert input_capacitance(FREQUENCY, current, voltage, 73e6) == pytest.approx(72e-15, rel=1e-6)


def test_input_capacitance_refuses_an_inductor_and_a_point_outside():
    voltage = np.ones(len(FREQUENCY), dtype=complex)
    current = voltage / (2j * math.pi * FREQUENCY * 1e-6)
    with pytest.raises(MeasureError):
        input_capacitance(FREQUENCY, current, voltage, 73e6)
    with pytest.raises(MeasureError):
        input_capacitance(FREQUENCY, 1j * voltage, voltage, 1e10)


# parameter search

def test_solve_rising_finds_a_linear_figure():
    calls = []

    def figure(x):
        calls.append(x)
        return 5.0 + 3.0 * x

    x, y = solve_rising(figure, 20.0, 1.0)
    assert x == pytest.approx(5.0, rel=0.02)
    assert y == pytest.approx(20.0, rel=0.02)
    assert len(calls) <= 4


def test_solve_rising_stops_at_a_ceiling_below_the_target():
    def figure(x):
        return min(5.0 + 3.0 * x, 17.0)

    with pytest.raises(MeasureError):
        solve_rising(figure, 20.0, 1.0)
    x, y = solve_rising(figure, 20.0, 1.0, ceiling=True)
    assert y == pytest.approx(17.0)
    assert x >= 4.0


def test_solve_rising_with_a_ceiling_still_solves_a_moving_figure():
    x, y = solve_rising(lambda x: 5.0 + 3.0 * x, 20.0, 1.0, ceiling=True)
    assert x == pytest.approx(5.0, rel=0.02)


def test_solve_rising_refuses_a_target_below_its_floor():
    with pytest.raises(MeasureError):
        solve_rising(lambda x: 5.0 + 3.0 * x, 4.0, 1.0)


def test_match_two_finds_both_parameters():
    (x, y), figures, met = match_two(lambda x, y: (x + y, x + 3 * y), (30.0, 50.0), (12.0, 6.0), tolerance=1e-4)
    assert met
    assert x == pytest.approx(20.0, rel=1e-3)
    assert y == pytest.approx(10.0, rel=1e-3)
    assert figures == pytest.approx((30.0, 50.0), rel=1e-4)


def test_match_two_keeps_the_parameters_apart():
    (x, y), _, met = match_two(lambda x, y: (x + y, x + 3 * y), (30.0, 70.0), (12.0, 6.0), tolerance=1e-4)
    assert met
    assert x == pytest.approx(10.0, rel=1e-3)
    assert y == pytest.approx(20.0, rel=1e-3)


def test_match_two_fits_the_first_figure_when_the_second_cannot_move():
    (x, y), figures, met = match_two(lambda x, y: (x + y, 397.0), (33.0, 397.0), (20.0, 10.0))
    assert met
    assert figures[0] == pytest.approx(33.0, rel=0.01)
    assert x > 0 and y > 0


def test_match_two_returns_the_nearest_point_of_an_unreachable_pair():
    def figures(x, y):
        return x + y, x + y + 10 + (y - 5) ** 2 / 10

    (x, y), found, met = match_two(figures, (30.0, 35.0), (20.0, 10.0))
    assert not met
    assert found == pytest.approx(figures(x, y))
    assert found[1] - found[0] == pytest.approx(10.0, abs=0.5)


@pytest.mark.parametrize("targets, start, figures", [
    ((0.0, 50.0), (12.0, 6.0), (30.0, 50.0)),
    ((30.0, 50.0), (-1.0, 6.0), (30.0, 50.0)),
    ((30.0, 50.0), (12.0, 6.0), (30.0, math.nan)),
    ((30.0, 50.0), (12.0, 6.0), (30.0, -5.0)),
    ((30.0, 50.0), (12.0, 6.0), (30.0,)),
])
def test_match_two_refuses_garbled_input(targets, start, figures):
    with pytest.raises(MeasureError):
        match_two(lambda x, y: figures, targets, start)


# figures from the runs

def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("rising", [True, False])
def test_step_figures_of_a_ramp_and_an_exponential(tmp_path, rising):
    sign = 1 if rising else -1
    time_axis = np.linspace(0, 200e-9, 20001)
    vid = np.where(time_axis < 10e-9, -0.25, 0.25) * sign
    # 50 V/us ramp from -0.5 V to +0.4 V, then the last 0.1 V as an exponential of 2 ns
    ramp_end = 10e-9 + 0.9 / 50e6
    vod = np.where(time_axis < 10e-9, -0.5,
                   np.where(time_axis < ramp_end, -0.5 + 50e6 * (time_axis - 10e-9),
                            0.5 - 0.1 * np.exp(-(time_axis - ramp_end) / 2e-9))) * sign
    write_table(tmp_path / "step.txt", ["time", "vod", "vid"], [time_axis, vod, vid])
    write_table(tmp_path / "step_final.txt", ["v-sweep", "vod"], [[0.0], [0.5 * sign]])
    settle, slew = bench.step_figures(str(tmp_path), "step")
    assert slew == pytest.approx(50e6, rel=0.01)
    expected = ramp_end - 10e-9 + 2e-9 * math.log(0.1 / 0.5e-3)
    assert settle == pytest.approx(expected, abs=0.05e-9)


def release_record(sign, delay=10e-9, tau=5e-9, step=0.05e-9):
    """pd falls from 1.2 V to 0 between 20 and 25 ns; the output waits delay, then moves as an exponential."""
    time_axis = np.arange(0, 420e-9 + step / 2, step)
    pd = np.interp(time_axis, [0, 20e-9, 25e-9, 420e-9], [1.2, 1.2, 0.0, 0.0])
    begin = 22.5e-9 + delay
    vod = np.where(time_axis < begin, -0.25, 0.5 - 0.75 * np.exp(-(time_axis - begin) / tau)) * sign
    return time_axis, vod, pd


@pytest.mark.parametrize("sign", [1, -1])
def test_wake_points_of_a_delayed_exponential(tmp_path, sign):
    time_axis, vod, pd = release_record(sign)
    write_table(tmp_path / "wake.txt", ["time", "vod", "pd"], [time_axis, vod, pd])
    write_table(tmp_path / "wake_final.txt", ["v-sweep", "vod"], [[0.0], [0.5 * sign]])
    half, settle = bench.wake_points(str(tmp_path), "wake")
    assert half == pytest.approx(10e-9 + 5e-9 * math.log(2), abs=0.02e-9)
    assert settle == pytest.approx(10e-9 + 5e-9 * math.log(0.75 / 0.5e-3), abs=0.02e-9)


def test_release_interpolates_between_coarse_samples():
    time_axis = np.arange(0, 40e-9, 1e-9)
    pd = np.interp(time_axis, [0, 20e-9, 25e-9, 40e-9], [1.2, 1.2, 0.0, 0.0])
    assert bench.release(time_axis, pd) == pytest.approx(22.5e-9, abs=1e-15)


def test_release_refuses_pd_rising():
    time_axis = np.arange(0, 40e-9, 1e-9)
    pd = np.interp(time_axis, [0, 20e-9, 25e-9, 40e-9], [0.0, 0.0, 1.2, 1.2])
    with pytest.raises(MeasureError):
        bench.release(time_axis, pd)


def test_halfway_refuses_an_output_that_does_not_move():
    time_axis, _, pd = release_record(1)
    with pytest.raises(MeasureError):
        bench.halfway(time_axis, np.full(len(time_axis), 0.5), 22.5e-9, 0.5)


def test_halfway_refuses_an_output_that_stops_short():
    time_axis, vod, _ = release_record(1)
    with pytest.raises(MeasureError):
        bench.halfway(time_axis, np.minimum(vod, 0.0), 22.5e-9, 0.5)


def test_figures_refuse_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        bench.wake_points(str(tmp_path), "wake")


# gains

def test_selects_drive_exactly_the_select_of_the_gain():
    assert bench.selects(1) == {"sel1": "{vdd_digital}", "sel2": "0", "sel4": "0"}
    assert bench.selects(4) == {"sel1": "0", "sel2": "0", "sel4": "{vdd_digital}"}
    with pytest.raises(MeasureError):
        bench.selects(3)


@pytest.mark.parametrize("gain", [1, 2, 4])
def test_closed_loop_bandwidth_of_a_single_pole(tmp_path, gain):
    vod = gain / (1 + 1j * FREQUENCY / 50e6)
    write_table(tmp_path / "ac.txt", ["frequency", "vod", "vod", "vid", "vid"],
                [FREQUENCY, vod.real, vod.imag, np.ones(len(FREQUENCY)), np.zeros(len(FREQUENCY))])
    assert bench.closed_loop_bandwidth(str(tmp_path), "ac", gain) == pytest.approx(50e6, rel=0.01)


@pytest.mark.parametrize("measured, selected", [(2.0, 1), (2.0, 4), (1.0, 2), (4.0, 2)])
def test_checked_gain_refuses_another_gain(measured, selected):
    response = measured / (1 + 1j * FREQUENCY / 50e6)
    with pytest.raises(MeasureError):
        bench.checked_gain(response, selected)


def test_error_pct_is_relative_to_the_transistors():
    assert bench.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert bench.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert bench.error_pct(100.0, 110.0) == pytest.approx(100 / 11)


NODES = """\
* Intermediate Transient Solution
* Circuit: babad model bench
.ic v(vdd) = 1.2
.ic v(outp) = 0.601313
.ic v(xdut.xfb.net5) = 0.378073
.ic v(xdut.xota.tail) = 1.5188e-11
"""


def test_node_voltages_keep_the_nodes_under_the_prefix(tmp_path):
    (tmp_path / "nodes.txt").write_text(NODES)
    assert bench.node_voltages(str(tmp_path / "nodes.txt"), "xdut.") == {
        "xdut.xfb.net5": pytest.approx(0.378073), "xdut.xota.tail": pytest.approx(1.5188e-11)}
    assert bench.node_voltages(str(tmp_path / "nodes.txt"), "xdut.xfb.") == {"xdut.xfb.net5": pytest.approx(0.378073)}


@pytest.mark.parametrize("text", [None, "* nothing\n", NODES.replace("0.378073", "0.37.8")])
def test_node_voltages_refuse_a_missing_or_garbled_file(tmp_path, text):
    if text is not None:
        (tmp_path / "nodes.txt").write_text(text)
    with pytest.raises(MeasureError):
        bench.node_voltages(str(tmp_path / "nodes.txt"), "xdut.xfb.")


# top level with the ota inputs brought out

def test_sensed_top_opens_the_ota_inputs():
    with open(os.path.join(ROOT, "spice", "babad.spice")) as handle:
        text = bench.sensed_top(handle.read())
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "babad_sensed"]
    assert lines[0].split()[-4:] == ["vxp", "vxn", "vip", "vin"]
    ota = next(line.split() for line in lines if line.startswith("xota"))
    assert ota[3:5] == ["vip", "vin"]
    feedback = next(line.split() for line in lines if line.startswith("xfb"))
    assert feedback[3:5] == ["vxp", "vxn"]


@pytest.mark.parametrize("text", [
    "* empty\n",
    ".subckt babad vdd vss\nxfb vxp vxn babad_fb\n.ends\n",
    ".subckt babad vdd vss\nxota vdd vss vxp vxp babad_ota\nxfb vxp vxn babad_fb\n.ends\n",
])
def test_sensed_top_refuses_another_top_level(text):
    with pytest.raises(MeasureError):
        bench.sensed_top(text)


# the compiled model in an ideal loop

@pytest.fixture(scope="module")
def ideal_loop(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("the model test needs openvaf and ngspice")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "babad.osdi"
    result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "babad.va"), "-o", str(osdi)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and osdi.is_file(), result.stdout + result.stderr
    for case in ("model_closed_loop", "model_wake"):
        with open(os.path.join(CASES, f"{case}.sp")) as handle:
            (folder / f"{case}.sp").write_text(handle.read().replace("$OSDI", str(osdi)))
        result = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120)
        output = result.stdout + result.stderr
        assert result.returncode == 0 and "error" not in output.lower(), output
    return folder


def test_model_closes_at_beta_times_gbw(ideal_loop):
    table = read_table(ideal_loop / "ac.txt")
    response = table["vod"] / table["vid"]
    assert abs(response[0]) == pytest.approx(2.0, rel=1e-3)
    assert bandwidth_3db(table["scale"], response) == pytest.approx(10e3 * (1 + 1e4 / 3), rel=0.02)


def test_model_slews_at_its_parameter_about_vocm(ideal_loop):
    table = read_table(ideal_loop / "tran.txt")
    vod = table["vod"]
    assert vod[0] == pytest.approx(-0.5, rel=1e-2)
    assert vod[-1] == pytest.approx(0.5, rel=1e-2)
    assert slew_rate(table["scale"], vod, vod[0], vod[-1]) == pytest.approx(20e6, rel=0.03)
    assert np.all(np.abs(table["vcm"] - 0.6) < 1e-3)


def test_model_outputs_float_in_power_down(ideal_loop):
    table = read_table(ideal_loop / "down.txt")
    assert table["vod"][0] == pytest.approx(-table["vid"][0], rel=1e-3)


def erlang(time_axis, start, stages, tau):
    """Step response of equal first-order lags in a chain."""
    scaled = np.maximum(time_axis - start, 0) / tau
    return 1 - np.exp(-scaled) * sum(scaled ** k / math.factorial(k) for k in range(stages))


def lagged(time_axis, signal, tau):
    """A first-order lag of a finely sampled signal, exact for a signal linear between samples."""
    out = np.zeros_like(signal)
    for k in range(1, len(time_axis)):
        decay = math.exp(-(time_axis[k] - time_axis[k - 1]) / tau)
        out[k] = out[k - 1] * decay + (1 - decay) * (signal[k - 1] + signal[k]) / 2
    return out


def test_model_enable_is_six_lags_of_the_delay_and_one_of_the_lag(ideal_loop):
    table = read_table(ideal_loop / "wake.txt")
    time_axis = table["scale"]
    start = bench.release(time_axis, table["pd"])
    assert start == pytest.approx(20.05e-9, abs=0.01e-9)
    grid = np.arange(0, 300e-9, 0.01e-9)
    delayed = erlang(grid, start, 6, 5e-9)
    enable = lagged(grid, delayed, 10e-9)
    assert np.max(np.abs(table["delayed"] - np.interp(time_axis, grid, delayed))) < 2e-3
    assert np.max(np.abs(table["enable"] - np.interp(time_axis, grid, enable))) < 2e-3


def test_model_output_holds_until_the_enable_rises(ideal_loop):
    table = read_table(ideal_loop / "wake.txt")
    time_axis, vod = table["scale"], table["vod"]
    assert vod[0] == pytest.approx(-0.25, abs=1e-3)
    early = time_axis < 30e-9
    assert np.all(np.abs(vod[early] + 0.25) < 1e-3)
    assert vod[-1] == pytest.approx(0.5, rel=1e-3)
