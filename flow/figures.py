"""Flow figures of vco_ctrl: worst slack over the corners and the routed violations."""
import json
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)


def slacks(text):
    """Worst setup and hold slack (ns) over both corners from the OpenSTA log."""
    found = {}
    key = None
    for line in text.splitlines():
        head = re.match(r"^check (setup|hold) (\w+)$", line)
        if head:
            key = (head.group(1), head.group(2))
            continue
        value = re.match(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", line)
        if value and key:
            found[key] = min(found.get(key, float("inf")), float(value.group(1)))
    missing = [(k, c) for k in ("setup", "hold") for c in CORNERS if (k, c) not in found]
    if missing:
        raise ValueError(f"no slack for {missing}")
    return (min(found[("setup", c)] for c in CORNERS),
            min(found[("hold", c)] for c in CORNERS))


def violations(route):
    """Routed DRC errors plus antenna-violating nets."""
    missing = [k for k in ROUTE_KEYS if k not in route]
    if missing:
        raise ValueError(f"5_2_route.json lacks {missing}")
    return sum(int(route[k]) for k in ROUTE_KEYS)


def main(argv):
    sta_log, route_json = argv[1:3]
    with open(sta_log) as f:
        setup, hold = slacks(f.read())
    with open(route_json) as f:
        count = violations(json.load(f))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, IndexError, json.JSONDecodeError) as err:
        print(f"figures: {err}", file=sys.stderr)
        sys.exit(1)
