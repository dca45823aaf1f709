import itertools
import re
import shlex
from collections import namedtuple
from pathlib import Path

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNIT_LINE = re.compile(r"^\s*time\s+1(fs|ps|ns|us)\s*$", re.M)
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")

DERATE_FLAGS = {
    "-early": ("timing", ["early"]),
    "-late": ("timing", ["late"]),
    "-cell_delay": ("delay", ["cell"]),
    "-net_delay": ("delay", ["net"]),
    "-data": ("path", ["data"]),
    "-clock": ("path", ["clock"]),
    "-rise": ("edge", ["rise"]),
    "-fall": ("edge", ["fall"]),
}
DERATE_ALL = {"timing": ["early", "late"], "delay": ["cell", "net"], "path": ["data", "clock"], "edge": ["rise", "fall"]}


TimedPath = namedtuple("TimedPath", "corner kind group endpoint slack")


class FlowReportError(ValueError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


# ROUTING AND DRC

def router_violations(log_text):
    """The detailed router's count after its last iteration; a log without one fails."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("the detailed router's log has no violation count")
    if "[INFO DRT-0180] Post processing." not in log_text:
        raise FlowReportError("the detailed router's log stops before its post processing")
    return int(counts[-1])


def antenna_violations(log_text):
    """Net violations of the last antenna check in the routing step's log."""
    counts = ANTENNA_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("the routing log has no antenna check")
    return int(counts[-1])


def drc_report_violations(report_text):
    """Entries of the detailed router's DRC report; an empty report is clean, and text that lists none fails."""
    entries = len(re.findall(r"^violation type: ", report_text, re.M))
    if report_text.strip() and not entries:
        raise FlowReportError("the router's DRC report lists no violation in its text")
    return entries


# TIMING

def time_scale_ns(report_text):
    units = UNIT_LINE.findall(report_text)
    if len(units) != 1:
        raise FlowReportError("the timing report does not give its time unit once")
    return TIME_UNITS_NS[units[0]]


def path_blocks(report_text):
    """Every path in the report as a TimedPath, its slack in the report's unit."""
    blocks = re.split(r"^Startpoint: ", report_text, flags=re.M)[1:]
    paths = []
    for block in blocks:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        group = re.search(r"^Path Group: (\S.*?)\s*$", block, re.M)
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.M)
        slacks = [SLACK_LINE.match(line) for line in block.splitlines() if "slack (" in line]
        if not kind or not corner or not group or not endpoint or len(slacks) != 1 or slacks[0] is None:
            first = block.splitlines()[0] if block.strip() else "(empty)"
            raise FlowReportError(f"cannot read the path from {first}")
        paths.append(TimedPath(corner[1], kind[1], group[1], endpoint[1], float(slacks[0][1])))
    return paths


def worst_slacks_ns(report_text, corners):
    """Worst setup and worst hold slack at each corner, in ns; a corner or check without a path fails."""
    scale = time_scale_ns(report_text)
    paths = path_blocks(report_text)
    worst = {}
    for corner in corners:
        figures = {}
        for kind in ("max", "min"):
            slacks = [path.slack for path in paths if path.corner == corner and path.kind == kind]
            if not slacks:
                raise FlowReportError(f"the timing report has no {kind} path at corner {corner}")
            figures[kind] = min(slacks) * scale
        worst[corner] = figures
    return worst


def bus_slacks_ns(report_text, corners, width):
    """Worst setup slack of the bounded bus at each corner, in ns.

    Every path must be timed against its max delay (group 'path delay') and each corner must list
    exactly width endpoints, so a bit timed against the clocks or left out fails.
    """
    scale = time_scale_ns(report_text)
    paths = path_blocks(report_text)
    for path in paths:
        if path.kind != "max" or path.group != "path delay":
            raise FlowReportError(f"the bus path to {path.endpoint} at {path.corner} is a {path.kind} path of group {path.group}")
    worst = {}
    for corner in corners:
        listed = [path for path in paths if path.corner == corner]
        endpoints = {path.endpoint for path in listed}
        if len(listed) != width or len(endpoints) != width:
            raise FlowReportError(f"the bus report lists {len(listed)} paths to {len(endpoints)} endpoints at corner {corner}, expected {width}")
        worst[corner] = min(path.slack for path in listed) * scale
    return worst


# DERATE

def derate_pct(sdc_text):
    """Smallest early or late derate, in percent, over the cell and net delays of data and clock paths.

    A later global derate replaces an earlier one, and a delay that none reaches counts as 0 %.
    Derates of named objects and of timing checks leave the delays alone and are passed over.
    """
    factors = {}
    for number, line in enumerate(sdc_text.splitlines(), 1):
        words = line.split("#", 1)[0].strip()
        if not words.startswith("set_timing_derate"):
            continue
        try:
            tokens = shlex.split(words)[1:]
        except ValueError:
            raise FlowReportError(f"line {number}: cannot read {line.strip()!r}") from None
        if "-cell_check" in tokens or any("[" in token for token in tokens):
            continue
        chosen = {}
        values = []
        for token in tokens:
            if token in DERATE_FLAGS:
                group, choice = DERATE_FLAGS[token]
                chosen.setdefault(group, []).extend(choice)
            elif re.fullmatch(r"\d+(\.\d+)?", token):
                values.append(float(token))
            else:
                raise FlowReportError(f"line {number}: cannot read {line.strip()!r}")
        if len(values) != 1:
            raise FlowReportError(f"line {number}: expected one derate factor in {line.strip()!r}")
        groups = [chosen.get(group, DERATE_ALL[group]) for group in DERATE_ALL]
        for key in itertools.product(*groups):
            factors[key] = values[0]

    margins = []
    for key in itertools.product(*DERATE_ALL.values()):
        if key not in factors:
            margins.append(0.0)
        elif key[0] == "early":
            margins.append((1.0 - factors[key]) * 100)
        else:
            margins.append((factors[key] - 1.0) * 100)
    return min(margins)


# CELLS

def cell_count(report_log_text):
    """Standard cells of the routed block from report_cell_usage, fill and tap cells left out."""
    table = re.search(r"^Cell type report:.*?$(.*?)^\s*Total\s+(\d+)\s", report_log_text, re.M | re.S)
    if not table:
        raise FlowReportError("the final report has no cell type table")
    rows = dict(re.findall(r"^\s*(\S.*?\S)\s+(\d+)\s+[\d.]+\s*$", table[1], re.M))
    return int(table[2]) - int(rows.get("Fill cell", 0)) - int(rows.get("Tap cell", 0))
