import numpy as np
import pytest

from ringphase import spice


def test_measures_reads_name_value_lines():
    log = "f                   =  3.00000e+09\nkv = 6.1e9 from= 1e-9 to= 2e-9\nnot a figure\n"
    found = spice.measures(log)
    assert found["f"] == pytest.approx(3.0e9)
    assert found["kv"] == pytest.approx(6.1e9)
    assert "not" not in found


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "w.dat"
    time = np.array([0.0, 1e-12, 1e-12, 2e-12])
    rows = np.column_stack([time, [0.0, 0.1, 0.2, 0.3], time, [1.0, 2.0, 3.0, 4.0]])
    np.savetxt(path, rows)
    t, waves = spice.read_wrdata(path, ["a", "b"])
    assert list(t) == [0.0, 1e-12, 2e-12]
    assert list(waves["a"]) == [0.0, 0.2, 0.3]
    assert list(waves["b"]) == [1.0, 3.0, 4.0]


def test_read_wrdata_wrong_column_count_fails(tmp_path):
    path = tmp_path / "w.dat"
    np.savetxt(path, np.zeros((3, 4)))
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a", "b", "c"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.dat", ["a"])


DECK = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
{tail}
.endc
.end
"""


def test_run_returns_log(tmp_path):
    log = spice.run(DECK.format(tail="echo RUN DONE"), tmp_path, "ok")
    assert spice.measures(log)["v(b)"] == pytest.approx(0.75)


def test_run_without_end_marker_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="did not reach"):
        spice.run(DECK.format(tail=""), tmp_path, "cut")


def test_run_with_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.format(tail="print v(nowhere)\necho RUN DONE"), tmp_path, "bad")


def test_kit_cells_renames_devices(tmp_path):
    path = spice.kit_cells(["INVx2_ASAP7_75t_R"], tmp_path)
    text = path.read_text()
    assert ".subckt INVx2_ASAP7_75t_R" in text
    assert "\nM0 " not in text and "\nNM0 " in text and "W=" not in text


def test_kit_cells_unknown_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.kit_cells(["nokit_INV"], tmp_path)


def test_run_stepped_retries_only_a_stalled_step(tmp_path):
    tried = []

    def deck(step):
        tried.append(step)
        tail = "echo timestep too small\necho RUN DONE" if step > 1 else "echo RUN DONE"
        return DECK.format(tail=tail)

    log, step = spice.run_stepped(deck, tmp_path, "stall", [3, 2, 1])
    assert step == 1 and tried == [3, 2, 1]


def test_run_stepped_fails_when_every_step_stalls(tmp_path):
    with pytest.raises(spice.SimulationError, match="every step"):
        spice.run_stepped(lambda step: DECK.format(tail="echo timestep too small\necho RUN DONE"),
                          tmp_path, "stall", [2, 1])


def test_run_stepped_other_error_is_not_retried(tmp_path):
    tried = []

    def deck(step):
        tried.append(step)
        return DECK.format(tail="")

    with pytest.raises(spice.SimulationError, match="did not reach"):
        spice.run_stepped(deck, tmp_path, "cut", [2, 1])
    assert tried == [2]


def test_print_figures_fails_on_a_missing_figure(tmp_path, capsys):
    corner = spice.Corner("tt", folder=tmp_path)
    with pytest.raises(spice.SimulationError, match="b_ps"):
        spice.print_figures({"a_ps": 1.0, "b_ps": float("nan")}, "probe", corner)
    assert "a_ps =" not in capsys.readouterr().out


def test_print_figures_prints_name_value_and_cpu(tmp_path, capsys):
    corner = spice.Corner("tt", folder=tmp_path)
    spice.print_figures({"a_ps": 12.5}, "probe", corner)
    out = capsys.readouterr().out
    assert "a_ps = 12.5" in out and "cpu_s = " in out
