import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from ringphase import tuning  # noqa: E402
from ringphase.measure import MeasurementError  # noqa: E402
from ringphase.spice import SimulationError  # noqa: E402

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
    later, _ = tuning.level_schedule(range(4), 0.4, 2, windows, True, start=4e-9)
    assert later[0]["start"] == pytest.approx(4e-9)
    assert later[1]["start"] - later[1]["change"] == pytest.approx(segments[1]["start"] - segments[1]["change"])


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


def test_phases_carry_the_next_stages_and_no_capacitor_in_their_place():
    text = vco.BENCH
    assert ".include kitcells.spice" in text
    assert all(f"Xload{k} ph{k} vdd 0 div_load" in text for k in range(8))
    assert all(f"Xmux{k} ph{k} vdd mux{k} vdd 0 fa_nand2" in text for k in range(8))
    assert all(f"XPHY{k} 0 vdd ph{k} phy{k} INVx2_ASAP7_75t_R" in text for k in range(8))
    assert all(f"Cmux{k} mux{k} 0 {{0.6f*cfac}}" in text for k in range(8))
    phases = {f"ph{k}" for k in range(8)}
    assert not [line for line in text.splitlines() if line.startswith("C") and line.split()[1] in phases
                and not line.startswith("Cw_")]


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
    # bands 0 to 2 run at 3.0, 2.73 and 2.5 GHz at vmid; band 3 (2.31 GHz) is never chosen
    found = tuning.band_figures(tuning_table(2.0), LEVELS)
    expected = (np.exp(0.1) - np.exp(-0.1)) / 0.1
    assert found["choosable"] == [0, 1, 2]
    assert found["kv_over_f"][:3] == pytest.approx(np.full(3, expected), rel=1e-9)
    assert np.isnan(found["kv_over_f"][3])
    assert expected == pytest.approx(2.0, rel=0.01)
    found = tuning.band_figures(tuning_table(4.0), LEVELS)
    assert found["kv_over_f"][:3] == pytest.approx(np.full(3, 4.0), rel=0.01)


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


def test_choosable_bands_lie_in_the_range_at_vmid_or_nearest_an_end():
    vmid = np.array([4.4e9, 3.65e9, 3.3e9, 2.9e9, 2.6e9, 2.3e9, 1.9e9, np.nan])
    # 3.65 GHz lies nearer 3.5 than 3.3 does, 2.3 GHz is farther from 2.5 than 2.6 is
    assert tuning.choosable(vmid) == [1, 2, 3, 4]
    assert tuning.choosable(vmid[::-1]) == [3, 4, 5, 6]
    with pytest.raises(MeasurementError):
        tuning.choosable(np.full(4, np.nan))


def test_slow_bands_need_only_the_top_and_bands_that_reach_need_the_rest():
    table = banded_table([2.6e9, 2.4e9, 1.0e9, 0.9e9], [3.8e9, 3.3e9, 2.0e9, 1.8e9])
    table[2, :4] = np.nan
    found = tuning.band_figures(table, LEVELS)
    assert found["f_min"] == pytest.approx(0.9e9)
    missing_top = table.copy()
    missing_top[2, 4] = np.nan
    with pytest.raises(MeasurementError, match="top"):
        tuning.band_figures(missing_top, LEVELS)
    missing_bottom = table.copy()
    missing_bottom[1, 0] = np.nan
    with pytest.raises(MeasurementError, match="bottom"):
        tuning.band_figures(missing_bottom, LEVELS)
    missing_vmid = table.copy()
    missing_vmid[1, 2] = np.nan
    with pytest.raises(MeasurementError, match="vmid"):
        tuning.band_figures(missing_vmid, LEVELS)


def test_reaching_takes_a_band_by_its_span_whichever_end_is_inside():
    bottom = np.array([3.6e9, 3.0e9, 2.0e9, 1.0e9])
    top = np.array([4.5e9, 3.9e9, 2.6e9, 2.4e9])
    assert tuning.reaching(bottom, top).tolist() == [False, True, True, False]
    bottom[1] = np.nan
    assert tuning.reaching(bottom, top).tolist() == [False, False, True, False]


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


# DRIFT AFTER LOCK

def exponential_band(kv_over_f, at_vmid, levels=LEVELS):
    return at_vmid * np.exp(kv_over_f * (np.array(levels) - levels[2]))


def test_vctrl_for_a_frequency_follows_the_log_of_the_frequency():
    freqs = exponential_band(3.0, 3.0e9)
    assert tuning.vctrl_for(LEVELS, freqs, 3.0e9 * np.exp(0.09)) == pytest.approx(0.43, abs=1e-9)
    # a Kv/f twice as large halves the move
    freqs = exponential_band(6.0, 3.0e9)
    assert tuning.vctrl_for(LEVELS, freqs, 3.0e9 * np.exp(0.09)) == pytest.approx(0.415, abs=1e-9)
    assert tuning.vctrl_for(LEVELS, freqs, 3.0e9 * np.exp(-0.09)) == pytest.approx(0.385, abs=1e-9)


def test_vctrl_for_a_frequency_past_the_window_lies_outside_it():
    freqs = exponential_band(3.0, 3.0e9)
    assert tuning.vctrl_for(LEVELS, freqs, 3.0e9 * np.exp(0.6)) == pytest.approx(0.60, abs=1e-9)
    assert tuning.vctrl_for(LEVELS, freqs, 3.0e9 * np.exp(-0.6)) == pytest.approx(0.20, abs=1e-9)


def test_vctrl_for_skips_an_unmeasured_level():
    freqs = exponential_band(3.0, 3.0e9)
    freqs[1] = np.nan
    assert tuning.vctrl_for(LEVELS, freqs, 3.0e9 * np.exp(-0.09)) == pytest.approx(0.37, abs=1e-9)


def test_vctrl_for_a_band_that_flattens_at_the_top_reads_its_rising_part():
    freqs = exponential_band(3.0, 3.0e9)
    freqs[3:] = [freqs[2] * 1.001, freqs[2] * 0.999]
    assert tuning.vctrl_for(LEVELS, freqs, 3.0e9 * np.exp(-0.09)) == pytest.approx(0.37, abs=1e-9)
    # the rising part ends at level 3, so a target just above vmid lies on it
    assert tuning.vctrl_for(LEVELS, freqs, 3.0e9 * 1.0005) == pytest.approx(0.40 + 0.05 * np.log(1.0005) / np.log(1.001),
                                                                          abs=1e-9)
    with pytest.raises(MeasurementError, match="stops rising"):
        tuning.vctrl_for(LEVELS, freqs, 3.0e9 * 1.01)


@pytest.mark.parametrize("freqs", [
    [np.nan, np.nan, 3.0e9, np.nan, np.nan],
    [2.0e9, 2.5e9, 2.4e9, 3.0e9, 3.5e9],
    [2.0e9, 2.5e9, 0.0, 3.0e9, 3.5e9],
    [2.0e9, 2.5e9, 3.0e9],
    [3.0e9, 2.9e9, 2.8e9, 2.7e9, 2.6e9],
])
def test_vctrl_for_a_garbled_band_fails(freqs):
    with pytest.raises(MeasurementError):
        tuning.vctrl_for(LEVELS, freqs, 3.0e9)


@pytest.mark.parametrize("moves", [[-0.013, 0.008], [0.008, -0.013]])
def test_worst_move_keeps_the_sign_of_the_larger_in_either_order(moves):
    assert tuning.worst_move(moves) == -0.013


@pytest.mark.parametrize("moves", [[], [0.01, np.nan]])
def test_worst_move_of_nothing_or_garbage_fails(moves):
    with pytest.raises(MeasurementError):
        tuning.worst_move(moves)


@pytest.mark.parametrize("values", [[0.30, 0.52], [0.52, 0.30]])
def test_window_margin_takes_the_nearer_end_in_either_order(values):
    # 0.30 V is 50 mV above the bottom, 0.52 V is 30 mV under the top
    assert tuning.window_margin(values, 0.25, 0.55) == pytest.approx(0.03)


def test_window_margin_is_negative_outside_the_window():
    assert tuning.window_margin([0.40, 0.24], 0.25, 0.55) == pytest.approx(-0.01)
    assert tuning.window_margin([0.57], 0.25, 0.55) == pytest.approx(-0.02)


def test_window_margin_of_garbage_fails():
    with pytest.raises(MeasurementError):
        tuning.window_margin([0.4, np.nan], 0.25, 0.55)
    with pytest.raises(MeasurementError):
        tuning.window_margin([0.4], 0.55, 0.25)


def test_point_schedule_waits_for_the_slower_of_band_and_level():
    windows = {(5, 0): 1e-9, (5, 4): 1e-9, (8, 2): 1e-9}
    segments, stop = tuning.point_schedule([(5, 0), (5, 4), (8, 2)], LEVELS, windows, lambda step: 3e-9 * abs(step))
    assert segments[0]["start"] == pytest.approx(tuning.SETTLE_START)
    assert segments[1]["start"] - segments[1]["change"] == pytest.approx(0.9e-9)
    # 5 to 8 toggles three bits, 1.3 ns, longer than 0.45 ns for the level
    assert segments[2]["start"] - segments[2]["change"] == pytest.approx(1.3e-9)
    assert stop == pytest.approx(segments[2]["stop"])


def test_other_temperature_header_replaces_the_one_temp_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models\n.temp -40.0\n.param vdd=0.7\n")
    corner = SimpleNamespace(header=header, folder=tmp_path, temp=-40.0)
    other = vco.at_temperature(corner, 110.0)
    assert other.header.read_text() == "* tt\n.include models\n.temp 110\n.param vdd=0.7\n"
    assert other.temp == 110.0 and corner.temp == -40.0 and corner.header == header
    header.write_text("* tt\n.include models\n")
    with pytest.raises(SimulationError, match="0 .temp"):
        vco.at_temperature(corner, 110.0)


def ring_law(band, level, temp):
    """Band k runs at 7.2 GHz / (1 + k / 10) at vmid and -40 C, 6 % slower and with a larger Kv/f at 110 C."""
    cold = temp < 0
    at_vmid = 7.2e9 / (1 + 0.1 * band) * (1.0 if cold else 0.94)
    return at_vmid * np.exp((3.0 if cold else 3.5) * (level - LEVELS[2]))


def law_table(temp):
    return np.array([[ring_law(band, level, temp) for level in LEVELS] for band in range(32)])


def sweep_law(band, level):
    """9 GHz / (1 + band / 4) at vmid, Kv/f of 3 /V: 3.0 GHz on band 8, the top under 2.5 GHz from band 19."""
    return 9.0e9 / (1 + 0.25 * band) * np.exp(3.0 * (level - LEVELS[2]))


def test_sweep_runs_each_level_only_where_a_figure_needs_it(monkeypatch):
    runs = {}
    starts = {}

    def stub(deck_corner, segments, name, steps=vco.SLOW_STEPS):
        runs[name] = (sorted(segment["band"] for segment in segments), steps)
        starts[name] = segments[0]["start"]
        return [dict(segment, f=sweep_law(segment["band"], segment["level"]), vring=segment["level"],
                     vctrl=segment["level"]) for segment in segments]

    monkeypatch.setattr(vco, "run_tuning", stub)
    figures, table = vco.sweep(SimpleNamespace(vdd=0.70, temp=-40.0))

    assert figures["f_min_ghz"] == pytest.approx(sweep_law(31, 0.25) / 1e9)
    assert figures["f_max_ghz"] == pytest.approx(sweep_law(0, 0.55) / 1e9)
    assert np.isfinite(table[:, 4]).all()
    assert np.isfinite(table[:19, 0]).all() and np.isnan(table[19:31, 0]).all() and np.isfinite(table[31, 0])
    # vmid on the bands that reach 2.5 to 3.5 GHz (3 to 18) and on the end bands
    assert np.flatnonzero(np.isfinite(table[:, 2])).tolist() == [0] + list(range(3, 19)) + [31]
    # Kv levels on bands 6 to 10: 3.6 and 2.57 GHz at vmid lie nearest the range's ends
    assert np.flatnonzero(np.isfinite(table[:, 1])).tolist() == list(range(6, 11))
    assert figures["kv_over_f_band08"] == pytest.approx((np.exp(0.15) - np.exp(-0.15)) / 0.1, rel=1e-9)
    assert "kv_over_f_band05" not in figures and "kv_over_f_band11" not in figures
    # over 4 GHz (band 10 tops 4.03 GHz) runs from 3 ps
    assert runs["vco_level4_fast"] == (list(range(0, 11)), vco.FAST_STEPS)
    assert runs["vco_level4"] == (list(range(11, 32)), vco.SLOW_STEPS)
    assert starts["vco_level0"] == pytest.approx(tuning.SETTLE_START + 1 / sweep_law(31, 0.25))


def test_sweep_fails_when_a_band_code_does_not_slow_the_ring(monkeypatch):
    def stub(deck_corner, segments, name, steps=vco.SLOW_STEPS):
        found = [dict(segment, f=sweep_law(segment["band"], segment["level"]), vring=0.4, vctrl=0.4)
                 for segment in segments]
        for item in found:
            if item["band"] == 20:
                item["f"] = sweep_law(10, item["level"])
        return found

    monkeypatch.setattr(vco, "run_tuning", stub)
    with pytest.raises(SimulationError, match="does not fall"):
        vco.sweep(SimpleNamespace(vdd=0.70, temp=-40.0))


@pytest.mark.parametrize("temp", [-40.0, 110.0])
def test_drift_reads_both_directions_from_either_end(tmp_path, monkeypatch, temp):
    header = tmp_path / "header.spice"
    header.write_text(f".temp {temp:g}\n")
    corner = SimpleNamespace(header=header, folder=tmp_path, temp=temp, vdd=0.70)

    def stub(deck_corner, segments, name, steps=vco.SLOW_STEPS):
        assert deck_corner.temp != temp
        return [dict(segment, f=ring_law(segment["band"], segment["level"], deck_corner.temp)) for segment in segments]

    monkeypatch.setattr(vco, "run_tuning", stub)
    found = vco.drift(corner, law_table(temp))

    # band 14 runs at 3.0 GHz at vmid cold; hot, band 13 is nearest (2.943 against 3.076 GHz on 12)
    assert found["drift_band_cold"] == 14 and found["drift_band_hot"] == 13
    warming = np.log(1 / 0.94) / 3.5
    hot_lock = np.log(3.0 / (7.2 * 0.94 / 2.3)) / 3.5
    cold_after = np.log(3.0 / (7.2 / 2.3)) / 3.0
    assert found["drift_vctrl_hot_v"] == pytest.approx(0.40 + warming, abs=1e-6)
    assert found["drift_vctrl_cold_v"] == pytest.approx(0.40 + cold_after, abs=1e-6)
    assert found["drift_warming_mv"] == pytest.approx(1e3 * warming, abs=1e-3)
    assert found["drift_cooling_mv"] == pytest.approx(1e3 * (cold_after - hot_lock), abs=1e-3)
    # cooling moves further (-19.7 mV) than warming (+17.7 mV)
    assert found["drift_mv"] == pytest.approx(1e3 * (cold_after - hot_lock), abs=1e-3)
    assert found["drift_mv"] == pytest.approx(-19.7, abs=0.05)
    assert found["drift_margin_mv"] == pytest.approx(1e3 * (0.55 - 0.40 - warming), abs=1e-3)


def test_drift_is_not_read_at_a_temperature_between_the_ends(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.spice", folder=tmp_path, temp=25.0, vdd=0.70)
    assert vco.drift(corner, law_table(-40.0)) is None


def test_drift_fails_when_the_other_end_chooses_past_the_bands_tried(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n")
    corner = SimpleNamespace(header=header, folder=tmp_path, temp=-40.0, vdd=0.70)

    def slow(deck_corner, segments, name, steps=vco.SLOW_STEPS):
        return [dict(segment, f=0.6 * ring_law(segment["band"], segment["level"], -40.0)) for segment in segments]

    monkeypatch.setattr(vco, "run_tuning", slow)
    with pytest.raises(SimulationError, match="last of those tried"):
        vco.drift(corner, law_table(-40.0))


# STALLED DECKS

def test_restart_keeps_each_settling_and_window_from_time_zero():
    segments, _ = tuning.level_schedule([3, 4, 5], 0.4, 2, {3: 1e-9, 4: 2e-9, 5: 1e-9}, True)
    moved, stop = tuning.restart(segments[1:])
    assert moved[0]["change"] == 0 and moved[0]["start"] == pytest.approx(tuning.SETTLE_START)
    assert moved[0]["stop"] - moved[0]["start"] == pytest.approx(2e-9)
    assert moved[1]["start"] - moved[1]["change"] == pytest.approx(segments[2]["start"] - segments[2]["change"])
    assert stop == pytest.approx(moved[1]["stop"])
    again, _ = tuning.restart(segments)
    assert [segment["stop"] for segment in again] == pytest.approx([segment["stop"] for segment in segments])


def test_a_stalled_deck_keeps_its_finished_windows_and_runs_the_rest_at_the_next_step(tmp_path, monkeypatch):
    segments, _ = tuning.level_schedule([3, 4, 5, 6], 0.4, 2, {band: 1e-9 for band in range(3, 7)}, True)
    stall = segments[1]["stop"] + 50 * PS
    decks = []

    def deck(title, includes, schedule, stop, step, vdd, bench_lines, data):
        decks.append(dict(schedule=schedule, stop=stop, step=step, data=data))
        return title

    def run(text, folder, name):
        last = decks[-1]
        end = stall if last["step"] == vco.STEP else last["stop"]
        time = np.arange(0.0, end, PS)
        # 2 GHz in the first deck, 2.5 GHz in the rest, so each window shows which deck read it
        frequency = 2.0e9 if last["step"] == vco.STEP else 2.5e9
        p0 = 0.3 + 0.3 * np.sin(2 * np.pi * frequency * time)
        columns = [time, p0, time, 0.6 - p0, time, 0.4 + 0 * time, time, 0.4 + 0 * time]
        np.savetxt(Path(folder) / last["data"], np.column_stack(columns))
        if last["step"] == vco.STEP:
            raise SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = {stall:.6g}, timestep = 1e-24")
        return "RUN DONE"

    monkeypatch.setattr(vco.tuning, "deck", deck)
    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco.spice, "kit_cells", lambda names, folder: None)
    monkeypatch.setattr(vco, "RUNS", [])
    corner = SimpleNamespace(folder=tmp_path, vdd=0.7, includes=lambda: "* models")
    results = vco.run_tuning(corner, segments, "vco_level2")

    assert [item["band"] for item in results] == [3, 4, 5, 6]
    assert [item["f"] for item in results] == pytest.approx([2.0e9, 2.0e9, 2.5e9, 2.5e9], rel=1e-3)
    assert [deck["step"] for deck in decks] == [vco.STEP, vco.RETRY_STEPS[0]]
    assert [segment["band"] for segment in decks[1]["schedule"]] == [5, 6]
    assert decks[1]["schedule"][0]["start"] == pytest.approx(tuning.SETTLE_START)
    assert decks[1]["data"] != decks[0]["data"]
    assert vco.RUNS[0][1][0][2] == pytest.approx(stall) and vco.RUNS[0][1][0][3] == 2


def test_a_deck_that_stalls_at_every_step_fails(tmp_path, monkeypatch):
    segments, _ = tuning.level_schedule([3], 0.4, 2, {3: 1e-9}, True)

    def run(text, folder, name):
        raise SimulationError(f"{name}: Timestep too small; time = 1e-11")

    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco.spice, "kit_cells", lambda names, folder: None)
    monkeypatch.setattr(vco, "RUNS", [])
    corner = SimpleNamespace(folder=tmp_path, vdd=0.7, includes=lambda: "* models")
    with pytest.raises(SimulationError, match="stalled at every step"):
        vco.run_tuning(corner, segments, "vco_level2")
    assert len(vco.RUNS[0][1]) == len(vco.SLOW_STEPS)
