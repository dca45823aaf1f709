import dataclasses

import numpy as np
import pytest

from ringphase.loop_model import (
    LoopParameters, ModelError, closed_loop_bandwidth_hz, continuous_step_response, crossover_hz,
    filter_impedance, open_loop_gain, phase_margin_deg, phase_step_response,
)

LOCKED = dict(vctrl_v=0.40, c1_v=0.40, vring_v=0.40, phase_error_s=0.0)


def first_cut(rfac=1.0, cfac=1.0, **changes):
    """First-cut filter with Icp x Kv / N = 2 uA x 5 GHz/V at N = 12, 100 MHz vring pole."""
    values = dict(n=12, icp_a=12 * 2e-6, r1_ohm=3.0e3 * rfac, c1_f=70e-12 * cfac, c2_f=1.5e-12 * cfac,
                  kv_hz_per_v=5e9, reg_pole_hz=100e6)
    values.update(changes)
    return LoopParameters(**values)


def closed_form_margin_deg(p, f_hz):
    """Type-II loop: -180 deg, the zero, the C2 pole, the vring pole and the delay."""
    w = 2 * np.pi * f_hz
    tz = p.r1_ohm * p.c1_f
    tp = tz * p.c2_f / (p.c1_f + p.c2_f)
    return np.degrees(np.arctan(w * tz) - np.arctan(w * tp) - np.arctan(w / (2 * np.pi * p.reg_pole_hz))
                      - w * p.sampling_delay_s)


# CONTINUOUS TIME

def test_filter_impedance_is_r1_between_zero_and_pole():
    p = first_cut()
    assert abs(filter_impedance(p, 2j * np.pi * 5e6)) == pytest.approx(3.0e3, rel=0.03)
    assert abs(filter_impedance(p, 2j * np.pi * 1e3)) == pytest.approx(1 / (2 * np.pi * 1e3 * 71.5e-12), rel=0.01)


def test_first_cut_crossover_and_margin_match_the_closed_form():
    p = first_cut()
    fc = crossover_hz(p)
    # R1 Icp Kv / (2 pi N) = 4.77 MHz above the zero
    assert fc == pytest.approx(4.7e6, rel=0.03)
    assert abs(open_loop_gain(p, fc)) == pytest.approx(1.0, rel=1e-9)
    assert phase_margin_deg(p) == pytest.approx(closed_form_margin_deg(p, fc), abs=1e-6)


def test_first_cut_spread_over_passives():
    margins, bandwidths = [], []
    for rfac in (0.8, 1.0, 1.2):
        for cfac in (0.8, 1.0, 1.2):
            p = first_cut(rfac, cfac)
            margins.append(phase_margin_deg(p))
            bandwidths.append(closed_loop_bandwidth_hz(p) / 1e6)
    # the model gives 64.1 to 67.6 deg and 5.5 to 9.1 MHz
    assert 63 <= min(margins) and max(margins) <= 68
    assert 4.9 <= min(bandwidths) and max(bandwidths) <= 10.2


def test_doubling_icp_doubles_the_crossover_above_the_zero():
    base = crossover_hz(first_cut())
    assert crossover_hz(first_cut(icp_a=48e-6)) / base == pytest.approx(2.0, abs=0.15)
    assert crossover_hz(first_cut(icp_a=12e-6)) / base == pytest.approx(0.5, abs=0.05)


def test_r1_a_decade_low_drops_the_margin_below_55_deg():
    assert phase_margin_deg(first_cut()) > 60
    assert phase_margin_deg(first_cut(r1_ohm=300.0)) < 55


def test_delay_and_vring_pole_each_take_margin():
    full = phase_margin_deg(first_cut())
    assert phase_margin_deg(first_cut(sampling_delay_s=0.0)) > full + 2
    assert phase_margin_deg(first_cut(reg_pole_hz=1e12)) > full + 2


def test_bandwidth_lies_above_the_crossover():
    p = first_cut()
    assert crossover_hz(p) < closed_loop_bandwidth_hz(p) < 3 * crossover_hz(p)


# CYCLE BY CYCLE

def test_small_step_matches_the_continuous_loop_at_low_bandwidth():
    # a tenth of the pump current and R1 up by sqrt(10) keep the margin near 70 deg at 2 MHz
    p = first_cut(icp_a=2.4e-6, r1_ohm=3.0e3 * np.sqrt(10))
    assert closed_loop_bandwidth_hz(p) < p.f_ref_hz / 100
    step = 5e-12
    cycles = 400
    discrete = phase_step_response(p, LOCKED, step, cycles)
    # edge 0 takes the whole step, so the continuous step is half a period ahead of it
    continuous = continuous_step_response(p, step, (np.arange(cycles) + 0.5) * p.t_ref_s)
    assert np.max(np.abs(discrete - continuous)) < 0.03 * step
    assert np.min(discrete) < -0.02 * step


def test_positive_step_makes_the_feedback_lag_then_settles():
    errors = phase_step_response(first_cut(), LOCKED, 10e-12, 300)
    assert errors[0] == pytest.approx(10e-12, abs=1e-16)
    assert 0 < errors[1] < errors[0]
    assert abs(errors[-1]) < 0.01e-12


def test_negative_step_makes_the_feedback_lead():
    errors = phase_step_response(first_cut(), LOCKED, -10e-12, 40)
    assert errors[0] == pytest.approx(-10e-12, abs=1e-16)
    assert errors[0] < errors[1] < 0


def test_state_error_carries_into_the_response():
    state = dict(LOCKED, phase_error_s=3e-12)
    errors = phase_step_response(first_cut(), state, 10e-12, 5)
    assert errors[0] == pytest.approx(13e-12, abs=1e-16)


def test_frequency_offset_pulls_the_phase_before_the_loop_answers():
    fast = phase_step_response(first_cut(), dict(LOCKED, f_offset_hz=3e6), 0.0, 3)
    # 3 MHz on 3 GHz is 1000 ppm, 4 fs a ps, so 4 ps a reference period less what the loop has corrected
    assert -4.1e-12 < fast[1] < -3e-12


def test_leakage_settles_at_tref_x_leak_over_icp():
    p = first_cut(leak_a=-20e-9)
    errors = phase_step_response(p, LOCKED, 0.0, 400)
    assert errors[-1] == pytest.approx(4e-9 * 20e-9 / 24e-6, rel=0.01)


def test_quadratic_ring_follows_its_own_slope():
    poly = np.polyfit([0.3, 0.4, 0.5], [2.5e9, 3.0e9, 3.4e9], 2)
    slope = np.polyval(np.polyder(poly), 0.4)
    quadratic = phase_step_response(first_cut(ring_poly_hz=tuple(poly), kv_hz_per_v=slope), LOCKED, 2e-12, 60)
    linear = phase_step_response(first_cut(kv_hz_per_v=slope), LOCKED, 2e-12, 60)
    assert np.max(np.abs(quadratic - linear)) < 0.02 * 2e-12
    half = phase_step_response(first_cut(kv_hz_per_v=slope / 2), LOCKED, 2e-12, 60)
    assert np.max(np.abs(half - linear)) > 0.1 * 2e-12


# GARBLED INPUT

@pytest.mark.parametrize("change", [
    dict(c1_f=-70e-12), dict(c2_f=0.0), dict(r1_ohm=float("nan")), dict(n=9), dict(n=15), dict(n=12.5),
    dict(icp_a=-1e-6), dict(kv_hz_per_v=0.0), dict(sampling_delay_s=-1e-9), dict(ring_poly_hz=(1.0,)),
])
def test_garbled_parameters_raise(change):
    with pytest.raises(ModelError):
        first_cut(**change)


def test_parameters_are_checked_on_replace():
    with pytest.raises(ModelError):
        dataclasses.replace(first_cut(), c1_f=-1e-12)


@pytest.mark.parametrize("state", [
    dict(vctrl_v=0.4, c1_v=0.4, vring_v=0.4),
    dict(LOCKED, vring_v=float("nan")),
    dict(LOCKED, phase_error_s=2e-9),
    dict(LOCKED, lead_s=5e-9),
])
def test_garbled_state_raises(state):
    with pytest.raises(ModelError):
        phase_step_response(first_cut(), state, 10e-12, 10)


def test_step_too_large_or_no_cycles_raise():
    with pytest.raises(ModelError):
        phase_step_response(first_cut(), LOCKED, 1.5e-9, 10)
    with pytest.raises(ModelError):
        phase_step_response(first_cut(), LOCKED, 10e-12, 0)


def test_long_run_holds_lock_down_to_rounding():
    # once settled the edges coincide to rounding, where the edge search must still find them
    errors = phase_step_response(first_cut(), dict(LOCKED, phase_error_s=200e-12), 0.0, 2000)
    assert errors[0] == pytest.approx(200e-12, abs=1e-16)
    assert np.all(np.isfinite(errors))
    assert abs(errors[-1]) < 1e-15
