import math
import os
import shutil
import subprocess

import pytest

from meas.core import read_table

BOLTZMANN = 1.380649e-23
CASE = os.path.join(os.path.dirname(__file__), "cases", "rppd_noise.sp")


def test_one_rppd_makes_thermal_noise(tmp_path):
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("the rppd noise check needs ngspice and PDK_ROOT")
    text = open(CASE).read().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (tmp_path / "rppd_noise.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "rppd_noise.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    ohm = float(read_table(tmp_path / "resistance.txt")["ohm"][0])
    density = float(read_table(tmp_path / "noise.txt")["onoise_spectrum"][0])
    assert 1.5e3 < ohm < 2.5e3
    assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 * ohm), rel=0.02)
