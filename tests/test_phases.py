import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import phases  # noqa: E402
from ringphase.measure import MeasurementError  # noqa: E402

PERIOD = 320e-12
VDD = 0.7


def square_waves(offsets, cycles=5, dt=0.25e-12):
    """Eight 50 % square waves with linear 8 ps edges, phase k rising at k T/8 + offsets[k]."""
    time = np.arange(0, cycles * PERIOD, dt)
    waves = {}
    for k, offset in enumerate(offsets):
        position = np.mod(time - k * PERIOD / 8 - offset, PERIOD)
        rise = np.clip(position / 8e-12, 0, 1)
        fall = np.clip((position - PERIOD / 2) / 8e-12, 0, 1)
        waves[f"ph{k}"] = VDD * (rise - fall)
    return time, waves


# EDGES

def test_phase_edges_at_half_vdd_inside_window():
    time, waves = square_waves(np.zeros(8))
    edges = phases.phase_edges(time, waves, PERIOD, 4 * PERIOD, VDD)
    # the edge takes 8 ps from 0 to VDD, so VDD/2 is 4 ps after it starts
    expected = PERIOD + 3 * PERIOD / 8 + 4e-12
    assert edges[3][0] == pytest.approx(expected, abs=1e-15)
    assert all(phase.size == 3 for phase in edges)
    assert np.all(edges[0] >= PERIOD) and np.all(edges[7] <= 4 * PERIOD)


def test_phase_edges_missing_phase_fails():
    time, waves = square_waves(np.zeros(8))
    del waves["ph5"]
    with pytest.raises(phases.BenchError):
        phases.phase_edges(time, waves, 0, 4 * PERIOD, VDD)


# SPACING

def test_spacing_known_late_phase():
    offsets = np.zeros(8)
    offsets[3] = 2e-12
    time, waves = square_waves(offsets)
    period, errors = phases.spacing(phases.phase_edges(time, waves, 0.5 * PERIOD, 4.9 * PERIOD, VDD))
    assert period == pytest.approx(PERIOD, rel=1e-9)
    # ph3 late by 2 ps: 2 to 3 reads +2 ps and 3 to 4 reads -2 ps, not 4 or 1
    assert np.max(errors) == pytest.approx(2e-12, abs=1e-15)
    assert np.min(errors) == pytest.approx(-2e-12, abs=1e-15)


def test_spacing_wraps_from_ph7_to_ph0():
    offsets = np.zeros(8)
    offsets[0] = -1.5e-12
    time, waves = square_waves(offsets)
    _, errors = phases.spacing(phases.phase_edges(time, waves, 0.5 * PERIOD, 4.9 * PERIOD, VDD))
    assert np.max(np.abs(errors)) == pytest.approx(1.5e-12, abs=1e-15)
    assert np.sum(np.isclose(errors, -1.5e-12, atol=1e-15)) >= 3


def test_spacing_too_few_edges_fails():
    time, waves = square_waves(np.zeros(8))
    edges = phases.phase_edges(time, waves, 0.5 * PERIOD, 4.9 * PERIOD, VDD)
    edges[6] = edges[6][:1]
    with pytest.raises(phases.BenchError):
        phases.spacing(edges)


def test_spacing_garbled_edges_fail():
    time, waves = square_waves(np.zeros(8))
    edges = phases.phase_edges(time, waves, 0.5 * PERIOD, 4.9 * PERIOD, VDD)
    edges[2] = edges[2][::-1]
    with pytest.raises(MeasurementError):
        phases.spacing(edges)


# FREQUENCY FROM ALL PHASES

def test_merged_frequency_known():
    time, waves = square_waves(np.zeros(8))
    edges = phases.phase_edges(time, waves, 0.3 * PERIOD, 1.6 * PERIOD, VDD)
    assert phases.merged_frequency(edges) == pytest.approx(1 / PERIOD, rel=1e-9)


def test_merged_frequency_too_few_edges_fails():
    time, waves = square_waves(np.zeros(8))
    edges = phases.phase_edges(time, waves, 0.3 * PERIOD, 0.9 * PERIOD, VDD)
    with pytest.raises(phases.BenchError):
        phases.merged_frequency(edges)


# WORST SEED

@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_worst_seed_in_both_orders(order):
    values = {3: np.array([1e-12, -3.5e-12]), 7: np.array([2e-12, 2.5e-12])}
    seed, worst = phases.worst_seed({key: values[key] for key in order})
    assert seed == 3
    assert worst == pytest.approx(3.5e-12)


def test_worst_seed_empty_fails():
    with pytest.raises(phases.BenchError):
        phases.worst_seed({})


def test_worst_seed_nan_fails():
    with pytest.raises(MeasurementError):
        phases.worst_seed({1: np.array([1e-12, np.nan])})


# DUTY

def duty_waves(duties, cycles=5, dt=0.25e-12):
    """Eight square waves with 8 ps edges, phase k rising at k T/8 and high for duties[k] of T."""
    time = np.arange(0, cycles * PERIOD, dt)
    waves = {}
    for k, duty in enumerate(duties):
        position = np.mod(time - k * PERIOD / 8, PERIOD)
        rise = np.clip(position / 8e-12, 0, 1)
        fall = np.clip((position - duty * PERIOD) / 8e-12, 0, 1)
        waves[f"ph{k}"] = VDD * (rise - fall)
    return time, waves


def test_phase_duties_known():
    duties = [0.5, 0.55, 0.5, 0.5, 0.45, 0.5, 0.5, 0.5]
    time, waves = duty_waves(duties)
    measured = phases.phase_duties(time, waves, 0.5 * PERIOD, 4.9 * PERIOD, VDD)
    for duty, phase in zip(duties, measured):
        assert phase.size >= 3
        assert phase == pytest.approx(np.full(phase.size, duty), abs=1e-4)
    assert phases.duty_extremes(measured) == pytest.approx((0.55, 0.45), abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_duty_extremes_in_both_orders(order):
    duties = [np.array([0.50, 0.51])] * 6 + [np.array([0.56, 0.55]), np.array([0.47, 0.49])]
    assert phases.duty_extremes(duties[::order]) == pytest.approx((0.56, 0.47))


def test_duty_extremes_bad_input_fails():
    with pytest.raises(phases.BenchError):
        phases.duty_extremes([np.array([0.5])] * 7)
    with pytest.raises(phases.BenchError):
        phases.duty_extremes([np.array([])] * 8)
    with pytest.raises(phases.BenchError):
        phases.duty_extremes([np.array([0.5])] * 7 + [np.array([np.nan])])


def test_phase_duties_missing_phase_fails():
    time, waves = duty_waves([0.5] * 8)
    del waves["ph2"]
    with pytest.raises(phases.BenchError):
        phases.phase_duties(time, waves, 0.5 * PERIOD, 4.9 * PERIOD, VDD)


def test_phase_duties_window_without_a_whole_cycle_fails():
    time, waves = duty_waves([0.5] * 8)
    with pytest.raises(MeasurementError):
        phases.phase_duties(time, waves, 0.5 * PERIOD, 1.2 * PERIOD, VDD)


# BAND AND VCTRL

def ring_frequencies(kv_over_f):
    """Band k runs at 6 GHz / (1 + k / 8) at vmid, scaled by (1 + kv_over_f x (vctrl - vmid))."""
    corner = SimpleNamespace(vdd=0.70)
    mid = phases.vmid(corner)

    def frequency(corner, band, vctrl, name):
        return 6e9 / (1 + band / 8) * (1 + kv_over_f * (vctrl - mid))
    return corner, mid, frequency


def test_setting_steps_vctrl_onto_the_target_on_the_nearest_band(monkeypatch):
    corner, mid, frequency = ring_frequencies(2.0)
    monkeypatch.setattr(phases, "frequency", frequency)
    band, vctrl, tried = phases.choose_setting(corner)
    assert band == 8
    assert frequency(corner, band, vctrl, "") == pytest.approx(3.0e9, rel=1e-3)
    assert vctrl == pytest.approx(mid, abs=1e-6)
    corner, mid, frequency = ring_frequencies(2.0)
    monkeypatch.setattr(phases, "frequency", lambda c, b, v, n: 1.02 * frequency(c, b, v, n))
    band, vctrl, _ = phases.choose_setting(corner)
    assert vctrl < mid


def test_a_ring_that_does_not_tune_stays_at_vmid(monkeypatch):
    corner, mid, frequency = ring_frequencies(-0.5)
    monkeypatch.setattr(phases, "frequency", frequency)
    band, vctrl, _ = phases.choose_setting(corner)
    assert band == 8 and vctrl == mid


# SOLVER RETRY

def solver_runs(monkeypatch, tmp_path, failure):
    decks = []

    def run_stepped(make_deck, folder, name, steps):
        decks.append(make_deck(steps[0]))
        if len(decks) == 1:
            raise phases.spice.SimulationError(failure)
        return "done", steps[0]

    monkeypatch.setattr(phases, "prepare", lambda folder: None)
    monkeypatch.setattr(phases, "deck", lambda corner, seed, band, vctrl, stop, max_step, options=phases.OPTIONS:
                        (options, 100))
    monkeypatch.setattr(phases.spice, "run_stepped", run_stepped)
    monkeypatch.setattr(phases.spice, "read_wrdata", lambda path, probes: ("time", "waves"))
    return decks


def test_a_lost_operating_point_runs_again_on_the_sparse_solver(monkeypatch, tmp_path):
    decks = solver_runs(monkeypatch, tmp_path, "the time step stalled at every step tried: 3e-12 s: "
                        "Error: The operating point could not be simulated successfully.")
    corner = SimpleNamespace(folder=tmp_path)
    assert phases.run(corner, "seed13", 13, 7, 0.4, 1e-9) == ("time", "waves", 3e-12)
    assert decks == [phases.OPTIONS, phases.SPARSE_OPTIONS]
    assert "klu" in decks[0] and "klu" not in decks[1]


def test_a_stall_after_the_operating_point_is_not_retried(monkeypatch, tmp_path):
    solver_runs(monkeypatch, tmp_path, "the time step stalled at every step tried: 3e-12 s: timestep too small")
    with pytest.raises(phases.spice.SimulationError, match="stalled"):
        phases.run(SimpleNamespace(folder=tmp_path), "seed1", 1, 7, 0.4, 1e-9)
