from pathlib import Path

import pytest

from tb_loader import tb_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


run = tb_module("run")


def test_results_known_file():
    results = run.read_results(CASES / "logic_results_known.xml")
    assert results == {
        "cold_start_n12": True,
        "no_band_fits": False,
        "bad_writes": False,
        "reset_in_search": True,
    }


def test_results_garbled_file_fails():
    with pytest.raises(run.BenchError):
        run.read_results(CASES / "logic_results_garbled.xml")


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(run.BenchError):
        run.read_results(tmp_path / "results.xml")


def test_results_without_cases_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites name="cocotb tests"><testsuite name="cases" tests="0" /></testsuites>')
    with pytest.raises(run.BenchError):
        run.read_results(path)


def test_results_skipped_case_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(
        '<testsuites><testsuite name="cases"><testcase classname="cases" name="kv_trim">'
        "<skipped /></testcase></testsuite></testsuites>"
    )
    with pytest.raises(run.BenchError):
        run.read_results(path)


def test_figures_read_and_garbled_line_fails(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("cold_start_n10_us 17.1\ncold_start_n14_us 18.25\n")
    assert run.read_figures(path) == {"cold_start_n10_us": 17.1, "cold_start_n14_us": 18.25}
    path.write_text("cold_start_n10_us = 17.1\n")
    with pytest.raises(run.BenchError):
        run.read_figures(path)


def test_reset_log_verdicts():
    assert run.read_reset_log("reset test: 44199 samples, 0 unknown\nRESET TEST PASS\n") is True
    assert run.read_reset_log("reset test: 44199 samples, 287 unknown\nRESET TEST FAIL\n") is False
    with pytest.raises(run.BenchError):
        run.read_reset_log("reset test: 12 samples\n")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run.BenchError):
        run.run_reset_test(tmp_path)
