#!/usr/bin/env python3
"""Final figures of the sequencer flow"""

import argparse
import json
import math
import sys

# slack at which the per-corner report and the flow's metric must agree, ns
AGREEMENT_NS = 0.001


def fail(message):
    print(f"flow reports: {message}", file=sys.stderr)
    sys.exit(1)


def read_json(path):
    try:
        with open(path) as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} missing or not a number in {path}")
    if abs(value) > 1e6:
        fail(f"{key} is {value} in {path}, so nothing was timed")
    return value


def route_violations(route_json, drc_report):
    count = metric(read_json(route_json), "detailedroute__route__drc_errors", route_json)
    try:
        with open(drc_report) as file:
            listed = sum(1 for line in file if line.strip().startswith("violation type:"))
    except OSError as error:
        fail(f"cannot read {drc_report}: {error}")
    if listed != count:
        fail(f"{drc_report} lists {listed} violations against {count} in {route_json}")
    return int(count)


def corner_slack(path):
    slack = {}
    try:
        with open(path) as file:
            for line in file:
                words = line.split()
                if not words:
                    continue
                if len(words) != 3 or words[1] not in ("setup", "hold"):
                    fail(f"unparsed line in {path}: {line.strip()}")
                value = float(words[2])
                if not math.isfinite(value) or abs(value) > 1e6:
                    fail(f"nothing timed for {words[1]} at {words[0]} in {path}")
                slack[(words[0], words[1])] = value
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    except ValueError:
        fail(f"unparsed slack in {path}")
    return slack


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics of the detailed routing")
    parser.add_argument("--drc", required=True, help="DRC report of the detailed routing")
    parser.add_argument("--final", required=True, help="metrics of the final report")
    parser.add_argument("--corners", required=True, help="per-corner slack report")
    parser.add_argument("--corner", action="append", required=True, help="corner that must be reported")
    args = parser.parse_args()

    violations = route_violations(args.route, args.drc)

    # worst of the corners, checked against the flow's own figure
    final = read_json(args.final)
    slack = corner_slack(args.corners)
    worst = {}
    for check, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        values = []
        for corner in args.corner:
            if (corner, check) not in slack:
                fail(f"no {check} slack at {corner} in {args.corners}")
            print(f"flow: {check} slack {slack[(corner, check)]:.3f} ns at {corner}")
            values.append(slack[(corner, check)])
        worst[check] = min(values)
        flow_value = metric(final, key, args.final)
        if abs(flow_value - worst[check]) > AGREEMENT_NS:
            fail(f"{key} is {flow_value:.4f} ns against {worst[check]:.4f} ns over the corners")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")


if __name__ == "__main__":
    main()
