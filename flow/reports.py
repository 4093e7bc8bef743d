"""Figures of the register logic's flow, read from its timing and routing reports."""

import argparse
import json
import re
import sys
from pathlib import Path

SECTIONS = ("clock", "checks", "setup", "hold", "end")
ENDPOINT = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from error


# Timing reports

def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    names = [name for name in SECTIONS if name in found]
    if names != list(found) or names != list(SECTIONS):
        raise ReportError(f"expected the sections {', '.join(SECTIONS)} in order, found {', '.join(found) or 'none'}")
    return found


def worst_slack(lines, kind):
    """Least slack over the endpoint tables of one report_checks -format end section."""
    slacks = []
    in_table = False
    for line in lines:
        if line.startswith("-----"):
            in_table = True
        elif not line.strip():
            in_table = False
        elif in_table:
            match = ENDPOINT.match(line)
            if not match:
                raise ReportError(f"unreadable {kind} line: {line!r}")
            slack = float(match.group(4))
            if (slack < 0) != (match.group(5) == "VIOLATED"):
                raise ReportError(f"{kind} slack and its verdict disagree: {line!r}")
            slacks.append(slack)
    if not slacks:
        raise ReportError(f"no {kind} endpoints in the report")
    return min(slacks)


def timing(text):
    found = sections(text)
    problems = [line for line in found["checks"] if line.strip()]
    if problems:
        raise ReportError("check_setup reported: " + "; ".join(problems))
    clock = [line for line in found["clock"] if line.strip()]
    match = re.fullmatch(r"clock_period_ns (\d+(?:\.\d+)?)", clock[0]) if len(clock) == 1 else None
    if not match:
        raise ReportError(f"unreadable clock section: {clock!r}")
    return float(match.group(1)), worst_slack(found["setup"], "setup"), worst_slack(found["hold"], "hold")


# Routing

def route_violations(log, report):
    """Violations after the detailed router's last iteration, from its log and its DRC report."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise ReportError("the router's log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not listed:
        raise ReportError("the router's DRC report lists no violation it can read")
    return max(int(counts[-1]), listed)


def routed_size(metrics):
    try:
        values = json.loads(metrics)
        return (int(values["finish__design__instance__count__stdcell"]),
                float(values["finish__design__instance__area__stdcell"]),
                float(values["finish__design__die__area"]))
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"unreadable flow metrics: {error}") from error


def slow_figures(hot, cold):
    """Setup and hold slack of the slow corner, each the worse of the hot and cold libraries, and each library's apart."""
    (hot_setup, hot_hold), (cold_setup, cold_hold) = hot, cold
    return {"setup_slack_slow_ns": min(hot_setup, cold_setup), "hold_slack_slow_ns": min(hot_hold, cold_hold),
            "setup_slack_slow_hot_ns": hot_setup, "hold_slack_slow_hot_ns": hot_hold,
            "setup_slack_slow_cold_ns": cold_setup, "hold_slack_slow_cold_ns": cold_hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow-hot", required=True)
    parser.add_argument("--slow-cold", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--metrics", required=True)
    parser.add_argument("--seconds", type=float, required=True)
    arguments = parser.parse_args(argv)

    try:
        slacks = {}
        periods = set()
        for corner in ("slow_hot", "slow_cold", "fast"):
            period, setup, hold = timing(read(getattr(arguments, corner)))
            periods.add(period)
            slacks[corner] = (setup, hold)
        figures = slow_figures(slacks["slow_hot"], slacks["slow_cold"])
        figures["setup_slack_fast_ns"], figures["hold_slack_fast_ns"] = slacks["fast"]
        violations = route_violations(read(arguments.route_log), read(arguments.route_report))
        cells, area, die = routed_size(read(arguments.metrics))
    except ReportError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"route_violations = {violations}")
    print(f"logic_flow: clock {' and '.join(f'{period:g}' for period in sorted(periods))} ns, {cells} cells, "
          f"{area:.0f} um2 of cells on a die of {die:.0f} um2, flow {arguments.seconds:g} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
