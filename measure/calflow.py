import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_ns", "hold_slack_ns")
LARGEST_SLACK_NS = 1000.0  # beyond this a slack is OpenSTA's infinity: no path was timed
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def corner_slacks(text, corner):
    """Worst setup and hold slack of one corner's timing log, in ns."""
    lines = text.splitlines()
    marks = [f"calflow {corner} check_setup begin", f"calflow {corner} check_setup end"]
    if not all(mark in lines for mark in marks):
        raise FlowError(f"{corner}: no check_setup section")
    complaints = lines[lines.index(marks[0]) + 1:lines.index(marks[1])]
    if any(line.strip() for line in complaints):
        raise FlowError(f"{corner}: check_setup reports {complaints[0].strip()}")
    slacks = {}
    for name in FIGURES:
        found = re.findall(rf"^calflow {re.escape(corner)} {name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{corner}: {len(found)} lines of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{corner}: {name} reads {found[0]!r}") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{corner}: {name} of {found[0]} means no timed path")
        slacks[name] = value
    return slacks


def route_violations(metrics_text, report_text):
    """Detailed-route violations from the stage's metrics, checked against its DRC report."""
    try:
        count = json.loads(metrics_text)[ROUTE_KEY]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"route metrics carry no {ROUTE_KEY}") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics give {count!r} violations")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"route metrics give {count} violations and the DRC report lists {listed}")
    return count


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(str(error)) from None


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--corner", action="append", required=True)
    options = parser.parse_args(arguments)
    try:
        lines = [f"route_violations = {route_violations(read(options.route), read(options.drc))}"]
        paths = dict(entry.partition("=")[::2] for entry in options.corner)
        if sorted(paths) != sorted(CORNERS) or len(options.corner) != len(CORNERS):
            raise FlowError(f"corners {options.corner} are not one log each of {' and '.join(CORNERS)}")
        worst = {}
        for corner, path in paths.items():
            for name, value in corner_slacks(read(path), corner).items():
                lines.append(f"{name.removesuffix('_ns')}_{corner}_ns = {value:.4f}")
                worst[name] = min(value, worst.get(name, value))
        lines += [f"{name} = {worst[name]:.4f}" for name in FIGURES]
    except FlowError as error:
        print(f"calflow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
