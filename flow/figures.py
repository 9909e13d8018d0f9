"""Violation count and worst slack of the routed cal_sar, from the flow's reports."""

import re
import sys
from pathlib import Path


def read(path):
    if not path.is_file():
        sys.exit(f"missing report: {path}")
    return path.read_text()


def last_number(text, pattern, source):
    found = re.findall(pattern, text)
    if not found:
        sys.exit(f"no line matching '{pattern}' in {source}")
    return found[-1]


def main():
    work = Path(sys.argv[1])
    timing_logs = [Path(name) for name in sys.argv[2:]]
    logs = work / "logs/sky130hd/cal_sar/base"
    reports = work / "reports/sky130hd/cal_sar/base"

    # routing, antennas and the KLayout deck
    route_log = read(logs / "5_2_route.log")
    route = int(last_number(route_log, r"Number of violations = (\d+)", "5_2_route.log"))
    antenna_nets = int(last_number(route_log, r"Found (\d+) net violations", "5_2_route.log"))
    antenna_pins = int(last_number(route_log, r"Found (\d+) pin violations", "5_2_route.log"))
    route_report = read(reports / "5_route_drc.rpt")
    route = max(route, len(re.findall(r"violation type", route_report)))
    drc_text = read(reports / "6_drc_count.rpt").strip()
    if not re.fullmatch(r"\d+", drc_text):
        sys.exit(f"unreadable KLayout DRC count: '{drc_text}'")
    drc = int(drc_text)

    # slack, one corner a session
    setup = []
    hold = []
    for path in timing_logs:
        text = read(path)
        if "check_setup begin\ncheck_setup end" not in text:
            sys.exit(f"check_setup reported problems in {path}")
        setup.append(float(last_number(text, r"worst setup slack = (\S+)", path.name)))
        hold.append(float(last_number(text, r"worst hold slack = (\S+)", path.name)))
        print(f"{path.stem}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns")

    if len(setup) < 2:
        sys.exit("timing logs of both corners are needed")
    print(f"routing {route}, antenna nets {antenna_nets}, antenna pins {antenna_pins}, KLayout DRC {drc}")
    print(f"violations = {route + antenna_nets + antenna_pins + drc}")
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")


if __name__ == "__main__":
    main()
