"""Flow figures from the timing report and the detailed router's metrics.

Prints setup_slack_ns and hold_slack_ns as the report gives them, and violations, the sum of the
router's remaining DRC errors and the nets that check_antennas finds. A missing file, line or key
is an error, never a zero.
"""
import json
import re
import sys


def figures(report_text, route_metrics):
    found = {}
    for key in ("setup_slack_ns", "hold_slack_ns", "antenna_nets"):
        m = re.findall(rf"^{key} = (-?[0-9.]+)$", report_text, flags=re.M)
        if len(m) != 1:
            raise ValueError(f"the timing report gives {key} {len(m)} times")
        found[key] = float(m[0])
    drc = route_metrics["detailedroute__route__drc_errors"]
    return {
        "setup_slack_ns": found["setup_slack_ns"],
        "hold_slack_ns": found["hold_slack_ns"],
        "violations": int(drc) + int(found["antenna_nets"]),
    }


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: figures.py REPORT ROUTE_JSON")
    with open(argv[1]) as f:
        report_text = f.read()
    with open(argv[2]) as f:
        route_metrics = json.load(f)
    for key, value in figures(report_text, route_metrics).items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    main(sys.argv)
