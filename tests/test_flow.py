import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
import figures  # noqa: E402

REPORT = """corner slow: setup slack 3.932 ns, hold slack 0.818 ns
corner fast: setup slack 5.109 ns, hold slack -0.097 ns
antenna_nets = 1
setup_slack_ns = 3.932
hold_slack_ns = -0.097
"""


def test_known_figures_and_sign():
    got = figures.figures(REPORT, {"detailedroute__route__drc_errors": 2})
    assert got["setup_slack_ns"] == pytest.approx(3.932)
    assert got["hold_slack_ns"] == pytest.approx(-0.097)
    assert got["violations"] == 3


def test_missing_line_fails():
    with pytest.raises(ValueError):
        figures.figures(REPORT.replace("hold_slack_ns = -0.097\n", ""), {"detailedroute__route__drc_errors": 0})


def test_garbled_and_repeated_lines_fail():
    with pytest.raises(ValueError):
        figures.figures(REPORT.replace("= 3.932", "= 3.9x2"), {"detailedroute__route__drc_errors": 0})
    with pytest.raises(ValueError):
        figures.figures(REPORT + "setup_slack_ns = 1.0\n", {"detailedroute__route__drc_errors": 0})


def test_missing_router_count_fails():
    with pytest.raises(KeyError):
        figures.figures(REPORT, {})
