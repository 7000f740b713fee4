"""Flow figures of vco_ctrl: worst slack over both corners, routed violations."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
from figures import slacks, violations  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_worst_slack_is_taken_over_corners_and_groups():
    with open(os.path.join(CASES, "sta_two_corners.log")) as fh:
        setup, hold = slacks(fh.read())
    assert setup == pytest.approx(18.80)
    assert hold == pytest.approx(-0.03)


def test_worst_slack_in_either_order():
    text = "check setup fast\n 2.0 slack (MET)\ncheck setup slow\n 5.0 slack (MET)\n" \
           "check hold slow\n 0.3 slack (MET)\ncheck hold fast\n 0.1 slack (MET)\n"
    assert slacks(text) == (pytest.approx(2.0), pytest.approx(0.1))


def test_a_missing_corner_fails():
    with pytest.raises(ValueError):
        slacks("check setup slow\n 1.0 slack (MET)\ncheck hold slow\n 1.0 slack (MET)\n")
    with pytest.raises(ValueError):
        slacks("")


def test_violations_add_drc_and_antenna():
    route = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    assert violations(route) == 3
    with pytest.raises(ValueError):
        violations({"detailedroute__route__drc_errors": 0})


def test_garbled_route_report_fails(tmp_path):
    bad = tmp_path / "route.json"
    bad.write_text("{not json")
    log = os.path.join(CASES, "sta_two_corners.log")
    proc = subprocess.run([sys.executable, os.path.join(os.path.dirname(CASES), "..", "flow",
                                                        "figures.py"), log, str(bad)],
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "setup_slack_ns" not in proc.stdout
