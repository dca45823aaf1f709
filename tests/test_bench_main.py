import pytest

from ringphase import bench, measure, spice


def test_a_failing_bench_exits_one_with_its_cause(tmp_path, capsys):
    def figures(corner):
        raise measure.MeasurementError("no edges in the window")
    assert bench.corner_bench("held", "test", figures, tmp_path, ["--corner", "tt"]) == 1
    assert "held bench failed: no edges in the window" in capsys.readouterr().err


def test_a_bench_prints_its_figures_and_cpu(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("RINGPHASE_CPU_DIR", str(tmp_path / "cpu"))
    assert bench.corner_bench("held", "test", lambda corner: {"bw_held_min_mhz": 4.5}, tmp_path, ["--corner", "ff"]) == 0
    out = capsys.readouterr().out
    assert "bw_held_min_mhz = 4.5\n" in out and "cpu_s = " in out
    assert (tmp_path / "build" / "held_work" / "ff").is_dir()


def test_a_figure_that_is_not_a_number_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("RINGPHASE_CPU_DIR", str(tmp_path / "cpu"))
    with pytest.raises(spice.SimulationError):
        bench.corner_bench("held", "test", lambda corner: {"bw_held_min_mhz": float("nan")}, tmp_path, ["--corner", "tt"])
