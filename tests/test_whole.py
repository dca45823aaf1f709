import numpy as np
import pytest

from ringphase import measure, whole

VDD = 0.7
RELEASE_S = 3e-9
SETTLED_S = 1e-9
TARGET_HZ = 3.0e9


def ring_run(frequency_of, fb_at=4.5e-9, vring_of=lambda vring: vring):
    """A pre-run whose ring runs at frequency_of(vctrl) and whose feedback edge rises at fb_at."""
    calls = []

    def run(vctrl, vring):
        calls.append((vctrl, vring))
        time = np.arange(0, 5e-9, 1e-12)
        ph0 = VDD / 2 * (1 + np.sin(2 * np.pi * frequency_of(vctrl) * time))
        fb = np.where(time > fb_at, VDD, 0.0) if fb_at else np.zeros_like(time)
        return time, {"ph0": ph0, "fb": fb, "vring": np.full_like(time, vring_of(vring))}, 3e-12
    return run, calls


def pre_runs(run, slope=5e9, runs=4, tolerance=1e-4):
    return whole.secant_pre_runs(run, 0.40, 0.40, slope, TARGET_HZ, tolerance, runs, RELEASE_S, SETTLED_S, VDD)


# PRE-RUNS

def test_pre_runs_step_vctrl_onto_the_target_from_either_side():
    for start in (2.9e9, 3.1e9):
        run, calls = ring_run(lambda vctrl, start=start: start + 8e9 * (vctrl - 0.40))
        pre = pre_runs(run, slope=6e9)
        assert abs(pre["error"]) < 1e-4
        assert pre["runs"] == len(calls) > 1
        # a slow ring takes vctrl up, a fast one down
        assert (pre["vctrl"] > 0.40) == (start < TARGET_HZ)
        assert pre["first_fb"] == pytest.approx(4.5e-9, abs=2e-12)


def test_a_ring_already_on_target_takes_one_run():
    run, calls = ring_run(lambda vctrl: TARGET_HZ)
    pre = pre_runs(run)
    assert pre["runs"] == 1 and pre["vctrl"] == 0.40 and pre["step"] == 3e-12


def test_a_ring_that_never_moves_fails():
    run, _ = ring_run(lambda vctrl: 2.9e9)
    with pytest.raises(measure.MeasurementError, match="ppm off after 3 runs"):
        pre_runs(run, runs=3)


def test_a_pre_run_without_a_feedback_edge_fails():
    run, _ = ring_run(lambda vctrl: TARGET_HZ, fb_at=None)
    with pytest.raises(measure.MeasurementError, match="no feedback edge"):
        pre_runs(run)


# SHORTER STEPS

def test_a_stalled_main_run_takes_pre_runs_and_main_again_at_a_shorter_step():
    calls = []

    def attempt(steps):
        calls.append(list(steps))
        if steps[0] > 2e-12:
            raise whole.MainRunStalled(steps[0], "timestep too small")
        return steps[0]

    assert whole.at_shorter_steps(attempt, [3e-12, 2e-12, 1e-12]) == 2e-12
    assert calls == [[3e-12, 2e-12, 1e-12], [2e-12, 1e-12]]


def test_a_main_run_that_stalls_at_every_step_fails():
    def attempt(steps):
        raise whole.MainRunStalled(steps[0], "timestep too small")

    with pytest.raises(measure.MeasurementError, match="every step"):
        whole.at_shorter_steps(attempt, [4.5e-12, 3e-12])


def test_other_failures_of_an_attempt_are_not_retried():
    def attempt(steps):
        raise measure.MeasurementError("no feedback edge")

    with pytest.raises(measure.MeasurementError, match="no feedback edge"):
        whole.at_shorter_steps(attempt, [4.5e-12, 3e-12])


# ONE STEP FOR EVERY RUN

def test_a_step_hold_keeps_later_runs_at_the_step_a_run_fell_to():
    hold = whole.StepHold([3e-12, 2e-12, 1e-12])
    hold.took(3e-12)
    assert hold.steps == [3e-12, 2e-12, 1e-12]
    hold.took(2e-12)
    assert hold.steps == [2e-12, 1e-12]
    hold.took(3e-12)
    assert hold.steps == [2e-12, 1e-12]


def test_a_secant_across_two_steps_falls_back_to_the_given_slope():
    # the first run stalled down to 2 ps, which reads the ring 400 ppm fast; the rest hold 3 ps
    steps = iter([2e-12] + [3e-12] * 5)
    frequency = {2e-12: lambda vctrl: 3.0e9 * (1 + 4e-4) + 8e9 * (vctrl - 0.40),
                 3e-12: lambda vctrl: 2.999e9 + 8e9 * (vctrl - 0.40)}

    def run(vctrl, vring):
        step = next(steps)
        time, waves, _ = ring_run(frequency[step])[0](vctrl, vring)
        return time, waves, step

    # with the slope taken across the two steps the third run is still 470 ppm off
    pre = pre_runs(run, slope=8e9, runs=3)
    assert abs(pre["error"]) < 1e-4 and pre["runs"] == 3
    assert pre["step"] == 3e-12
    assert pre["vctrl"] == pytest.approx(0.40 + 1e6 / 8e9, abs=2e-6)


# READINGS TAKEN OFF THROUGH THE SLOPE

def reader(frequency_of, drifts=None, settled_vring=0.395):
    """A reading at 3 ps whose ring runs at frequency_of(vctrl); drifts gives drift_v run by run."""
    calls = []
    drifts = iter(drifts or [])

    def read(vctrl, vring):
        calls.append((vctrl, vring))
        return dict(frequency=frequency_of(vctrl), drift_v=next(drifts, 0.0), vring=settled_vring, step=3e-12)
    return read, calls


def spread_runs(read, slope=8e9, runs=4):
    return whole.secant(read, 0.40, 0.40, slope, TARGET_HZ, 3e-5, runs, 1e-4, 0.03)


def test_one_reading_is_taken_off_through_the_slope():
    read, calls = reader(lambda vctrl: TARGET_HZ * (1 - 700e-6) + 8e9 * (vctrl - 0.40))
    pre = spread_runs(read)
    assert pre["runs"] == len(calls) == 1
    assert pre["error"] == pytest.approx(-700e-6)
    assert pre["vctrl"] == pytest.approx(0.40 + 700e-6 * TARGET_HZ / 8e9, abs=1e-9)
    # vring moves from the level it settled to, not from its start value
    assert pre["vring"] == pytest.approx(0.395 + 700e-6 * TARGET_HZ / 8e9, abs=1e-9)


def test_a_large_error_is_read_again_and_the_secant_slope_lands_on_target():
    def ring(vctrl):
        return TARGET_HZ * (1 + 2000e-6) + 7.2e9 * (vctrl - 0.40)

    read, calls = reader(ring)
    pre = spread_runs(read)
    # 2000 ppm through a slope 10 % off leaves 200 ppm, which the two readings' secant takes off
    assert pre["runs"] == len(calls) == 2
    assert pre["error"] == pytest.approx(200e-6, rel=0.01)
    assert ring(pre["vctrl"]) == pytest.approx(TARGET_HZ, rel=1e-9)


def test_a_reading_while_vring_still_moves_does_not_count():
    read, calls = reader(lambda vctrl: TARGET_HZ, drifts=[1e-4, 2e-6])
    pre = spread_runs(read)
    assert pre["runs"] == 2
    # 0.1 mV through 8 GHz/V is 267 ppm, over the 100 ppm allowed; the next run starts from the settled level
    assert calls[1] == (0.40, 0.395)


def test_vring_that_never_settles_fails():
    read, _ = reader(lambda vctrl: TARGET_HZ, drifts=[1e-4] * 3)
    with pytest.raises(measure.MeasurementError, match="vring drifting 267 ppm"):
        spread_runs(read, runs=3)
