import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LATCHUP = ROOT / "tools" / "rule_latchup.py"
WIDE_METAL = ROOT / "tools" / "rule_wide_metal.py"
LAYOUTS = ROOT / "tests" / "cases" / "rule_layouts.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    subprocess.run([sys.executable, str(LAYOUTS), str(folder)], check=True)
    return folder


def run(script, path, **environment):
    env = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), **environment}
    result = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True,
                            env=env, timeout=300)
    return result.returncode, result.stdout, result.stderr


def latchup(path):
    code, out, _ = run(LATCHUP, path)
    match = re.match(r"LU\.b: N\+ Activ to ptap at most ([\d.]+) um, limit 20\.0 um, "
                     r"farthest point at \(([-\d.]+), ([-\d.]+)\) um, (pass|VIOLATION)$", out.strip())
    assert match, out
    distance, x, y = (float(value) for value in match.groups()[:3])
    return code, distance, (x, y), match.group(4)


def wide_metal(path):
    code, out, _ = run(WIDE_METAL, path)
    first, *violations = out.strip().splitlines()
    assert first.startswith("wide metal space/rule (um): "), out
    words = first.split(": ", 1)[1].split(", ")
    layers = dict(word.split(" ", 1) for word in words[:-1])
    worst = re.fullmatch(r"worst margin (>?[-+][\d.]+) on (\w+)", words[-1])
    assert worst, first
    return code, layers, (worst.group(1), worst.group(2)), violations


# LU.b

def test_latchup_passes_at_15_um(cases):
    code, distance, place, verdict = latchup(cases / "lu_pass.gds")
    assert code == 0 and verdict == "pass"
    assert distance == pytest.approx(15.0, abs=0.002)
    assert place == pytest.approx((16.0, 0.5), abs=0.01)


def test_latchup_flags_20_5_um(cases):
    code, distance, place, verdict = latchup(cases / "lu_fail.gds")
    assert code == 1 and verdict == "VIOLATION"
    assert distance == pytest.approx(20.5, abs=0.002)
    assert place == pytest.approx((21.5, 0.5), abs=0.01)


def test_latchup_distance_is_euclidean(cases):
    # the far corner is 9 um across and 12 um up from the tie
    code, distance, place, _ = latchup(cases / "lu_diagonal.gds")
    assert code == 0
    assert distance == pytest.approx(15.0, abs=0.002)
    assert place == pytest.approx((10.0, 13.0), abs=0.01)


@pytest.mark.parametrize("name", ["lu_nwell", "lu_nsd_block"])
def test_latchup_ignores_active_that_is_not_nplus_in_pwell(cases, name):
    code, distance, _, _ = latchup(cases / f"{name}.gds")
    assert code == 0
    assert distance == pytest.approx(15.0, abs=0.002)


@pytest.mark.parametrize("name, far_x", [("lu_second_worse", 118.5), ("lu_first_worse", 18.5)])
def test_latchup_finds_the_worse_of_two_places(cases, name, far_x):
    code, distance, place, _ = latchup(cases / f"{name}.gds")
    assert code == 0
    assert distance == pytest.approx(17.5, abs=0.002)
    assert place[0] == pytest.approx(far_x, abs=0.01)


def test_latchup_names_one_of_two_equal_places(cases):
    _, distance, place, _ = latchup(cases / "lu_two_equal.gds")
    assert distance == pytest.approx(17.5, abs=0.002)
    assert min(abs(place[0] - 18.5), abs(place[0] - 118.5)) < 0.01


# wide metal

def test_wide_metal_passes_with_known_space(cases):
    code, layers, worst, violations = wide_metal(cases / "wm_pass.gds")
    assert code == 0 and not violations
    assert layers["Metal1"] == "0.250/0.220"
    assert layers["Metal2"] == "empty"
    assert worst == ("+0.030", "Metal1")


def test_wide_metal_flags_metal2_at_0_23_um(cases):
    code, layers, worst, violations = wide_metal(cases / "wm_metal2_fail.gds")
    assert code == 1
    assert layers["Metal2"] == "0.230/0.240"
    assert worst == ("-0.010", "Metal2")
    assert violations == ["violation: Metal2 space 0.230 um under 0.24 um beside a line wider than 0.39 um "
                          "at (0.615, 1.000)"]


@pytest.mark.parametrize("name, layer, figure", [
    ("wm_narrow", "Metal1", ">0.440/0.220"),
    ("wm_short_run", "Metal2", ">0.480/0.240"),
    ("wm_ten_short_run", "Metal3", ">0.480/0.240"),
    ("wm_topmetal2_inductor", "TopMetal2", ">10.000/5.000"),
])
def test_wide_metal_leaves_out_what_the_rule_does_not_cover(cases, name, layer, figure):
    code, layers, _, violations = wide_metal(cases / f"{name}.gds")
    assert code == 0 and not violations
    assert layers[layer] == figure


@pytest.mark.parametrize("name, layer, figure, margin, code", [
    ("wm_just_wide", "Metal1", "0.210/0.220", "-0.010", 1),
    ("wm_ten_fail", "Metal3", "0.550/0.600", "-0.050", 1),
    ("wm_ten_pass", "Metal3", "0.600/0.600", "+0.000", 0),
    ("wm_topmetal2_fail", "TopMetal2", "4.900/5.000", "-0.100", 1),
])
def test_wide_metal_limits(cases, name, layer, figure, margin, code):
    result, layers, worst, violations = wide_metal(cases / f"{name}.gds")
    assert result == code and len(violations) == code
    assert layers[layer] == figure
    assert worst == (margin, layer)


@pytest.mark.parametrize("name, worst_layer", [("wm_second_worse", "Metal4"), ("wm_first_worse", "Metal1")])
def test_wide_metal_finds_the_worse_of_two_places(cases, name, worst_layer):
    code, layers, worst, _ = wide_metal(cases / f"{name}.gds")
    assert code == 0
    assert layers["Metal2"] == "0.260/0.240"
    assert worst == ("+0.010", worst_layer)


# inputs that must fail

@pytest.mark.parametrize("script", [LATCHUP, WIDE_METAL])
@pytest.mark.parametrize("name", ["absent", "garbled", "truncated", "lu_unmapped"])
def test_bad_input_fails(cases, script, name):
    code, out, err = run(script, cases / f"{name}.gds")
    assert code == 2 and out == "" and "error" in err


@pytest.mark.parametrize("script, name", [(LATCHUP, "lu_no_tie"), (WIDE_METAL, "wm_no_metal")])
def test_missing_layer_fails(cases, script, name):
    code, out, err = run(script, cases / f"{name}.gds")
    assert code == 2 and out == "" and "error" in err


@pytest.mark.parametrize("script", [LATCHUP, WIDE_METAL])
def test_missing_kit_fails(cases, script, tmp_path):
    code, out, err = run(script, cases / "lu_pass.gds", PDK_ROOT=str(tmp_path / "nokit"))
    assert code == 2 and out == "" and "sg13g2.lyp" in err
