"""Hardened controller: routing and antenna violations, and slack at the slow and fast corners."""

import os
import re
import sys

import controller_flow as flow

CORNERS = ["slow", "fast"]


def route_violations(results):
    """Violations in the detailed router's final DRC report; an empty report means none."""
    path = os.path.join(results, "..", "reports", "5_route_drc.rpt")
    try:
        text = open(path).read()
    except OSError as error:
        raise flow.FlowError(f"cannot read the routing DRC report: {error}") from None
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def antenna_violations(text):
    """Nets that break the antenna rules, from check_antennas."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    if len(found) != 1:
        raise flow.FlowError(f"{len(found)} antenna counts where one was expected")
    return int(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise flow.FlowError("SIGNOFF_DIR is not set")
    flow.require_tools("openroad", "yosys", "make")

    # harden the controller
    results, seconds = flow.harden(os.path.join(folder, "orfs"))
    print(f"flow run time {seconds:.0f} s")

    # time each corner in a session of its own
    setup, hold, antennas = {}, {}, None
    for corner in CORNERS:
        print(f"flow: timing at the {corner} corner", flush=True)
        text = flow.openroad("flow/timing.tcl", os.path.join(folder, f"timing_{corner}.log"),
                             FLOW_RESULTS=results, FLOW_CORNER=corner, FLOW_SDC="flow/constraint.sdc")
        setup[corner] = flow.figure(text, f"{corner} setup_slack")
        hold[corner] = flow.figure(text, f"{corner} hold_slack")
        if corner == "slow":
            antennas = antenna_violations(text)

    # violations of the routed design
    routing = route_violations(results)
    print(f"routing DRC {routing}, antenna {antennas}")

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")
    print(f"violations = {routing + antennas}")
    print(f"setup_slack_ns = {min(setup.values()):.3f}")
    print(f"hold_slack_ns = {min(hold.values()):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except flow.FlowError as error:
        print(f"flow: FAILED, {error}", file=sys.stderr)
        sys.exit(1)
