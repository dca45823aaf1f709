import math
from fractions import Fraction

import numpy as np
import pytest

from ringphase import flying_adder as fa
from ringphase import measure
from ringphase.measure import MeasurementError

F_RING = 3.0e9
# with the ring at 1/8 Hz a phase step is 1 s, so every ideal edge time is an integer
UNIT_RING = 0.125
PERIOD_BITS = (1 << fa.LFSR_LENGTH) - 1


def pattern_picks(w):
    return 64 // math.gcd(w, 64)


def whole_patterns(w, patterns=3):
    """Edges whose first and last rising edges lie whole accumulator patterns apart."""
    return 2 * patterns * pattern_picks(w) + 1


# UNDITHERED

def test_ideal_tie_is_the_grids_share_for_every_code():
    for w in fa.CODES:
        edges = fa.adder_edges(w, UNIT_RING, whole_patterns(w))
        tie = measure.peak_to_peak(fa.interval_error(edges))
        # the same figure as inherent_tie_pp, which takes two patterns from x = 0
        assert tie == pytest.approx((8 - math.gcd(w, 8)) / 8, abs=1e-9)
        assert tie == pytest.approx(measure.inherent_tie_pp(w), abs=1e-9)
        at_speed = measure.peak_to_peak(fa.interval_error(fa.adder_edges(w, F_RING, whole_patterns(w))))
        assert at_speed == pytest.approx((8 - math.gcd(w, 8)) / 8 / (8 * F_RING), abs=1e-18)


def test_average_frequency_is_the_ring_times_32_over_w_to_the_last_digit():
    offsets = np.array([1.5, -0.7, 0.2, 2.9, -3.1, 0.0, 1.1, -1.9]) * 1e-12
    for w in fa.CODES:
        exact = float(Fraction(F_RING) * 32 / w)
        assert fa.average_frequency(fa.adder_edges(w, F_RING, whole_patterns(w))) == exact
        assert fa.average_frequency(fa.adder_edges(w, F_RING, whole_patterns(w), offsets)) == exact
    # five periods that end a quarter step early read fast
    assert fa.average_frequency(fa.adder_edges(41, F_RING, 11)) == float(Fraction(F_RING) * 5 * 8 / 51)


def test_an_offset_on_one_phase_moves_the_tie_where_that_phase_is_picked():
    offsets = np.zeros(8)
    offsets[3] = 2.0e-12
    ideal = fa.interval_error(fa.adder_edges(44, F_RING, 64))
    moved_edges = fa.adder_edges(44, F_RING, 64, offsets)
    moved = fa.interval_error(moved_edges)
    shift = np.where(moved_edges.picks == 3, 2.0e-12, 0.0)
    assert np.any(moved_edges.picks == 3) and not np.all(moved_edges.picks == 3)
    np.testing.assert_allclose(moved - ideal, shift - np.mean(shift), atol=1e-18)


def fourier_lines(w, f_ring):
    """Line powers of the ideal fa_out from one period's Fourier series, with their frequencies."""
    picks = pattern_picks(w)
    step = 1 / (8 * f_ring)
    times = measure.flying_adder_edge_steps(w, picks) * step
    period = picks * w / 8 * step
    signs = np.where(np.arange(picks) % 2 == 0, 2.0, -2.0)
    lines = {}
    for harmonic in range(1, int(2 * period * measure.flying_adder_frequency(f_ring, w)) + 1):
        derivative = np.sum(signs * np.exp(-2j * np.pi * harmonic * times / period)) / period
        lines[harmonic / period] = 2 * abs(derivative / (2j * np.pi * harmonic / period)) ** 2
    return lines


@pytest.mark.parametrize("w", [41, 46, 53, 63])
def test_undithered_spurs_lie_on_the_patterns_lines_at_their_series_level(w):
    edges = fa.adder_edges(w, F_RING, fa.SEGMENTS * fa.SEGMENT_EDGES)
    f_av = measure.flying_adder_frequency(F_RING, w)
    spec = fa.spectrum(edges, 2 * f_av)
    carrier = fa.carrier(spec, f_av)
    period = pattern_picks(w) * w / 8 / (8 * F_RING)

    # every local peak within 80 dB of the carrier sits on a multiple of 1 / pattern
    relative = spec.line / carrier
    peaks = np.flatnonzero((relative[1:-1] > 1e-8) & (relative[1:-1] >= relative[:-2]) & (relative[1:-1] >= relative[2:])) + 1
    peaks = peaks[spec.frequency[peaks] > fa.GUARD_BINS * spec.bin_width]
    assert peaks.size >= 2
    harmonic = spec.frequency[peaks] * period
    assert np.all(np.abs(spec.frequency[peaks] - np.round(harmonic) / period) <= spec.bin_width)

    lines = fourier_lines(w, F_RING)
    assert carrier == pytest.approx(lines[min(lines, key=lambda f: abs(f - f_av))], rel=0.01)
    in_band = {f: power for f, power in lines.items()
               if fa.GUARD_BINS * spec.bin_width < f < 2 * f_av - fa.GUARD_BINS * spec.bin_width and abs(f - f_av) > 1e6}
    worst = max(in_band, key=in_band.get)
    spur, spur_hz = fa.largest_spur(spec, f_av)
    assert spur_hz == pytest.approx(worst, abs=spec.bin_width)
    assert spur == pytest.approx(10 * np.log10(in_band[worst] / carrier), abs=0.1)


def test_square_wave_carrier_holds_the_fundamentals_power_and_no_spur():
    # w = 40 is a plain square wave at f_ring / 1.25
    spec = fa.spectrum(fa.adder_edges(40, F_RING, 2 * fa.SEGMENT_EDGES), 2 * 2.4e9)
    assert fa.carrier(spec, 2.4e9) == pytest.approx(8 / np.pi ** 2, rel=0.005)
    assert fa.largest_spur(spec, 2.4e9)[0] < -85


def test_dithered_floor_of_a_known_random_delay():
    # w = 40 from x = 4 with three bits: x[2:0] + r carries when r >= 4, so each edge is late
    # by one step or not, with even odds and independently of the others
    w, x0 = 40, 4
    f_av = measure.flying_adder_frequency(F_RING, w)
    step = 1 / (8 * F_RING)
    edges = fa.adder_edges(w, F_RING, fa.SEGMENTS * fa.SEGMENT_EDGES, mode="phase", bits=3, x0=x0)
    late = np.diff(edges.steps) - 5
    assert set(np.unique(late)) == {-1, 0, 1}
    spec = fa.spectrum(edges, 2 * f_av)
    carrier = fa.carrier(spec, f_av)
    assert carrier == pytest.approx(8 / np.pi ** 2 * np.cos(np.pi * f_av * step) ** 2, rel=0.02)

    near = (np.abs(spec.frequency - f_av) < 0.2 * f_av) & (np.abs(spec.frequency - f_av) > fa.GUARD_BINS * spec.bin_width)
    f = spec.frequency[near]
    expected = 16 * f_av * np.sin(np.pi * f * step) ** 2 / (2 * np.pi * f) ** 2
    assert 10 * np.log10(np.mean(spec.density[near] / expected)) == pytest.approx(0, abs=0.3)


# WORST PICKS

def square_spectrum(levels):
    """A spectrum with a carrier at 1 GHz and lines at the given (Hz, dBc) on 1 MHz bins."""
    frequency = np.arange(0, 2.5e9, 1e6)
    line = np.full(frequency.size, 1e-12)
    line[1000] = 0.8
    for hz, dbc in levels:
        line[int(round(hz / 1e6))] = 0.8 * 10 ** (dbc / 10)
    return fa.Spectrum(frequency, line, line / 1e6, 2e6, 1e6)


def test_largest_spur_in_either_order_and_never_the_carrier_or_its_harmonic():
    for levels in (((0.6e9, -30), (1.4e9, -40)), ((0.6e9, -40), (1.4e9, -30))):
        spur, hz = fa.largest_spur(square_spectrum(levels), 1e9)
        expected = max(levels, key=lambda level: level[1])
        assert spur == pytest.approx(-30) and hz == pytest.approx(expected[0])
    # inside the carrier's lobe and at the second harmonic nothing counts
    spur, hz = fa.largest_spur(square_spectrum(((1.003e9, -3), (2.0e9, -6), (0.3e9, -50))), 1e9)
    assert hz == pytest.approx(0.3e9) and spur == pytest.approx(-50)


def test_shortest_and_longest_period_in_either_order():
    for steps, order in (([0, 5, 10, 16, 22], (10, 12)), ([0, 6, 12, 17, 22], (12, 10))):
        edges = fa.Edges(44, UNIT_RING, np.zeros(8), "none", 0, 1, 0, np.array(steps) % 8, np.array(steps))
        assert fa.output_periods(edges) == (10.0, 12.0)
        assert np.diff(edges.times[0::2]).tolist() == list(order)
        assert fa.turns(edges) == (5, 6)


# DITHER

def test_lfsr_visits_every_state_once_a_period():
    states = fa.lfsr_states(PERIOD_BITS + 1)
    assert states[0] == fa.LFSR_SEED and states[-1] == fa.LFSR_SEED
    assert np.unique(states[:-1]).size == PERIOD_BITS
    assert np.all(states > 0)

    # its bits follow s[n + 17] = s[n + 3] xor s[n]
    bits = ((fa.lfsr_values(2000)[:, None] >> np.arange(3)) & 1).ravel()
    assert np.array_equal(bits[17:], bits[3:-14] ^ bits[:-17])


def test_dither_mean_and_range_over_a_whole_period():
    for bits in (1, 2, 3):
        r = fa.dither("phase", bits, PERIOD_BITS)
        top = (1 << bits) - 1
        assert r.min() == 0 and r.max() == top
        # every value comes 2^(17 - bits) times a period, and 0 once less
        assert Fraction(int(r.sum()), PERIOD_BITS) == Fraction(2 ** 16 * top, PERIOD_BITS)
        counts = np.bincount(r)
        assert counts[0] == 2 ** (17 - bits) - 1 and np.all(counts[1:] == 2 ** (17 - bits))

        increments = np.diff(fa.dither("frequency", bits, PERIOD_BITS), prepend=0)
        assert increments.min() == -top and increments.max() == top
        # 1 - z^-1 sums to the last value, so its mean falls as one over the length
        assert increments.sum() == r[-1]
        assert abs(increments[1:].mean()) <= top / (PERIOD_BITS - 1)


def test_frequency_dither_shaped_by_one_less_z_picks_as_phase_dither_does():
    for w in (41, 44, 63):
        for bits in (1, 2, 3):
            phase = fa.adder_edges(w, F_RING, 500, mode="phase", bits=bits)
            frequency = fa.adder_edges(w, F_RING, 500, mode="frequency", bits=bits)
            assert np.array_equal(phase.picks, frequency.picks)
            assert np.array_equal(phase.steps, frequency.steps)


def test_dither_leaves_codes_with_no_low_bits_alone_and_widens_the_tie_of_the_others():
    for bits in (1, 2, 3):
        assert np.array_equal(fa.adder_edges(48, F_RING, 200, mode="phase", bits=bits).steps,
                              fa.adder_edges(48, F_RING, 200).steps)
    ideal = measure.peak_to_peak(fa.interval_error(fa.adder_edges(41, UNIT_RING, 4096)))
    dithered = measure.peak_to_peak(fa.interval_error(fa.adder_edges(41, UNIT_RING, 4096, mode="phase", bits=3)))
    assert ideal == pytest.approx(7 / 8, abs=1e-9) and dithered == pytest.approx(7 / 4, abs=1e-9)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("offsets, match", [
    (np.zeros(7), "8 finite"),
    ([], "8 finite"),
    ([0, 0, 0, np.nan, 0, 0, 0, 0], "8 finite"),
    ([0, 0, 0, 2.5, 0, 0, 0, 0], "step"),
    ("0 0 0 0 0 0 0 0", "8 finite"),
])
def test_garbled_offsets_fail(offsets, match):
    with pytest.raises(MeasurementError, match=match):
        fa.adder_edges(44, F_RING, 64, offsets)


@pytest.mark.parametrize("arguments, match", [
    (dict(w=39), "40 to 63"),
    (dict(w=64), "40 to 63"),
    (dict(w=44.5), "40 to 63"),
    (dict(count=0), "positive integer"),
    (dict(mode="sigma", bits=1), "mode"),
    (dict(mode="phase", bits=0), "1 to 3"),
    (dict(mode="phase", bits=4), "1 to 3"),
    (dict(mode="none", bits=2), "no bits"),
    (dict(mode="phase", bits=1, seed=0), "seed"),
    (dict(mode="phase", bits=1, seed=1 << 17), "seed"),
    (dict(f_ring=float("nan")), "f_ring"),
])
def test_garbled_settings_fail(arguments, match):
    settings = dict(w=44, f_ring=F_RING, count=64)
    settings.update(arguments)
    with pytest.raises(MeasurementError, match=match):
        fa.adder_edges(**settings)


def test_too_few_edges_or_a_dither_of_the_wrong_shape_fails():
    with pytest.raises(MeasurementError, match="at least 4096"):
        fa.spectrum(fa.adder_edges(44, F_RING, 4000), 5e9)
    with pytest.raises(MeasurementError, match="even integer"):
        fa.spectrum(fa.adder_edges(44, F_RING, 4000), 5e9, segment_edges=1001)
    with pytest.raises(MeasurementError, match="does not reach"):
        fa.largest_spur(fa.spectrum(fa.adder_edges(44, F_RING, 4096), 1e9), 2.18e9)
    with pytest.raises(MeasurementError, match="no whole fa_out period"):
        fa.average_frequency(fa.adder_edges(44, F_RING, 2))
    with pytest.raises(MeasurementError, match="one a pick"):
        measure.flying_adder_picks(44, 4, 0, np.array([0.5, 0, 0, 0]))
    with pytest.raises(MeasurementError, match="one a pick"):
        measure.flying_adder_edge_steps(44, 4, 0, np.array([1, 2, 3]))
