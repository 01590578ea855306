#!/usr/bin/env python3
"""Figures of the controller's flow run (scripts/flow.sh), from the reports it leaves.

  TIMING/slow/worst_slack.rpt, TIMING/fast/worst_slack.rpt   OpenSTA's report_worst_slack -max and -min (ns)
  TIMING/slow/check_setup.rpt, TIMING/fast/check_setup.rpt   OpenSTA's check_setup -verbose: empty, or the run fails
  TIMING/slow/unrouted.rpt                                   'unrouted nets N' (flow/time_corners.tcl)
  TIMING/slow/launch.rpt, TIMING/fast/launch.rpt             each array control's arrival from the clock edges
                                                             (flow/launch.tcl)
  DRC                                                        the detailed router's violation report
  ROUTE_LOG                                                  the detailed router's log

Prints setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns and route_violations
(the routed block's DRC violations plus its unrouted nets), then read_launch_skew_slow_ns and
read_launch_skew_fast_ns: at the falling edge that starts a read, the latest (derated late) arrival of the precharge's
release, wl_en and saen less the earliest (derated early) one: the spread the core's sense timer takes up. A missing or unreadable report is an error, and so is
any line of check_setup's (a port with no input or output delay, an unclocked register, a loop: its paths would go
untimed, and the slacks would not show it): the script exits non-zero and prints no figure.
"""
import argparse
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
# OpenSTA reports an endpoint with no constrained path as a slack of 1e30; any slack this large is no figure
NO_PATH_NS = 1e6

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
UNROUTED_LINE = re.compile(r"^unrouted nets (\d+)\s*$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
NUMBER = r"\s*-?[0-9]+(?:\.[0-9]+)?\s*"
BBOX_LINE = re.compile(rf"^\s*bbox = \({NUMBER},{NUMBER}\) - \({NUMBER},{NUMBER}\) on Layer \S+\s*$")


LAUNCH_LINE = re.compile(r"^launch (\S+) (\S+)\s*$")
ARRIVAL_LINE = re.compile(rf"^\(clk ([v^])\) r ({NUMBER}):({NUMBER}) f ({NUMBER}):({NUMBER})$")
MEAN_LINE = re.compile(rf"^mean_clock_arrival ({NUMBER})$")
# the controls a read launches at one falling edge (R0's), and the ports that carry them
READ_LAUNCH = {"pre": ("preb", "eqb"), "wl_en": ("wl_en",), "saen": ("saen",)}
LAUNCH_PORTS = ("preb", "eqb", "wl_en", "wen", "saen", "wd", "addr_a[0]", "addr_a[1]", "addr_a[2]", "addr_a[3]",
                "addr_b[0]", "addr_b[1]", "addr_b[2]", "addr_b[3]", "en_b")


class ReportError(Exception):
    """A report that is missing, incomplete or not in the expected form."""


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such report")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def worst_slacks(path):
    """{'max': ns, 'min': ns} from one corner's report_worst_slack lines; each exactly once."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
        side, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: slack {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise ReportError(f"{path}:{number}: slack {text} ns: no constrained path")
        if side in found:
            raise ReportError(f"{path}:{number}: a second 'worst slack {side}' line")
        found[side] = value
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{path}: no 'worst slack {side}' line")
    return found


def setup_clean(path):
    """Nothing in the check_setup report."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if lines:
        raise ReportError(f"{path}: {' '.join(lines)[:300]}")


def unrouted_nets(path):
    """The count on the report's one 'unrouted nets N' line."""
    counts = [int(m.group(1)) for m in map(UNROUTED_LINE.match, read_text(path).splitlines()) if m]
    if len(counts) != 1:
        raise ReportError(f"{path}: {len(counts)} 'unrouted nets N' lines, expected one")
    return counts[0]


def drc_violations(path):
    """Entries of the detailed router's report: 'violation type:', 'srcs:' (and optional lines), then 'bbox ='."""
    count = 0
    open_entry = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if open_entry is not None:
                raise ReportError(f"{path}:{open_entry}: violation with no bbox line")
            open_entry = number
        elif stripped.startswith("bbox"):
            if open_entry is None or not BBOX_LINE.match(line):
                raise ReportError(f"{path}:{number}: unreadable bbox line {line!r}")
            open_entry = None
            count += 1
        elif open_entry is None:
            raise ReportError(f"{path}:{number}: line outside a violation {line!r}")
    if open_entry is not None:
        raise ReportError(f"{path}:{open_entry}: violation with no bbox line (report cut short)")
    return count


def final_route_violations(path):
    """The violation count after the router's last iteration: the last DRT-0199 line of its log."""
    counts = [int(m.group(1)) for m in map(VIOLATIONS_LINE.search, read_text(path).splitlines()) if m]
    if not counts:
        raise ReportError(f"{path}: no 'Number of violations' line: the detailed router did not finish")
    return counts[-1]


def launch_arrivals(path):
    """(mean clock arrival at the registers, {port: {(edge, transition): (early, late)}}) from flow/launch.tcl's
    report, in ns; edge '^' or 'v' (the launching clock edge, as OpenSTA marks it), transition 'rise' or 'fall'.
    Every port of LAUNCH_PORTS must be there once, each with at least one edge; any other line is an error."""
    mean = None
    ports = {}
    port = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("mean_clock_arrival"):
            match = MEAN_LINE.match(line)
            if not match or mean is not None:
                raise ReportError(f"{path}:{number}: unreadable or second mean clock arrival {line!r}")
            mean = float(match.group(1))
        elif line.startswith("launch "):
            match = LAUNCH_LINE.match(line)
            if not match:
                raise ReportError(f"{path}:{number}: unreadable line {line!r}")
            port = match.group(1)
            if port in ports:
                raise ReportError(f"{path}:{number}: port {port} a second time")
            ports[port] = {}
        else:
            match = ARRIVAL_LINE.match(line)
            if not match or port is None:
                raise ReportError(f"{path}:{number}: unreadable line {line!r}")
            edge = match.group(1)
            if (edge, "rise") in ports[port]:
                raise ReportError(f"{path}:{number}: port {port} has a second (clk {edge}) line")
            rise = (float(match.group(2)), float(match.group(3)))
            fall = (float(match.group(4)), float(match.group(5)))
            for transition, (early, late) in (("rise", rise), ("fall", fall)):
                if early > late:
                    raise ReportError(f"{path}:{number}: {port} early arrival {early} after the late {late}")
                ports[port][(edge, transition)] = (early, late)
    if mean is None:
        raise ReportError(f"{path}: no mean_clock_arrival line")
    for name in LAUNCH_PORTS:
        if not ports.get(name):
            raise ReportError(f"{path}: no arrival of {name}")
    extra = sorted(set(ports) - set(LAUNCH_PORTS))
    if extra:
        raise ReportError(f"{path}: unexpected ports {', '.join(extra)}")
    return mean, ports


def read_launch_skew(ports):
    """The latest late arrival less the earliest early one among the controls a read launches at the falling edge,
    each on its rising transition (precharge and equaliser released, wl_en and saen up), in ns."""
    early, late = [], []
    for control, names in READ_LAUNCH.items():
        for name in names:
            if ("v", "rise") not in ports[name]:
                raise ReportError(f"no arrival of {name} rising from the falling clock edge")
            first, last = ports[name][("v", "rise")]
            early.append(first)
            late.append(last)
    return max(late) - min(early)


def figures(timing_dir, drc_report, route_log):
    """The five figures, in print order."""
    values = {}
    for corner in CORNERS:
        setup_clean(os.path.join(timing_dir, corner, "check_setup.rpt"))
        slacks = worst_slacks(os.path.join(timing_dir, corner, "worst_slack.rpt"))
        values[f"setup_slack_{corner}_ns"] = slacks["max"]
        values[f"hold_slack_{corner}_ns"] = slacks["min"]
    drc = drc_violations(drc_report)
    logged = final_route_violations(route_log)
    if drc != logged:
        raise ReportError(f"{drc_report} lists {drc} violations, {route_log} ends on {logged}")
    unrouted = unrouted_nets(os.path.join(timing_dir, "slow", "unrouted.rpt"))
    order = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]
    result = [(name, values[name]) for name in order]
    result.append(("route_violations", drc + unrouted))
    for corner in CORNERS:
        _, ports = launch_arrivals(os.path.join(timing_dir, corner, "launch.rpt"))
        result.append((f"read_launch_skew_{corner}_ns", read_launch_skew(ports)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timing", required=True, help="folder with slow/ and fast/ timing reports")
    parser.add_argument("--drc", required=True, help="the detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    args = parser.parse_args(argv)
    try:
        result = figures(args.timing, args.drc, args.route_log)
    except ReportError as error:
        print(f"flow_measure: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
