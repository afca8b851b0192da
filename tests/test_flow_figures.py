import shutil
from pathlib import Path

import pytest

from flow import figures
from flow.figures import FigureError, antenna_violations, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


def joined(tmp_path, *names):
    path = tmp_path / "joined.rpt"
    path.write_text("".join((CASES / name).read_text() for name in names))
    return path


def test_slack_of_one_path():
    assert worst_slack(CASES / "flow_setup_met.rpt") == pytest.approx(13.8112, abs=1e-6)


def test_negative_slack_stays_negative():
    assert worst_slack(CASES / "flow_hold_violated.rpt") == pytest.approx(-0.2150, abs=1e-6)


@pytest.mark.parametrize("order", [("flow_setup_met.rpt", "flow_hold_violated.rpt"),
                                   ("flow_hold_violated.rpt", "flow_setup_met.rpt")])
def test_worst_of_two_paths(tmp_path, order):
    assert worst_slack(joined(tmp_path, *order)) == pytest.approx(-0.2150, abs=1e-6)


def test_no_path_fails():
    with pytest.raises(FigureError):
        worst_slack(CASES / "flow_no_paths.rpt")


@pytest.mark.parametrize("wrong", ["13.8x12   slack (MET)", "-0.2150   slack (MET)", "0.2150   slack (VIOLATED)"])
def test_garbled_slack_fails(tmp_path, wrong):
    text = (CASES / "flow_setup_met.rpt").read_text().replace("13.8112   slack (MET)", wrong)
    path = tmp_path / "setup.rpt"
    path.write_text(text)
    with pytest.raises(FigureError):
        worst_slack(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FigureError):
        worst_slack(tmp_path / "setup_slow.rpt")
    with pytest.raises(FigureError):
        route_violations(tmp_path / "5_route_drc.rpt")


def test_route_violations_counted(tmp_path):
    assert route_violations(CASES / "flow_route_drc.rpt") == 2
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert route_violations(empty) == 0


def test_garbled_route_report_fails(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("srcs: net:_11_ net:_12_\n")
    with pytest.raises(FigureError):
        route_violations(path)


def test_antennas_after_repair(tmp_path):
    empty = tmp_path / "drt_antennas.log"
    empty.write_text("")
    assert antenna_violations(CASES / "flow_route_clean.log", empty) == 0
    assert antenna_violations(CASES / "flow_route_antennas.log", CASES / "flow_antennas.rpt") == 1


def test_antenna_log_and_report_must_agree(tmp_path):
    empty = tmp_path / "drt_antennas.log"
    empty.write_text("")
    with pytest.raises(FigureError):
        antenna_violations(CASES / "flow_route_clean.log", CASES / "flow_antennas.rpt")
    with pytest.raises(FigureError):
        antenna_violations(CASES / "flow_route_antennas.log", empty)
    with pytest.raises(FigureError):
        antenna_violations(CASES / "flow_setup_met.rpt", empty)


def flow_folders(tmp_path, hold_fast="flow_hold_violated.rpt", check_fast=None):
    reports, logs, timing = (tmp_path / name for name in ("reports", "logs", "timing"))
    for folder in (reports, logs, timing):
        folder.mkdir()
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route_antennas.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_antennas.rpt", reports / "drt_antennas.log")
    for corner in ("slow", "fast"):
        shutil.copy(CASES / "flow_setup_met.rpt", timing / f"setup_{corner}.rpt")
        (timing / f"check_{corner}.rpt").write_text("")
    shutil.copy(CASES / "flow_setup_met.rpt", timing / "hold_slow.rpt")
    shutil.copy(CASES / hold_fast, timing / "hold_fast.rpt")
    if check_fast:
        shutil.copy(CASES / check_fast, timing / "check_fast.rpt")
    return [str(reports), str(logs), str(timing)]


def test_figure_lines(tmp_path, capsys):
    assert figures.main(flow_folders(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3",
        "setup_slow_ns = 13.8112",
        "hold_slow_ns = 13.8112",
        "setup_fast_ns = 13.8112",
        "hold_fast_ns = -0.2150",
    ]


def test_missing_corner_fails(tmp_path, capsys):
    folders = flow_folders(tmp_path)
    (Path(folders[2]) / "hold_fast.rpt").unlink()
    assert figures.main(folders) != 0
    assert "hold_fast" in capsys.readouterr().err


def test_unclocked_register_fails(tmp_path):
    assert figures.main(flow_folders(tmp_path, check_fast="flow_check_unclocked.rpt")) != 0
