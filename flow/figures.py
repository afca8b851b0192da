import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FigureError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such report")
    return path.read_text()


def route_violations(path):
    text = read(path)
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and not count:
        raise FigureError(f"{path}: no violation entry in a report that is not empty")
    return count


def antenna_violations(log_path, report_path):
    # the last check in the log is the one after antenna repair, which also wrote the report
    found = ANTENNA_NETS.findall(read(log_path))
    if not found:
        raise FigureError(f"{log_path}: no antenna check")
    count = int(found[-1])
    listed = bool(read(report_path).strip())
    if listed != (count > 0):
        raise FigureError(f"{report_path}: {count} violating nets in the log, but the report is {'not ' if listed else ''}empty")
    return count


def worst_slack(path):
    slacks = []
    for line in read(path).splitlines():
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FigureError(f"{path}: unreadable slack line {line.strip()!r}")
        value, verdict = float(match[1]), match[2]
        if (value < 0) != (verdict == "VIOLATED"):
            raise FigureError(f"{path}: slack {value} marked {verdict}")
        slacks.append(value)
    if not slacks:
        raise FigureError(f"{path}: no timed path")
    return min(slacks)


def clean_setup(path):
    text = read(path)
    if text.strip():
        raise FigureError(f"{path}: {text.strip().splitlines()[0]}")


def figures(reports, logs, timing):
    reports, logs, timing = Path(reports), Path(logs), Path(timing)
    result = {"violations": route_violations(reports / "5_route_drc.rpt")
              + antenna_violations(logs / "5_2_route.log", reports / "drt_antennas.log")}
    for corner in CORNERS:
        clean_setup(timing / f"check_{corner}.rpt")
        result[f"setup_{corner}_ns"] = worst_slack(timing / f"setup_{corner}.rpt")
        result[f"hold_{corner}_ns"] = worst_slack(timing / f"hold_{corner}.rpt")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="violations and worst slack of the routed controller")
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    parser.add_argument("timing", help="the folder of the per-corner timing reports")
    args = parser.parse_args(argv)
    try:
        found = figures(args.reports, args.logs, args.timing)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found.pop('violations')}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
