import os
import shutil
import subprocess
import sys
from pathlib import Path

from ringphase import flow_reports, spice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
GRAY_BITS = 10  # COUNT_WIDTH in rtl/ctrl.sv
STAGE_FOLDER = Path("asap7") / "ctrl" / "base"


def run_flow(work):
    """The stock make to the finished block, from an empty work folder so that no old report is read."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise flow_reports.FlowReportError("FLOW_HOME does not hold the OpenROAD flow")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    with log.open("w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise flow_reports.FlowReportError(f"make finish stopped with exit {done.returncode}; see {log}")


def read_figures(work):
    logs = work / "logs" / STAGE_FOLDER
    reports = work / "reports" / STAGE_FOLDER
    route_log = flow_reports.read_text(logs / "5_2_route.log")
    router = flow_reports.router_violations(route_log)
    listed = flow_reports.drc_report_violations(flow_reports.read_text(reports / "5_route_drc.rpt"))
    if listed != router:
        raise flow_reports.FlowReportError(f"the router counted {router} violations and its DRC report lists {listed}")
    antenna = flow_reports.antenna_violations(route_log)
    slacks = flow_reports.worst_slacks_ns(flow_reports.read_text(reports / "6_corner_timing.rpt"), CORNERS)
    gray = flow_reports.bus_slacks_ns(flow_reports.read_text(reports / "6_gray_bus_timing.rpt"), CORNERS, GRAY_BITS)
    derate = flow_reports.derate_pct(flow_reports.read_text(reports / "6_corner_timing.sdc"))
    cells = flow_reports.cell_count(flow_reports.read_text(logs / "6_report.log"))
    notes = [
        f"router violations {router}, as its DRC report lists, antenna violations {antenna}",
        f"cells {cells}, fill and tap cells left out",
        *(f"{corner}: setup {slacks[corner]['max']:.4f} ns, hold {slacks[corner]['min']:.4f} ns" for corner in CORNERS),
        *(f"{corner}: Gray bus into the synchroniser, worst slack {gray[corner]:.4f} ns to its max delay over {GRAY_BITS} paths" for corner in CORNERS),
    ]
    figures = {
        "violations": router + antenna,
        "slack_slow_ns": min(slacks["slow"].values()),
        "slack_fast_ns": min(slacks["fast"].values()),
        "derate_pct": derate,
        "gray_slack_ns": min(gray.values()),
    }
    return figures, notes


def main():
    try:
        run_flow(WORK)
        figures, notes = read_figures(WORK)
    except flow_reports.FlowReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print("\n".join(f"# {note}" for note in notes))
    spice.print_figures(figures, "flow", spice.named_corner())
    return 0


if __name__ == "__main__":
    sys.exit(main())
