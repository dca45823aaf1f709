import importlib.util
import shutil
from pathlib import Path

import pytest

from ringphase import study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

UPPER = {"name": "upper", "figure": "vco.delay_ps", "max": 10, "unit": "ps"}
LOWER = {"name": "lower", "figure": "vco.gain_db", "min": 20, "unit": "dB"}


def report(tmp_path, study=None):
    """The page from a copy of the study under build/, as the page names the folder from build/ on."""
    if study is None:
        study = tmp_path / "build" / "crossings"
        shutil.copytree(CASES / "crossings_study", study)
    out = tmp_path / "crossings.md"
    status = crossings.main([
        "--folder", str(study),
        "report",
        "--limits", str(CASES / "wireload_limits.toml"),
        "--causes", str(CASES / "crossings_causes.toml"),
        "--pending", str(CASES / "crossings_pending"),
        "--out", str(out),
    ])
    return status, out


def results(text):
    body = text.split("## Results\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in body.splitlines():
        if line.startswith("| ") and not line.startswith("|---") and not line.startswith("| Case "):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            rows[(cells[0], cells[1], cells[2])] = cells
    return rows


# COMMANDS

def test_a_case_sets_temperature_supply_and_passives_together():
    command = crossings.sim_command("signoff/ringphase.toml", "ff-hot-low", "vco", "build/crossings/ff-hot-low/vco")
    assert command == ["signoff", "sim", "signoff/ringphase.toml", "vco", "--corner", "ff", "--at", "temp=110",
                       "--at", "vdd=0.665", "-j", "1", "--out", "build/crossings/ff-hot-low/vco/sim"]
    command = crossings.sim_command("c.toml", "ss-rc-low", "cp", "x")
    assert command[4:12] == ["--corner", "ss", "--at", "temp=110", "--at", "rfac=0.8", "--at", "cfac=0.8"]
    command = crossings.sim_command("c.toml", "tt-hot-rc-low", "model", "x")
    assert command[3:12] == ["model", "--corner", "tt", "--at", "temp=110", "--at", "rfac=0.8", "--at", "cfac=0.8"]
    assert "vdd=" not in " ".join(crossings.sim_command("c.toml", "ff-hot-rc-low", "model", "x"))


def test_the_adder_runs_last_and_a_part_keeps_the_order():
    assert list(crossings.BENCHES)[-1] == "fa"
    assert crossings.chosen(["fa", "vco"], crossings.BENCHES, "bench") == ["vco", "fa"]
    assert crossings.chosen(crossings.words_of("fa, ss-cold"), ["ss-cold", "fa"], "x") == ["ss-cold", "fa"]
    with pytest.raises(crossings.StudyError, match="not a bench"):
        crossings.chosen(["lock"], crossings.BENCHES, "bench")


# WORST VALUE

def test_the_worst_value_is_picked_in_either_order():
    places = [("ss temp=-40", 8.0, "ps", "schematic"), ("ss temp=110", 9.5, "ps", "schematic")]
    assert crossings.worst_value(UPPER, places)[1] == 9.5
    assert crossings.worst_value(UPPER, places[::-1])[1] == 9.5
    places = [("a", 25.0, "dB", "schematic"), ("b", 21.0, "dB", "schematic")]
    assert crossings.worst_value(LOWER, places)[1] == 21.0
    assert crossings.worst_value(LOWER, places[::-1])[1] == 21.0


def test_known_values_give_their_margins_and_verdicts():
    record = {"failed": False}
    values = {("upper", "ff temp=110"): (12.0, "ps", "schematic"), ("lower", "ff temp=110"): (25.0, "dB", "schematic")}
    upper, lower = crossings.judge_call([UPPER, LOWER], record, values)
    assert upper["margin"] == (pytest.approx(-20.0), True) and upper["verdict"] == "missed"
    assert lower["margin"] == (pytest.approx(25.0), True) and lower["verdict"] == "met"


def test_a_row_without_a_value_or_in_a_failed_call_is_failed():
    values = {("upper", "tt"): (8.0, "ps", "schematic")}
    upper, lower = crossings.judge_call([UPPER, LOWER], {"failed": False}, values)
    assert upper["verdict"] == "met" and lower["verdict"] == "failed"
    upper, = crossings.judge_call([UPPER], {"failed": True}, values)
    assert upper["verdict"] == "failed"


# PAGE

def test_the_page_shows_every_figure_with_its_verdict(tmp_path):
    status, out = report(tmp_path)
    assert status == 0
    rows = results(out.read_text())
    assert rows[("ss-cold", "vco", "upper")][5:10] == ["8", "ps", "at most 10", "+20.0 %", "met"]
    assert rows[("ss-cold", "vco", "reach")][9] == "missed (stretch)"
    assert rows[("ff-hot-low", "vco", "upper")][5:10] == ["12", "ps", "at most 10", "-20.0 %", "missed"]
    assert rows[("ff-hot-low", "vco", "upper")][10] == "schematic"


def test_a_call_that_left_no_values_is_failed_with_its_last_lines(tmp_path):
    text = report(tmp_path)[1].read_text()
    rows = results(text)
    assert rows[("ss-rc-low", "vco", "upper")][5:10] == ["missing", "ps", "at most 10", "missing", "failed"]
    assert "The vco call at ss-rc-low failed: the call left no spec/values.csv." in text
    assert "some band was not measured" in text


def test_a_missed_call_carries_its_cause_and_its_pending_row(tmp_path):
    text = report(tmp_path)[1].read_text()
    assert "- crossing-ff-hot-low-vco: the delay line runs out of supply It is listed" not in text
    assert "- crossing-ff-hot-low-vco: the delay line runs out of supply. It is listed in signoff/pending." in text
    assert "- crossing-ss-rc-low-vco: to be written." in text


def test_the_page_says_it_is_generated_and_names_the_commit_and_no_machine_folder(tmp_path):
    text = report(tmp_path)[1].read_text()
    first = text.splitlines()[0]
    assert first.startswith("Generated by benches/crossings.py")
    assert "make crossings" in first
    assert "on commit 0123456 " in first
    assert str(ROOT) not in text and str(tmp_path) not in text


# BAD INPUTS

@pytest.mark.parametrize("damage", ["garbled values", "no study"])
def test_a_garbled_or_absent_study_writes_no_page(tmp_path, damage):
    study = tmp_path / "build" / "crossings"
    if damage == "garbled values":
        shutil.copytree(CASES / "crossings_study", study)
        shutil.copy(CASES / "crossings_garbled.csv", study / "ss-cold" / "vco" / "sim" / "spec" / "values.csv")
    status, out = report(tmp_path, study=study)
    assert (status, out.exists()) == (2, False)


def test_a_call_that_did_not_finish_is_failed(tmp_path):
    folder = tmp_path / "vco"
    folder.mkdir()
    record, values = crossings.read_call(folder)
    assert record["failed"] and values == {}


def test_a_call_with_a_row_left_without_a_value_is_not_met(tmp_path):
    text = report(tmp_path)[1].read_text()
    assert "| ss-cold | vco | a row without a value |" in text
    assert "- crossing-ss-cold-vco: to be written." in text


def test_the_calls_that_missed_or_failed_are_named(tmp_path):
    text = report(tmp_path)[1].read_text()
    assert ("Of 3 calls, 0 ran and met every row they judge. The others are vco at ss-cold (a row without a value), "
            "vco at ff-hot-low (a row without a value), vco at ss-rc-low (failed, exit 1).") in text


# OWN ROWS

def test_own_rows_of_the_configuration_join_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "bandwidth_low"\nfigure = "model.bw_min_mhz"\nmin = 4\n')
    config = tmp_path / "config.toml"
    config.write_text('include = "limits.toml"\n[[spec]]\nname = "trim_headroom"\nfigure = "model.trim_headroom_min"\nmin = 1\n')
    rows = study.read_rows(limits, config)["spec"]
    assert [row["name"] for row in rows] == ["bandwidth_low", "trim_headroom"]
    assert rows[1]["min"] == 1


def test_an_own_row_that_repeats_a_limit_or_a_missing_configuration_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "bandwidth_low"\nfigure = "model.bw_min_mhz"\nmin = 4\n')
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "bandwidth_low"\nfigure = "model.bw_min_mhz"\nmin = 3\n')
    with pytest.raises(study.StudyError, match="stand in"):
        study.read_rows(limits, config)
    with pytest.raises(study.StudyError, match="missing"):
        study.read_rows(limits, tmp_path / "none.toml")


def test_log_lines_lose_the_checkout_path(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    line = f"cp bench failed: {tmp_path}/build/crossings/ff-rc-high/cp/n14_i.sp: Error"
    assert crossings.without_root(line) == "cp bench failed: build/crossings/ff-rc-high/cp/n14_i.sp: Error"
    assert crossings.without_root("no path here") == "no path here"
