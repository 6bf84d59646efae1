#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py    violations, slack and area from the flow's reports
# ----------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

DESIGN = "sky130hd/test_ctrl/base"


class FlowError(Exception):
    pass


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {source} is not a number: {value!r}")
    return value


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise FlowError(f"missing report {path}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable report {path}: {error}") from error


# The final report's worst slacks are taken over every corner that the
# flow loaded, here slow and fast together.
def flow_figures(work):
    logs = Path(work) / "logs" / DESIGN
    route = load(logs / "5_2_route.json")
    final = load(logs / "6_report.json")

    violations = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"route violations {violations} is not a count")
    return {
        "route_violations": int(violations),
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", "6_report.json"),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", "6_report.json"),
        "cells": int(metric(final, "finish__design__instance__count__stdcell", "6_report.json")),
        "area_um2": metric(final, "finish__design__instance__area__stdcell", "6_report.json"),
        "registers": int(metric(final, "finish__design__instance__count__class:sequential_cell", "6_report.json")),
    }


def main():
    try:
        figures = flow_figures(sys.argv[1])
    except (FlowError, IndexError) as error:
        print(f"flow figures failed: {error}", file=sys.stderr)
        return 1

    print(f"cells {figures['cells']} ({figures['registers']} flip-flops), "
          f"area {figures['area_um2']:.1f} um2, taps included, fill left out")
    for name in ("route_violations", "setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
