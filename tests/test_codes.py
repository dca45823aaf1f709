import numpy as np
import pytest

from ringphase import codes


def test_bits_are_msb_first():
    assert codes.bits(12, 4) == [1, 1, 0, 0]
    assert codes.tie(10, 4) == "vdd 0 vdd 0"
    assert codes.tie(1, 5) == "0 0 0 0 vdd"


@pytest.mark.parametrize("kv, code", [(6.875e9, 10), (10.56e9, 4), (5.5e9, 14), (27.5e9, 0), (1.375e9, 15)])
def test_trim_code_follows_the_unit_law(kv, code):
    assert codes.trim_code(kv) == code


def test_trimmed_loop_gain_stays_within_ten_percent_over_the_trim_range():
    for kv in np.linspace(5.3e9, 17.1e9, 80):
        unit = codes.UNIT_BASE_A + codes.UNIT_STEP_A * codes.trim_code(kv)
        assert abs(unit * kv / codes.UNIT_KV_TARGET - 1) <= 0.10


def test_pump_current_is_n_units():
    assert codes.pump_current_a(12, 10) == pytest.approx(12 * 2.0e-6)
    assert codes.pump_current_a(12, 0) == pytest.approx(12 * 0.8e-6)


def test_trim_code_refuses_a_gain_that_is_not_positive():
    with pytest.raises(ValueError):
        codes.trim_code(0.0)
    with pytest.raises(ValueError):
        codes.trim_code(float("nan"))


def test_window_and_vmid_follow_the_supply():
    class Supply:
        vdd = 0.665
    low, high = codes.window(Supply)
    assert (low, high) == pytest.approx((0.25, 0.515))
    assert codes.vmid(Supply) == pytest.approx(0.3825)
