import argparse
import csv
import datetime
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/ringphase.toml")
LIMITS = Path("signoff/ringphase.limits.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LIST = re.compile(r"^\w+=\S")
NOTHING_PRINTED = "no line 'name = number' was printed"
TAIL_LINES = 40


class StudyError(Exception):
    pass


# INPUTS

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise StudyError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} cannot be read: {error}")


def read_rows(limits_path, config_path=CONFIG):
    """The specification's limits with the project's own [[spec]] rows of the configuration added."""
    limits = read_toml(limits_path)
    own = read_toml(config_path).get("spec", [])
    names = [row.get("name") for row in limits.get("spec", [])]
    repeated = [row.get("name") for row in own if row.get("name") in names]
    if repeated:
        raise StudyError(f"{config_path}: rows {', '.join(map(str, repeated))} stand in {limits_path} too")
    return dict(limits, spec=limits.get("spec", []) + own)


def read_json(path, needed=()):
    try:
        found = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is not JSON: {error}") from None
    if not isinstance(found, dict) or any(key not in found for key in needed):
        raise StudyError(f"{path} lacks some of {', '.join(needed)}")
    return found


def read_values(path, place=lambda where: where):
    """values.csv as {(row, place(where)): (value, unit, netlist)}; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise StudyError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number_, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise StudyError(f"{path}:{number_}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{number_}: value {text!r} is not a number")
        if not row or not where:
            raise StudyError(f"{path}:{number_}: empty row or place")
        values[(row, place(where))] = (value, unit, netlist)
    return values


def read_sim_output(bench, lines):
    """Runs that faulted and rows that were not met, from what signoff sim printed.

    sim exits 1 for a missed row as well as for a run that faulted, so the exit code
    alone cannot tell a failed call from a figure that moved out of its limit.
    """
    faults, rows = [], []
    for line in lines:
        if line.startswith("row ") and ", " in line:
            name, _, status = line[4:].partition(", ")
            rows.append({"row": name, "status": status.split(":")[0], "text": line})
        elif line.startswith(f"{bench} ") and ": " in line:
            summary = line.split(": ", 1)[1]
            if not FIGURE_LIST.match(summary) and not summary.startswith(NOTHING_PRINTED):
                faults.append(line)
    return faults, rows


# CALLS

def git(*arguments, root="."):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    return result.stdout.rstrip() if result.returncode == 0 else None


def now():
    return datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")


def call_sim(command, bench, folder, values):
    """Run one signoff sim call with its output in folder/sim.log, and return its record.

    The call's CPU time is taken from wait4, which counts ngspice and signoff as well,
    because a bench that fails early writes no CPU record of its own.
    """
    folder = Path(folder)
    record = {
        "bench": bench,
        "command": shlex.join(command),
        "commit": git("rev-parse", "HEAD"),
        "changed": (git("status", "--porcelain", "--untracked-files=no") or "").splitlines(),
        "started": now(),
    }
    # Keep the benches' CPU records out of build/cpu, which belongs to the whole run.
    environment = dict(os.environ, RINGPHASE_CPU_DIR=str((folder / "cpu").resolve()), RINGPHASE_ROOT=str(Path.cwd()))
    seconds = None
    with open(folder / "sim.log", "w") as log:
        try:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
            _, code, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(code)
            status = process.returncode
            seconds = usage.ru_utime + usage.ru_stime
        except OSError as error:
            log.write(f"{error}\n")
            status = 127
    record["finished"] = now()
    record["exit"] = status
    record["cpu_s"] = seconds
    if not Path(values).is_file():
        record["exit"] = status or 1
        record["note"] = "the call left no spec/values.csv"
    output = (folder / "sim.log").read_text(errors="replace").splitlines()
    record["faults"], record["rows"] = read_sim_output(bench, output)
    unmet = [row for row in record["rows"] if not row["status"].startswith("met")]
    unexplained = record["exit"] != 0 and not unmet
    record["failed"] = bool(record["faults"] or unexplained or record["exit"] not in (0, 1) or record.get("note"))
    record["tail"] = output[-TAIL_LINES:]
    return record


def write_record(record, folder):
    (Path(folder) / "run.json").write_text(json.dumps(record, indent=1) + "\n")


# MARGINS

def margin(value, limit, upper):
    """Distance inside the limit, positive when inside: % of the limit, or the bare difference at a limit of 0."""
    inside = limit - value if upper else value - limit
    if limit == 0:
        return inside, False
    return 100.0 * inside / abs(limit), True


def worst_margin(value, row):
    """The margin to the nearer of the row's limits."""
    found = []
    if "max" in row:
        found.append(margin(value, row["max"], True))
    if "min" in row:
        found.append(margin(value, row["min"], False))
    if not found:
        raise StudyError(f"row {row['name']} has neither min nor max")
    return min(found, key=margin_order)


def margin_order(found):
    """Sort key of a margin, so that a bare difference outside a limit of 0 sorts first."""
    value, relative = found
    if relative:
        return value
    return math.inf if value >= 0 else -math.inf


def holds(value, row):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return ", ".join(parts)


# TEXT

def number(value, digits=None):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "missing"
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    if digits is None:
        return f"{value:.6g}"
    return f"{value:.{digits}f}"


def signed(value, digits=1):
    return f"{value:+.{digits}f}"


def margin_text(found):
    if not found:
        return "missing"
    value, relative = found
    return f"{signed(value)} %" if relative else f"{value:+.4g} (abs.)"


def table(header, rows):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        text.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |")
    return "\n".join(text)


def in_clone(path):
    """A run folder as it lies in any clone: from its build/ folder on, so that the page names no
    folder of one machine."""
    parts = Path(path).parts
    if "build" in parts:
        return str(Path(*parts[parts.index("build"):]))
    return str(path)


def without_cd(command):
    return re.sub(r"^cd \S+ && ", "", command)


# MAIN

def parser_of(prog, folder, causes, out):
    """The options that every study shares: its configuration, its folder, and the report's inputs and page."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--folder", default=str(folder), help="the study's own folder")
    steps = parser.add_subparsers(dest="step", required=True)
    run_parser = steps.add_parser("run")
    run_parser.add_argument("--jobs", type=int, default=3, help="calls at once")
    report_parser = steps.add_parser("report")
    report_parser.add_argument("--limits", default=str(LIMITS))
    report_parser.add_argument("--causes", default=str(causes))
    report_parser.add_argument("--out", default=str(out))
    return parser, run_parser, report_parser


def dispatch(prog, arguments, run, report):
    """Run the chosen step; a StudyError ends it with exit 2 and no page."""
    try:
        if arguments.step == "run":
            if arguments.jobs < 1 or getattr(arguments, "cores", 1) < 1:
                raise StudyError("--jobs and --cores must be at least 1")
            return run(arguments)
        return report(arguments)
    except StudyError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
