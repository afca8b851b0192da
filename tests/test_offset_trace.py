import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

from offset_trace import (  # noqa: E402
    TraceError,
    fingers,
    length_terms,
    lengthened,
    line_of,
    main,
    read_cell,
    read_row,
    report,
    split,
    value,
    variants,
)

CELL = ROOT / "tests" / "cases" / "offset_trace_cell.spice"


def named(devices, name):
    return next(dev for dev in devices if not isinstance(dev, str) and dev["name"] == name)


def figures(folder, row, number):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        f'row,where,value,unit,netlist\n{row},"typical",{number},mV,schematic\n')


def runs_with(tmp_path, shifts, nominal=0.1):
    # every multi-finger device unmoved but those in shifts
    _, devices = read_cell(CELL)
    figures(tmp_path / "nominal", "offset_nominal", nominal)
    for dev in devices:
        if not isinstance(dev, str) and int(dev["params"].get("ng", "1")) > 1 and dev["model"] != "rppd":
            name = dev["name"]
            figures(tmp_path / f"longer_{name.lower()}", "offset_nominal", nominal + shifts.get(name, 0.0))
    return devices


def test_values_with_prefixes():
    assert value("80u") == pytest.approx(80e-6)
    assert value("16.7p") == pytest.approx(16.7e-12)
    assert value("5e-06") == pytest.approx(5e-6)


def test_cell_keeps_header_and_plain_capacitor():
    head, devices = read_cell(CELL)
    assert head[0].startswith(".subckt babad_ota ")
    assert len(head) == 2
    assert "C9 vop vss 10f m=1" in devices


def test_split_gives_one_instance_a_finger():
    _, devices = read_cell(CELL)
    parts = fingers(named(devices, "XM1"))
    assert len(parts) == 16
    assert {part["params"]["ng"] for part in parts} == {"1"}
    assert {part["params"]["l"] for part in parts} == {"0.15u"}
    assert {tuple(part["nodes"]) for part in parts} == {("pair_p", "vip", "tail", "vss")}
    assert sum(value(part["params"]["w"]) for part in parts) == pytest.approx(80e-6)
    assert sum(value(part["params"]["as"]) for part in parts) == pytest.approx(16.7e-12)
    assert len({part["name"] for part in parts}) == 16


def test_split_all_leaves_passives_and_single_fingers():
    _, devices = read_cell(CELL)
    lines = [line_of(dev) for dev in split(devices)]
    assert sum(line.startswith("XM1_") for line in lines) == 16
    assert sum(line.startswith("XM11_") for line in lines) == 100
    assert sum(" sg13_lv_" in line for line in lines) == 577
    assert named(split(devices), "XM9") == named(devices, "XM9")
    assert any(line.startswith("XR1 ") for line in lines)
    assert "C9 vop vss 10f m=1" in lines


def test_variants_lengthen_each_multi_finger_device_once():
    _, devices = read_cell(CELL)
    table = variants(devices)
    longer = sorted(name for name in table if name.startswith("longer_"))
    assert len(longer) == 17
    assert "longer_xm9" not in table and "longer_xm25" in table
    assert value(named(table["longer_xm1"], "XM1")["params"]["l"]) == pytest.approx(0.152e-6)
    assert named(table["longer_xm1"], "XM2") == named(devices, "XM2")
    assert table["schematic"] == devices


def test_lengthened_leaves_the_source_alone():
    _, devices = read_cell(CELL)
    lengthened(devices, "XM7")
    assert named(devices, "XM7")["params"]["l"] == "1u"
    with pytest.raises(TraceError):
        lengthened(devices, "XR1")


def test_device_outside_every_group_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL.read_text().replace("XM5 ", "XM15 "))
    _, devices = read_cell(path)
    with pytest.raises(TraceError, match="XM15"):
        variants(devices)


def test_grouped_device_missing_from_the_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("".join(line for line in CELL.read_text().splitlines(True) if not line.startswith("XM25 ")))
    _, devices = read_cell(path)
    with pytest.raises(TraceError, match="XM25"):
        variants(devices)


@pytest.mark.parametrize("broken", [
    "XM1 pair_p vip tail vss sg13_lv_nmos w=80u l=0.15u ng=16 m=1 as\n",
    "XM1 pair_p vip tail vss nfet w=80u\n",
    "V1 vdd 0 1.2\n",
])
def test_garbled_lines_fail(tmp_path, broken):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt babad_ota vdd vss\n" + broken + ".ends\n")
    with pytest.raises(TraceError):
        read_cell(path)


def test_missing_ends_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL.read_text().replace(".ends\n", ""))
    with pytest.raises(TraceError):
        read_cell(path)


def test_multiplier_fails():
    dev = {"name": "XM5", "nodes": ["a", "b", "c", "d"], "model": "sg13_lv_nmos",
           "params": {"w": "10u", "l": "1u", "ng": "2", "m": "2", "as": "1p", "ad": "1p", "ps": "1u", "pd": "1u"}}
    with pytest.raises(TraceError):
        fingers(dev)


def test_length_terms_known_answer(tmp_path):
    devices = runs_with(tmp_path, {"XM1": 0.8, "XM2": -0.8, "XM7": -0.4, "XM8": 0.4})
    nominal, terms = length_terms(devices, str(tmp_path))
    assert nominal == pytest.approx(0.1)
    assert terms["XM1"]["shift"] == pytest.approx(0.8)
    assert terms["XM2"]["shift"] == pytest.approx(-0.8)
    assert terms["XM1"]["drawn"] == pytest.approx(0.64)
    assert terms["XM1"]["split"] == pytest.approx(0.04)
    assert terms["XM7"]["split"] == pytest.approx(0.16 / 24)
    assert terms["XM5"]["drawn"] == pytest.approx(0.0)


def test_report_known_answer(tmp_path):
    devices = runs_with(tmp_path, {"XM1": 0.8, "XM2": -0.8, "XM7": -0.4, "XM8": 0.4})
    figures(tmp_path / "schematic", "offset_trace", 2.0)
    text = report(devices, str(tmp_path))
    removed = 2 * 0.64 * 15 / 16 + 2 * 0.16 * 23 / 24
    assert f"variance removed by the split: {removed:.3f} mV^2" in text
    assert f"| pair | {math.sqrt(1.28):.3f} | {math.sqrt(0.08):.3f} | {100 * 1.2 / removed:.1f} % |" in text
    assert f"| load | {math.sqrt(0.32):.3f} |" in text
    assert "| tail | 0.000 | 0.000 | 0.0 % |" in text
    assert "| pair | XM2 | 16 | -0.8000 |" in text
    assert f"split: {math.sqrt(4 - removed):.3f} mV" in text


def test_report_refuses_length_terms_above_the_schematic_sigma(tmp_path):
    devices = runs_with(tmp_path, {"XM1": 3.0})
    figures(tmp_path / "schematic", "offset_trace", 2.0)
    with pytest.raises(TraceError):
        report(devices, str(tmp_path))


def test_missing_run_fails(tmp_path):
    devices = runs_with(tmp_path, {})
    (tmp_path / "longer_xm3" / "spec" / "values.csv").unlink()
    with pytest.raises(TraceError, match="longer_xm3"):
        length_terms(devices, str(tmp_path))


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\noffset_nominal,typical,,mV,schematic\n",
    "row,where,value,unit,netlist\noffset_nominal,typical,nan,mV,schematic\n",
    "row,where,value,unit,netlist\noffset_nominal,typical,0.1,mV,schematic\noffset_nominal,typical,0.2,mV,schematic\n",
    "row,where,value,unit,netlist\noffset_trace,typical,0.1,mV,schematic\n",
    "garbage\n",
])
def test_garbled_figures_fail(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(TraceError):
        read_row(str(tmp_path), "offset_nominal")


def test_main_fails_on_a_missing_cell(tmp_path, capsys):
    assert main(["netlists", "--cell", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "offset_trace:" in capsys.readouterr().err


def test_main_writes_marked_netlists(tmp_path):
    assert main(["netlists", "--cell", str(CELL), "--out", str(tmp_path)]) == 0
    written = tmp_path / "babad_ota.split_all.spice"
    assert written.read_text().startswith("** written by sweeps/offset_trace.py")
    head, devices = read_cell(written)
    assert head[0].startswith(".subckt babad_ota ")
    assert len(list(tmp_path.glob("babad_ota.longer_*.spice"))) == 17
