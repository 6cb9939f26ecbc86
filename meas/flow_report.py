#!/usr/bin/env python3
"""Figures of the `flow` bench from the stock OpenROAD flow's own reports.

Usage: python3 meas/flow_report.py WORK_HOME [--design holdoff] [--platform sky130hd]

WORK_HOME is the flow's work folder (build/flow, made by `make flow`). Reads:
- results/.../6_final.sdc: the clock period the flow closed, from its one
  create_clock (period_ns);
- logs/.../6_report.json: the flow's final metrics, timed on the extracted
  block with both corners of CORNERS loaded: finish__timing__setup__ws and
  finish__timing__hold__ws, each the worst over the corners (setup_slack_ns,
  hold_slack_ns);
- reports/.../5_route_drc.rpt: the detailed router's DRC report, one
  "violation type:" entry a violation (empty when clean), checked against the
  router's own count, detailedroute__route__drc_errors in
  logs/.../5_2_route.json (drc_violations).

Prints `name = value` lines. A missing file, a report that cannot be parsed,
a missing key or a DRC count that disagrees with the router's exits non-zero
(the figure is never taken as zero).
"""
import json
import math
import os
import re
import sys


class FlowReportError(Exception):
    pass


def _read(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"missing report {path}")
    with open(path) as f:
        return f.read()


def _metrics(path, keys):
    text = _read(path)
    try:
        data = json.loads(text)
    except ValueError as err:
        raise FlowReportError(f"{path}: not JSON ({err})")
    out = {}
    for key in keys:
        if key not in data:
            raise FlowReportError(f"{path}: no {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise FlowReportError(f"{path}: {key} = {value!r} is not a number")
        out[key] = value
    return out


def clock_period_ns(sdc_path):
    """The period of the SDC's one create_clock (ns, the kit's time unit)."""
    text = _read(sdc_path)
    clocks = [line for line in text.splitlines()
              if line.split()[:1] == ["create_clock"]]
    if len(clocks) != 1:
        raise FlowReportError(f"{sdc_path}: {len(clocks)} create_clock lines, not one")
    m = re.search(r"-period\s+([0-9.eE+-]+)", clocks[0])
    if not m:
        raise FlowReportError(f"{sdc_path}: create_clock without -period")
    try:
        return float(m.group(1))
    except ValueError:
        raise FlowReportError(f"{sdc_path}: period {m.group(1)!r} is not a number")


def drc_violations(rpt_path, route_json):
    """Violations in the routed DRC report, checked against the router's count."""
    text = _read(rpt_path)
    count = sum(1 for line in text.splitlines()
                if line.strip().lower().startswith("violation type:"))
    if text.strip() and count == 0:
        raise FlowReportError(f"{rpt_path}: text but no 'violation type:' entry")
    key = "detailedroute__route__drc_errors"
    router = _metrics(route_json, [key])[key]
    if router != count:
        raise FlowReportError(f"{rpt_path}: {count} violations listed, the router "
                              f"counted {router} ({route_json})")
    return count


def figures(work, design="holdoff", platform="sky130hd", variant="base"):
    sub = os.path.join(platform, design, variant)
    results = os.path.join(work, "results", sub)
    logs = os.path.join(work, "logs", sub)
    reports = os.path.join(work, "reports", sub)
    final = _metrics(os.path.join(logs, "6_report.json"),
                     ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    return {
        "period_ns": clock_period_ns(os.path.join(results, "6_final.sdc")),
        "setup_slack_ns": final["finish__timing__setup__ws"],
        "hold_slack_ns": final["finish__timing__hold__ws"],
        "drc_violations": drc_violations(os.path.join(reports, "5_route_drc.rpt"),
                                         os.path.join(logs, "5_2_route.json")),
    }


def main(argv):
    args = argv[1:]
    opts = {}
    while len(args) >= 2 and args[0] in ("--design", "--platform"):
        opts[args[0][2:]] = args[1]
        args = args[2:]
    if len(args) != 1:
        sys.exit(__doc__)
    try:
        figs = figures(args[0], **opts)
    except FlowReportError as err:
        print(f"meas/flow_report.py: {err}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
