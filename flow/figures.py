"""Worst slack and route violations of an ORFS run of ermhold_seq, printed as signoff figures."""

import json
import re
import sys
from pathlib import Path


def fail(message):
    print(f"flow figures: {message}", file=sys.stderr)
    sys.exit(1)


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {path}: {error}")
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path} is {value!r}")
    return float(value)


def main():
    work = Path(sys.argv[1])
    corners_log = Path(sys.argv[2])
    logs = work / "logs/sky130hd/ermhold_seq/base"
    reports = work / "reports/sky130hd/ermhold_seq/base"

    # Each corner on its own, from the routed database
    try:
        text = corners_log.read_text()
    except OSError as error:
        fail(str(error))
    corners = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_(?:slow|fast)_ns) = (-?[\d.]+)$", text)}
    for kind in ("setup", "hold"):
        for corner in ("slow", "fast"):
            if f"{kind}_slack_{corner}_ns" not in corners:
                fail(f"no {kind} slack at the {corner} corner in {corners_log}")

    # The flow's own final report, with both corners loaded
    setup = min(metric(logs / "6_report.json", "finish__timing__setup__ws"),
                corners["setup_slack_slow_ns"], corners["setup_slack_fast_ns"])
    hold = min(metric(logs / "6_report.json", "finish__timing__hold__ws"),
               corners["hold_slack_slow_ns"], corners["hold_slack_fast_ns"])

    # Detailed routing: its last count, and the markers in its report
    drc_errors = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    try:
        markers = len(re.findall(r"(?m)^\s*violation type", (reports / "5_route_drc.rpt").read_text()))
    except OSError as error:
        fail(str(error))

    for name, value in corners.items():
        print(f"{name} = {value:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {max(int(drc_errors), markers)}")


if __name__ == "__main__":
    main()
