import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ringphase import measure

ROOT = Path(__file__).resolve().parents[1]
FILTER = dict(r1_ohm=3e3, c1_f=70e-12, c2_f=1.5e-12)
REG = dict(gain=1.0, pole_hz=800e6)
UNIT_LAW = (0.8e-6, 0.12e-6)
WINDOW = (0.30, 0.50)


def bench():
    spec = importlib.util.spec_from_file_location("held_bench", ROOT / "benches" / "held.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def start_codes(f_poly, trim=8):
    rows = {}
    for n in (10, 12, 14):
        lock = (n * 250e6 - f_poly[1]) / f_poly[0]
        rows[n] = dict(band=20 + n, trim=trim, vring_lock=lock)
    return dict(rows=rows)


# HELD ROWS

def test_held_codes_run_on_the_new_temperatures_ring():
    held = bench()
    cold = (6e9, 0.6e9)  # f = 0.6 GHz + 6 GHz/V x vring
    hot = (3e9, 1.8e9)  # slower slope, and 3.0 GHz at 0.40 V
    codes = start_codes(cold)
    fits = {20 + n: dict(f_poly=np.array(hot)) for n in (10, 12, 14)}
    rows = held.held_rows(codes, fits, REG, UNIT_LAW, 0.5, FILTER, WINDOW)
    row = rows[12]
    assert row["parameters"].kv_hz_per_v == pytest.approx(3e9)
    assert row["parameters"].icp_a == pytest.approx(12 * (0.8e-6 + 0.12e-6 * 8) * 0.5)
    assert row["vring_lock"] == pytest.approx(0.40)
    # 0.40 V hot against 0.40 V cold at N = 12, so no move; N = 14 locks higher on the flatter curve
    assert row["vring_move"] == pytest.approx(0.0, abs=1e-12)
    assert rows[14]["vring_move"] == pytest.approx((3.5e9 - 1.8e9) / 3e9 - (3.5e9 - 0.6e9) / 6e9)
    assert rows[14]["vring_move"] > 0
    assert rows[10]["vring_move"] < 0


def test_held_codes_keep_the_band_and_trim_of_the_start():
    held = bench()
    codes = start_codes((6e9, 0.6e9), trim=3)
    fits = {20 + n: dict(f_poly=np.array((6e9, 0.6e9))) for n in (10, 12, 14)}
    rows = held.held_rows(codes, fits, REG, UNIT_LAW, 1.0, FILTER, WINDOW)
    assert [row["band"] for row in rows.values()] == [30, 32, 34]
    assert all(row["trim"] == 3 for row in rows.values())


def test_a_band_not_tuned_at_the_new_temperature_fails():
    held = bench()
    codes = start_codes((6e9, 0.6e9))
    fits = {30: dict(f_poly=np.array((6e9, 0.6e9)))}
    with pytest.raises(measure.MeasurementError, match="not tuned"):
        held.held_rows(codes, fits, REG, UNIT_LAW, 1.0, FILTER, WINDOW)


def test_halving_kv_lowers_the_bandwidth():
    held = bench()
    codes = start_codes((6e9, 0.6e9))
    strong = held.held_rows(codes, {20 + n: dict(f_poly=np.array((6e9, 0.6e9))) for n in (10, 12, 14)},
                            REG, UNIT_LAW, 1.0, FILTER, WINDOW)
    weak = held.held_rows(codes, {20 + n: dict(f_poly=np.array((3e9, 1.8e9))) for n in (10, 12, 14)},
                          REG, UNIT_LAW, 1.0, FILTER, WINDOW)
    strong_bw = held.loop_figures(strong)[12][0]
    weak_bw = held.loop_figures(weak)[12][0]
    assert 0.4 < weak_bw / strong_bw < 0.8


# WORST OVER THE MOVES

@pytest.mark.parametrize("order", [("warming", "cooling"), ("cooling", "warming")])
def test_worst_figures_in_either_order(order):
    held = bench()
    values = {"warming": {10: (3.1, 61.0), 12: (3.4, 58.5)}, "cooling": {10: (9.8, 66.0), 12: (8.0, 64.0)}}
    moves = {name: values[name] for name in order}
    worst = held.worst_figures(moves)
    assert worst == dict(bw_held_min_mhz=3.1, bw_held_max_mhz=9.8, pm_held_min_deg=58.5)


def test_worst_figures_fail_on_nothing_or_garbage():
    held = bench()
    with pytest.raises(measure.MeasurementError):
        held.worst_figures({})
    with pytest.raises(measure.MeasurementError):
        held.worst_figures({"warming": {}})
    with pytest.raises(measure.MeasurementError):
        held.worst_figures({"warming": {10: (float("nan"), 60.0)}})
    with pytest.raises(measure.MeasurementError):
        held.worst_figures({"warming": {10: (5.0, float("nan"))}})
    with pytest.raises(measure.MeasurementError):
        held.worst_figures({"warming": {10: (-1.0, 60.0)}})
