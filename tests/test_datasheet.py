import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import datasheet  # noqa: E402

UPPER = {"name": "lock", "max": 25, "unit": "ps"}
LOWER = {"name": "phase_margin", "min": 55, "unit": "deg"}


def values(row, pairs):
    return {(row, where): (value, "", "schematic") for where, value in pairs}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_corner_is_nearest_its_limit(order):
    upper = values("lock", [("tt temp=-40", 9.0), ("tt temp=110", 12.0)][::order])
    lower = values("phase_margin", [("ss temp=-40", 60.0), ("ss temp=110", 70.0)][::order])
    assert datasheet.worst_at(upper, UPPER, "tt") == 12.0
    assert datasheet.worst_at(lower, LOWER, "ss") == 60.0
    assert datasheet.worst_at(upper, UPPER, "ff") is None


def test_two_sided_row_takes_the_nearer_limit():
    row = {"name": "lock_correction", "min": 0.5, "max": 2}
    found = values("lock_correction", [("tt", 1.9), ("tt temp=25", 0.6)])
    assert datasheet.worst_at(found, row, "tt") == 1.9


def test_status_names_every_missed_place_in_corner_order():
    found = values("lock", [("ss", 30.0), ("tt", 26.0), ("ff", 10.0)])
    assert datasheet.row_status(found, UPPER) == "missed at tt, ss"
    assert datasheet.row_status(values("lock", [("tt", 3.0)]), dict(UPPER, stretch=True)) == "met (stretch)"
    assert datasheet.row_status({}, UPPER) == "not measured"


def test_figures_keep_three_digits():
    assert datasheet.figure_text(0.05543) == "0.0554"
    assert datasheet.figure_text(11.25) == "11.2"
    assert datasheet.figure_text(158.1) == "158"
    assert datasheet.figure_text(0.0) == "0"
    assert datasheet.figure_text(-0.0123) == "-0.0123"
    assert datasheet.figure_text(None) == ""


def test_row_without_a_source_fails():
    limits = {"spec": [{"name": "nokit_row", "max": 1}]}
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        datasheet.rows_table(limits, {})


def test_missing_bench_log_or_figure_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.bench_figures(tmp_path, "power", "tt")
    log = tmp_path / "spec" / "power" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("total_mw = 1.5\n")
    with pytest.raises(datasheet.DatasheetError, match="printed no fa_mw"):
        datasheet.named_table(tmp_path, "power", ["tt"], [("total_mw", "total"), ("fa_mw", "adder")], ["block"])


def test_template_markers_must_all_be_filled():
    assert datasheet.fill("a @ROWS@ b", {"ROWS": "x"}) == "a x b"
    with pytest.raises(datasheet.DatasheetError, match="no @RUN@"):
        datasheet.fill("a @ROWS@", {"ROWS": "x", "RUN": "y"})
    with pytest.raises(datasheet.DatasheetError, match="@POWER@"):
        datasheet.fill("a @ROWS@ @POWER@", {"ROWS": "x"})


def test_results_block_is_replaced_once():
    readme = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.replace_results(readme, "new") == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_results("head\n", "new")


def crossing_call(folder, case, bench, lines, exit_code=0):
    target = folder / case / bench
    (target / "sim" / "spec").mkdir(parents=True)
    (target / "run.json").write_text(f'{{"exit": {exit_code}, "failed": {"true" if exit_code else "false"}}}')
    if lines is not None:
        text = "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},ps,schematic\n"
                                                          for row, where, value in lines)
        (target / "sim" / "spec" / "values.csv").write_text(text)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_table_keeps_the_worst_place_and_lists_failed_calls(tmp_path, order):
    limits = {"spec": [dict(UPPER), dict(LOWER)]}
    crossing_call(tmp_path, "ss-cold", "lock", [("lock", "ss temp=-40", 20.0), ("lock", "ss temp=110", 26.0)][::order])
    crossing_call(tmp_path, "ss-cold", "model", [("phase_margin", "ss temp=-40", 61.0)])
    crossing_call(tmp_path, "ff-rc-high", "lock", None, exit_code=1)
    text = datasheet.crossings_table(limits, tmp_path)
    assert "| ss-cold | lock | lock | 26 | at most 25 | -4.0 % | missed |" in text
    assert "| ss-cold | model | phase_margin | 61 | at least 55 | +10.9 % | met |" in text
    assert "| 20 |" not in text
    assert text.endswith("Calls that failed and gave no figure: lock at ff-rc-high.")


def test_crossing_table_of_an_empty_or_garbled_study_fails(tmp_path):
    limits = {"spec": [dict(UPPER)]}
    with pytest.raises(datasheet.DatasheetError, match="no crossing call"):
        datasheet.crossings_table(limits, tmp_path)
    crossing_call(tmp_path, "ss-cold", "lock", None)
    (tmp_path / "ss-cold" / "lock" / "sim" / "spec" / "values.csv").write_text("row,where\nlock,ss\n")
    with pytest.raises(datasheet.StudyError):
        datasheet.crossings_table(limits, tmp_path)


def drift_run(tmp_path, printed):
    for folder, text in printed.items():
        log = tmp_path / "spec" / "vco" / folder / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    return tmp_path


def drift_calls(first, second):
    printed = {}
    for corner in datasheet.CORNERS:
        printed[f"{corner}_temp_-40"] = f"drift_mv = {first[0]}\ndrift_margin_mv = {first[1]}\ncpu_s = 100.0\n"
        printed[f"{corner}_temp_110"] = f"drift_mv = {second[0]}\ndrift_margin_mv = {second[1]}\ncpu_s = 90.0\n"
    return printed


@pytest.mark.parametrize("first, second", [((12.5, 140.0), (-20.0, 102.0)), ((-20.0, 102.0), (12.5, 140.0))])
def test_drift_keeps_the_larger_move_with_its_sign_and_the_least_margin(tmp_path, first, second):
    text = datasheet.drift_table(drift_run(tmp_path, drift_calls(first, second)))
    move, margin = [line for line in text.splitlines() if line.startswith("| vctrl") or line.startswith("| moved")]
    assert move.count("| -20 ") == 3 and "12.5" not in move
    assert margin.count("| 102 ") == 3 and "140" not in margin


def test_drift_missing_at_a_corner_or_garbled_fails(tmp_path):
    printed = drift_calls((12.5, 140.0), (-20.0, 102.0))
    printed["ss_temp_110"] = "drift_mv = -20.0\ncpu_s = 90.0\n"
    with pytest.raises(datasheet.DatasheetError, match="ss printed drift_margin_mv in 1 of 2"):
        datasheet.drift_table(drift_run(tmp_path / "one", printed))
    printed = drift_calls((12.5, 140.0), (-20.0, 102.0))
    del printed["ff_temp_-40"]
    with pytest.raises(datasheet.DatasheetError, match="ff printed drift_mv in 1 of 1"):
        datasheet.drift_table(drift_run(tmp_path / "two", printed))
    printed = drift_calls((12.5, 140.0), (-20.0, 102.0))
    printed["tt_temp_-40"] = "drift_mv = nan\ndrift_margin_mv = 140.0\n"
    with pytest.raises(datasheet.DatasheetError, match="tt printed drift_mv"):
        datasheet.drift_table(drift_run(tmp_path / "three", printed))


# CARRIED STUDIES

PAGE = """Every figure below comes from one whole `make check` on a clean clone (`.ci/run` on commit abc1234), done.

## Wire loads

Every local net carries a load.

| row | worst margin, wload 1 | worst margin, wload 2 |
|---|---|---|
| lock | +10.0 % | +8.0 % |

## Crossings

Each block ran once.

| case | bench | row |
|---|---|---|
| ss-cold | vco | range_low |

Calls that failed and gave no figure: cp at ff-rc-high.

## Plots
"""


def test_a_carried_table_names_the_run_it_came_from():
    text = datasheet.carried_study(PAGE, "Wire loads", "Its wload = 1 column is that run's.")
    note, body = text.split("\n\n", 1)
    assert "whole run of abc1234" in note and note.endswith("Its wload = 1 column is that run's.")
    assert body.splitlines()[2] == "| lock | +10.0 % | +8.0 % |"
    assert "Every local net" not in text and "## Crossings" not in text


def test_a_table_carried_twice_keeps_its_first_run():
    once = datasheet.carried_study(PAGE, "Crossings")
    assert once.endswith("Calls that failed and gave no figure: cp at ff-rc-high.")
    later = PAGE.replace("abc1234", "def5678").replace(
        "Each block ran once.\n\n| case", "Each block ran once.\n\n" + once.split("\n\n", 1)[0] + "\n\n| case")
    twice = datasheet.carried_study(later, "Crossings")
    assert "whole run of abc1234" in twice and "def5678" not in twice
    assert twice.count("carried over") == 1


def test_a_missing_or_empty_section_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.carried_study(PAGE, "Power by block")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.carried_study(PAGE.replace("| case | bench | row |\n|---|---|---|\n| ss-cold | vco | range_low |\n", ""), "Crossings")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.carried_study(PAGE.replace("`.ci/run` on commit abc1234", "a run"), "Crossings")
