import math

import numpy as np
import pytest

from meas import post
from meas.core import MeasureError
from helpers import write_table

HIGH = 1.08
UP_AT, DOWN_AT = 710e-9, 1310e-9
LOW_OUTPUT, HIGH_OUTPUT = 0.125, 0.5


def output(time, tau_up=5e-9, tau_down=5e-9):
    vod = np.full_like(time, LOW_OUTPUT)
    rising = (time >= UP_AT) & (time < DOWN_AT)
    vod[rising] = HIGH_OUTPUT - (HIGH_OUTPUT - LOW_OUTPUT) * np.exp(-(time[rising] - UP_AT) / tau_up)
    falling = time >= DOWN_AT
    vod[falling] = LOW_OUTPUT + (HIGH_OUTPUT - LOW_OUTPUT) * np.exp(-(time[falling] - DOWN_AT) / tau_down)
    return vod


def change_folder(folder, vod=output, ready_up=1230e-9, ready_down=1830e-9, end=1900e-9):
    time = np.linspace(0, end, 19001)
    pd = np.where(time < 70e-9, HIGH, 0.0)
    sel1 = np.where(((time >= 90e-9) & (time < 730e-9)) | (time >= DOWN_AT), HIGH, 0.0)
    sel4 = np.where((time >= UP_AT) & (time < 1330e-9), HIGH, 0.0)
    sel2 = np.where(time < 110e-9, HIGH, 0.0)
    ready = np.where(((time >= 590e-9) & (time < UP_AT)) | ((time >= ready_up) & (time < DOWN_AT))
                     | (time >= ready_down), HIGH, 0.0)
    write_table(folder / "change.txt", ["time", "vod", "pd", "sel1", "sel2", "sel4", "ready"],
                np.column_stack([time, vod(time), pd, sel1, sel2, sel4, ready]))


def expected_settle(tau, final):
    return tau * math.log((HIGH_OUTPUT - LOW_OUTPUT) / (1e-3 * final)) * 1e9


def test_gain_change_of_a_working_driver(tmp_path):
    change_folder(tmp_path)
    figures = post.gain_change(str(tmp_path))
    assert figures["settle_up_ns"] == pytest.approx(expected_settle(5e-9, HIGH_OUTPUT), abs=0.2)
    assert figures["settle_down_ns"] == pytest.approx(expected_settle(5e-9, LOW_OUTPUT), abs=0.2)
    assert figures["vod_up_v"] == pytest.approx(HIGH_OUTPUT, rel=1e-4)
    assert figures["vod_down_v"] == pytest.approx(LOW_OUTPUT, rel=1e-4)
    down_margin = 1830 - 1310 - expected_settle(5e-9, LOW_OUTPUT)
    assert figures["ready_margin_ns"] == pytest.approx(down_margin, abs=0.5)


def test_a_slower_change_doubles_the_settling(tmp_path):
    change_folder(tmp_path, vod=lambda t: output(t, tau_up=10e-9))
    figures = post.gain_change(str(tmp_path))
    assert figures["settle_up_ns"] == pytest.approx(2 * expected_settle(5e-9, HIGH_OUTPUT), abs=0.4)
    assert figures["settle_ns"] == figures["settle_up_ns"]


@pytest.mark.parametrize("ready_up, ready_down", [(800e-9, 1830e-9), (1230e-9, 1400e-9)])
def test_ready_margin_is_the_worse_change_in_either_order(tmp_path, ready_up, ready_down):
    change_folder(tmp_path, ready_up=ready_up, ready_down=ready_down)
    margins = [ready_up * 1e9 - 710 - expected_settle(5e-9, HIGH_OUTPUT),
               ready_down * 1e9 - 1310 - expected_settle(5e-9, LOW_OUTPUT)]
    assert post.gain_change(str(tmp_path))["ready_margin_ns"] == pytest.approx(min(margins), abs=0.5)


def test_ready_before_the_output_settles_gives_a_negative_margin(tmp_path):
    change_folder(tmp_path, ready_up=720e-9)
    assert post.gain_change(str(tmp_path))["ready_margin_ns"] < 0


def test_ready_that_never_rises_before_the_next_change_fails(tmp_path):
    change_folder(tmp_path, ready_up=1500e-9)
    with pytest.raises(MeasureError):
        post.gain_change(str(tmp_path))


def test_an_output_still_moving_at_the_end_of_a_hold_fails(tmp_path):
    change_folder(tmp_path, vod=lambda t: output(t, tau_down=150e-9))
    with pytest.raises(MeasureError):
        post.gain_change(str(tmp_path))


def test_the_change_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        post.gain_change(str(tmp_path))


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "change.txt").write_text("time vod pd sel1 sel2 sel4 ready\n0 0.1 1.08 zero 0 0 0\n")
    with pytest.raises(MeasureError):
        post.gain_change(str(tmp_path))


def test_a_record_without_the_second_change_fails(tmp_path):
    change_folder(tmp_path, end=1000e-9)
    with pytest.raises(MeasureError):
        post.gain_change(str(tmp_path))


def test_ready_left_high_across_a_change_fails(tmp_path):
    change_folder(tmp_path, ready_up=UP_AT)
    with pytest.raises(MeasureError):
        post.gain_change(str(tmp_path))
