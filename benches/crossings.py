import concurrent.futures
import re
import shutil
import sys
from pathlib import Path

from ringphase.study import (
    StudyError, read_rows, call_sim, dispatch, parser_of, holds, in_clone, limit_text, margin_order, margin_text, number, read_json, read_toml,
    read_values, table, worst_margin, write_record,
)

PENDING = Path("signoff/pending")
STUDY = Path("build/crossings")
CAUSES = Path("doc/crossings_causes.toml")
DOCUMENT = Path("doc/crossings.md")
RECORD_KEYS = ("bench", "command", "commit", "exit", "failed", "tail", "cpu_s")
LOG_LINES = 15

# CASES

# Every case names the temperature, so that the vco rows' own sweep over -40 and 110 C
# gives way to one run a call.
CASES = {
    "ss-cold": ("ss", {"temp": -40}, "slow and cold: ss at -40 C, 0.665 V, rfac = cfac = 1.2"),
    "ff-hot-low": ("ff", {"temp": 110, "vdd": 0.665}, "fast and hot at low supply: ff at 110 C and 0.665 V, rfac = cfac = 0.8"),
    "ss-rc-low": ("ss", {"temp": 110, "rfac": 0.8, "cfac": 0.8}, "slow transistors, fast passives: ss at 110 C, 0.665 V, rfac = cfac = 0.8"),
    "ff-rc-high": ("ff", {"temp": -40, "rfac": 1.2, "cfac": 1.2}, "fast transistors, slow passives: ff at -40 C, 0.735 V, rfac = cfac = 1.2"),
    "ff-hot-rc-low": ("ff", {"temp": 110, "rfac": 0.8, "cfac": 0.8}, "fast and hot at its own supply: ff at 110 C, 0.735 V, rfac = cfac = 0.8"),
    "tt-hot-rc-low": ("tt", {"temp": 110, "rfac": 0.8, "cfac": 0.8}, "typical transistors, hot, fast passives: tt at 110 C, 0.70 V, rfac = cfac = 0.8"),
}

# BENCHES

# The adder's bench comes last: its netlist changes most often, and a later call of its own
# replaces its folders alone.
BENCHES = {
    "vco": ("ring, reg, bias, phbuf", "schematic",
            "range and band overlap of the ring on the regulator, with the phase buffers as its load"),
    "phases": ("ring, reg, bias, phbuf, div, div_load", "schematic",
               "spacing of the eight phases under mismatch, with the divider and its load copies on ph0 to ph7"),
    "model": ("bias, refbuf, pfd, cp, lpf, preset, reg, ring", "model",
              "bandwidth and phase margin from the pump's pulsed gain behind the reference buffer and detector, "
              "the regulator, the ring's tuning and the preset transient, run at the case, with the filter "
              "read at the case's rfac and cfac"),
    "cp": ("refbuf, pfd, cp, lpf, preset, reg, bias", "schematic",
           "leakage, matching, reset pulse, dead zone and preset levels; no row judges its figures"),
    "fa": ("fa, with ring, reg, bias, phbuf and div", "schematic",
           "the adder's interval error at w = 44 and its frequency error at w = 40, 41, 47 and 63"),
}

SOURCE_WORDS = {
    "schematic": "schematic",
    "model": "model, fitted to schematic block runs at the case",
}


def words_of(text):
    return [word for word in re.split(r"[\s,]+", text or "") if word]


def chosen(names, known, kind):
    if not names:
        return list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise StudyError(f"not a {kind}: {', '.join(unknown)}; there are {', '.join(known)}")
    return [name for name in known if name in names]


def at_words(settings):
    return [f"{key}={value:g}" for key, value in settings.items()]


def sim_command(config, case, bench, folder):
    corner, settings, _ = CASES[case]
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    for word in at_words(settings):
        command += ["--at", word]
    return command + ["-j", "1", "--out", str(Path(folder) / "sim")]


def call_folder(study, case, bench):
    return Path(study) / case / bench


# RUN

def run_call(config, study, case, bench):
    folder = call_folder(study, case, bench)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    record = call_sim(sim_command(config, case, bench, folder), bench, folder, folder / "sim" / "spec" / "values.csv")
    record["case"] = case
    write_record(record, folder)
    return record


def run(arguments):
    read_toml(arguments.config)
    benches = chosen(words_of(arguments.bench), BENCHES, "bench")
    cases = chosen(words_of(arguments.case), CASES, "case")
    calls = [(case, bench) for bench in benches for case in cases]
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_call, arguments.config, Path(arguments.folder), case, bench) for case, bench in calls]
        for future in concurrent.futures.as_completed(futures):
            record = future.result()
            verdict = "failed" if record["failed"] else "done"
            cpu = "unknown" if record["cpu_s"] is None else f"{record['cpu_s'] / 60:.1f} CPU-min"
            print(f"crossings: {record['bench']} at {record['case']}: {verdict}, exit {record['exit']}, {cpu}", flush=True)
            failed += record["failed"]
    return 1 if failed else 0


# JUDGING

def bench_rows(limits, bench):
    return [row for row in limits.get("spec", []) if row["figure"].split(".")[0] == bench]


def worst_value(row, places):
    """The value with the least margin of those a row has in one call, as (where, value, unit, netlist)."""
    if not places:
        return None
    return min(places, key=lambda item: (margin_order(worst_margin(item[1], row)), item[0]))


def read_call(folder):
    """The record and values of one call; a call that left no record or no values is a failed one."""
    folder = Path(folder)
    if not (folder / "run.json").is_file():
        return {"failed": True, "exit": None, "cpu_s": None, "tail": [], "command": "", "commit": None,
                "note": "the call left no record, so it did not finish"}, {}
    record = read_json(folder / "run.json", RECORD_KEYS)
    values_file = folder / "sim" / "spec" / "values.csv"
    if not values_file.is_file():
        record = dict(record, failed=True, note=record.get("note") or "the call left no spec/values.csv")
        return record, {}
    return record, read_values(values_file)


def judge_call(rows, record, values):
    lines = []
    for row in rows:
        places = [(where, value, unit, netlist) for (name, where), (value, unit, netlist) in values.items()
                  if name == row["name"]]
        found = worst_value(row, places)
        line = {"row": row["name"], "figure": row["figure"], "limit": limit_text(row), "unit": row.get("unit", ""),
                "stretch": bool(row.get("stretch")), "where": "", "value": None, "margin": None, "netlist": ""}
        if found:
            line["where"], line["value"], unit, line["netlist"] = found
            line["unit"] = unit or line["unit"]
            line["margin"] = worst_margin(line["value"], row)
        if record["failed"] or found is None:
            line["verdict"] = "failed"
        else:
            line["verdict"] = "met" if holds(line["value"], row) else "missed"
        if line["stretch"]:
            line["verdict"] += " (stretch)"
        lines.append(line)
    return lines


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        return {}
    keys = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and not line.startswith("#"):
            keys[words[0]] = words[1] if len(words) > 1 else ""
    return keys


def read_causes(path):
    path = Path(path)
    if not path.is_file():
        return {}
    causes = read_toml(path)
    for key, text in causes.items():
        if not isinstance(text, str):
            raise StudyError(f"{path}: cause of {key} is not a string")
        if not key.startswith("crossing-"):
            raise StudyError(f"{path}: {key} is not a key crossing-CASE-BENCH")
    return causes


def log_tail(text, lines=LOG_LINES):
    return text.splitlines()[-lines:]


def fault_logs(record):
    """Last lines of each run's log that signoff named in a fault line."""
    logs = []
    for fault in record.get("faults", []):
        match = re.search(r"see (\S+command\.log)", fault)
        if match and Path(match[1]).is_file():
            logs.append((in_clone(match[1]), log_tail(Path(match[1]).read_text(errors="replace"))))
    return logs


# REPORT

def without_root(line):
    """A log line with the study's own checkout taken off its paths, so that no machine's folder is written."""
    return line.replace(f"{Path.cwd()}/", "")


def write_report(arguments):
    limits = read_rows(arguments.limits, arguments.config)
    causes = read_causes(arguments.causes)
    pending = read_pending(arguments.pending)
    study = Path(arguments.folder)
    calls = {}
    for case in CASES:
        for bench in BENCHES:
            folder = call_folder(study, case, bench)
            if folder.is_dir():
                record, values = read_call(folder)
                calls[(case, bench)] = {"record": record, "lines": judge_call(bench_rows(limits, bench), record, values)}
    if not calls:
        raise StudyError(f"{study} holds no call; run 'make crossings' first")
    stray = sorted(key for key in causes if key.removeprefix("crossing-") not in
                   {f"{case}-{bench}" for case in CASES for bench in BENCHES})
    if stray:
        raise StudyError(f"{arguments.causes}: no case and bench named {', '.join(stray)}")
    text = compose(arguments, calls, causes, pending)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    bad = [key for key, call in calls.items() if call["record"]["failed"] or
           any(line["verdict"] in ("missed", "failed") for line in call["lines"])]
    print(f"crossings: wrote {arguments.out}; {len(bad)} of {len(calls)} calls missed a row or failed")
    return 0


def call_verdict(call):
    record = call["record"]
    if record["failed"]:
        return "failed" + (f", exit {record['exit']}" if record.get("exit") is not None else "")
    if any(line["verdict"].startswith("failed") for line in call["lines"]):
        return "a row without a value"
    if any(line["verdict"] == "missed" for line in call["lines"]):
        return "rows missed"
    if not call["lines"]:
        return "ran, no row"
    if any(line["verdict"] == "missed (stretch)" for line in call["lines"]):
        return "every row met, a stretch row missed"
    return "every row met"


def cpu_text(seconds):
    return "unknown" if seconds is None else f"{seconds / 60:.1f}"


def compose(arguments, calls, causes, pending):
    commits = sorted({(call["record"].get("commit") or "unknown")[:7] for call in calls.values()})
    changed = sorted({path.split()[-1] for call in calls.values() for path in call["record"].get("changed", [])})
    out = [
        "Generated by benches/crossings.py from the call folders under "
        f"{in_clone(arguments.folder)}, so edits here are lost. Regenerate with `make crossings` "
        "(a part with `make crossings BENCHES=fa CASES=ss-cold`, which keeps the other folders), or the page "
        "alone with `PYTHONPATH=model build/venv/bin/python benches/crossings.py report`. "
        f"The calls ran on commit {', '.join(commits)} (each call's is under Calls)"
        + (f" with uncommitted changes to {', '.join(changed)}." if changed else "."),
        "",
        "# Crossing study",
        "",
        "The corners tt, ss and ff move transistors, supply, temperature and passives together. "
        "Their ranges also allow crossings that no corner holds, so each block's shortest bench "
        "was run once at each of four crossings through `signoff sim` with `--corner` and `--at`. "
        "Every figure here is from the schematic or from the model fitted to schematic block runs, "
        "as its Source column says, and nothing is extracted.",
        "",
        "The cases are not rows of `signoff/ringphase.toml`, because CI has no CPU left for them. "
        "A case that missed a row or failed is mended, or kept as a listed miss in `signoff/pending` "
        "under the key crossing-CASE-BENCH, and stays in this study.",
        "",
        "## Cases",
        "",
        table(["Case", "Crossing", "signoff sim settings"],
              [[case, words, f"`--corner {corner} " + " ".join(f"--at {word}" for word in at_words(settings)) + "`"]
               for case, (corner, settings, words) in CASES.items()]),
        "",
        "## Benches",
        "",
        "Each bench is the shortest of those whose rows judge the blocks it names. "
        "The loop and lock benches hold every block too, but each costs 7 to 14 CPU-minutes a call, "
        "and every block already has a shorter bench here. The cp bench is the shortest to hold "
        "the reference buffer, detector, pump, filter and preset, but no row judges its figures, "
        "so those blocks are judged through the model bench's rows. It is run so that a pump that "
        "stops working at a crossing shows as a failed call. The divider and its load copies are judged "
        "as the phases' load alone, since only the lock bench counts the divider's N. Each case sets the "
        "temperature, so the vco bench runs once at the case's own and not at both -40 and 110 C as its "
        "rows do at a corner.",
        "",
        table(["Bench", "Blocks", "Source", "What its rows judge"],
              [[bench, blocks, SOURCE_WORDS[source], what] for bench, (blocks, source, what) in BENCHES.items()]),
        "",
        "## Results",
        "",
        "A margin is the distance inside the limit as a share of the limit, so a positive margin is inside, "
        "and a row with two limits takes the nearer one. Against a limit of 0 it is the difference itself "
        "(abs.). Where a row has more than one value in a call, the one with the least margin is shown. "
        "A call that failed, or a row that it gave no value for, reads failed, never met.",
        "",
    ]
    verdicts = {key: call_verdict(call) for key, call in calls.items()}
    bad = [f"{bench} at {case} ({verdict})" for (case, bench), verdict in verdicts.items()
           if not verdict.startswith(("every row met", "ran, no row"))]
    out.append(f"Of {len(calls)} calls, {len(calls) - len(bad)} ran and met every row they judge"
               + (". The others are " + ", ".join(bad) + "." if bad else "."))
    out.append("")
    rows = []
    for (case, bench), call in calls.items():
        source = SOURCE_WORDS[BENCHES[bench][1]]
        if not call["lines"]:
            rows.append([case, bench, "no row", "", "", "", "", "", call_verdict(call), source])
        for line in call["lines"]:
            rows.append([case, bench, line["row"], line["figure"], line["where"], number(line["value"]), line["unit"],
                         line["limit"], margin_text(line["margin"]) if line["value"] is not None else "missing",
                         line["verdict"], source])
    out.append(table(["Case", "Bench", "Row", "Figure", "Where", "Value", "Unit", "Limit", "Margin", "Verdict",
                      "Source"], rows))
    out.append("")

    out += ["## Calls", "", "Each call runs one bench at one case on one core. Its CPU time counts signoff and every "
            "ngspice run the call waited for.", ""]
    listing = []
    for (case, bench), call in calls.items():
        record = call["record"]
        key = f"crossing-{case}-{bench}"
        listed = "listed in signoff/pending" if key in pending else ""
        listing.append([case, bench, call_verdict(call), cpu_text(record.get("cpu_s")),
                        (record.get("commit") or "unknown")[:7], f"`{record.get('command') or 'none'}`", listed])
    out.append(table(["Case", "Bench", "Result", "CPU (min)", "Commit", "Command", "Pending"], listing))
    total = sum(call["record"].get("cpu_s") or 0 for call in calls.values())
    out += ["", f"The {len(calls)} calls took {total / 60:.1f} CPU-minutes together.", ""]
    for (case, bench), call in calls.items():
        record = call["record"]
        if not record["failed"]:
            continue
        out.append(f"The {bench} call at {case} failed" + (f": {record['note']}." if record.get("note") else ".")
                   + " The last lines of its output:")
        out += ["", "```", *map(without_root, (record.get("tail") or ["(no output)"])[-LOG_LINES:]), "```", ""]
        for path, tail in fault_logs(record):
            out += [f"The last lines of {path}:", "", "```", *map(without_root, tail), "```", ""]

    out += ["## Causes", ""]
    open_keys = [f"crossing-{case}-{bench}" for (case, bench), call in calls.items()
                 if not call_verdict(call).startswith(("every row met", "ran, no row"))]
    if not open_keys and not causes:
        out += ["Every call ran and met every row it judges.", ""]
    for key in dict.fromkeys(open_keys + sorted(causes)):
        text = causes.get(key, "to be written")
        status = " It is listed in signoff/pending." if key in pending else ""
        out += [f"- {key}: {text.rstrip('.')}.{status}"]
    out.append("")
    return "\n".join(out)


# MAIN

def main(argv=None):
    parser, run_parser, report_parser = parser_of("crossings", STUDY, CAUSES, DOCUMENT)
    run_parser.add_argument("--bench", help="these benches alone, with commas or spaces between them")
    run_parser.add_argument("--case", help="these cases alone, with commas or spaces between them")
    report_parser.add_argument("--pending", default=str(PENDING))
    return dispatch("crossings", parser.parse_args(argv), run, write_report)


if __name__ == "__main__":
    sys.exit(main())
