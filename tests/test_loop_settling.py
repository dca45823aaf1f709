import numpy as np
import pytest

from ringphase import settling
from ringphase.loop_model import LoopParameters
from ringphase.measure import MeasurementError

T_REF = 4e-9


def loop(**changes):
    values = dict(n=12, icp_a=12 * 2e-6, r1_ohm=3.0e3, c1_f=70e-12, c2_f=1.5e-12, kv_hz_per_v=5e9,
                  reg_pole_hz=100e6)
    values.update(changes)
    return LoopParameters(**values)


# RUN LENGTH

def test_slowest_pole_sits_near_the_filter_zero_for_a_wide_loop():
    # well above the zero the slow closed-loop pole tends to 1 / (R1 C1)
    p = loop(icp_a=12 * 20e-6)
    assert settling.slowest_time_constant_s(p) == pytest.approx(3.0e3 * 70e-12, rel=0.1)


def test_slowest_pole_matches_the_second_order_loop():
    # no delay, no vring pole and almost no C2: s^2 + (Icp Kv R1 / N) s + Icp Kv / (N C1) = 0
    p = loop(sampling_delay_s=0.0, reg_pole_hz=1e13, c2_f=1e-16)
    gain = p.icp_a * p.kv_hz_per_v / p.n
    roots = np.roots([1.0, gain * p.r1_ohm, gain / p.c1_f])
    assert settling.slowest_time_constant_s(p) == pytest.approx(1 / np.min(-roots.real), rel=1e-3)
    halved = loop(sampling_delay_s=0.0, reg_pole_hz=1e13, c2_f=1e-16, icp_a=p.icp_a / 1.5)
    assert settling.slowest_time_constant_s(halved) != pytest.approx(settling.slowest_time_constant_s(p), rel=0.1)


def test_cycles_span_the_time_constants_or_the_minimum():
    assert settling.cycles_for(6, 272e-9, T_REF, 100) == 408
    assert settling.cycles_for(6, 20e-9, T_REF, 100) == 100
    with pytest.raises(MeasurementError):
        settling.cycles_for(6, -1e-9, T_REF)


# DRIFT

def test_slope_recovers_a_ramp_and_its_sign():
    cycles = np.arange(32)
    assert settling.slope_per_cycle(-8e-12 + 0.04e-12 * cycles) == pytest.approx(0.04e-12, rel=1e-9)
    assert settling.slope_per_cycle(3e-12 - 0.5e-12 * cycles) == pytest.approx(-0.5e-12, rel=1e-9)


def test_slope_needs_two_finite_errors():
    with pytest.raises(MeasurementError):
        settling.slope_per_cycle([1e-12])
    with pytest.raises(MeasurementError):
        settling.slope_per_cycle([1e-12, np.nan, 2e-12])


# STEP STATE AND COMPARISON

def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.40, 0.42, 0.41])
    assert settling.sample(time, wave, 0.5e-9) == pytest.approx(0.41)
    with pytest.raises(MeasurementError):
        settling.sample(time, wave, 3e-9)


def step_run(step_index=40, cycles=60):
    refs = 1e-9 + T_REF * np.arange(cycles)
    errors = np.where(np.arange(cycles) < step_index, -8e-12, 72e-12 * 0.9 ** (np.arange(cycles) - step_index))
    return refs, errors


def test_step_window_splits_at_the_stepped_edge():
    refs, errors = step_run()
    before, after = settling.step_window(refs, errors, refs[40] + 0.3e-12, 32, 20)
    assert before.size == 32 and np.all(before == -8e-12)
    assert after.size == 20 and after[0] == pytest.approx(72e-12)


def test_step_window_fails_on_a_missing_cycle_or_too_few():
    refs, errors = step_run()
    keep = np.arange(refs.size) != 45
    with pytest.raises(MeasurementError):
        settling.step_window(refs[keep], errors[keep], refs[40], 32, 15)
    with pytest.raises(MeasurementError):
        settling.step_window(refs, errors, refs[40], 41, 10)
    with pytest.raises(MeasurementError):
        settling.step_window(refs, errors, refs[40], 32, 21)
    with pytest.raises(MeasurementError):
        settling.step_window(refs, errors, refs[40] + T_REF / 2, 32, 10)


def test_offset_current_holds_the_static_error():
    # fb leading by 8 ps with 15 uA needs 30 nA into vctrl
    assert settling.offset_current_a(15e-6, -8e-12, T_REF) == pytest.approx(30e-9)
    assert settling.offset_current_a(15e-6, 8e-12, T_REF) == pytest.approx(-30e-9)


def test_agreement_is_the_worst_cycle_over_the_step():
    run = np.array([80e-12, 60e-12, 30e-12, 10e-12])
    model = np.array([80e-12, 52e-12, 33e-12, 10e-12])
    assert settling.agreement_pct(model, run, 80e-12) == pytest.approx(10.0)
    assert settling.agreement_pct(run, model, -80e-12) == pytest.approx(10.0)


def test_agreement_fails_on_unequal_lengths_or_no_step():
    with pytest.raises(MeasurementError):
        settling.agreement_pct([1e-12, 2e-12], [1e-12], 80e-12)
    with pytest.raises(MeasurementError):
        settling.agreement_pct([1e-12], [1e-12], 0.0)


def test_settled_after_finds_the_last_excursion_either_sign():
    errors = np.array([200e-12, -400e-12, 30e-12, -1.5e-12, 0.9e-12, -0.5e-12, 0.2e-12])
    assert settling.settled_after(errors, 1e-12) == 4
    assert settling.settled_after(-errors, 1e-12) == 4
    assert settling.settled_after(errors, 2e-12) == 3


def test_settled_after_fails_when_the_errors_never_settle():
    with pytest.raises(MeasurementError):
        settling.settled_after([5e-12, 4e-12, 3e-12], 1e-12)
    with pytest.raises(MeasurementError):
        settling.settled_after([5e-12, 4e-12, 3e-12], 0.0)
