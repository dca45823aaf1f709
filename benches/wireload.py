import concurrent.futures
import datetime
import hashlib
import itertools
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ringphase import cpu
from ringphase.study import (
    StudyError, call_sim, git, holds, in_clone, limit_text, margin, margin_text, number, read_json,
    parser_of, dispatch, read_sim_output, read_toml, read_values as read_all_values, signed, table, without_cd, worst_margin, write_record,
)

WHOLE = Path("build/signoff/ringphase")
STUDY = Path("build/wireload")
CAUSES = Path("doc/wireload_causes.toml")
DOCUMENT = Path("doc/wireload.md")
WLOAD = 2

PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
KEPT_SUFFIXES = (".txt", ".csv", ".json")
KEPT_BYTES = 1_000_000
RECORD_KEYS = ("bench", "command", "commit", "exit", "failed", "runs", "tail")
TARGET_GHZ = 3.0


# INPUTS

def study_benches(config):
    """Benches that simulate corners, and those left out with their reason."""
    benches = config.get("bench")
    if not benches:
        raise StudyError("the configuration lists no [[bench]]")
    kept, skipped = [], {}
    for bench in benches:
        if "no_corners" in bench:
            skipped[bench["name"]] = bench["no_corners"]
        else:
            kept.append(bench["name"])
    return kept, skipped


def read_values(path):
    return read_all_values(path, plain_where)


def plain_where(where):
    """The place without the wire load, so wload 1 and 2 share a key."""
    return " ".join(part for part in where.split() if not part.startswith("wload="))


def read_printed(log):
    """A command bench's printed figures; a name printed twice keeps the last."""
    figures = {}
    for number_, line in enumerate(Path(log).read_text(errors="replace").splitlines(), start=1):
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise StudyError(f"{log}:{number_}: {match[1]} is not a number: {match[2]!r}") from None
    return figures


def run_where(folder):
    """The place of one run, from the title line of its header."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise StudyError(f"{header} is missing")
    title = header.read_text(errors="replace").splitlines()[:1]
    if not title or not title[0].startswith("* ") or not title[0][2:].strip():
        raise StudyError(f"{header}: the first line does not name the run's place")
    return plain_where(title[0][2:].strip())


def read_runs(bench_folder):
    """{where: {"figures": {...}, "folder": Path}} for every run of a bench."""
    runs = {}
    if not Path(bench_folder).is_dir():
        return runs
    for folder in sorted(Path(bench_folder).iterdir()):
        log = folder / "command.log"
        if not log.is_file():
            continue
        where = run_where(folder)
        runs[where] = {"figures": read_printed(log), "folder": folder}
    return runs


# RUN

def copy_bench(out, bench, target):
    """values.csv, table.md and each run's printed figures out of a sim folder."""
    spec = out / "spec"
    for name in ("values.csv", "table.md"):
        if (spec / name).is_file():
            shutil.copy2(spec / name, target / name)
    runs = spec / bench
    if not runs.is_dir():
        return []
    copied = []
    for folder in sorted(runs.iterdir()):
        if not (folder / "command.log").is_file():
            continue
        kept = target / "runs" / folder.name
        kept.mkdir(parents=True)
        for item in folder.iterdir():
            small = item.is_file() and item.stat().st_size <= KEPT_BYTES
            if item.name in ("command.log", "command.log.cmd", "header.spice") or (
                small and item.suffix in KEPT_SUFFIXES
            ):
                shutil.copy2(item, kept / item.name)
        copied.append(folder.name)
    return copied


def run_bench(bench, config, study, cores):
    out = study / "sim" / bench
    target = study / f"wload{WLOAD}" / bench
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    command = ["signoff", "sim", str(config), bench, "--at", f"wload={WLOAD}", "-j", str(cores), "--out", str(out)]
    record = call_sim(command, bench, target, out / "spec" / "values.csv")
    record["runs"] = copy_bench(out, bench, target)
    write_record(record, target)
    return record


def run(arguments):
    config = read_toml(arguments.config)
    benches, skipped = study_benches(config)
    if arguments.bench:
        unknown = sorted(set(arguments.bench) - set(benches))
        if unknown:
            raise StudyError(f"not a bench with corners: {', '.join(unknown)}")
        benches = [bench for bench in benches if bench in arguments.bench]
    study = Path(arguments.folder)
    if not arguments.bench and (study / f"wload{WLOAD}").exists():
        shutil.rmtree(study / f"wload{WLOAD}")
    (study / f"wload{WLOAD}").mkdir(parents=True, exist_ok=True)
    (study / f"wload{WLOAD}" / "skipped.json").write_text(json.dumps(skipped, indent=1) + "\n")

    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        calls = {pool.submit(run_bench, bench, arguments.config, study, arguments.cores): bench for bench in benches}
        for call in concurrent.futures.as_completed(calls):
            record = call.result()
            verdict = f"failed, exit {record['exit']}" if record["failed"] else f"done, exit {record['exit']}"
            print(f"wireload: {record['bench']} at wload = {WLOAD}: {verdict}", flush=True)
            if record["failed"]:
                failed.append(record["bench"])
    for bench, reason in skipped.items():
        print(f"wireload: {bench} left out: {reason}")
    return 1 if failed else 0


# MARGINS

def row_places(row, corners):
    """The places where a row is judged, as signoff writes them."""
    names = row.get("corners", corners)
    sweeps = [(key, value if isinstance(value, list) else [value]) for key, value in row.get("at", {}).items()]
    places = []
    for corner in names:
        for combination in itertools.product(*(values for _, values in sweeps)):
            words = [corner] + [f"{key}={number(value)}" for (key, _), value in zip(sweeps, combination)]
            places.append(" ".join(words))
    return places


# STUDY DATA

def read_study(folder):
    """Every bench record of the wload 2 study, with its values and runs."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{folder} is missing; run 'benches/wireload.py run' first")
    benches = {}
    for bench_folder in sorted(path for path in folder.iterdir() if path.is_dir()):
        record = read_json(bench_folder / "run.json", RECORD_KEYS)
        values = {}
        if (bench_folder / "values.csv").is_file():
            values = read_values(bench_folder / "values.csv")
        seconds = None
        if (bench_folder / "cpu").is_dir():
            try:
                seconds = cpu.summary(cpu.read_records(bench_folder / "cpu"))[1]
            except cpu.RecordError as error:
                raise StudyError(str(error))
        benches[record["bench"]] = {
            "record": record, "values": values, "runs": read_runs(bench_folder / "runs"), "cpu_s": seconds,
        }
    if not benches:
        raise StudyError(f"{folder} holds no bench")
    skipped_file = folder / "skipped.json"
    skipped = read_json(skipped_file) if skipped_file.is_file() else {}
    return benches, skipped


def read_whole(folder):
    """The wload 1 run: values, each bench's runs, the report's verdict and the tree it ran in."""
    folder = Path(folder)
    report_file = folder / "report.json"
    values = read_values(folder / "spec" / "values.csv")
    # a run whose faults are still going has judged its rows but written no report yet
    if report_file.is_file():
        report = read_json(report_file, ("verdict", "version"))
        written = report_file
    else:
        report = {"verdict": "not yet given (its fault runs had not ended, so no report.json)",
                  "version": "unknown"}
        written = folder / "spec" / "values.csv"
    spec = folder / "spec"
    runs = {path.name: read_runs(path) for path in sorted(spec.iterdir()) if path.is_dir()}
    commands = sorted({
        cmd.read_text().strip() for cmd in spec.glob("*/*/command.log.cmd")
    })
    root = folder.resolve().parents[2]
    commit = git("rev-parse", "HEAD", root=root)
    return {
        "values": values,
        "runs": runs,
        "verdict": report.get("verdict"),
        "version": report.get("version"),
        "date": datetime.datetime.fromtimestamp(written.stat().st_mtime, datetime.timezone.utc),
        "commands": commands,
        "root": root,
        "commit": commit,
        "matches": inputs_match(report.get("inputs", {}), root, commit),
    }


def inputs_match(inputs, root, commit):
    """Whether the commit's files hash to the run's recorded inputs: True, False or None when unknown."""
    if not inputs or not commit:
        return None
    for path, digest in inputs.items():
        shown = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{path}"], capture_output=True)
        if shown.returncode != 0 or hashlib.sha256(shown.stdout).hexdigest() != digest:
            return False
    return True


def read_causes(path):
    path = Path(path)
    if not path.is_file():
        return None
    causes = read_toml(path)
    for key, text in causes.items():
        if not isinstance(text, str):
            raise StudyError(f"{path}: cause of {key} is not a string")
    return causes


# RING

RING_FIGURES = [
    ("vco", "f_min_ghz", "Lowest frequency in the window (range_low)", "GHz", 4),
    ("vco", "f_max_ghz", "Highest frequency in the window (range_high)", "GHz", 4),
    ("vco", "overlap_min_pct", "Smallest band overlap (band_overlap)", "%", 1),
    ("vco", "kv_over_f_min", "Kv/f, lowest over the bands", "1/V", 3),
    ("vco", "kv_over_f_max", "Kv/f, highest over the bands", "1/V", 3),
    ("loop", "band", "Band chosen by the loop bench", "", 0),
    ("loop", "kv_ghz_per_v", "Kv at the loop bench's band", "GHz/V", 3),
    ("phases", "band", "Band chosen by the phases bench", "", 0),
    ("phases", "vctrl_v", "Control voltage for 3.0 GHz, phases bench", "V", 4),
    ("phases", "f_ghz", "Ring frequency, phases bench", "GHz", 4),
    ("phases", "spacing_err_nominal_ps", "Phase-spacing error without mismatch", "ps", 2),
    ("phases", "spacing_err_ps", "Phase-spacing error over the seeds (phase_spacing)", "ps", 2),
]


def chosen_band(folder):
    """Band nearest the target at vmid, and its frequency, from the vco bench's table (GHz, a band a line)."""
    table = Path(folder) / "vco_table.txt"
    if not table.is_file():
        return None
    vmid = []
    for number_, line in enumerate(table.read_text().splitlines()):
        words = line.split()
        if len(words) < 3:
            raise StudyError(f"{table}:{number_ + 1}: fewer than three levels")
        try:
            vmid.append(float(words[2]))
        except ValueError:
            raise StudyError(f"{table}:{number_ + 1}: {words[2]!r} is not a frequency") from None
    candidates = [(abs(frequency - TARGET_GHZ), band) for band, frequency in enumerate(vmid) if math.isfinite(frequency)]
    if not candidates:
        raise StudyError(f"{table}: no band was measured at vmid")
    band = min(candidates)[1]
    return band, vmid


def ring_rows(whole_runs, study_runs):
    """(label, unit, where, wload 1, wload 2, digits) for the ring's table."""
    rows = []
    vco1, vco2 = whole_runs.get("vco", {}), study_runs.get("vco", {})
    for where in sorted(set(vco1) | set(vco2), key=place_order):
        one = chosen_band(vco1[where]["folder"]) if where in vco1 else None
        two = chosen_band(vco2[where]["folder"]) if where in vco2 else None
        band = one[0] if one else (two[0] if two else None)
        rows.append(("Band nearest 3.0 GHz at vmid", "", where, one and one[0], two and two[0], 0))
        if band is not None:
            label = f"Frequency of band {band} at vmid"
            first = one[1][band] if one and band < len(one[1]) else None
            second = two[1][band] if two and band < len(two[1]) else None
            rows.append((label, "GHz", where, first, second, 4))
            key = f"kv_over_f_band{band:02d}"
            rows.append((f"Kv/f of band {band}", "1/V", where, figure_of(vco1, where, key), figure_of(vco2, where, key), 3))
    for bench, name, label, unit, digits in RING_FIGURES:
        first, second = whole_runs.get(bench, {}), study_runs.get(bench, {})
        for where in sorted(set(first) | set(second), key=place_order):
            rows.append((label, unit, where, figure_of(first, where, name), figure_of(second, where, name), digits))
        if not first and not second:
            rows.append((label, unit, "every corner", None, None, digits))
    return rows


def figure_of(runs, where, name):
    run_ = runs.get(where)
    if run_ is None:
        return None
    return run_["figures"].get(name)


# REPORT

CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}


def place_order(where):
    words = where.split()
    rest = []
    for word in words[1:]:
        key, _, value = word.partition("=")
        try:
            rest.append((key, float(value)))
        except ValueError:
            rest.append((key, math.inf))
    return (CORNER_ORDER.get(words[0], 9), words[0], rest) if words else (9, "", [])


def change_text(one, two, digits):
    if one is None or two is None or not math.isfinite(one) or not math.isfinite(two):
        return "missing"
    if one == 0 or digits == 0:
        return signed(two - one, digits)
    return f"{signed(two - one, digits)} ({signed(100.0 * (two - one) / abs(one))} %)"


def judge_rows(limits, benches, skipped, whole_values, study, causes):
    """One line a row and place: limit, both figures, both margins, the change and the verdict at wload 2."""
    corners = [corner["name"] for corner in limits.get("corner", [])]
    lines = []
    for row in limits.get("spec", []):
        bench = row["figure"].split(".")[0]
        study_values = study[bench]["values"] if bench in study else {}
        places = row_places(row, corners)
        found = {where for name, where in set(whole_values) | set(study_values) if name == row["name"]}
        places += sorted(found - set(places), key=place_order)
        for where in places:
            one = whole_values.get((row["name"], where))
            two = study_values.get((row["name"], where))
            line = {
                "row": row["name"],
                "where": where,
                "limit": limit_text(row),
                "unit": (one or two or (None, ""))[1] or row.get("unit", ""),
                "one": one and one[0],
                "two": two and two[0],
                "stretch": bool(row.get("stretch")),
            }
            line["margin_one"] = one and worst_margin(one[0], row)
            line["margin_two"] = two and worst_margin(two[0], row)
            if bench in skipped:
                line["verdict"] = "not studied"
                line["cause"] = f"{bench}: {skipped[bench]}"
            elif bench not in benches:
                line["verdict"] = "not studied"
                line["cause"] = f"no bench named {bench}"
            elif two is None:
                line["verdict"] = "missing"
            else:
                line["verdict"] = "met" if holds(two[0], row) else "missed"
            if line["stretch"] and line["verdict"] in ("met", "missed", "missing"):
                line["verdict"] += " (stretch)"
            if line["verdict"].startswith(("missed", "missing")):
                line["cause"] = (causes or {}).get(row["name"]) or default_cause(study, bench)
            lines.append(line)
    return lines


def default_cause(study, bench):
    """Placeholder until a cause is written by hand; a failed call is named."""
    if bench not in study:
        return f"to be written; the study holds no {bench} call"
    record = study[bench]["record"]
    if record["failed"]:
        return f"to be written; the {bench} call failed (exit {record['exit']})"
    return "to be written"


def margin_change(first, second):
    if not first or not second or first[1] != second[1]:
        return "missing"
    difference = second[0] - first[0]
    return f"{signed(difference)} pt" if first[1] else f"{difference:+.4g} (abs.)"


def write_report(arguments):
    config = read_toml(arguments.config)
    limits = read_toml(arguments.limits)
    benches, skipped = study_benches(config)
    whole = read_whole(arguments.whole)
    study, study_skipped = read_study(Path(arguments.folder) / f"wload{WLOAD}")
    skipped = {**skipped, **study_skipped}
    causes = read_causes(arguments.causes)
    if causes is not None:
        names = {row["name"] for row in limits.get("spec", [])}
        stray = sorted(set(causes) - names)
        if stray:
            raise StudyError(f"{arguments.causes}: no row named {', '.join(stray)}")

    study_runs = {bench: item["runs"] for bench, item in study.items()}
    lines = judge_rows(limits, benches, skipped, whole["values"], study, causes)
    text = compose(arguments, whole, study, skipped, benches, study_runs, lines, causes is not None)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    missed = [line for line in lines if line["verdict"].startswith(("missed", "missing")) and "stretch" not in line["verdict"]]
    print(f"wireload: wrote {arguments.out}; {len(missed)} row places missed or missing at wload = {WLOAD}")
    return 0


def netlist_sentence(whole, study):
    counts = {}
    for values in [whole["values"]] + [item["values"] for item in study.values()]:
        for _, _, netlist in values.values():
            counts[netlist or "unnamed"] = counts.get(netlist or "unnamed", 0) + 1
    if not counts:
        return "No run gave a row's value."
    parts = [f"{name} ({count})" for name, count in sorted(counts.items(), key=lambda item: -item[1])]
    return "The values.csv files name the netlist of every value, and they count " + ", ".join(parts) + "."


def tally(lines):
    counts = {}
    for line in lines:
        counts.setdefault(line["verdict"], []).append(line)
    parts = [f"{len(found)} {verdict}" for verdict, found in sorted(counts.items())]
    text = f"Of {len(lines)} row places, " + ", ".join(parts) + f" at wload = {WLOAD}."
    missed = sorted({line["row"] for line in counts.get("missed", [])})
    if missed:
        text += " The rows missed are " + ", ".join(missed) + "."
    return text


def compose(arguments, whole, study, skipped, benches, study_runs, lines, have_causes):
    out = []
    regenerate = "make wireload"
    rebuild = (
        f"PYTHONPATH=model build/venv/bin/python benches/wireload.py report --whole {in_clone(arguments.whole)} "
        f"--folder {in_clone(arguments.folder)}"
    )
    out.append(
        f"Generated by benches/wireload.py, so edits here are lost. Regenerate with `{regenerate}`, "
        f"or rebuild the page alone from the last study with `{rebuild}`."
    )
    out.append("")
    out.append("# Wire-load study")
    out.append("")
    out.append(
        "Nothing analog is drawn on ASAP7, so every local net carries a wire load of "
        "0.15 fF x wload x cfac in place of extracted parasitics. The study runs every bench "
        f"with corners again at wload = {WLOAD} and compares each figure and margin with the "
        "whole sign-off run at wload = 1. " + netlist_sentence(whole, study)
    )
    out.append("")
    out.append(
        "A margin is the distance inside the limit as a share of the limit, "
        "(limit - value) / limit for an upper limit and (value - limit) / limit for a lower one, "
        "so a positive margin is inside. A row with two limits takes the nearer one. "
        "Against a limit of 0 the margin is the difference itself, in the row's unit (abs.). "
        "A figure that a run did not give is shown as missing."
    )
    out.append("")

    out.append("## Ring oscillator")
    out.append("")
    out.append(
        "The ring is the block most sensitive to wire load, so its figures come first. "
        "The band is the one nearest 3.0 GHz at vmid in the vco bench's table. Its frequency and "
        "Kv/f are given for the band chosen at wload = 1 at both loads, so the change is the wire "
        "load's alone."
    )
    out.append("")
    ring = []
    for label, unit, where, one, two, digits in ring_rows(whole["runs"], study_runs):
        ring.append([label, unit, where, number(one, digits), number(two, digits), change_text(one, two, digits)])
    out.append(table(["Figure", "Unit", "Where", "wload 1", f"wload {WLOAD}", "Change"], ring))
    out.append("")

    out.append("## Every row")
    out.append("")
    if have_causes:
        note = f"The causes are written by hand in {arguments.causes}, keyed by row name, and copied here."
    else:
        note = (
            f"The causes are written by hand in {arguments.causes}, keyed by row name "
            "(row = \"text\"), and copied here. That file does not exist yet."
        )
    out.append(
        f"The verdict is the row's at wload = {WLOAD}. A stretch row gates nothing and is marked. "
        f"Every row missed or missing at wload = {WLOAD} has a cause. " + note
    )
    out.append("")
    out.append(tally(lines))
    out.append("")
    rows = []
    for line in lines:
        rows.append([
            line["row"], line["where"], line["limit"], line["unit"],
            number(line["one"]), number(line["two"]),
            margin_text(line["margin_one"]), margin_text(line["margin_two"]),
            margin_change(line["margin_one"], line["margin_two"]),
            line["verdict"], line.get("cause", ""),
        ])
    out.append(table(
        ["Row", "Where", "Limit", "Unit", "wload 1", f"wload {WLOAD}", "Margin 1", f"Margin {WLOAD}", "Change",
         f"At wload {WLOAD}", "Cause"],
        rows,
    ))
    out.append("")

    out.append("## Bench calls")
    out.append("")
    calls = []
    for bench in benches:
        if bench not in study:
            calls.append([bench, "not run", "", "", "", "", ""])
            continue
        record = study[bench]["record"]
        verdict = f"failed, exit {record['exit']}" if record["failed"] else f"done, exit {record['exit']}"
        if not record["failed"] and record["exit"]:
            verdict += ", rows missed"
        seconds = study[bench]["cpu_s"]
        calls.append([
            bench, verdict, f"`{record['command']}`", (record.get("commit") or "unknown")[:7],
            record.get("started", ""), str(len(record.get("runs", []))),
            "missing" if seconds is None else f"{seconds / 60:.1f}",
        ])
    for bench, reason in skipped.items():
        calls.append([bench, "left out", reason, "", "", "", ""])
    out.append(table(["Bench", "Result", "Command", "Commit", "Started (UTC)", "Runs", "CPU (min)"], calls))
    out.append("")
    for bench in benches:
        record = study.get(bench, {}).get("record")
        if record and record["failed"]:
            out.append(f"The {bench} call failed with exit {record['exit']}. The last lines of its output:")
            out.append("")
            out.append("```")
            out.extend(line.replace(f"{Path.cwd()}/", "") for line in record.get("tail", []) or ["(no output)"])
            out.append("```")
            out.append("")

    out.append("## Runs")
    out.append("")
    commits = sorted({record["record"].get("commit") or "unknown" for record in study.values()})
    changed = sorted({path for record in study.values() for path in record["record"].get("changed", [])})
    matches = {True: "its files hash to the run's recorded inputs",
               False: "its files do not hash to the run's recorded inputs",
               None: "the run's inputs could not be compared"}[whole["matches"]]
    out.append(
        f"The wload = 1 figures are from the whole run in {in_clone(arguments.whole)} of its clone "
        f"(signoff {whole['version']}, verdict {whole['verdict']}, figures written "
        f"{whole['date']:%Y-%m-%d %H:%M} UTC), whose tree is at commit {whole['commit'] or 'unknown'}, and "
        f"{matches}. Its benches ran as:"
    )
    out.append("")
    # the run's own "cd FOLDER && " names a folder of one machine, and every command runs from the clone's root
    out.extend(f"- `{without_cd(command)}`" for command in whole["commands"])
    if not whole["commands"]:
        out.append("- no bench command line was found in the run's folder")
    out.append("")
    text = f"The wload = {WLOAD} figures are from commit {', '.join(commits)}"
    if changed:
        text += f", with uncommitted changes to {', '.join(path.split()[-1] for path in changed)}"
    out.append(text + ". Their calls are listed under Bench calls.")
    out.append("")
    return "\n".join(out)


# MAIN

def main(argv=None):
    parser, run_parser, report_parser = parser_of("wireload", STUDY, CAUSES, DOCUMENT)
    run_parser.add_argument("--cores", type=int, default=2, help="cores of each call (signoff sim -j)")
    run_parser.add_argument("--bench", action="append", help="this bench alone; may repeat")
    report_parser.add_argument("--whole", default=str(WHOLE), help="the whole run at wload = 1")
    return dispatch("wireload", parser.parse_args(argv), run, write_report)


if __name__ == "__main__":
    sys.exit(main())
