import math
from functools import partial

import numpy as np
import pytest

from meas import post
from meas.core import MeasureError
from helpers import two_pole_loop, two_pole_margin, write_table as write_digits

write_table = partial(write_digits, digits=12)

FREQUENCY = np.logspace(1, 9.3, 2000)
TIME = np.linspace(0, 400e-9, 80001)
EDGE = 51e-9
OFFSET = 3e-3
# the input edge is taken to start where it leaves its low level by 1 %
START = 50.01e-9


def complex_columns(*vectors):
    columns = []
    for vector in vectors:
        vector = np.asarray(vector, dtype=complex)
        columns += [vector.real, vector.imag]
    return columns


def write_loop(folder, name, dc_gain, second):
    """A loop of two poles seen through an ideal voltage injection, with the OTA's own gain in the current run."""
    loop = two_pole_loop(dc_gain, 1e4, second, FREQUENCY)
    forward = np.ones(len(FREQUENCY))
    write_table(folder / f"{name}_v.txt", ["frequency", "va", "va", "vb", "vb"],
                np.column_stack([FREQUENCY] + complex_columns(-loop * forward, forward)))
    # a forward current of 1e-15 of the return current makes the loop equal to the voltage ratio
    write_table(folder / f"{name}_i.txt", ["frequency", "ia", "ia", "ib", "ib", "vb", "vb", "vod", "vod"],
                np.column_stack([FREQUENCY] + complex_columns(forward, 1e-15 * forward, forward, 3 * loop)))


def write_gain(folder, gain, bandwidth=30e6, error=0.002, noise=20e-9, dc_gains=(1500.0, 1200.0), second=120e6,
               tail=0.0):
    """Every file of one gain: a single-pole closed loop, a static gain short by error, an output noise of
    noise times the gain, a loop at zero and at full scale, and a step of two exponentials."""
    prefix = folder / f"gain{gain}_"
    response = gain * 0.5 / (1 + 1j * FREQUENCY / bandwidth)
    write_table(f"{prefix}ac.txt", ["frequency", "vod", "vod", "vid", "vid"],
                np.column_stack([FREQUENCY] + complex_columns(response, np.full(len(FREQUENCY), 0.5))))
    write_table(f"{prefix}gain.txt", ["frequency", "vod", "vod", "vid", "vid"], [[1e6, gain * 0.5, 0, 0.5, 0]])
    write_table(f"{prefix}noise.txt", ["frequency", "onoise_spectrum"], [[1e6, noise * gain]])

    full = 0.5 / gain
    for name, level in (("low", -1), ("zero", 0), ("high", 1)):
        vid = full * level
        write_table(f"{prefix}op_{name}.txt", ["vod", "vod", "vid", "vid", "vcm_err", "vcm_err"],
                    [[gain * (1 - error) * vid + OFFSET] * 2 + [vid] * 2 + [2e-3] * 2])

    low, high = -gain * (1 - error) * full + OFFSET, gain * (1 - error) * full + OFFSET
    after = np.clip(TIME - EDGE, 0, None)
    vod = high - (high - low) * ((1 - tail) * np.exp(-after / 4e-9) + tail * np.exp(-after / 30e-9))
    vid = np.where(TIME < 50e-9, -full, np.where(TIME < EDGE, -full + 2 * full * (TIME - 50e-9) / 1e-9, full))
    write_table(f"{prefix}tran.txt", ["time", "vod", "vid"], np.column_stack([TIME, vod, vid]))

    for name, dc_gain in zip(("dm_zero", "dm_full"), dc_gains):
        write_loop(folder, f"gain{gain}_{name}", dc_gain, second)


def both_gains(folder, **at_four):
    write_gain(folder, 1, bandwidth=45e6, error=0.003, noise=25e-9, second=150e6)
    write_gain(folder, 4, **{"bandwidth": 22e6, "error": 0.001, "noise": 12e-9, "second": 300e6, **at_four})


def exponential_settling(tau, error, tail=1.0):
    """Time from the start of the input edge until an exponential part of the step, tail of its whole, stays
    within 0.1 % of the final output."""
    span = 1 - error
    band = 1e-3 * (span / 2 + OFFSET)
    return tau * math.log(tail * span / band) + EDGE - START


def test_every_figure_carries_its_gain(tmp_path):
    both_gains(tmp_path)
    figures = post.gains(str(tmp_path))
    assert figures["bw_mhz_gain1"] == pytest.approx(45.0, rel=0.01)
    assert figures["bw_mhz_gain4"] == pytest.approx(22.0, rel=0.01)
    assert figures["gain_error_pct_gain1"] == pytest.approx(0.3, rel=1e-4)
    assert figures["gain_error_pct_gain4"] == pytest.approx(0.1, rel=1e-4)
    assert figures["vin_nv_gain1"] == pytest.approx(25.0, rel=1e-6)
    assert figures["vin_nv_gain4"] == pytest.approx(12.0, rel=1e-6)
    assert figures["pm_deg_gain1"] == pytest.approx(two_pole_margin(1500.0, 1e4, 150e6)[0], abs=0.3)
    assert figures["pm_deg_gain4"] == pytest.approx(two_pole_margin(1500.0, 1e4, 300e6)[0], abs=0.3)
    assert figures["a0_db_gain1"] == pytest.approx(20 * math.log10(3 * 1200.0), abs=0.01)
    assert figures["settle_ns_gain1"] == pytest.approx(exponential_settling(4e-9, 0.003) * 1e9, rel=0.005)
    assert figures["settle_ns_gain4"] == pytest.approx(exponential_settling(4e-9, 0.001) * 1e9, rel=0.005)


@pytest.mark.parametrize("dc_gains", [(1500.0, 900.0), (900.0, 1500.0)])
def test_open_loop_gain_is_the_lower_of_zero_and_full_scale(tmp_path, dc_gains):
    both_gains(tmp_path, dc_gains=dc_gains)
    figures = post.gains(str(tmp_path))
    assert figures["a0_db_gain4"] == pytest.approx(20 * math.log10(3 * 900.0), abs=0.01)
    assert figures["pm_deg_gain4"] == pytest.approx(two_pole_margin(1500.0, 1e4, 300e6)[0], abs=0.3)


def test_a_slow_tail_sets_the_settling(tmp_path):
    # 1 % of the step in a 30 ns tail stays outside 0.1 % long after the 4 ns part has settled
    both_gains(tmp_path, tail=0.01)
    settle = post.gains(str(tmp_path))["settle_ns_gain4"]
    assert settle == pytest.approx(exponential_settling(30e-9, 0.001, tail=0.01) * 1e9, rel=0.005)
    assert settle > 2 * exponential_settling(4e-9, 0.001) * 1e9


def test_a_select_that_did_not_take_fails(tmp_path):
    both_gains(tmp_path)
    # gain two written where gain one was selected
    write_gain(tmp_path, 2, bandwidth=45e6)
    for path in tmp_path.glob("gain2_*"):
        path.rename(tmp_path / path.name.replace("gain2_", "gain1_"))
    with pytest.raises(MeasureError):
        post.gains(str(tmp_path))


@pytest.mark.parametrize("name", ["gain4_tran.txt", "gain1_dm_full_i.txt", "gain4_noise.txt", "gain1_op_high.txt"])
def test_a_missing_file_fails(tmp_path, name):
    both_gains(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        post.gains(str(tmp_path))


def test_a_garbled_file_fails(tmp_path):
    both_gains(tmp_path)
    (tmp_path / "gain4_ac.txt").write_text("frequency vod vod vid vid\n1e3 0.5 abc 0.5 0\n")
    with pytest.raises(MeasureError):
        post.gains(str(tmp_path))


def test_post_prints_the_gains(tmp_path, monkeypatch, capsys):
    both_gains(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "gains"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for figure in ("bw_mhz", "pm_deg", "a0_db", "gain_error_pct", "settle_ns", "vin_nv"):
        assert f"{figure}_gain1" in printed and f"{figure}_gain4" in printed
    assert float(printed["bw_mhz_gain4"]) == pytest.approx(22.0, rel=0.01)
