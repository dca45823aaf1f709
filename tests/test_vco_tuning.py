import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from ringphase import tuning  # noqa: E402
from ringphase.measure import MeasurementError  # noqa: E402

PS = 1e-12
LEVELS = tuning.control_levels(0.70)


def ring_waves(frequency, stop, duty=0.5, resolution=1 * PS, delay=0.0):
    """p0 and p4 as complementary trapezoids; duty moves the falling crossing of p0 - p4."""
    time = np.arange(0.0, stop, resolution)
    phase = ((time - delay) * frequency) % 1.0
    p0 = np.where(phase < duty, 0.6, 0.0)
    p4 = 0.6 - p0
    return time, {"p0": p0, "p4": p4, "vring": np.full_like(time, 0.40), "vctrl": np.full_like(time, 0.39)}


def smooth_ring(frequency, stop, resolution=1 * PS):
    time = np.arange(0.0, stop, resolution)
    p0 = 0.3 + 0.3 * np.sin(2 * np.pi * frequency * time + 0.3)
    return time, {"p0": p0, "p4": 0.6 - p0, "vring": np.full_like(time, 0.40), "vctrl": np.full_like(time, 0.40)}


# SCHEDULE AND SOURCES

def test_levels_are_the_window_ends_and_vmid_with_50_mv_either_side():
    assert tuning.control_levels(0.70) == pytest.approx([0.25, 0.35, 0.40, 0.45, 0.55])


def test_carry_into_the_top_bit_waits_longer_than_a_single_bit_change():
    assert tuning.toggled(15, 16) == 5
    assert tuning.toggled(16, 17) == 1
    assert tuning.settle_after_band(15, 16, True) > tuning.settle_after_band(16, 17, True)
    assert tuning.settle_after_band(16, 17, True) > tuning.settle_after_band(16, 17, False)


def test_level_schedule_keeps_windows_in_order_and_of_the_given_length():
    windows = {band: (band + 1) * 0.1e-9 for band in range(4)}
    segments, stop = tuning.level_schedule(range(4), 0.4, 2, windows, True)
    assert [s["band"] for s in segments] == [0, 1, 2, 3]
    assert segments[0]["start"] == pytest.approx(tuning.SETTLE_START)
    for previous, segment in zip(segments, segments[1:]):
        assert segment["change"] == pytest.approx(previous["stop"])
        assert segment["start"] > segment["change"]
    for segment in segments:
        assert segment["stop"] - segment["start"] == pytest.approx(windows[segment["band"]])
    assert stop == pytest.approx(segments[-1]["stop"])


def test_sources_step_only_the_bits_that_change_with_a_20_ps_edge():
    segments = [
        dict(band=15, level=0.4, change=0.0),
        dict(band=16, level=0.4, change=1e-9),
        dict(band=16, level=0.45, change=2e-9),
    ]
    vctrl, bits = tuning.sources(segments, 0.7)
    assert vctrl == [(0.0, 0.4), (2e-9, 0.4), (2e-9 + tuning.EDGE, 0.45)]
    assert bits[0] == [(0.0, 0.7), (1e-9, 0.7), (1e-9 + tuning.EDGE, 0.0)]
    assert bits[4] == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + tuning.EDGE, 0.7)]


def test_period_guess_is_linear_in_the_band_between_the_end_bands():
    probe = {(0, 2): 4e9, (31, 2): 1e9}
    assert tuning.period_guess(probe, 0, 2) == pytest.approx(0.25e-9)
    assert tuning.period_guess(probe, 31, 2) == pytest.approx(1e-9)
    assert tuning.period_guess(probe, 15.5, 2) == pytest.approx(0.625e-9)


def test_deck_drives_the_bits_through_50_ohm_and_vctrl_through_r1():
    segments, stop = tuning.level_schedule([0, 1], 0.4, 2, {0: 1e-9, 1: 1e-9}, True)
    text = tuning.deck("vco tuning", "* models", segments, stop, 6e-12, 0.7, vco.BENCH)
    assert text.startswith("vco tuning\n")
    assert "Rfilter filter vctrl {3k*rfac}" in text
    assert all(f"Rband{b} bit{b} band{b} 50" in text for b in range(5))
    assert "Xphbuf p7" in text and "Xbias ibias vdd ib vdd vdd 0 bias" in text
    assert f"tran 1p {stop:.6e} 0 6e-12" in text
    assert text.rstrip().endswith(".end")


# FREQUENCY OF A WINDOW

def test_whole_periods_give_the_frequency_when_the_duty_is_uneven():
    # a 40 % duty makes half periods wrong by 20 %, so only whole periods pass
    time, wave = ring_waves(2.0e9, 5e-9, duty=0.4)
    difference = wave["p0"] - wave["p4"]
    frequency, used = tuning.segment_frequency(time, difference, 1e-9, 2.9e-9)
    assert frequency == pytest.approx(2.0e9, rel=2e-3)
    assert len(used) % 2 == 1


def test_two_crossings_give_half_a_period():
    time, wave = smooth_ring(1.0e9, 4e-9)
    difference = wave["p0"] - wave["p4"]
    # crossings fall at 0.452, 0.952, 1.452 and 1.952 ns
    frequency, used = tuning.segment_frequency(time, difference, 1.4e-9, 2.0e-9)
    assert len(used) == 2
    assert frequency == pytest.approx(1.0e9, rel=1e-3)


def test_a_window_shorter_than_half_a_period_fails():
    time, wave = smooth_ring(1.0e9, 4e-9)
    difference = wave["p0"] - wave["p4"]
    with pytest.raises(MeasurementError):
        tuning.segment_frequency(time, difference, 1.05e-9, 1.3e-9)


def test_a_stopped_ring_fails():
    time = np.arange(0.0, 4e-9, PS)
    wave = {"p0": np.full_like(time, 0.3), "p4": np.full_like(time, 0.3), "vring": time * 0, "vctrl": time * 0}
    segments = [dict(band=0, index=2, level=0.4, change=0.0, start=1e-9, stop=3e-9)]
    with pytest.raises(MeasurementError, match="band 0"):
        tuning.measure_segments(time, wave, segments)


def test_garbled_waveform_fails():
    time, wave = smooth_ring(1.0e9, 4e-9)
    wave["p4"][100] = np.nan
    segments = [dict(band=0, index=2, level=0.4, change=0.0, start=1e-9, stop=3e-9)]
    with pytest.raises(MeasurementError):
        tuning.measure_segments(time, wave, segments)


def test_segments_read_their_own_frequency_and_supply():
    first_time, first = smooth_ring(3.0e9, 3e-9)
    second_time, second = smooth_ring(1.5e9, 3e-9)
    time = np.concatenate([first_time, second_time + 3e-9])
    wave = {name: np.concatenate([first[name], second[name]]) for name in first}
    wave["vring"][time >= 3e-9] = 0.45
    segments = [
        dict(band=0, index=2, level=0.4, change=0.0, start=1e-9, stop=2.9e-9),
        dict(band=1, index=2, level=0.4, change=3e-9, start=4e-9, stop=5.9e-9),
    ]
    results = tuning.measure_segments(time, wave, segments)
    assert results[0]["f"] == pytest.approx(3.0e9, rel=1e-3)
    assert results[1]["f"] == pytest.approx(1.5e9, rel=1e-3)
    assert results[0]["vring"] == pytest.approx(0.40, abs=1e-3)
    assert results[1]["vring"] == pytest.approx(0.45, abs=1e-3)


# FIGURES

def tuning_table(kv_over_f=2.0):
    """Four bands 10 % apart, frequency exponential in the level."""
    levels = np.array(LEVELS)
    band0 = 3.0e9 * np.exp(kv_over_f * (levels - levels[2]))
    return np.array([band0 / (1 + 0.1 * band) for band in range(4)])


def test_kv_over_f_at_vmid_from_the_two_side_levels():
    found = tuning.band_figures(tuning_table(2.0), LEVELS)
    expected = (np.exp(0.1) - np.exp(-0.1)) / 0.1
    assert found["kv_over_f"] == pytest.approx(np.full(4, expected), rel=1e-9)
    assert expected == pytest.approx(2.0, rel=0.01)
    found = tuning.band_figures(tuning_table(4.0), LEVELS)
    assert found["kv_over_f"] == pytest.approx(np.full(4, 4.0), rel=0.01)


def test_range_takes_the_slowest_bottom_and_the_fastest_top():
    table = tuning_table()
    found = tuning.band_figures(table, LEVELS)
    assert found["f_min"] == pytest.approx(table[3, 0])
    assert found["f_max"] == pytest.approx(table[0, 4])


def banded_table(bottoms, tops):
    """Bands given by their bottom and top, with the three Kv levels between them."""
    return np.array([np.geomspace(bottom, top, 5) for bottom, top in zip(bottoms, tops)])


@pytest.mark.parametrize("bottoms, tops, expected", [
    ([3.0e9, 2.8e9, 2.6e9], [4.2e9, 3.15e9, 3.64e9], 5.0),   # narrow pair first
    ([3.0e9, 2.8e9, 2.6e9], [4.2e9, 3.6e9, 3.0154e9], 7.6929),  # narrow pair last
])
def test_overlap_picks_the_narrowest_pair_whichever_it_is(bottoms, tops, expected):
    found = tuning.band_figures(banded_table(bottoms, tops), LEVELS)
    assert found["overlap_min_pct"] == pytest.approx(expected, rel=1e-4)


def test_overlap_sign_follows_the_gap():
    found = tuning.band_figures(banded_table([3.0e9, 2.8e9], [4.2e9, 2.7e9]), LEVELS)
    assert found["overlap_min_pct"] == pytest.approx(-10.0)


def test_missing_or_misshaped_table_fails():
    table = tuning_table()
    table[1, 2] = np.nan
    with pytest.raises(MeasurementError):
        tuning.band_figures(table, LEVELS)
    with pytest.raises(MeasurementError):
        tuning.band_figures(tuning_table()[:, :4], LEVELS)


def test_side_levels_are_needed_only_where_a_band_reaches_the_range():
    # bands 0 and 1 reach 2.5 to 3.5 GHz; bands 2 and 3 lie wholly below it
    table = banded_table([2.6e9, 2.4e9, 1.0e9, 0.9e9], [3.8e9, 3.3e9, 2.0e9, 1.8e9])
    table[2:, [1, 3]] = np.nan
    found = tuning.band_figures(table, LEVELS)
    assert np.isnan(found["kv_over_f"][2:]).all()
    assert np.isfinite(found["kv_over_f"][:2]).all()
    assert found["f_min"] == pytest.approx(0.9e9)
    table[1, 3] = np.nan
    with pytest.raises(MeasurementError, match="Kv level"):
        tuning.band_figures(table, LEVELS)


def test_reaching_takes_a_band_by_its_span_whichever_end_is_inside():
    bottom = np.array([3.6e9, 3.0e9, 2.0e9, 1.0e9])
    top = np.array([4.5e9, 3.9e9, 2.6e9, 2.4e9])
    assert tuning.reaching(bottom, top).tolist() == [False, True, True, False]


def test_no_band_in_range_fails():
    with pytest.raises(MeasurementError):
        tuning.band_figures(tuning_table() * 10, LEVELS)


# POWER-ON

def phase_waves(frequency, stop, start=0.0, resolution=1 * PS):
    time = np.arange(0.0, stop, resolution)
    wave = {}
    for k in range(8):
        phase = ((time - start) * frequency - k / 8) % 1.0
        wave[f"p{k}"] = np.where((time > start) & (phase < 0.5), 0.5, 0.0)
    return time, wave


def test_first_full_cycle_is_found_after_the_start():
    time, wave = phase_waves(2e9, 10e-9, start=3e-9)
    first = vco.first_full_cycle(time, wave["p0"], 0.5)
    assert first == pytest.approx(3.5e-9, abs=2 * PS)


def test_a_ring_latched_in_common_mode_has_no_full_cycle():
    time = np.arange(0.0, 10e-9, PS)
    # every node half way with a small ripple, as a common-mode latch leaves it
    p0 = 0.25 + 0.02 * np.sin(2 * np.pi * 2e9 * time)
    assert vco.first_full_cycle(time, p0, 0.5) is None


def test_phases_in_order_and_out_of_order():
    time, wave = phase_waves(2e9, 10e-9)
    assert vco.phases_in_order(time, wave, 0.5, 3e-9)
    wave["p3"], wave["p5"] = wave["p5"], wave["p3"]
    assert not vco.phases_in_order(time, wave, 0.5, 3e-9)


def test_startup_deck_ramps_supply_bias_and_control_from_zero():
    corner = type("C", (), dict(vdd=0.735, includes=lambda self: "* models"))()
    text = vco.startup_deck(corner, 31, 50e-9, 0.4175, 62e-9)
    assert "Vsupply vdd 0 PWL(0 0 5e-08 {vdd})" in text
    assert "Iref vdd ibias PWL(0 0 5e-08 20u)" in text
    assert "Vfilter filter 0 PWL(0 0 5e-08 0.4175)" in text
    assert all(f"Vband{b} bit{b} 0 PWL(0 0 5e-08 {{vdd}})" in text for b in range(5))
    assert ".ic" not in text and " uic" in text
