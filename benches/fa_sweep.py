import argparse
import concurrent.futures
import datetime
import json
import math
import sys
from pathlib import Path

import numpy as np

import fa
from ringphase import measure, spice
from ringphase.study import StudyError, git, read_toml
from ringphase.netlist import NetlistError

CORNER = "ss"
CODES = tuple(range(40, 64))
# whole patterns over at least 20 ring periods, as the fa bench's four w = 40 patterns
MIN_RING_PERIODS = 20
# the first run measures the ring and the reset's lag for the others, as in the fa bench
FIRST_CODE = 40
FOLDER = Path("build/fa-sweep")
RESULTS = "results.json"
DOCUMENT = Path("doc/fa_sweep.md")
LIMITS = Path("signoff/ringphase.limits.toml")
# files whose changes would change the figures
INPUTS = ("cells", "benches/fa.py", "benches/fa_sweep.py", "model")
RESULT_KEYS = ("f_ring", "f_err_ppm", "whole", "pick_errors", "picks", "restores", "tie_pp", "s_low", "setup",
               "model_tie", "model_matched", "model_picks")
ERRORS = (fa.BenchError, NetlistError, spice.SimulationError, measure.MeasurementError)


class SweepError(Exception):
    pass


# RUN

def patterns(w):
    """Whole accumulator patterns that span at least MIN_RING_PERIODS ring periods."""
    periods = w // math.gcd(w, 64)
    return math.ceil(MIN_RING_PERIODS / periods)


def changed_files(porcelain):
    """Paths of `git status --porcelain` lines, whose first three characters are the status."""
    return [line[3:] for line in porcelain.splitlines() if line.strip()]


def relative(text):
    """A message with the project's folder taken out, so that the page names no machine's folder."""
    return text.replace(f"{spice.ROOT}/", "").replace(f"{Path.cwd()}/", "")


def record(result):
    """The figures of one run that the page shows, as plain JSON values."""
    kept = {key: result[key] for key in RESULT_KEYS}
    for key in ("f_ring", "f_err_ppm", "tie_pp", "s_low", "model_tie"):
        kept[key] = float(kept[key])
    for key in ("pick_errors", "picks", "restores", "model_matched", "model_picks"):
        kept[key] = int(kept[key])
    kept["whole"] = bool(kept["whole"])
    kept["setup"] = None if kept["setup"] is None else float(kept["setup"][0])
    return kept


def run_one(corner, w, band, vctrl, f_ring, reset_lag, margin):
    """One code in its own folder; a failed run is kept with its error."""
    before = len(fa.RUNS)
    try:
        result, _ = fa.run_code(corner, w, band, vctrl, f_ring, reset_lag, margin, f"w{w}", patterns(w))
        entry = dict(record(result), error=None)
    except ERRORS as error:
        result, entry = None, dict(error=relative(str(error)))
    runs = fa.RUNS[before:]
    entry.update(patterns=patterns(w), step=runs[-1][2] if runs else None,
                 cpu_s=sum(run[3] for run in runs), stop=runs[-1][1] if runs else None)
    return w, entry, result


def run(folder, jobs):
    # the decks include the corner's header by its whole path
    folder = Path(folder).resolve()
    corner = spice.Corner(CORNER, folder=folder / CORNER)
    started = datetime.datetime.now(datetime.timezone.utc)
    # the tree as the run starts, so that a commit made while it runs is not named
    commit = git("rev-parse", "HEAD") or ""
    changed = changed_files(git("status", "--porcelain", "--", *INPUTS) or "")
    band, vctrl, f_expected, ladder, slope = fa.choose_setting(corner)
    fa.print_setting(band, vctrl, f_expected, ladder, slope)
    tuning_cpu = sum(run[3] for run in fa.RUNS)

    codes = {}
    _, codes[FIRST_CODE], first = run_one(corner, FIRST_CODE, band, vctrl, f_expected,
                                          fa.FIRST_RESET_LAG_S, fa.FIRST_MARGIN)
    if first is None:
        f_ring, reset_lag, margin = f_expected, fa.FIRST_RESET_LAG_S, fa.FIRST_MARGIN
    else:
        f_ring, margin = first["f_ring"], fa.MARGIN
        reset_lag = first["reset_lag"] + fa.RESET_LAG_MARGIN_S
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, corner, w, band, vctrl, f_ring, reset_lag, margin)
                   for w in CODES if w != FIRST_CODE]
        for future in concurrent.futures.as_completed(futures):
            w, entry, _ = future.result()
            codes[w] = entry
            if entry["error"]:
                print(f"w {w}: {entry['error']}", file=sys.stderr)
                continue
            steps, own = fa.tie_shares(entry["tie_pp"], entry["f_ring"], w)
            print(f"w {w}: {entry['pick_errors']} wrong, {entry['f_err_ppm']:.1f} ppm, tie pp "
                  f"{entry['tie_pp'] * 1e12:.1f} ps ({steps:.3f} D, own share {own * 1e12:.1f} ps)", file=sys.stderr)

    results = dict(corner=dict(name=corner.name, vdd=corner.vdd, temp=corner.temp, rfac=corner.rfac,
                               cfac=corner.cfac, wload=corner.wload),
                   seed=fa.SEED, commit=commit, changed=changed,
                   date=started.strftime("%Y-%m-%d %H:%M"), jobs=jobs,
                   setting=dict(band=band, vctrl=vctrl, f_expected=f_expected, slope=slope),
                   tuning_cpu_s=tuning_cpu, codes={str(w): codes[w] for w in sorted(codes)})
    (folder / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    return results


# PAGE

def limits(path=LIMITS):
    rows = {row["name"]: row for row in read_toml(path)["spec"]}
    return rows["fa_tie"]["max"], rows["fa_range"]["max"]


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing: run `make fa-sweep` first")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path} cannot be read: {error}")
    missing = [w for w in CODES if str(w) not in results.get("codes", {})]
    if missing:
        raise SweepError(f"{path} has no result for w = {', '.join(map(str, missing))}")
    return results


def judge(w, entry, tie_limit_ps, range_limit_ppm):
    """What failed at one code: an error, wrong picks, restores, the frequency error, or at the
    fa_tie row's own code the TIE; an empty list when all were met."""
    if entry.get("error"):
        return [f"no figures: {entry['error']}"]
    failed = []
    if entry["pick_errors"]:
        failed.append(f"{entry['pick_errors']} wrong picks")
    if entry["restores"]:
        failed.append(f"{entry['restores']} restores")
    if not entry["f_err_ppm"] <= range_limit_ppm:
        failed.append(f"frequency error over {range_limit_ppm:g} ppm")
    if not entry["whole"]:
        failed.append("fewer fa_out edges than a whole pattern")
    if w == fa.TIE_CODE and not entry["tie_pp"] * 1e12 <= tie_limit_ps:
        failed.append(f"TIE over {tie_limit_ps:g} ps")
    return failed


def number(value, scale=1.0, digits=1):
    if value is None or not np.isfinite(value):
        return "-"
    return f"{value * scale:.{digits}f}"


def page(results, tie_limit_ps, range_limit_ppm):
    corner, setting = results["corner"], results["setting"]
    codes = {int(w): entry for w, entry in results["codes"].items()}
    commit = results["commit"][:7] or "unknown"
    changes = f", with uncommitted changes to {', '.join(results['changed'])}" if results["changed"] else ""
    lines = [
        "Generated by benches/fa_sweep.py, so edits here are lost. Regenerate with `make fa-sweep`, or this "
        "page alone from the last run with `PYTHONPATH=model build/venv/bin/python benches/fa_sweep.py report`.",
        "",
        "# Flying adder over every w at ss",
        "",
        f"Run: `make fa-sweep` on commit {commit}{changes}, started {results['date']} UTC, schematic, "
        f"{results['jobs']} runs at once. Corner {corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C, "
        f"rfac {corner['rfac']:g}, cfac {corner['cfac']:g}, wload {corner['wload']:g}), mismatch seed "
        f"{results['seed']}.",
        "",
        f"The fa bench's tuning run chose band {setting['band']} and vctrl {setting['vctrl']:.4f} V for 3.0 GHz "
        f"({setting['f_expected'] / 1e9:.4f} GHz expected, {setting['slope'] / 1e9:.2f} GHz/V). Each w runs the "
        "fa bench's adder deck (ring, regulator, phase buffers, divider and adder on transistors) from reset, "
        f"over whole accumulator patterns that span at least {MIN_RING_PERIODS} ring periods. Every pick after "
        "the release is checked against the accumulator. The frequency error is fa_out's mean frequency against "
        "f_ring x 32 / w over whole patterns, and the TIE is peak to peak over every fa_out edge of those "
        "patterns. The phase grid alone gives a TIE of (8 - gcd(w, 8)) / 8 of a phase step D, 36.5 ps at "
        "3.0 GHz for odd w, so the fa_tie row "
        f"({tie_limit_ps:g} ps) is judged at its own w = {fa.TIE_CODE} alone. The columns beside it give the TIE "
        "in phase steps D at the run's f_ring and the adder's own share, the TIE less the grid's (design "
        "review, DR-33). The model's TIE is the flying adder's model on the lateness of each phase at s "
        "measured in the same window, from the accumulator's value at its first pick, with the picks in which "
        "it agrees with the run. The frequency error is judged against the fa_range row's "
        f"{range_limit_ppm:g} ppm at every w.",
        "",
        "| w | patterns | picks | wrong picks | restores | f_ring (GHz) | frequency error (ppm) | TIE pp (ps) "
        "| TIE pp (D) | TIE less the grid's (ps) | model's TIE (ps) | picks alike | s low min (ps) "
        "| accumulator setup min (ps) | step (ps) | CPU (s) | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    failures = {}
    for w in CODES:
        entry = codes[w]
        failed = judge(w, entry, tie_limit_ps, range_limit_ppm)
        if failed:
            failures[w] = failed
        verdict = "failed: " + "; ".join(failed) if failed else "met"
        step = number(entry.get("step"), 1e12, 1)
        cpu = number(entry.get("cpu_s"), 1, 0)
        if entry.get("error"):
            lines.append(f"| {w} | {entry['patterns']} | - | - | - | - | - | - | - | - | - | - | - | - | {step} "
                         f"| {cpu} | {verdict} |")
            continue
        steps, own = fa.tie_shares(entry["tie_pp"], entry["f_ring"], w)
        lines.append(
            f"| {w} | {entry['patterns']} | {entry['picks']} | {entry['pick_errors']} | {entry['restores']} "
            f"| {entry['f_ring'] / 1e9:.4f} | {number(entry['f_err_ppm'])} | {number(entry['tie_pp'], 1e12)} "
            f"| {number(steps, 1, 3)} | {number(own, 1e12)} | {number(entry['model_tie'], 1e12)} "
            f"| {entry['model_matched']} of {entry['model_picks']} | {number(entry['s_low'], 1e12)} "
            f"| {number(entry['setup'], 1e12)} | {step} | {cpu} | {verdict} |")
    met = len(CODES) - len(failures)
    named = ", ".join(f"w = {w} ({'; '.join(why)})" for w, why in failures.items())
    total = results["tuning_cpu_s"] + sum(codes[w].get("cpu_s") or 0.0 for w in CODES)
    lines += [
        "",
        f"{met} of {len(CODES)} values of w met every check"
        + (", and none failed." if not failures else
           f"; failed: {named}."),
        f"The run took {total / 60:.1f} CPU-minutes, {results['tuning_cpu_s'] / 60:.1f} of them for the "
        "tuning run. An accumulator setup of - means that x[2:0] never moved (w[2:0] = 0).",
        "",
    ]
    return "\n".join(lines)


def report(folder, out):
    results = read_results(Path(folder) / RESULTS)
    Path(out).write_text(page(results, *limits()))
    failed = [w for w in CODES if judge(w, results["codes"][str(w)], *limits())]
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fa_sweep")
    parser.add_argument("--folder", default=str(FOLDER), help="the sweep's own run folder")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="tune at ss, then run every w")
    run_parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    report_parser = commands.add_parser("report", help="write the page from the last run")
    report_parser.add_argument("--out", default=str(DOCUMENT))
    args = parser.parse_args(argv)
    if args.command == "run":
        results = run(args.folder, args.jobs)
        errors = [w for w, entry in results["codes"].items() if entry.get("error")]
        return 1 if errors else 0
    failed = report(args.folder, args.out)
    print(f"{args.out}: {len(CODES) - len(failed)} of {len(CODES)} values of w met", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, StudyError, *ERRORS) as error:
        print(f"fa sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
