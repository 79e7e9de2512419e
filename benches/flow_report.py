#!/usr/bin/env python3
# ============================================================================
# flow_report.py  figures of a datcor_logic flow run
# ============================================================================
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CLOCKS = ("ref_clk", "word_clk")
ROUTE_LOG = Path("orfs/logs/sky130hd/datcor_logic/base/5_2_route.log")
FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
           "derate_pct", "route_violations", "antenna_violations")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLACK = re.compile(rf"^worst slack (max|min) {NUMBER}$")
CLOCK = re.compile(r"^create_clock -name (\S+) -period \d")
DERATE = re.compile(rf"^set_timing_derate((?:\s+-[a-z_]+)+)\s+{NUMBER}$")
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$")
DRC = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")

DERATE_OPTIONS = {"early", "late", "cell_delay", "net_delay", "cell_check", "clock", "data", "rise", "fall"}


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Timing session
# ----------------------------------------------------------------------------
def read_slack(text, source):
    """Worst setup and hold slack (ns) of one corner's report."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if UNCONSTRAINED.match(line):
            raise ReportError(f"{source}: {line}")
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{source}: unreadable slack line '{line}'")
        if match.group(1) in found:
            raise ReportError(f"{source}: worst slack {match.group(1)} given twice")
        found[match.group(1)] = float(match.group(2))
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{source}: no worst slack {side}")
    return found["max"], found["min"]


def read_derate(text, source):
    """Smallest early or late delay derate (%) in an SDC written by the session."""
    clocks = set()
    factors = {}
    keys = [(kind, path, edge, side)
            for kind in ("cell_delay", "net_delay")
            for path in ("clock", "data")
            for edge in ("rise", "fall")
            for side in ("early", "late")]
    for line in text.splitlines():
        line = line.strip()
        match = CLOCK.match(line)
        if match:
            clocks.add(match.group(1))
        if not line.startswith("set_timing_derate"):
            continue

        # a derate on named instances is not read, so it fails here
        match = DERATE.match(line)
        if not match:
            raise ReportError(f"{source}: unreadable derate line '{line}'")
        options = {option.lstrip("-") for option in match.group(1).split()}
        if options - DERATE_OPTIONS:
            raise ReportError(f"{source}: unknown derate option in '{line}'")
        if "cell_check" in options:
            continue
        sides = options & {"early", "late"}
        if len(sides) != 1:
            raise ReportError(f"{source}: derate line is neither early nor late '{line}'")
        for key in keys:
            if any(options & group and part not in options
                   for part, group in zip(key, ({"cell_delay", "net_delay"}, {"clock", "data"},
                                                {"rise", "fall"}, {"early", "late"}))):
                continue
            factors[key] = float(match.group(2))

    missing = [clock for clock in CLOCKS if clock not in clocks]
    if missing:
        raise ReportError(f"{source}: clock {missing[0]} is not in the session")
    margins = []
    for key in keys:
        factor = factors.get(key, 1.0)
        margins.append((factor - 1.0) * 100.0 if key[3] == "late" else (1.0 - factor) * 100.0)
    return round(min(margins), 3)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
def read_route(text, source):
    """Detailed-route violations and antenna net violations, last of each in the route log."""
    violations = None
    antennas = None
    for line in text.splitlines():
        line = line.strip()
        if "Number of violations" in line:
            match = DRC.match(line)
            if not match:
                raise ReportError(f"{source}: unreadable line '{line}'")
            violations = int(match.group(1))
        if "net violations" in line:
            match = ANTENNA.match(line)
            if not match:
                raise ReportError(f"{source}: unreadable line '{line}'")
            antennas = int(match.group(1))
    if violations is None:
        raise ReportError(f"{source}: no count of route violations")
    if antennas is None:
        raise ReportError(f"{source}: no antenna check")
    return violations, antennas


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(rundir):
    rundir = Path(rundir)
    result = {}
    derates = []
    for corner in CORNERS:
        report = rundir / "timing" / f"{corner}.rpt"
        setup, hold = read_slack(read_text(report), report)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        session = rundir / "timing" / f"{corner}.sdc"
        derates.append(read_derate(read_text(session), session))
    result["derate_pct"] = min(derates)
    route = rundir / ROUTE_LOG
    result["route_violations"], result["antenna_violations"] = read_route(read_text(route), route)
    return result


def format_figures(found):
    lines = []
    for name in FIGURES:
        value = found[name]
        lines.append(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py RUNDIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ReportError as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
