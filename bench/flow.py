#!/usr/bin/env python3
# ==============================================================================
# flow.py -- logic flow bench: corner slack and route violations
# ==============================================================================
import argparse
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
REPORTS = ROOT / "build/flow/reports/sky130hd/phy_ctrl/base"
LOGS = ROOT / "build/flow/logs/sky130hd/phy_ctrl/base"

CORNER_SLACK = REPORTS / "6_corner_slack.rpt"
ROUTE_METRICS = LOGS / "5_2_route.json"
ROUTE_DRC = REPORTS / "5_route_drc.rpt"

ROUTE_KEY = "detailedroute__route__drc_errors"
RULE = "=" * 74


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------
def section(text, title):
    """Body of the report section under a ruled title, up to the next one."""
    lines = text.splitlines()
    for index, line in enumerate(lines[:-2]):
        if line == RULE and lines[index + 1].strip() == title and lines[index + 2].startswith("-"):
            body = []
            for rest in lines[index + 3:]:
                if rest == RULE:
                    break
                body.append(rest)
            return body
    raise ReportError(f"no section '{title}'")


def group_slacks_ns(text, corner, delay):
    """Slack of each path group in the slack_only table of one corner."""
    title = f"corner {corner} report_checks -path_delay {delay}"
    body = [line for line in section(text, title) if line.strip()]
    if len(body) < 3 or body[0].split() != ["Group", "Slack"] or set(body[1]) != {"-"}:
        raise ReportError(f"'{title}' holds no slack table")
    slacks = {}
    for line in body[2:]:
        match = re.fullmatch(r"(\S.*?)\s+(-?\d+\.\d+)", line.strip())
        if not match:
            raise ReportError(f"'{title}': unread line '{line.strip()}'")
        slacks[match.group(1)] = float(match.group(2))
    return slacks


def worst_slack_ns(text, corner, delay):
    return min(group_slacks_ns(text, corner, delay).values())


def route_violations(metrics_text, drc_text):
    """Router's final count, which must agree with its marker report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics do not parse: {error}") from None
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"route metrics hold no count {ROUTE_KEY}")
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if markers != count:
        raise ReportError(f"route metrics give {count} violations, the marker report {markers}")
    return count


def figures(corner_text, metrics_text, drc_text):
    lines = []
    for corner in ("slow", "fast"):
        lines.append((f"setup_slack_{corner}_ns", worst_slack_ns(corner_text, corner, "max")))
        lines.append((f"hold_slack_{corner}_ns", worst_slack_ns(corner_text, corner, "min")))
    lines.append(("route_violations", route_violations(metrics_text, drc_text)))
    return lines


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path.relative_to(ROOT)}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser(description="Run the logic's flow and print its figures.")
    parser.add_argument("--reuse", action="store_true",
                        help="read the finished run in build/flow instead of running the flow")
    options = parser.parse_args()

    if not options.reuse:
        status = subprocess.run(["bash", str(ROOT / "flow/run.sh")], cwd=ROOT).returncode
        if status != 0:
            print(f"flow: flow/run.sh failed with status {status}", file=sys.stderr)
            return 1

    try:
        lines = figures(read(CORNER_SLACK), read(ROUTE_METRICS), read(ROUTE_DRC))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
