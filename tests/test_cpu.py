import pytest

from ringphase import cpu


def test_records_add_up_by_bench_and_mark_fault_copies(tmp_path, monkeypatch):
    monkeypatch.setenv("RINGPHASE_CPU_DIR", str(tmp_path / "cpu"))
    monkeypatch.setenv("RINGPHASE_ROOT", str(tmp_path / "main"))
    (tmp_path / "main").mkdir()
    (tmp_path / "copy").mkdir()
    cpu.record("model", "tt", 25, 100.0, tmp_path / "main")
    cpu.record("model", "ss", 110, 300.0, tmp_path / "main")
    cpu.record("model", "tt", 25, 40.0, tmp_path / "copy")
    rows = cpu.read_records(tmp_path / "cpu")
    by_bench, total, over = cpu.summary(rows)
    assert by_bench == {("main", "model"): 400.0, ("fault", "model"): 40.0}
    assert total == pytest.approx(440.0)
    assert over == []


def test_calls_over_the_limit_are_listed_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setenv("RINGPHASE_CPU_DIR", str(tmp_path / "cpu"))
    monkeypatch.delenv("RINGPHASE_ROOT", raising=False)
    for seconds in (1801.0, 1799.0, 3600.0):
        cpu.record("loop", "ff", -40, seconds, tmp_path)
    over = cpu.summary(cpu.read_records(tmp_path / "cpu"))[2]
    assert sorted(row[4] for row in over) == [1801.0, 3600.0]


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(cpu.RecordError):
        cpu.read_records(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "main.fa.tt.25.1.txt").write_text("main fa tt 25 twelve\n")
    with pytest.raises(cpu.RecordError):
        cpu.read_records(tmp_path)
    (tmp_path / "main.fa.tt.25.1.txt").write_text("fa tt 25 12\n")
    with pytest.raises(cpu.RecordError):
        cpu.read_records(tmp_path)
