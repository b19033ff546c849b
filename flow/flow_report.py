import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


# DETAILED ROUTER
def route_violations(log_text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the route log has no final violation count (DRT-0199)")
    return int(counts[-1])


def drc_report_violations(report_text):
    count = 0
    for line in report_text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs|bbox|layer|congestion)\b", line):
            raise ReportError(f"unreadable line in the DRC report: {line!r}")
    return count


# TIMING AT ONE CORNER
def figure(text, name, what):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"{what} has {len(values)} lines '{name} = ...', not one")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"{what} gives {name} as {values[0]!r}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{what} gives {name} as {values[0]}, so nothing was timed")
    return value


def corner(text, what):
    untimed = figure(text, "untimed_endpoints", what)
    if untimed:
        raise ReportError(f"{what} has {untimed:.0f} untimed endpoints")
    setup = figure(text, "setup_slack_ns", what)
    hold = figure(text, "hold_slack_ns", what)
    return min(setup, hold), int(figure(text, "antenna_nets", what))


def summary(route_log, drc_report, slow_log, fast_log):
    slow, slow_antennas = corner(slow_log, "the slow check")
    fast, fast_antennas = corner(fast_log, "the fast check")
    routed = max(route_violations(route_log), drc_report_violations(drc_report))
    return {
        "violations": routed + max(slow_antennas, fast_antennas),
        "slack_slow_ns": slow,
        "slack_fast_ns": fast,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)
    try:
        figures = summary(read(args.route_log, "route log"), read(args.drc, "DRC report"),
                          read(args.slow, "slow check log"), read(args.fast, "fast check log"))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
