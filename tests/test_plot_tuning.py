import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import plot_tuning  # noqa: E402


def test_table_reads_bands_by_level(tmp_path):
    table = np.arange(160, dtype=float).reshape(32, 5)
    table[3, 0] = np.nan
    path = tmp_path / "vco_table.txt"
    np.savetxt(path, table, fmt="%.4f")
    levels, found = plot_tuning.read_table(path, 0.7)
    assert levels == pytest.approx([0.25, 0.35, 0.40, 0.45, 0.55])
    assert found[31, 4] == 159
    assert np.isnan(found[3, 0])


def test_table_of_wrong_shape_fails(tmp_path):
    path = tmp_path / "vco_table.txt"
    np.savetxt(path, np.ones((31, 5)))
    with pytest.raises(plot_tuning.PlotError, match="31 x 5"):
        plot_tuning.read_table(path, 0.7)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(plot_tuning.PlotError, match="missing"):
        plot_tuning.read_table(tmp_path / "none.txt", 0.7)
    path = tmp_path / "vco_table.txt"
    path.write_text("3.1 x 2.0\n")
    with pytest.raises(plot_tuning.PlotError, match="cannot be read"):
        plot_tuning.read_table(path, 0.7)
