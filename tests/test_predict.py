import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import predict  # noqa: E402
from predict import Corner, PredictError, Tables  # noqa: E402

VGS = np.arange(0.0, 1.2001, 0.005)


def unit(name, start, end, length="9u", width="8u"):
    return (name, [start, end, "vss"], "rppd", {"w": width, "l": length})


def exponential(slope=0.05, lengths=(0.15, 0.5)):
    """Tables of a device whose current rises by e every slope volts."""
    id_w = 1e-12 * np.exp(VGS / slope)
    curve = {"vgs": VGS.tolist(), "id_w": id_w.tolist(), "gm_id": np.full(len(VGS), 1 / slope).tolist()}
    return Tables(None, "tt", 27, {f"nmos/tt/27/{length:g}": curve for length in lengths})


# kit passives

def test_rppd_end_capacitance_of_a_ladder_unit():
    # 90 aF/um2 over half of (l + 0.86 um) by w, and 25 aF/um over l + 0.86 um + w
    expected = 90e-18 * 0.5 * (8.975 + 0.86) * 8 + 25e-18 * (8.975 + 0.86 + 8)
    assert predict.rppd_end_farad({"w": "8u", "l": "8.975u"}) == pytest.approx(expected, rel=1e-9)


def test_rppd_follows_its_corner_and_temperature():
    parameters = {"w": "1u", "l": "25u"}
    typical = Corner().rppd_ohm(parameters)
    assert typical == pytest.approx(260 * 25 / 1.006 + 70, rel=1e-9)
    assert Corner(res="wcs").rppd_ohm(parameters) == pytest.approx(286 * 25 / 1.006 + 70, rel=1e-9)
    hot = Corner(temp=125).rppd_ohm(parameters)
    assert hot == pytest.approx(260 * 25 / 1.006 * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2) + 70 * (1 - 950e-6 * 98))


def test_corner_without_passives_fails():
    with pytest.raises(PredictError):
        Corner(res="nominal")


def test_locked_corners_start_at_typical():
    found = predict.corners(os.path.join(ROOT, "signoff", "babad.limits.toml"))
    assert [corner.name for corner in found][0] == "typical"
    assert {corner.name for corner in found} == {"typical", "slow_cold", "slow_hot", "slow_hot_lowrc", "fast_hot"}
    lowrc = next(corner for corner in found if corner.name == "slow_hot_lowrc")
    assert (lowrc.process, lowrc.temp, lowrc.res, lowrc.cap) == ("ss", 125, "bcs", "bcs")


def test_limits_without_corners_fail(tmp_path):
    (tmp_path / "empty.toml").write_text('kind = "models"\n')
    with pytest.raises(PredictError):
        predict.corners(str(tmp_path / "empty.toml"))


# feedback ladder

def test_feedback_factor_of_one_unit_each_side():
    ladder = [unit("XR1", "inp", "vxp", "9u"), unit("XR2", "vxp", "von", "18u"),
              ("C1", ["vxp", "vss"], "wire", {"c": 20e-15})]
    frequency = np.array([1e3, 50e6, 300e6])
    rin, rf = (Corner().rppd_ohm(device[3]) for device in ladder[:2])
    node = (predict.rppd_end_farad(ladder[0][3]) + predict.rppd_end_farad(ladder[1][3]) + 20e-15 + 100e-15)
    expected = rin / (rin + rf) / (1 + 2j * math.pi * frequency * node * rin * rf / (rin + rf))
    assert predict.feedback_factor(ladder, frequency, 100e-15) == pytest.approx(expected, rel=1e-9)


def test_feedback_factor_counts_every_unit():
    ladder = [unit("XR1", "inp", "vxp"), unit("XR2", "vxp", "mid"), unit("XR3", "mid", "von")]
    beta = predict.feedback_factor(ladder, np.array([1.0]), 0.0)
    assert beta[0] == pytest.approx(1 / 3, rel=1e-6)


def test_feedback_factor_needs_the_feedback_node():
    ladder = [unit("XR1", "inp", "mid"), unit("XR2", "mid", "von")]
    with pytest.raises(PredictError):
        predict.feedback_factor(ladder, np.array([1e6]), 0.0)


def test_branching_ladder_fails():
    ladder = [unit("XR1", "inp", "vxp"), unit("XR2", "vxp", "von"), unit("XR3", "vxp", "tap")]
    with pytest.raises(PredictError):
        predict.feedback_factor(ladder, np.array([1e6]), 0.0)


# pair third-order term

def test_third_order_of_an_exponential_device():
    gm_id, curvature = exponential(0.05).third_order("nmos", 0.15, 1e-6)
    assert gm_id == pytest.approx(20.0, rel=1e-3)
    assert curvature == pytest.approx(-1 / 12, rel=0.01)


def test_third_order_of_a_square_law():
    overdrive = np.clip(VGS - 0.3, 0, None)
    id_w = 1e-12 + 1e-4 * overdrive ** 2
    curve = {"vgs": VGS.tolist(), "id_w": id_w.tolist()}
    tables = Tables(None, "tt", 27, {"nmos/tt/27/0.15": curve})
    # at 0.2 V of overdrive gm/ID is 2 / 0.2
    gm_id, curvature = tables.third_order("nmos", 0.15, 1e-4 * 0.04)
    assert gm_id == pytest.approx(10.0, rel=0.01)
    assert curvature == pytest.approx(-1 / 32, rel=0.02)


def test_tables_without_a_column_fail():
    with pytest.raises(PredictError, match="css_w"):
        exponential().at_density("nmos", 1.0, 1e-6, ("gm_id", "css_w"))


def test_tables_without_the_corner_fail():
    with pytest.raises(PredictError):
        exponential().at("ss", -40).at_density("nmos", 1.0, 1e-6)


# beta multiplier

def bias_cell(feed_um=40, diode_um=20):
    return [("XM9", ["vnc", "vnc", "vss", "vss"], "sg13_lv_nmos", {"w": "40u", "l": "0.5u"}),
            ("XM10", ["ncas", "vnc", "ns2", "vss"], "sg13_lv_nmos", {"w": "320u", "l": "0.5u"}),
            ("XR1", ["ns2", "vss", "vss"], "rppd", {"w": "1u", "l": "25u"}),
            ("XM17", ["vbp", "vbp", "vdd", "vdd"], "sg13_lv_pmos", {"w": "20u", "l": "0.5u"}),
            ("XM14", ["vbp", "vcas", "ncas", "vss"], "sg13_lv_nmos", {"w": "40u", "l": "0.5u"}),
            ("XM15", ["vnc", "vbp", "vdd", "vdd"], "sg13_lv_pmos", {"w": "20u", "l": "0.5u"}),
            ("XM25", ["nd25", "vbp", "vdd", "vdd"], "sg13_lv_pmos", {"w": f"{feed_um}u", "l": "0.5u"}),
            ("XM26", ["nd25", "pdb", "vbn", "vss"], "sg13_lv_nmos", {"w": "4u", "l": "0.13u"}),
            ("XM27", ["vbn", "vbn", "vss", "vss"], "sg13_lv_nmos", {"w": f"{diode_um}u", "l": "0.5u"})]


def test_beta_multiplier_of_an_exponential_device():
    # n UT ln(K) / R in the core, times 40 / 20 into a 20 um diode
    core = 0.05 * math.log(8) / Corner().rppd_ohm({"w": "1u", "l": "25u"})
    density, length = predict.bias_density(bias_cell(), exponential(), Corner())
    assert density == pytest.approx(core * 40 / 20 / 20, rel=1e-4)
    assert length == pytest.approx(0.5)


def test_beta_multiplier_scales_with_the_vbn_branch():
    tables = exponential()
    base, _ = predict.bias_density(bias_cell(), tables, Corner())
    wide, _ = predict.bias_density(bias_cell(feed_um=80), tables, Corner())
    assert wide == pytest.approx(2 * base, rel=1e-4)


def test_bias_cell_without_its_resistor_fails():
    cell = [device for device in bias_cell() if device[2] != "rppd"]
    with pytest.raises(PredictError):
        predict.bias_density(cell, exponential(), Corner())


# third harmonic

def test_third_harmonic_of_a_weak_inversion_pair():
    ladder = [unit("XR1", "inp", "vxp", "9u"), unit("XR2", "vxp", "von", "18u")]
    rin, rf = (Corner().rppd_ohm(device[3]) for device in ladder)
    stage = {"roles": {"pair": ("XM1", [], "sg13_lv_nmos", {"w": "80u", "l": "0.15u"})},
             "rin": rin, "rf": rf, "miller": 3e-12, "half": 160e-6, "tail_current": 320e-6,
             "gain": 2000.0, "gbw": 150e6, "second_pole": math.inf, "cascode_pole": math.inf, "zero_time": 0.0,
             "ladder": ladder, "input_capacitance": 0.0, "corner": Corner()}
    figures = predict.third_harmonic(stage, exponential(0.05))

    peak = 0.25 * rf / rin / 2
    m = 3e-12 * 2 * math.pi * 5e6 * peak / 160e-6
    assert figures["m"] == pytest.approx(m, rel=1e-9)
    assert figures["term_db"] == pytest.approx(20 * math.log10(m ** 2 / 12), abs=0.1)

    def opamp(f):
        return 2000 / (1 + 1j * f * 2000 / 150e6)
    node = predict.rppd_end_farad(ladder[0][3]) + predict.rppd_end_farad(ladder[1][3])
    beta = rin / (rin + rf) / (1 + 2j * math.pi * 15e6 * node * rin * rf / (rin + rf))
    loop = beta * opamp(15e6)
    expected = m ** 2 / 12 * abs(opamp(15e6) / opamp(5e6)) / abs(1 + loop)
    assert figures["loop_15mhz"] == pytest.approx(abs(loop), rel=1e-6)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(expected), abs=0.1)
