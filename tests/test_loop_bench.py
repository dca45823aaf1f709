import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from ringphase import measure  # noqa: E402


def test_pwl_clock_crosses_mid_supply_on_the_given_times():
    times = [1e-9, 5e-9, 9e-9 - 10e-12]
    text = loop.pwl_clock(times, 0.7)
    values = [float(x) for x in text[4:-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises == pytest.approx(times, abs=1e-15)
    assert falls == pytest.approx(np.array(times) + loop.T_REF_S / 2, abs=1e-15)


# MODEL AGREEMENT

def model_parameters():
    from ringphase.loop_model import LoopParameters
    return LoopParameters(n=12, icp_a=15e-6, r1_ohm=3.0e3, c1_f=70e-12, c2_f=1.5e-12, kv_hz_per_v=8e9,
                          reg_pole_hz=400e6)


def locked_run(scale=1.0, static=-8e-12, cycles=60):
    """A run that answers the step exactly as the model does with the run's own static error, scaled."""
    import dataclasses
    from ringphase import settling
    from ringphase.loop_model import phase_step_response
    params = model_parameters()
    state = dict(vctrl_v=0.394, c1_v=0.394, vring_v=0.394, phase_error_s=static, lead_s=loop.T_REF_S / 4)
    offset = settling.offset_current_a(params.icp_a, static, loop.T_REF_S)
    model = phase_step_response(dataclasses.replace(params, leak_a=offset), state, loop.PHASE_STEP_S, cycles)
    response = static + scale * (model - static)
    return params, dict(static_s=static, state=state, response=response), cycles


def test_model_agrees_with_a_run_that_follows_it():
    params, lock, cycles = locked_run()
    figures, _ = loop.model_agreement(params, lock, cycles)
    assert figures["model_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["model_offset_na"] == pytest.approx(30.0, rel=1e-6)


def test_model_agreement_sees_a_run_with_half_or_twice_the_response():
    for scale, share in ((0.5, 50.0), (1.5, 50.0)):
        params, lock, cycles = locked_run(scale)
        figures, _ = loop.model_agreement(params, lock, cycles)
        assert figures["model_err_pct"] == pytest.approx(share, rel=1e-3)


def test_model_agreement_fails_on_a_short_run():
    params, lock, cycles = locked_run()
    lock["response"] = lock["response"][:-1]
    with pytest.raises(Exception):
        loop.model_agreement(params, lock, cycles)


def test_reference_edges_after_the_step_come_earlier():
    times = 1e-9 + loop.T_REF_S * np.arange(6)
    times[3:] -= loop.PHASE_STEP_S
    text = loop.pwl_clock(list(times), 0.7)
    values = [float(x) for x in text[4:-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    rises = measure.crossings(t, v, 0.35, "rise")
    assert np.diff(rises) == pytest.approx([loop.T_REF_S] * 2 + [loop.T_REF_S - loop.PHASE_STEP_S]
                                           + [loop.T_REF_S] * 2, abs=1e-15)

