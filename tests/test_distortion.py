import math
from functools import partial

import numpy as np
import pytest

from meas import post, tolerance
from meas.core import MeasureError, harmonic_levels, tones
from helpers import write_table as write_digits

write_table = partial(write_digits, digits=10)

FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY


def uneven_time(end, step, seed=7):
    """Time points as ngspice takes them under a maximum step: picosecond steps from zero that double up to
    the maximum, then steps between a third of the maximum and the maximum, so that no point falls on the
    window's grid."""
    rng = np.random.default_rng(seed)
    steps = list(step * 0.01 * 2.0 ** np.arange(7))
    count = int(end / step * 1.6) + 10
    steps += list(step * rng.uniform(1 / 3, 1.0, count))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < end]
    return np.append(time, end)


def uniform_time(end, step):
    return np.linspace(0, end, int(round(end / step)) + 1)


def tone_sum(time, levels_dbc, amplitude=0.5, frequency=FREQUENCY, offset=0.01):
    """A fundamental of the given peak amplitude and harmonics at the given levels (dBc), each with a phase."""
    signal = offset + amplitude * np.sin(2 * np.pi * frequency * time)
    for order, level in levels_dbc.items():
        signal += amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * order * frequency * time + 0.3 * order)
    return signal


@pytest.mark.parametrize("spacing", [uniform_time, uneven_time])
def test_a_sum_of_tones_returns_their_levels(spacing):
    time = spacing(3 * PERIOD, PERIOD / 2000)
    signal = tone_sum(time, {2: -70.0, 3: -85.0, 5: -60.0})
    fundamental, (hd2, hd3, hd5) = harmonic_levels(time, signal, FREQUENCY, PERIOD, 3 * PERIOD, orders=(2, 3, 5))
    assert fundamental == pytest.approx(0.5, rel=1e-4)
    assert hd2 == pytest.approx(-70.0, abs=0.1)
    assert hd3 == pytest.approx(-85.0, abs=0.1)
    assert hd5 == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("levels", [(-70.0, -90.0), (-90.0, -70.0)])
def test_second_and_third_harmonics_are_not_swapped(levels):
    time = uneven_time(2 * PERIOD, PERIOD / 2000)
    signal = tone_sum(time, {2: levels[0], 3: levels[1]})
    _, (hd2, hd3) = harmonic_levels(time, signal, FREQUENCY, PERIOD, 2 * PERIOD)
    assert (hd2, hd3) == pytest.approx(levels, abs=0.1)


def test_a_level_is_an_amplitude_ratio_and_not_a_power_or_a_factor_of_two_off():
    # a third harmonic of 1e-4 of the fundamental is -80 dBc; twice or half that is 6 dB away
    time = uneven_time(2 * PERIOD, PERIOD / 2000)
    signal = 0.5 * np.sin(2 * np.pi * FREQUENCY * time) + 0.5e-4 * np.sin(6 * np.pi * FREQUENCY * time)
    fundamental, (_, hd3) = harmonic_levels(time, signal, FREQUENCY, PERIOD, 2 * PERIOD)
    assert fundamental == pytest.approx(0.5, rel=1e-4)
    assert hd3 == pytest.approx(-80.0, abs=0.1)


def test_a_pure_sine_on_uneven_points_reads_below_110_dbc():
    time = uneven_time(2 * PERIOD, PERIOD / 2000)
    signal = 0.6 + 0.5 * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
    _, (hd2, hd3) = harmonic_levels(time, signal, FREQUENCY, PERIOD, 2 * PERIOD)
    assert hd2 < -110
    assert hd3 < -110


@pytest.mark.parametrize("periods", [1.01, 1.5, 0.5, 2 - 3e-7])
def test_a_window_of_a_non_integer_number_of_periods_fails(periods):
    time = uniform_time(3 * PERIOD, PERIOD / 2000)
    with pytest.raises(MeasureError, match="whole number"):
        harmonic_levels(time, tone_sum(time, {}), FREQUENCY, 0.0, periods * PERIOD)


def test_a_window_within_the_period_tolerance_is_read():
    time = uniform_time(3 * PERIOD, PERIOD / 2000)
    _, (_, hd3) = harmonic_levels(time, tone_sum(time, {3: -90.0}), FREQUENCY, 0.0, (2 + 5e-8) * PERIOD)
    assert hd3 == pytest.approx(-90.0, abs=0.1)


def test_too_few_points_a_period_fail():
    time = uniform_time(2 * PERIOD, PERIOD / 200)
    with pytest.raises(MeasureError, match="apart"):
        harmonic_levels(time, tone_sum(time, {}), FREQUENCY, 0.0, PERIOD)


def test_a_window_beyond_the_record_fails():
    time = uniform_time(1.5 * PERIOD, PERIOD / 2000)
    with pytest.raises(MeasureError, match="outside"):
        harmonic_levels(time, tone_sum(time, {}), FREQUENCY, PERIOD, 2 * PERIOD)


def test_a_flat_waveform_has_no_fundamental():
    time = uniform_time(PERIOD, PERIOD / 2000)
    with pytest.raises(MeasureError, match="fundamental"):
        harmonic_levels(time, np.full_like(time, 0.6), FREQUENCY, 0.0, PERIOD)


def test_a_tone_keeps_its_phase():
    time = uniform_time(PERIOD, PERIOD / 2000)
    (value,) = tones(time, 0.2 * np.cos(2 * np.pi * FREQUENCY * time - 0.5), FREQUENCY, 0.0, PERIOD, (1,))
    assert value == pytest.approx(0.2 * np.exp(-0.5j), abs=1e-9)


RECORD_END = {"1mhz": 1.5e-6, "5mhz": 0.9e-6}


def distortion_folder(folder, hd3=(-90.0, -75.0), hd2=(-130.0, -125.0), cm_2f=(3.5e-3, 1e-3), transient=None):
    """Records of both runs: vod of 0.5 V peak with the given harmonics, vcm at 0.6 V with a 2f component of
    the given peak, and an optional decaying transient added to vod."""
    for k, (name, frequency) in enumerate(post.DISTORTION_RUNS.items()):
        time = uneven_time(RECORD_END[name], 1 / frequency / 2000, seed=k)
        vod = tone_sum(time, {2: hd2[k], 3: hd3[k]}, frequency=frequency, offset=0.0)
        if transient is not None:
            vod += transient(time)
        vcm = 0.6 + cm_2f[k] * np.cos(4 * np.pi * frequency * time)
        write_table(folder / f"sine_{name}.txt", ["time", "vod", "vcm"], np.column_stack([time, vod, vcm]))


def test_distortion_figures_are_distances_below_the_fundamental(tmp_path):
    distortion_folder(tmp_path)
    figures = post.distortion(str(tmp_path))
    assert figures["fundamental_1mhz_v"] == pytest.approx(0.5, rel=1e-4)
    assert figures["hd3_below_fundamental_1mhz_db"] == pytest.approx(90.0, abs=0.1)
    assert figures["hd3_below_fundamental_5mhz_db"] == pytest.approx(75.0, abs=0.1)
    assert figures["hd2_below_fundamental_1mhz_db"] == pytest.approx(130.0, abs=0.1)
    # 3.5 mV of vcm against 0.5 V of vod
    assert figures["cm_2f_below_fundamental_1mhz_db"] == pytest.approx(20 * math.log10(0.5 / 3.5e-3), abs=0.05)
    assert figures["cm_2f_below_fundamental_5mhz_db"] == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=0.05)
    assert figures["settled_1mhz_ns"] == 0.0


def test_a_short_transient_settles_before_the_window(tmp_path):
    distortion_folder(tmp_path, transient=lambda t: 0.05 * np.exp(-t / 5e-9))
    figures = post.distortion(str(tmp_path))
    assert 10 < figures["settled_1mhz_ns"] < 150
    assert figures["hd3_below_fundamental_1mhz_db"] == pytest.approx(90.0, abs=0.1)


def test_a_record_that_still_moves_before_the_window_fails(tmp_path):
    distortion_folder(tmp_path, transient=lambda t: 0.05 * np.exp(-t / 150e-9))
    with pytest.raises(MeasureError, match="still move"):
        post.distortion(str(tmp_path))


def test_a_record_short_of_a_period_after_settling_fails(tmp_path):
    distortion_folder(tmp_path)
    time = uniform_time(1.2e-6, 0.5e-9)
    write_table(tmp_path / "sine_1mhz.txt", ["time", "vod", "vcm"],
                np.column_stack([time, tone_sum(time, {}), np.full_like(time, 0.6)]))
    with pytest.raises(MeasureError, match="short"):
        post.distortion(str(tmp_path))


def test_distortion_fails_on_a_missing_file(tmp_path):
    distortion_folder(tmp_path)
    (tmp_path / "sine_5mhz.txt").unlink()
    with pytest.raises(MeasureError):
        post.distortion(str(tmp_path))


def test_distortion_fails_on_a_missing_column(tmp_path):
    distortion_folder(tmp_path)
    time = uniform_time(1.5e-6, 0.5e-9)
    write_table(tmp_path / "sine_1mhz.txt", ["time", "vod"], np.column_stack([time, tone_sum(time, {})]))
    with pytest.raises(MeasureError, match="vcm"):
        post.distortion(str(tmp_path))


@pytest.mark.parametrize("garble", [lambda line: line[:30], lambda line: line.replace("e-0", "x-0", 1)])
def test_distortion_fails_on_a_garbled_row(tmp_path, garble):
    distortion_folder(tmp_path)
    path = tmp_path / "sine_1mhz.txt"
    lines = path.read_text().splitlines()
    lines[1200] = garble(lines[1200])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.distortion(str(tmp_path))


def test_the_post_script_exits_non_zero_on_a_missing_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "distortion"]) == 1
    assert "measure error" in capsys.readouterr().err


def run_folder(root, name, hd3):
    folder = root / name / "spec" / "distortion" / "typical"
    folder.mkdir(parents=True)
    distortion_folder(folder, hd3=hd3)
    return root / name


@pytest.mark.parametrize("tight", [(-90.5, -75.5), (-89.5, -74.5)])
def test_tolerance_check_passes_a_move_under_1_db(tmp_path, tight):
    committed = run_folder(tmp_path, "committed", (-90.0, -75.0))
    assert tolerance.main(["tolerance", str(committed), str(run_folder(tmp_path, "tight", tight))]) == 0


@pytest.mark.parametrize("tight", [(-90.0, -76.2), (-88.8, -75.0)])
def test_tolerance_check_fails_a_move_of_1_db_at_either_frequency(tmp_path, tight, capsys):
    committed = run_folder(tmp_path, "committed", (-90.0, -75.0))
    assert tolerance.main(["tolerance", str(committed), str(run_folder(tmp_path, "tight", tight))]) == 1


def test_tolerance_check_fails_without_a_run(tmp_path, capsys):
    committed = run_folder(tmp_path, "committed", (-90.0, -75.0))
    assert tolerance.main(["tolerance", str(committed), str(tmp_path / "absent")]) == 1
