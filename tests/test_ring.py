import numpy as np
import pytest

from ringphase import measure, ring


def test_nearest_band_takes_the_closest_frequency_either_side():
    assert ring.nearest_band({10: 3.2e9, 11: 2.95e9, 12: 2.7e9}) == 11
    assert ring.nearest_band({12: 2.7e9, 11: 3.06e9, 10: 3.2e9}) == 11


def test_nearest_band_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        ring.nearest_band({})


def test_fitted_gain_is_the_slope_at_the_level():
    levels = np.array([0.3, 0.35, 0.4, 0.45, 0.5])
    freqs = 3e9 + 6e9 * (levels - 0.4) - 4e9 * (levels - 0.4) ** 2
    f_poly, i_poly = ring.fit_polynomials(levels, freqs, 1e-3 * levels)
    assert ring.gain_at(f_poly, 0.4) == pytest.approx(6e9, rel=1e-6)
    assert ring.gain_at(f_poly, 0.45) == pytest.approx(6e9 - 0.4e9, rel=1e-6)
    assert np.polyval(i_poly, 0.4) == pytest.approx(0.4e-3)


def test_fit_with_too_few_levels_fails():
    with pytest.raises(measure.MeasurementError):
        ring.fit_polynomials([0.4, 0.45], [3e9, 3.3e9], [1e-3, 1.1e-3])


def test_ring_kick_starts_half_the_nodes_high():
    line = ring.ring_kick(0.42)
    assert "v(p0)=0 " in line and "v(p4)=0.4200" in line
