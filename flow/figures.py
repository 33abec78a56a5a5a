#!/usr/bin/env python3
"""The flow bench's figures, read out of the stock flow's logs and flow/sta.tcl's reports.

    python3 flow/figures.py --route-log 5_2_route.log --drc-report 5_route_drc.rpt \
        --final-log 6_report.log --sta slow=sta_slow.rpt --sta fast=sta_fast.rpt

Prints 'name = number' lines, which signoff reads as flow.NAME:
  drc_violations      detailed routing's last count (DRT-0199), 5_2_route.log
  antenna_violations  nets that break the antenna rule in the check after routing (ANT-0002)
  unrouted_nets       signal nets of two or more pins with no wire, flow/sta.tcl on 6_final.odb
  violations          the sum of the three
  setup_slack_C_ns, hold_slack_C_ns, slack_C_ns
                      worst setup, worst hold and the worse of the two at corner C, each
                      from flow/sta.tcl with that corner's Liberty alone and the 5% derate
  area_um2            standard-cell area of the routed logic (every cell but the fillers),
                      from the flow's cell type report in 6_report.log
  core_area_um2       the core's area, flow/sta.tcl
  flip_flops, cells   sequential cells, and every cell but the fillers

Anything missing, unreadable or inconsistent stops it with a message and exit status 1,
before any figure is printed: a figure that can't be read is never reported.
"""
import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# what each corner's Liberty file name must hold
CORNER_LIBERTY = {"slow": "slow_1p08V", "fast": "fast_1p32V"}
DERATE = "derate early 0.95 late 1.05"


class FigureError(Exception):
    pass


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no {what}: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FigureError(f"the {what} is empty: {path}")
    return text


def finished(text, what, path):
    """ORFS closes each step's log with its 'Elapsed time:' line; an [ERROR line means it stopped."""
    stopped = re.search(r"(?m)^\[ERROR .*$|^Error: .*$", text)
    if stopped:
        raise FigureError(f"the {what} reports an error: {stopped[0].strip()[:160]} ({path})")
    if not re.search(r"(?m)^Elapsed time: ", text):
        raise FigureError(f"the {what} has no closing 'Elapsed time:' line, so its step did not finish ({path})")


def last_count(text, tag, pattern, what, path):
    """(value, line index) of the last line that starts with tag; every such line must match pattern."""
    found = None
    for index, line in enumerate(text.splitlines()):
        if line.startswith(tag):
            match = re.fullmatch(pattern, line.rstrip())
            if not match:
                raise FigureError(f"can't read the {what} line {line.strip()[:120]!r} in {path}")
            found = (int(match[1]), index)
    if found is None:
        raise FigureError(f"no {what} line ({tag}) in {path}")
    return found


def routing(route_log, drc_report):
    text = read(route_log, "detailed routing log")
    finished(text, "detailed routing log", route_log)
    drc, drc_line = last_count(text, "[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                               "DRC count", route_log)
    antenna, antenna_line = last_count(text, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                                       "antenna check", route_log)
    if antenna_line < drc_line:
        raise FigureError(f"no antenna check after the last routing pass in {route_log}")
    path = Path(drc_report)
    if not path.is_file():
        raise FigureError(f"no DRC report: {path}")
    listed = len(re.findall(r"(?m)^\s*violation type:", path.read_text(errors="replace")))
    if drc == 0 and listed:
        raise FigureError(f"the routing log counts no DRC violation but {path} lists {listed}")
    return drc, antenna


def cell_report(final_log):
    """(standard-cell area, flip-flops, cells) from the flow's 'Cell type report' table."""
    text = read(final_log, "final report log")
    finished(text, "final report log", final_log)
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise FigureError(f"{len(starts)} 'Cell type report:' sections in {final_log}, not one")
    rows = {}
    for line in lines[starts[0] + 1:]:
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})", line.rstrip())
        if not match:
            raise FigureError(f"can't read the cell type row {line.strip()[:120]!r} in {final_log}")
        rows[match[1]] = (int(match[2]), float(match[3]))
        if match[1] == "Total":
            break
    else:
        raise FigureError(f"the cell type report in {final_log} has no Total row")
    total_count, total_area = rows.pop("Total")
    if "Sequential cell" not in rows:
        raise FigureError(f"the cell type report in {final_log} has no 'Sequential cell' row")
    if sum(count for count, _ in rows.values()) != total_count:
        raise FigureError(f"the cell type rows in {final_log} do not add up to their Total count {total_count}")
    if abs(sum(area for _, area in rows.values()) - total_area) > 0.01 * len(rows) + 0.01:
        raise FigureError(f"the cell type areas in {final_log} do not add up to their Total {total_area}")
    fill_count, fill_area = rows.pop("Fill cell", (0, 0.0))
    area = total_area - fill_area
    # report_design_area prints the same area, rounded to a square micron
    design = re.findall(rf"(?m)^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text)
    if not design:
        raise FigureError(f"no 'Design area' line in {final_log}")
    if abs(float(design[-1][0]) - area) > 1.0:
        raise FigureError(f"the cell area {area:.2f} um^2 of {final_log} disagrees with its Design area line {design[-1][0]} um^2")
    return area, rows["Sequential cell"][0], total_count - fill_count


def one_line(text, pattern, what, path):
    found = re.findall(rf"(?m)^{pattern}\s*$", text)
    if len(found) != 1:
        raise FigureError(f"{len(found)} {what} lines in {path}, not one")
    return found[0]


def slack(text, kind, path):
    """report_worst_slack's value; OpenSTA's INF (no constrained path) is no figure."""
    value = one_line(text, rf"worst slack {kind} (\S+)", f"'worst slack {kind}'", path)
    if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
        raise FigureError(f"can't read the worst {kind} slack {value!r} in {path}")
    return float(value)


def corner_report(corner, path):
    text = read(path, f"{corner} timing report")
    if not re.search(r"(?m)^end of report\s*$", text):
        raise FigureError(f"the {corner} timing report stops before its end: {path}")
    named = one_line(text, r"corner (\S+)", "corner", path)
    if named != corner:
        raise FigureError(f"{path} is the {named} corner's report, not the {corner} corner's")
    libraries = re.findall(r"(?m)^liberty (.+?)\s*$", text)
    if len(libraries) != 1:
        raise FigureError(f"{path} loads {len(libraries)} Liberty files; a corner's timing loads its own alone")
    if CORNER_LIBERTY[corner] not in Path(libraries[0]).name:
        raise FigureError(f"{path} times the {corner} corner with {Path(libraries[0]).name}")
    if not re.search(rf"(?m)^{DERATE}\s*$", text):
        raise FigureError(f"{path} does not state the 5% derate ('{DERATE}')")
    setup, hold = slack(text, "max", path), slack(text, "min", path)
    unrouted = int(one_line(text, r"unrouted nets (\d+)", "'unrouted nets'", path))
    int(one_line(text, r"signal nets (\d+)", "'signal nets'", path))
    core = float(one_line(text, rf"core area ({NUMBER}) um\^2", "'core area'", path))
    return setup, hold, unrouted, core


def figures(args):
    drc, antenna = routing(args.route_log, args.drc_report)
    area, flip_flops, cells = cell_report(args.final_log)
    reports = dict(item.split("=", 1) if "=" in item else (item, "") for item in args.sta)
    if sorted(reports) != sorted(CORNER_LIBERTY):
        raise FigureError(f"the timing reports given are for {sorted(reports)}, not for {sorted(CORNER_LIBERTY)}")
    timing = {corner: corner_report(corner, reports[corner]) for corner in CORNER_LIBERTY}
    unrouted = {report[2] for report in timing.values()}
    cores = {report[3] for report in timing.values()}
    if len(unrouted) != 1 or len(cores) != 1:
        raise FigureError("the corners' reports disagree on the routing or the core, so they come from different runs")
    unrouted, core = unrouted.pop(), cores.pop()
    out = [("drc_violations", drc), ("antenna_violations", antenna), ("unrouted_nets", unrouted),
           ("violations", drc + antenna + unrouted)]
    for corner, (setup, hold, _, _) in timing.items():
        out += [(f"setup_slack_{corner}_ns", f"{setup:.4f}"), (f"hold_slack_{corner}_ns", f"{hold:.4f}"),
                (f"slack_{corner}_ns", f"{min(setup, hold):.4f}")]
    out += [("area_um2", f"{area:.2f}"), ("core_area_um2", f"{core:.2f}"), ("flip_flops", flip_flops), ("cells", cells)]
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--route-log", required=True, help="ORFS logs/.../5_2_route.log")
    parser.add_argument("--drc-report", required=True, help="ORFS reports/.../5_route_drc.rpt")
    parser.add_argument("--final-log", required=True, help="ORFS logs/.../6_report.log")
    parser.add_argument("--sta", action="append", default=[], metavar="CORNER=REPORT",
                        help="flow/sta.tcl's report for one corner (slow and fast)")
    args = parser.parse_args()
    try:
        found = figures(args)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
