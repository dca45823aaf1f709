from pathlib import Path

import numpy as np
import pytest

from ringphase import edge_noise, measure, spice
from ringphase.netlist import NetlistError, parse_netlist

CASES = Path(__file__).parent / "cases"
KT = edge_noise.BOLTZMANN * 300.0


# EDGE TIME NOISE

def test_white_noise_over_a_known_window_and_current():
    values = dict(slew=7e10, window=4e-12)
    variance, flicker = edge_noise.edge_noise(values, [1e-23, 3e-23], [0.0, 0.0], 50e-6, 300.0)
    expected = 4e-23 * 4e-12 / (2 * (50e-6) ** 2) + KT / (50e-6 * 7e10)
    assert variance == pytest.approx(expected, rel=1e-12)
    assert flicker == 0.0
    # twice the current quarters the channel part and halves the kT/C part
    doubled, _ = edge_noise.edge_noise(values, [1e-23, 3e-23], [0.0, 0.0], 100e-6, 300.0)
    assert doubled == pytest.approx(expected / 4 + KT / (50e-6 * 7e10) / 4, rel=1e-12)
    # the current's sign is the node's direction and does not matter
    assert edge_noise.edge_noise(values, [1e-23, 3e-23], [0.0, 0.0], -50e-6, 300.0)[0] == pytest.approx(expected)


def test_slow_noise_moves_the_edge_by_window_over_current():
    values = dict(slew=7e10, window=4e-12)
    _, flicker = edge_noise.edge_noise(values, [0.0], [2e-18], 50e-6, 300.0)
    assert flicker == pytest.approx(2e-18 * (4e-12 / 50e-6) ** 2, rel=1e-12)


def test_edge_noise_refuses_a_garbled_input():
    values = dict(slew=7e10, window=4e-12)
    for current in (0.0, np.nan):
        with pytest.raises(edge_noise.EdgeNoiseError):
            edge_noise.edge_noise(values, [1e-23], [0.0], current, 300.0)
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.edge_noise(dict(slew=7e10, window=-1e-12), [1e-23], [0.0], 50e-6, 300.0)
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.edge_noise(values, [-1e-23], [0.0], 50e-6, 300.0)
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.edge_noise(values, [np.nan], [0.0], 50e-6, 300.0)
    with pytest.raises(KeyError):
        edge_noise.edge_noise(dict(slew=7e10), [1e-23], [0.0], 50e-6, 300.0)


def test_independent_edge_errors_are_white_to_half_the_edge_rate():
    f = np.logspace(4, np.log10(125e6), 401)
    psd = edge_noise.time_psd((300e-15) ** 2, 0.0, f, 250e6)
    assert psd == pytest.approx(np.full(f.size, 2 * (300e-15) ** 2 / 250e6))
    # over the whole band up to half the rate the variance comes back
    assert 2 * (300e-15) ** 2 / 250e6 * 125e6 == pytest.approx((300e-15) ** 2)
    faster = edge_noise.time_psd((300e-15) ** 2, 0.0, f, 3e9)
    assert faster == pytest.approx(psd / 12)
    with_flicker = edge_noise.time_psd((300e-15) ** 2, 1e-30, f, 250e6)
    assert with_flicker - psd == pytest.approx(1e-30 / f)


def test_time_psd_above_half_the_edge_rate_or_negative_fails():
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.time_psd(1e-26, 0.0, np.array([1e6, 200e6]), 250e6)
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.time_psd(-1e-26, 0.0, np.array([1e6]), 250e6)
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.time_psd(1e-26, 0.0, np.array([1e6]), 0.0)


# CROSSINGS

def ramp(time, start, duration, low=0.0, high=0.7, rise=True):
    value = np.clip((time - start) / duration, 0.0, 1.0)
    return low + (high - low) * (value if rise else 1 - value)


def test_a_ramp_gives_its_crossing_slew_and_window():
    time = np.arange(0, 400e-12, 0.5e-12)
    wave = ramp(time, 200e-12, 10e-12)
    levels = edge_noise.crossing(time, wave, "rise", 205e-12, 50e-12, 250e-12, 300e-12)
    assert levels["mid"] == pytest.approx(205e-12, abs=1e-15)
    values = edge_noise.sampled(time, wave, "rise", levels, levels["mid"])
    assert values["slew"] == pytest.approx(0.7 / 10e-12, rel=1e-6)
    assert values["window"] == pytest.approx(4e-12, abs=1e-15)
    assert values["swing"] == pytest.approx(0.7)


def test_a_falling_node_is_read_the_same_way_and_a_swapped_direction_fails():
    time = np.arange(0, 400e-12, 0.5e-12)
    wave = ramp(time, 200e-12, 20e-12, low=0.05, high=0.55, rise=False)
    levels = edge_noise.crossing(time, wave, "fall", 210e-12, 50e-12, 250e-12, 300e-12)
    assert levels["mid"] == pytest.approx(210e-12, abs=1e-15)
    values = edge_noise.sampled(time, wave, "fall", levels, levels["mid"])
    assert values["slew"] == pytest.approx(0.5 / 20e-12, rel=1e-6)
    assert values["window"] == pytest.approx(8e-12, abs=1e-15)
    with pytest.raises(edge_noise.EdgeNoiseError, match="no rise"):
        edge_noise.crossing(time, wave, "rise", 210e-12, 50e-12, 250e-12, 300e-12)
    with pytest.raises(edge_noise.EdgeNoiseError):
        edge_noise.sampled(time, wave, "rise", levels, levels["mid"])


def test_the_crossing_nearest_the_edge_is_taken():
    time = np.arange(0, 700e-12, 0.5e-12)
    wave = ramp(time, 100e-12, 10e-12) - ramp(time, 250e-12, 10e-12) + ramp(time, 400e-12, 10e-12)
    levels = edge_noise.crossing(time, wave, "rise", 390e-12, 60e-12, 500e-12, 600e-12)
    assert levels["mid"] == pytest.approx(405e-12, abs=1e-15)
    levels = edge_noise.crossing(time, wave, "rise", 110e-12, 60e-12, 500e-12, 600e-12)
    assert levels["mid"] == pytest.approx(105e-12, abs=1e-15)


def test_path_crossings_read_every_node_and_a_missing_wave_fails():
    time = np.arange(0, 800e-12, 0.5e-12)
    waves = {"a": ramp(time, 300e-12, 10e-12, rise=False), "b": ramp(time, 306e-12, 8e-12)}
    path = (("a", "fall"), ("b", "rise"))
    found = edge_noise.path_crossings(time, waves, path, 310e-12, 333e-12)
    assert found["a"]["time"] == pytest.approx(305e-12, abs=1e-15)
    assert found["b"]["time"] == pytest.approx(310e-12, abs=1e-15)
    assert found["b"]["slew"] == pytest.approx(0.7 / 8e-12, rel=1e-6)
    with pytest.raises(edge_noise.EdgeNoiseError, match="no wave"):
        edge_noise.path_crossings(time, {"a": waves["a"]}, path, 310e-12, 333e-12)
    garbled = dict(waves, b=np.where(time > 500e-12, np.nan, waves["b"]))
    with pytest.raises(measure.MeasurementError):
        edge_noise.path_crossings(time, garbled, path, 310e-12, 333e-12)


# NETLIST

def test_flattened_nodes_are_named_as_ngspice_names_them():
    subckts = parse_netlist((CASES / "edge_noise_stack.sp").read_text())
    devices = edge_noise.flatten(subckts, "xtop", "stack_top", ["in", "out", "vdd", "0"])
    lines = {device["name"]: device["line"][1:5] for device in devices}
    assert lines["xtop.x1.n1"] == ["xtop.mid", "in", "vdd", "vdd"]
    assert lines["xtop.x1.n3"] == ["xtop.x1.s", "in", "xtop.x1.t", "0"]
    assert lines["xtop.n9"] == ["out", "xtop.mid", "0", "0"]
    with pytest.raises(NetlistError):
        edge_noise.flatten(subckts, "xtop", "stack_top", ["in", "out", "vdd"])
    with pytest.raises(NetlistError):
        edge_noise.flatten(subckts, "xtop", "missing", ["in"])


def test_noise_reaches_a_node_through_series_devices_but_not_through_a_gate():
    subckts = parse_netlist((CASES / "edge_noise_stack.sp").read_text())
    devices = edge_noise.flatten(subckts, "xtop", "stack_top", ["in", "out", "vdd", "0"])
    charging, noisy = edge_noise.node_sources(devices, "xtop.mid")
    assert sorted(device["name"] for device in charging) == ["xtop.x1.n1", "xtop.x1.n2"]
    assert sorted(device["name"] for device in noisy) == ["xtop.x1.n1", "xtop.x1.n2", "xtop.x1.n3", "xtop.x1.n4"]
    charging, noisy = edge_noise.node_sources(devices, "out")
    assert sorted(device["name"] for device in noisy) == ["xtop.n8", "xtop.n9"]
    with pytest.raises(NetlistError):
        edge_noise.node_sources(devices, "nowhere")


def test_the_node_current_counts_drain_and_source_by_their_direction():
    devices = [dict(line=["N1", "x", "g", "0", "0"]), dict(line=["N2", "vdd", "g", "x", "0"])]
    # 30 uA from x to ground through N1, 50 uA from vdd into x through N2
    assert edge_noise.node_current(devices, [30e-6, 50e-6], "x") == pytest.approx(20e-6)
    assert edge_noise.node_current(devices[::-1], [50e-6, 30e-6], "x") == pytest.approx(20e-6)


def test_bias_rows_take_each_device_at_its_own_node_crossing_and_a_missing_wave_fails():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    waves = {"a": np.array([0.0, 0.1, 0.2, 0.3]), "b": np.array([0.7, 0.6, 0.5, 0.4])}
    rows = [(dict(name="n1", line=["N1", "a", "b", "0", "0"]), "a"), (dict(name="n2", line=["N2", "b", "a", "vdd", "vdd"]), "b")]
    crossings = {"a": dict(time=1e-12), "b": dict(time=2.5e-12)}
    biases = edge_noise.bias_rows(rows, crossings, time, waves, 0.7)
    assert biases[0] == pytest.approx([0.1, 0.6, 0.0, 0.0])
    assert biases[1] == pytest.approx([0.45, 0.25, 0.7, 0.7])
    with pytest.raises(edge_noise.EdgeNoiseError, match="no wave"):
        edge_noise.bias_rows(rows, crossings, time, {"a": waves["a"]}, 0.7)


def test_the_phase_buffer_and_divider_paths_are_found_in_the_cells(tmp_path):
    text = spice.local_cells_text()
    devices = edge_noise.phbuf_devices(text)
    _, noisy = edge_noise.node_sources(devices, "xphbuf.x0")
    names = sorted(device["name"] for device in noisy)
    assert names == ["xphbuf.n20", "xphbuf.x0.n10", "xphbuf.x0.n11", "xphbuf.x0.n2", "xphbuf.x0.n4"]
    saves = edge_noise.saved_nodes(devices, edge_noise.PHBUF_PATH)
    assert {"ph0", "p0", "p4", "xphbuf.m0", "xphbuf.x0.xb", "xphbuf.x0.down"} <= set(saves)
    divider = edge_noise.divider_devices(text)
    _, noisy = edge_noise.node_sources(divider, "xdiv.x8.qb")
    assert sorted(device["name"] for device in noisy) == ["xdiv.x8.n10", "xdiv.x8.n11", "xdiv.x8.n9"]
    corner = spice.Corner("tt", folder=tmp_path)
    deck = edge_noise.divider_deck(corner, 1 / 3e9, 8e-12, ["fb"], 5e-9, 2e-12)
    assert "Xdiv ph0 vdd vdd 0 0 rstb fb vdd 0 div" in deck
    assert "Rph phsrc ph0 50" in deck


def test_the_clock_source_runs_at_its_period_with_its_ramp():
    line = edge_noise.clock_source(0.7, 333e-12, 8e-12, 1.5e-9)
    values = [float(word) for word in line.split("PWL(")[1].rstrip(")\n").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = measure.crossings(times, levels, 0.35, "rise")
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 333e-12), rel=1e-6)
    assert rises.size == 4
    assert measure.crossings(times, levels, 0.35, "fall") - rises == pytest.approx(np.full(4, 166.5e-12), rel=1e-6)


def test_a_divider_run_whose_fb_does_not_rise_once_on_the_second_clock_edge_fails(tmp_path, monkeypatch):
    corner = spice.Corner("tt", folder=tmp_path)
    period = 1 / 3e9
    time = np.arange(0, 1.5e-9, 1e-12)
    rises = {"at": [0.3e-9 + 2.6 * period]}

    def read(path, names):
        fb = sum(ramp(time, at, 5e-12) - ramp(time, at + period / 2, 5e-12) for at in rises["at"]) + np.zeros_like(time)
        return time, {name: fb if name == "fb" else np.zeros_like(time) for name in names}

    monkeypatch.setattr(edge_noise.spice, "run_stepped", lambda make_deck, folder, name, steps: ("", steps[0]))
    monkeypatch.setattr(edge_noise.spice, "read_wrdata", read)
    with pytest.raises(edge_noise.EdgeNoiseError, match=r"rose 2\.6\d cycles after reset"):
        edge_noise.divider_noise(corner, period, 1e11, tmp_path / "divider")
    rises["at"] = [0.3e-9 + 0.8 * period]
    with pytest.raises(edge_noise.EdgeNoiseError, match=r"rose 0\.8\d cycles after reset"):
        edge_noise.divider_noise(corner, period, 1e11, tmp_path / "divider")
    rises["at"] = [0.3e-9 + 1.6 * period, 0.3e-9 + 3.0 * period]
    with pytest.raises(edge_noise.EdgeNoiseError, match="rose 2 times"):
        edge_noise.divider_noise(corner, period, 1e11, tmp_path / "divider")
    rises["at"] = []
    with pytest.raises(edge_noise.EdgeNoiseError, match="rose 0 times"):
        edge_noise.divider_noise(corner, period, 1e11, tmp_path / "divider")


def test_a_phase_buffer_read_without_a_whole_edge_in_the_run_fails(tmp_path):
    corner = spice.Corner("tt", folder=tmp_path)
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(edge_noise.EdgeNoiseError, match="half a period after"):
        edge_noise.phbuf_noise(corner, time, {"ph0": ramp(time, 1.9e-9, 5e-12)}, 1 / 3e9, tmp_path / "phbuf")
    with pytest.raises(edge_noise.EdgeNoiseError, match="half a period after"):
        edge_noise.phbuf_noise(corner, time, {"ph0": ramp(time, 0.2e-9, 5e-12)}, 1 / 3e9, tmp_path / "phbuf")
    with pytest.raises(edge_noise.EdgeNoiseError, match="no ph0"):
        edge_noise.phbuf_noise(corner, time, {}, 1 / 3e9, tmp_path / "phbuf")
