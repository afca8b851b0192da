import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import pair_capacitance as pairs  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pair_capacitance.spice"
SCRIPT = ROOT / "tools" / "pair_capacitance.py"


def netlist(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\n" + body + ".ends\n")
    return path


def test_known_totals():
    wiring, diffusion = pairs.read(CASE)
    assert wiring["first_p"] == pytest.approx(22.0)
    assert wiring["first_n"] == pytest.approx(22.0)
    assert wiring["vop"] == pytest.approx(103.0)
    assert wiring["von"] == pytest.approx(100.0)
    assert diffusion["first_p"] == pytest.approx(1.0)
    assert diffusion["vss"] == pytest.approx(4.0)
    assert diffusion["vop"] == pytest.approx(3.0)


def test_matched_pair_passes_and_heavy_side_fails():
    rows = {row["pair"]: row for row in pairs.compare(CASE, [("first_p", "first_n"), ("vop", "von")])}
    assert rows["first_p/first_n"]["pass"]
    assert rows["vop/von"]["wiring_pct"] == pytest.approx(2.956, abs=0.01)
    assert not rows["vop/von"]["pass"]


@pytest.mark.parametrize("first, second", [("10f", "20f"), ("20f", "10f")])
def test_factor_of_two_either_order(tmp_path, first, second):
    path = netlist(tmp_path, f"C0 a 0 {first}\nC1 b 0 {second}\n")
    row = pairs.compare(path, [("a", "b")])[0]
    assert row["wiring_pct"] == pytest.approx(66.67, abs=0.01)
    assert not row["pass"]


@pytest.mark.parametrize("first, second", [("10f", "10.1f"), ("10.1f", "10f")])
def test_small_difference_either_order(tmp_path, first, second):
    path = netlist(tmp_path, f"C0 a 0 {first}\nC1 b 0 {second}\n")
    row = pairs.compare(path, [("a", "b")])[0]
    assert row["wiring_pct"] == pytest.approx(0.995, abs=0.01)
    assert row["pass"]


def test_diffusion_mismatch_fails(tmp_path):
    body = ("C0 a 0 10f\nC1 b 0 10f\n"
            "X0 a g 0 0 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n"
            "X1 b g 0 0 sg13_lv_nmos ad=1.1p pd=4u as=1p ps=4u w=1u l=1u\n")
    row = pairs.compare(netlist(tmp_path, body), [("a", "b")])[0]
    assert row["wiring_pct"] == 0
    assert row["diffusion_pct"] == pytest.approx(9.52, abs=0.01)
    assert not row["pass"]


def test_default_pairs_hold_the_switch_nodes(tmp_path):
    nets = [net for pair in pairs.PAIRS for net in pair]
    body = "".join(f"C{index} {net} 0 {'12f' if net == 'source_n' else '10f'}\n" for index, net in enumerate(nets))
    rows = {row["pair"]: row for row in pairs.compare(netlist(tmp_path, body))}
    assert not rows["source_p/source_n"]["pass"]
    assert all(row["pass"] for name, row in rows.items() if name != "source_p/source_n")


def test_missing_net(tmp_path):
    with pytest.raises(pairs.NetlistError, match="net b"):
        pairs.compare(netlist(tmp_path, "C0 a 0 10f\n"), [("a", "b")])


@pytest.mark.parametrize("body", ["C0 a 0 ten\n", "C0 a 0\n", "C0 a 0 -1f\n",
                                  "X0 a g 0 sg13_lv_nmos ad=1p as=1p\n"])
def test_garbled_lines(tmp_path, body):
    with pytest.raises(pairs.NetlistError):
        pairs.read(netlist(tmp_path, body))


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_command_exit_codes(tmp_path):
    chosen = ("--pair", "first_p/first_n", "--pair", "vop/von")
    assert run(CASE, *chosen).returncode == 1
    assert run(CASE, *chosen, "--tolerance", "3").returncode == 0
    assert run(CASE).returncode == 2
    assert run(tmp_path / "absent.spice").returncode == 2
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert run(empty).returncode == 2
