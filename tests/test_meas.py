import math
import os

import numpy as np
import pytest

from meas import post
from meas.core import (
    MeasureError,
    bandwidth_3db,
    gain_error_pct,
    input_noise_nv,
    loop_gain,
    lowest,
    phase_margin,
    read_table,
    settling_time,
    slew_rate,
    unity_frequency,
)
from helpers import two_pole_loop, two_pole_margin, write_table

FREQUENCY = np.logspace(2, 10, 3000)


def first_order(gain, corner, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / corner)


@pytest.mark.parametrize("corner", [20e6, 35e6])
def test_bandwidth_of_a_single_pole(corner):
    assert bandwidth_3db(FREQUENCY, first_order(2.0, corner)) == pytest.approx(corner, rel=0.01)


def test_bandwidth_needs_a_fall():
    with pytest.raises(MeasureError):
        bandwidth_3db(FREQUENCY, np.full(len(FREQUENCY), 2.0))


@pytest.mark.parametrize("second", [30e6, 120e6])
def test_phase_margin_of_two_poles(second):
    margin, crossover = phase_margin(FREQUENCY, two_pole_loop(1000.0, 30e3, second, FREQUENCY))
    expected, expected_crossover = two_pole_margin(1000.0, 30e3, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_phase_margin_refuses_positive_feedback():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, -two_pole_loop(1000.0, 30e3, 100e6, FREQUENCY))


def test_phase_margin_needs_a_crossover():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))


def solved_loop(gain, return_impedance, forward_impedance):
    """Node voltages and branch currents of an amplifier loop solved by nodal analysis for both injections."""
    admittance = 1 / forward_impedance + (1 + gain) / return_impedance
    # voltage run: v_forward - v_return = 1 across the series source
    forward_voltage = (1 / return_impedance) / admittance
    return_voltage = forward_voltage - 1
    # current run: 1 A into the joined node
    node = 1 / admittance
    forward_current = node / forward_impedance
    return_current = node * (1 + gain) / return_impedance
    return return_voltage, forward_voltage, return_current, forward_current


@pytest.mark.parametrize("output_ohm", [50.0, 5e3])
def test_double_injection_recovers_the_loaded_loop(output_ohm):
    s = 2j * math.pi * FREQUENCY
    gain = 2000 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 3e8)))
    return_impedance = output_ohm + 1 / (s * 1e-12)
    forward_impedance = 1 / (1 / 2e3 + s * 1e-12)
    measured = loop_gain(*solved_loop(gain, return_impedance, forward_impedance))
    true = gain * forward_impedance / (return_impedance + forward_impedance)
    assert np.allclose(measured, true, rtol=1e-9)


def exponential_step(final, tau, start=50e-9, initial=0.0):
    time = np.linspace(0, 400e-9, 40001)
    response = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, response


@pytest.mark.parametrize("final, initial", [(0.5, -0.5), (-0.5, 0.5)])
@pytest.mark.parametrize("tau", [5e-9, 9e-9])
def test_settling_of_an_exponential(final, initial, tau):
    time, response = exponential_step(final, tau, initial=initial)
    band = 1e-3 * abs(final)
    expected = tau * math.log(abs(final - initial) / band)
    assert settling_time(time, response, final, band, 50e-9) == pytest.approx(expected, rel=0.005)


def test_settling_counts_from_the_start_given():
    time, response = exponential_step(0.5, 5e-9, start=100e-9, initial=-0.5)
    early = settling_time(time, response, 0.5, 5e-4, 50e-9)
    late = settling_time(time, response, 0.5, 5e-4, 100e-9)
    assert early - late == pytest.approx(50e-9, rel=1e-3)


def test_settling_is_none_when_the_record_ends_outside_the_band():
    time, response = exponential_step(0.5, 5e-9, initial=-0.5)
    assert settling_time(time, response, 0.6, 5e-4, 50e-9) is None


def test_settling_start_must_be_inside_the_record():
    time, response = exponential_step(0.5, 5e-9)
    with pytest.raises(MeasureError):
        settling_time(time, response, 0.5, 5e-4, 1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_error_in_either_order(order):
    points = [(0.25, 0.4975), (-0.25, -0.4975)][::order]
    (high_in, high_out), (low_in, low_out) = points
    assert gain_error_pct(high_in, high_out, low_in, low_out) == pytest.approx(0.5, rel=1e-6)


def test_gain_error_cancels_offset():
    assert gain_error_pct(0.25, 0.51, -0.25, -0.49) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_needs_two_points():
    with pytest.raises(MeasureError):
        gain_error_pct(0.25, 0.5, 0.25, 0.5)


def test_input_noise_divides_by_the_gain():
    assert input_noise_nv(30e-9, 2.0) == pytest.approx(15.0)
    assert input_noise_nv(30e-9, -1.5 + 2j) == pytest.approx(12.0)


@pytest.mark.parametrize("noise, gain", [(0.0, 2.0), (-1e-9, 2.0), (1e-8, 0.0)])
def test_input_noise_refuses_nonsense(noise, gain):
    with pytest.raises(MeasureError):
        input_noise_nv(noise, gain)


def test_lowest_in_both_orders():
    assert lowest([61.0, 72.0]) == 61.0
    assert lowest([72.0, 61.0]) == 61.0
    with pytest.raises(MeasureError):
        lowest([])


def test_unity_frequency_of_an_integrator():
    assert unity_frequency(FREQUENCY, 1e8 / (1j * FREQUENCY)) == pytest.approx(1e8, rel=0.01)


def test_read_table_joins_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    write_table(path, ["frequency", "vod", "vod", "vid"], [[1e3, 1.0, -2.0, 0.5], [1e4, 0.5, -1.0, 0.5]])
    table = read_table(path)
    assert table["vod"][0] == pytest.approx(1.0 - 2.0j)
    assert table["vid"][1] == pytest.approx(0.5)


@pytest.mark.parametrize("text", ["", "time vod\n", "time vod\n1e-9 abc\n", "time vod\n1e-9 1 2\n", "time vod\n1 nan\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def wake_folder(folder, output, recover_output=None, ready_at=(620e-9, 620e-9), end=1.4e-6):
    time = np.linspace(0, end, int(end / 0.1e-9) + 1)
    pd = np.where(time < 100e-9, 1.08, 0.0)
    for name, rise, shape in zip(("wake.txt", "recover.txt"), ready_at, (output, recover_output or output)):
        ready = np.where(time < rise, 0.0, 1.08)
        write_table(folder / name, ["time", "vod", "vid", "pd", "vcm_err", "ready"],
                    np.column_stack([time, shape(time), np.full_like(time, 0.25), pd, np.zeros_like(time), ready]))


def settling_output(t):
    return np.where(t < 100e-9, -0.25, 0.5 - 0.75 * np.exp(-(t - 100e-9) / 20e-9))


SETTLE_NS = 20 * math.log(0.75 / 5e-4)


def test_wake_of_a_working_driver(tmp_path):
    wake_folder(tmp_path, settling_output)
    figures = post.wake(str(tmp_path))
    assert figures["settle_ns"] == pytest.approx(SETTLE_NS, rel=0.01)
    assert figures["ready_margin_ns"] == pytest.approx(620 - 100 - SETTLE_NS, abs=0.5)


@pytest.mark.parametrize("ready_at", [(620e-9, 400e-9), (400e-9, 620e-9)])
def test_ready_margin_is_the_worse_release_in_either_order(tmp_path, ready_at):
    wake_folder(tmp_path, settling_output, ready_at=ready_at)
    assert post.wake(str(tmp_path))["ready_margin_ns"] == pytest.approx(400 - 100 - SETTLE_NS, abs=0.5)


def test_ready_before_the_output_settles_gives_a_negative_margin(tmp_path):
    wake_folder(tmp_path, settling_output, ready_at=(200e-9, 620e-9))
    assert post.wake(str(tmp_path))["ready_margin_ns"] == pytest.approx(200 - 100 - SETTLE_NS, abs=0.5)


@pytest.mark.parametrize("ready_at", [(2e-6, 620e-9), (50e-9, 620e-9)])
def test_ready_that_never_rises_or_is_high_at_release_fails(tmp_path, ready_at):
    # the second case holds ready high from 50 ns, before pd falls at 100 ns
    wake_folder(tmp_path, settling_output, ready_at=ready_at)
    with pytest.raises(MeasureError):
        post.wake(str(tmp_path))


def test_a_record_shorter_than_the_wake_limit_fails(tmp_path):
    wake_folder(tmp_path, settling_output, ready_at=(300e-9, 300e-9), end=550e-9)
    with pytest.raises(MeasureError):
        post.wake(str(tmp_path))


def test_wake_needs_the_ready_column(tmp_path):
    wake_folder(tmp_path, settling_output)
    time = np.linspace(0, 1.4e-6, 1401)
    write_table(tmp_path / "recover.txt", ["time", "vod", "vid", "pd", "vcm_err"],
                np.column_stack([time, settling_output(time), 0.25 + 0 * time, np.where(time < 100e-9, 1.08, 0.0),
                                 0 * time]))
    with pytest.raises(MeasureError):
        post.wake(str(tmp_path))


def test_a_driver_that_never_wakes_fails(tmp_path):
    # the output stays at its power-down value, minus the input, which is no active gain of two
    wake_folder(tmp_path, lambda t: np.full_like(t, -0.25))
    with pytest.raises(MeasureError, match="gain"):
        post.wake(str(tmp_path))


def test_a_release_that_ends_elsewhere_fails(tmp_path):
    # the second release ends 0.5 % low, inside the gain tolerance but outside the first release's band
    wake_folder(tmp_path, settling_output, recover_output=lambda t: 0.995 * settling_output(t))
    with pytest.raises(MeasureError, match="different"):
        post.wake(str(tmp_path))


def test_an_output_still_moving_at_the_end_fails(tmp_path):
    wake_folder(tmp_path, lambda t: np.where(t < 100e-9, -0.25, 0.5 - 0.75 * np.exp(-(t - 100e-9) / 200e-9)))
    with pytest.raises(MeasureError, match="moves"):
        post.wake(str(tmp_path))


def bias_folder(folder, current, reference=20e-6):
    time = np.linspace(0, 1.1e-6, 5501)
    pd = np.where(time < 100e-9, 1.2, 0.0)
    write_table(folder / "release.txt", ["time", "iprobe", "pd"], np.column_stack([time, current(time), pd]))
    ramp = np.linspace(0, 11e-6, 5501)
    vdd = np.minimum(ramp / 10e-6, 1.0) * 1.2
    write_table(folder / "ramp.txt", ["time", "iprobe", "vdd"],
                np.column_stack([ramp, current(ramp - 9.9e-6), vdd]))  # rises from the end of the ramp
    write_table(folder / "bias_ref.txt", ["iprobe", "iprobe"], [[reference, reference]])


def test_bias_start_time_of_a_running_bias(tmp_path):
    bias_folder(tmp_path, lambda t: np.where(t < 100e-9, 0.0, 20e-6 * (1 - np.exp(-(t - 100e-9) / 30e-9))))
    figures = post.bias_start(str(tmp_path))
    assert figures["release_ns"] == pytest.approx(30 * math.log(100), rel=0.02)
    assert figures["power_on_ns"] == pytest.approx(30 * math.log(100), rel=0.02)


def test_a_bias_stuck_at_zero_fails(tmp_path):
    bias_folder(tmp_path, lambda t: np.full_like(t, 1e-9))
    figures = post.bias_start(str(tmp_path))
    assert figures["release_ns"] > 500
    assert figures["power_on_ns"] > 500


def test_a_stuck_reference_is_refused(tmp_path):
    bias_folder(tmp_path, lambda t: np.full_like(t, 1e-9), reference=1e-9)
    with pytest.raises(MeasureError):
        post.bias_start(str(tmp_path))


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "closed_loop"]) == 1
    assert "measure error" in capsys.readouterr().err


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(3, 9, 601)
    response = first_order(2.0, 30e6, frequency)
    vid = np.full(len(frequency), 0.5)
    write_table(tmp_path / "ac.txt", ["frequency", "vod", "vod", "vid", "vid"],
                np.column_stack([frequency, (response * vid).real, (response * vid).imag, vid, 0 * vid]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "closed_loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bw_mhz"]) == pytest.approx(30.0, rel=0.01)


def test_delivered_current_counts_each_path_once():
    ivdd = np.array([1.5e-6])
    # 0.4 uA leaves through each input into the source: it came from vdd
    assert post.delivered(ivdd, (np.array([-0.4e-6]), np.array([-0.4e-6]))) == pytest.approx(1.5e-6)
    # the source drives 10 uA into each input toward vss: it adds
    assert post.delivered(ivdd, (np.array([10e-6]), np.array([10e-6]))) == pytest.approx(21.5e-6)


SUPPLY_COLUMNS = ["time", "ivdd", "ivocm", "ipd", "iinp", "iinn", "pd", "idigital", "controller_pd", "clk",
                  "isel1", "isel2", "isel4"]


def supply_record(vdd=1.32, holds=(1.0e-6, 1.1e-6), ramp=0.0, leak=1e-6, leak_ramp=0.0, pulses=12):
    """A supply bench record: 1.2 mA active, then the two holds, each with 0.2 uA into either input and 50 nA into
    sel2 while 10 nA leave through sel1, and the controller at its leak plus a triangular 20 fC spike at every
    clock edge."""
    edges = [10e-9 + 20e-9 * k + half for k in range(pulses) for half in (0.0, 10e-9)]
    dense = [edge + np.linspace(-0.5e-9, 0.5e-9, 101) for edge in edges]
    steps = [0.999e-6, 1e-6, 1.005e-6, 500.999e-6, 501e-6, 501.005e-6]
    time = np.unique(np.concatenate([np.arange(0, 300e-9, 1e-9), np.linspace(300e-9, 601e-6, 6008), steps] + dense))

    pd = np.interp(time, [0, 1e-6, 1.005e-6, 501e-6, 501.005e-6, 601e-6], [0, 0, vdd, vdd, 1.08, 1.08])
    source = np.where(time < 1e-6, 0.0, 2e-7)
    ivdd = np.where(time < 1e-6, 1.2e-3, np.where(time < 501e-6, holds[0], holds[1]) - 2 * source)
    # a ramp across the first hold's window and across the stopped clock's window
    ivdd = ivdd + np.where((time >= 401e-6) & (time < 501e-6), ramp * (time - 401e-6) / 100e-6, 0.0)
    ivocm = np.where(time < 1e-6, -6e-6, -8e-9)
    ipd = np.where(time < 501e-6, 0.0, -1e-8)

    spikes = sum(100e-6 * np.maximum(0.0, 1 - np.abs(time - edge) / 0.2e-9) for edge in edges)
    idigital = leak + spikes + np.where(time >= 551e-6, leak_ramp * (time - 551e-6) / 50e-6, 0.0)
    corners = [(edge + step, level) for edge in edges[0::2]
               for step, level in ((0, 0), (0.2e-9, 1.08), (10e-9, 1.08), (10.2e-9, 0))]
    clock = np.interp(time, [0] + [c[0] for c in corners], [0] + [c[1] for c in corners]) if pulses else 0 * time
    select_in = np.where(time < 1e-6, 0.0, 5e-8)
    select_out = np.where(time < 1e-6, 0.0, -1e-8)
    columns = [time, ivdd, ivocm, ipd, source, source, pd, idigital, np.full_like(time, 1.08), clock,
               select_out, select_in, 0 * time]
    return np.column_stack(columns)


@pytest.fixture
def supply_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.setenv("SIGNOFF_VDD_DIGITAL", "1.08")


def drift_ramp(drift, average):
    """Ramp across a window that moves the mean of its last fifth from that of its first by drift of its mean."""
    return drift * average / (0.8 - 0.5 * drift)


@pytest.mark.parametrize("holds", [(1.0e-6, 1.1e-6), (1.1e-6, 1.0e-6)])
def test_supply_figures_of_a_known_record(tmp_path, supply_corner, holds):
    write_table(tmp_path / "supply.txt", SUPPLY_COLUMNS, supply_record(holds=holds))
    figures = post.supply(str(tmp_path))
    assert figures["idd_ma"] == pytest.approx(1.2, rel=1e-6)
    assert figures["ipd_ua"] == pytest.approx(1.15, rel=1e-6)
    # 1 uA of leak and 20 spikes of 20 fC in 200 ns, which a mean of the samples would overstate
    assert figures["digital_pd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["digital_leak_ua"] == pytest.approx(1.0, rel=1e-6)


def test_a_window_that_still_moves_fails(tmp_path, supply_corner):
    write_table(tmp_path / "supply.txt", SUPPLY_COLUMNS, supply_record(ramp=drift_ramp(0.012, 1.05e-6)))
    with pytest.raises(MeasureError, match="pd_vdd"):
        post.supply(str(tmp_path))


def test_a_window_just_inside_the_drift_limit_passes(tmp_path, supply_corner):
    write_table(tmp_path / "supply.txt", SUPPLY_COLUMNS, supply_record(ramp=drift_ramp(0.0095, 1.05e-6)))
    figures = post.supply(str(tmp_path))
    assert figures["pd_vdd_drift_pct"] == pytest.approx(0.95, rel=1e-3)
    assert figures["ipd_ua"] == pytest.approx(1.15, rel=1e-6)


@pytest.mark.parametrize("moved, fails", [(5e-12, False), (20e-12, True)])
def test_a_leak_of_picoamperes_moves_by_10_pa_at_most(tmp_path, supply_corner, moved, fails):
    write_table(tmp_path / "supply.txt", SUPPLY_COLUMNS, supply_record(leak=100e-12, leak_ramp=moved / 0.8))
    if fails:
        with pytest.raises(MeasureError, match="digital_leak"):
            post.supply(str(tmp_path))
    else:
        # 5 pA against the window's mean of 103.1 pA
        assert post.supply(str(tmp_path))["digital_leak_drift_pct"] == pytest.approx(500 / 103.125, rel=1e-3)


def test_supply_needs_the_controller_column(tmp_path, supply_corner):
    record = supply_record()
    keep = [k for k, name in enumerate(SUPPLY_COLUMNS) if name != "idigital"]
    write_table(tmp_path / "supply.txt", [SUPPLY_COLUMNS[k] for k in keep], record[:, keep])
    with pytest.raises(MeasureError):
        post.supply(str(tmp_path))


def test_supply_refuses_a_garbled_record(tmp_path, supply_corner):
    path = tmp_path / "supply.txt"
    write_table(path, SUPPLY_COLUMNS, supply_record())
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.supply(str(tmp_path))


def test_supply_refuses_a_wrong_pd_level(tmp_path, supply_corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_table(tmp_path / "supply.txt", SUPPLY_COLUMNS, supply_record(vdd=1.32))
    with pytest.raises(MeasureError, match="pd is"):
        post.supply(str(tmp_path))


def test_supply_refuses_a_clock_that_never_runs(tmp_path, supply_corner):
    write_table(tmp_path / "supply.txt", SUPPLY_COLUMNS, supply_record(pulses=0))
    with pytest.raises(MeasureError, match="clock"):
        post.supply(str(tmp_path))


@pytest.mark.parametrize("initial, final", [(-0.5, 0.5), (0.5, -0.5)])
def test_slew_of_a_ramp_in_either_direction(initial, final):
    time = np.linspace(0, 100e-9, 10001)
    # a 1 V move at 50 V/us, from 10 ns to 30 ns
    signal = initial + (final - initial) * np.clip((time - 10e-9) / 20e-9, 0, 1)
    assert slew_rate(time, signal, initial, final) == pytest.approx(50e6, rel=0.01)


def test_slew_needs_a_step():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        slew_rate(time, np.zeros_like(time), 0.0, 0.0)
