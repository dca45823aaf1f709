import numpy as np
import pytest

from ringphase import codes


def test_bits_are_msb_first():
    assert codes.bits(12, 4) == [1, 1, 0, 0]
    assert codes.tie(10, 4) == "vdd 0 vdd 0"
    assert codes.tie(1, 5) == "0 0 0 0 vdd"


@pytest.mark.parametrize("unit, code", [(2.0e-6, 10), (1.28e-6, 4), (2.48e-6, 14), (0.5e-6, 0), (10e-6, 31),
                                        (1.33e-6, 4), (1.35e-6, 5), (2.72e-6, 16), (4.50e-6, 31), (4.40e-6, 30)])
def test_trim_code_follows_the_unit_law(unit, code):
    assert codes.trim_code(codes.UNIT_KV_TARGET / unit) == code


def test_trimmed_loop_gain_stays_within_ten_percent_over_the_trim_range():
    top = codes.UNIT_BASE_A + codes.UNIT_STEP_A * codes.TRIM_MAX
    for kv in np.linspace(codes.UNIT_KV_TARGET / top, codes.UNIT_KV_TARGET / codes.UNIT_BASE_A, 80):
        unit = codes.UNIT_BASE_A + codes.UNIT_STEP_A * codes.trim_code(kv)
        assert abs(unit * kv / codes.UNIT_KV_TARGET - 1) <= 0.10


def test_trim_limits_split_the_codes_at_their_midpoints():
    limits = codes.trim_limits()
    assert len(limits) == codes.TRIM_MAX == 31
    assert limits[0] == 864 and limits[14] == 293 and limits[-1] == 167
    assert all(high > low for high, low in zip(limits, limits[1:]))
    for t, limit in enumerate(limits):
        # Kv from the count product, as the logic reads it
        for product, above in ((limit - 1, True), (limit, False)):
            kv = product * codes.F_REF_HZ / codes.KV_COUNT_CYCLES / codes.KV_SPAN_V
            # At t = 17 a product of 256 gives exactly 2.9 uA, midway between two codes, where either is right.
            if (t, product) == (17, 256):
                assert codes.trim_code(kv) in (17, 18)
                continue
            assert (codes.trim_code(kv) > t) == above, (t, product)


def test_trim_headroom_is_the_least_distance_to_either_end():
    assert codes.trim_headroom([8, 12, 15, 16, 20]) == 8
    assert codes.trim_headroom([20, 16, 8, 12, 27]) == 4
    assert codes.trim_headroom([27, 8, 12, 16, 20]) == 4
    assert codes.trim_headroom([2, 29]) == 2
    assert codes.trim_headroom([29, 2]) == 2
    assert codes.trim_headroom([10, 0]) == 0
    assert codes.trim_headroom([31, 10]) == 0
    assert codes.trim_headroom(np.array([15, 16])) == 15


@pytest.mark.parametrize("trims", [[], [8, 32], [8, -1], [8, 15.0], [8, None], ["8"], [True]])
def test_trim_headroom_refuses_codes_outside_the_range(trims):
    with pytest.raises(ValueError):
        codes.trim_headroom(trims)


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
