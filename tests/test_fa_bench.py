import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fa  # noqa: E402
import fa_model_case  # noqa: E402
from ringphase import spice  # noqa: E402
from ringphase.netlist import NetlistError  # noqa: E402
from ringphase.study import StudyError  # noqa: E402

VMID = 0.4


def ring(band, level):
    """A ring that slows about 4 % a band, is 3.04 GHz on band 8 and speeds up 300 %/V about vmid."""
    return 4.25e9 / (1 + 0.05 * band) * (1 + 3.0 * (level - VMID))


def fake_corner(process="tt"):
    return SimpleNamespace(process=process, vdd=0.7)


def answer_ladders(monkeypatch, ring_of):
    """Tuning runs answered by ring_of(band, level), with the centres they were asked for."""
    centres = []

    def tuning_run(corner, centre, low, high):
        centres.append(centre)
        segments, _ = fa.tuning_schedule(centre, low, high, VMID)
        for segment in segments:
            segment["f"] = ring_of(segment["band"], segment["level"])
            segment["vring"] = segment["level"]
        return segments

    monkeypatch.setattr(fa, "tuning_run", tuning_run)
    monkeypatch.setattr(fa, "vmid", lambda corner: VMID)
    return centres


@pytest.fixture
def ladders(monkeypatch):
    return answer_ladders(monkeypatch, ring)


# TUNING SCHEDULE

def test_schedule_walks_up_then_from_the_bottom_and_probes_the_centre_last():
    segments, stop = fa.tuning_schedule(8, 6, 10, VMID)
    assert [s["band"] for s in segments] == [9, 10, 6, 7, 8, 8]
    assert all(s["level"] == pytest.approx(VMID) for s in segments[:-1])
    assert segments[-1]["level"] == pytest.approx(VMID + fa.VCTRL_PROBE_V)
    assert segments[0]["start"] == pytest.approx(fa.START_SETTLE_S)
    assert segments[-1]["start"] - segments[-1]["change"] == pytest.approx(fa.VCTRL_SETTLE_S)
    # the jump from the top of the ladder to its bottom settles twice as long
    assert segments[2]["start"] - segments[2]["change"] == pytest.approx(2 * fa.BAND_SETTLE_S)
    assert segments[3]["start"] - segments[3]["change"] == pytest.approx(fa.BAND_SETTLE_S)
    assert stop == pytest.approx(segments[-1]["stop"])
    for previous, segment in zip(segments, segments[1:]):
        assert segment["change"] == pytest.approx(previous["stop"])


def test_band_bits_switch_at_each_change_with_their_edge():
    segments, _ = fa.tuning_schedule(7, 7, 8, VMID)
    assert [s["band"] for s in segments] == [8, 7, 7]
    change = segments[1]["change"]
    # 8 to 7 clears bit 3 and sets bits 0 to 2
    assert fa.bit_points(segments, 3, 0.7) == [(0.0, 0.7), (change, 0.7), (change + fa.EDGE_S, 0.0)]
    assert fa.bit_points(segments, 0, 0.7) == [(0.0, 0.0), (change, 0.0), (change + fa.EDGE_S, 0.7)]
    assert fa.bit_points(segments, 4, 0.7) == [(0.0, 0.0)]


def test_control_level_steps_once_from_vmid_to_the_probe():
    segments, _ = fa.tuning_schedule(8, 7, 9, VMID)
    change = segments[-1]["change"]
    points = fa.level_points(segments)
    assert points == [(0.0, pytest.approx(VMID)), (change, pytest.approx(VMID)),
                      (change + fa.EDGE_S, pytest.approx(VMID + fa.VCTRL_PROBE_V))]
    assert fa.pwl(points).startswith("PWL(0.00000e+00 0.4 ")


def test_segment_frequency_of_a_known_square_wave():
    segments, stop = fa.tuning_schedule(8, 7, 8, VMID)
    time = np.arange(0, stop, 1e-12)
    period = np.where(time < segments[1]["change"], 1 / 3.1e9, 1 / 2.9e9)
    assert [s["band"] for s in segments] == [7, 8, 8]
    phase = np.cumsum(1e-12 / period)
    wave = np.where(phase % 1 < 0.5, 0.0, 0.7)
    found = fa.segment_frequencies(time, wave, np.full(time.size, 0.41), segments, 0.7)
    assert found[0]["f"] == pytest.approx(3.1e9, rel=1e-3)
    assert found[1]["f"] == pytest.approx(2.9e9, rel=1e-3)
    assert found[1]["vring"] == pytest.approx(0.41)


def test_segment_without_edges_reads_too_slow():
    segments, stop = fa.tuning_schedule(8, 7, 8, VMID)
    time = np.arange(0, stop, 1e-12)
    found = fa.segment_frequencies(time, np.zeros(time.size), np.zeros(time.size), segments, 0.7)
    assert all(segment["f"] is None for segment in found)


def slow_top_ring(band, level):
    """The ring above, with every band from 14 up too slow to count in a window."""
    return None if band >= 14 else ring(band, level)


def test_ladder_on_bands_too_slow_to_count_moves_to_faster_bands(monkeypatch):
    centres = answer_ladders(monkeypatch, slow_top_ring)
    monkeypatch.setitem(fa.START_BAND, "tt", 23)
    band, vctrl, expected, ladder, slope = fa.choose_setting(fake_corner())
    assert band == 8
    assert centres[0] == 23 and centres[1] < 21
    assert ring(band, vctrl) == pytest.approx(fa.F_TARGET_HZ, rel=1e-6)


def test_ring_that_never_counts_fails(monkeypatch):
    answer_ladders(monkeypatch, lambda band, level: None)
    monkeypatch.setitem(fa.START_BAND, "tt", 23)
    with pytest.raises(fa.BenchError, match="no band ladder|too few ph0 edges"):
        fa.choose_setting(fake_corner())


# BAND AND VCTRL CHOICE

def test_nearest_band_and_vctrl_hit_the_target(ladders, monkeypatch):
    # the fake ring reaches 3.0 GHz on band 8, so the first ladder is centred there
    monkeypatch.setitem(fa.START_BAND, "tt", 8)
    band, vctrl, expected, ladder, slope = fa.choose_setting(fake_corner())
    frequencies = {code: ring(code, VMID) for code in range(32)}
    nearest = min(frequencies, key=lambda code: abs(frequencies[code] - fa.F_TARGET_HZ))
    assert band == nearest == 8
    assert ladders == [fa.START_BAND["tt"]]
    assert slope == pytest.approx((ring(8, VMID + fa.VCTRL_PROBE_V) - ring(8, VMID)) / fa.VCTRL_PROBE_V)
    # Kv/f is the same on every band of this ring, so one step lands on the target
    assert ring(band, vctrl) == pytest.approx(fa.F_TARGET_HZ, rel=1e-6)
    assert expected == pytest.approx(fa.F_TARGET_HZ, rel=1e-6)


def test_ladder_that_misses_runs_again_towards_the_target(ladders, monkeypatch):
    monkeypatch.setitem(fa.START_BAND, "tt", 20)
    band, vctrl, expected, ladder, slope = fa.choose_setting(fake_corner())
    assert band == 8
    assert ladders[0] == 20 and len(ladders) > 1 and ladders[1] < 20
    assert ring(band, vctrl) == pytest.approx(fa.F_TARGET_HZ, rel=1e-6)
    # the slope comes from the centre of the ladder that found the band
    centre = ladders[-1]
    assert slope == pytest.approx((ring(centre, VMID + fa.VCTRL_PROBE_V) - ring(centre, VMID)) / fa.VCTRL_PROBE_V)
    assert centre != 8


def test_nearest_band_is_picked_from_either_side(monkeypatch):
    # 3.0 GHz lies just above one band and then just below the next, with both orders tried
    for fast, slow, winner in ((3.02e9, 2.80e9, 7), (3.20e9, 2.98e9, 8)):
        def tuning_run(corner, centre, low, high, fast=fast, slow=slow):
            segments, _ = fa.tuning_schedule(centre, low, high, VMID)
            for segment in segments:
                base = fast if segment["band"] <= 7 else slow
                segment["f"] = base * (1 - 0.04 * abs(segment["band"] - (7 if segment["band"] <= 7 else 8)))
                segment["f"] *= 1 + 3.0 * (segment["level"] - VMID)
                segment["vring"] = segment["level"]
            return segments

        monkeypatch.setattr(fa, "tuning_run", tuning_run)
        monkeypatch.setattr(fa, "vmid", lambda corner: VMID)
        assert fa.choose_setting(fake_corner())[0] == winner


def test_ring_that_slows_with_vctrl_fails(monkeypatch):
    answer_ladders(monkeypatch, lambda band, level: ring(band, 2 * VMID - level) * 0.95)
    monkeypatch.setitem(fa.START_BAND, "tt", 1)
    with pytest.raises(fa.BenchError, match="speed up"):
        fa.choose_setting(fake_corner())


# RUN LENGTH

def test_run_length_covers_release_patterns_and_tail():
    f_ring = 3.0e9
    pattern = 64 * (63 / 8) / 8 / f_ring
    expected = fa.RELEASE_S + 0.5e-9 + fa.MEASURE_DELAY_S + pattern * 1.01 + fa.TAIL_PERIODS / f_ring
    assert fa.run_length(63, f_ring, 0.5e-9, 0.01) == pytest.approx(expected)
    assert pattern == pytest.approx(21.0e-9)
    # w = 44 repeats its pattern every 16 picks, w = 41 every 64
    assert fa.pattern_picks(44) == 16 and fa.pattern_picks(41) == 64


# NEXT STAGES

def deck_corner(tmp_path, text=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(spice.local_cells_text() if text is None else text)
    return SimpleNamespace(process="tt", vdd=0.7, netlist=netlist, sigvt1=0.015, header=tmp_path / "header.spice")


def bare_outputs(deck):
    """Nets that a p and an n device drive and that no gate, kit cell, resistor or pass device reads."""
    p_drains, n_drains, read = set(), set(), set()
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        letter = words[0][0]
        if letter == "N":
            (p_drains if "pmos" in words[5] else n_drains).add(words[1])
            read.update([words[2], words[3]])
        elif letter == "X":
            read.update(words[1:-1])
        elif letter == "R":
            read.update(words[1:3])
    return {net for net in p_drains & n_drains if net not in read}


def device_lines(deck, prefix):
    return [line for line in deck.splitlines() if line.startswith(prefix)]


def test_adder_deck_leaves_only_the_load_copies_stand_in_bare(tmp_path):
    deck, _ = fa.adder_deck(deck_corner(tmp_path), 44, 8, 0.41, 7e-9, 4.5e-12)
    assert bare_outputs(deck) == {f"load{k}.dummy" for k in range(1, 8)}
    # fb is read by the detector's first stage alone, and the detector's flop is held in reset
    assert len([line for line in device_lines(deck, "Npfdfb1.") if line.split()[2] == "fb"]) == 2
    assert [line.split()[1] for line in device_lines(deck, "Npfdflop.") if line.split()[2] == "vdd"] == \
        ["pfdflop.armp", "pfdflop.arm"]


def test_tuning_deck_mux_gates_drive_a_pair_gate_and_end_on_a_held_gate(tmp_path):
    segments, stop = fa.tuning_schedule(8, 6, 10, VMID)
    deck = fa.tuning_deck(deck_corner(tmp_path), segments, stop, 4.5e-12)
    held = {f"quad{k}" for k in range(8)}
    assert bare_outputs(deck) == {f"load{k}.dummy" for k in range(8)} | held
    for k in range(8):
        assert len([line for line in deck.splitlines() if line.split()[2:3] == [f"mux{k}"]]) == 3
        # the quad gate's other input is tied high, so its output never switches
        assert any(line.split()[1:4] == [f"quad{k}", "vdd", "0"] for line in device_lines(deck, f"Nquad{k}."))


def test_next_stages_leave_the_blocks_mismatch_alone(tmp_path, monkeypatch):
    corner = deck_corner(tmp_path)
    loaded, _ = fa.adder_deck(corner, 44, 8, 0.41, 7e-9, 4.5e-12)
    monkeypatch.setattr(fa, "detector_input", lambda flat: [])
    bare, _ = fa.adder_deck(corner, 44, 8, 0.41, 7e-9, 4.5e-12)
    for prefix in ("Nring.", "Ndiv.", "Nfa."):
        assert device_lines(loaded, prefix) == device_lines(bare, prefix)
        assert device_lines(loaded, prefix)


def test_netlist_without_the_detector_fails(tmp_path):
    text = "\n".join(path.read_text() for path in sorted((Path(spice.ROOT) / "cells").glob("*.sp"))
                     if path.stem not in ("ringphase", "pfd"))
    with pytest.raises(NetlistError, match="pfd_drive"):
        fa.adder_deck(deck_corner(tmp_path, text), 44, 8, 0.41, 7e-9, 4.5e-12)


# PICKS, RESTORE AND S TIMING

PERIOD = 1 / 3.0e9
MUX = 40e-12


def picks_after(release, w, count):
    """s edges of a healthy adder released at release: the next ph0 edge, then count picks."""
    first = np.ceil(release / PERIOD) * PERIOD
    x = (w - w % 8) + w * np.arange(count)
    return np.concatenate([[first], first + (x // 8) * PERIOD / 8]) + MUX


def ph0_edges(stop):
    return np.arange(0.0, stop, PERIOD)


def test_healthy_picks_are_all_right_and_a_swapped_pick_is_found():
    s = picks_after(1e-9, 44, 40)
    ph0 = ph0_edges(s[-1] + 2 * PERIOD)
    end = s[-1] + 2 * PERIOD
    segments = fa.pick_segments(s, ph0, np.array([1e-9]), np.array([]), end, 44, MUX, PERIOD)
    assert len(segments) == 1
    assert segments[0]["picked"].size == 40
    assert np.all(segments[0]["picked"] == segments[0]["ideal"])
    assert fa.leading_right(segments[0]) == 40

    # the 11th pick one step late reads as a wrong phase
    late = s.copy()
    late[11] += PERIOD / 8
    segment = fa.pick_segments(late, ph0, np.array([1e-9]), np.array([]), end, 44, MUX, PERIOD)[0]
    assert int(np.sum(segment["picked"] != segment["ideal"])) == 1
    assert fa.leading_right(segment) == 10


def test_picks_after_a_restore_start_again_from_reset():
    first = picks_after(1e-9, 41, 12)
    restore = first[-1] + 0.1e-9
    release = restore + 0.4e-9
    second = picks_after(release, 41, 20)
    ph0 = ph0_edges(second[-1] + 2 * PERIOD)
    end = second[-1] + 2 * PERIOD
    s = np.concatenate([first, second])
    segments = fa.pick_segments(s, ph0, np.array([1e-9, release]), np.array([restore]), end, 41, MUX, PERIOD)
    assert [segment["picked"].size for segment in segments] == [12, 20]
    assert all(fa.leading_right(segment) == segment["picked"].size for segment in segments)

    # judged as one run, the picks after the restore do not follow the accumulator
    whole = fa.pick_segments(s, ph0, np.array([1e-9]), np.array([]), end, 41, MUX, PERIOD)[0]
    assert int(np.sum(whole["picked"] != whole["ideal"])) > 10


def test_one_hot_time_of_a_two_line_select_cleared_at_an_edge():
    time = np.arange(0, 2e-9, 1e-12)
    lines = [np.zeros(time.size) for _ in range(8)]
    lines[2][time < 1.10e-9] = 0.7
    lines[6][time < 1.12e-9] = 0.7
    lines[0][time >= 1.15e-9] = 0.7
    # one line alone from 1.10 to 1.12 ns is a step of the clearing, not one-hot
    assert fa.one_hot_time(time, lines, 0.35, 0.1e-9, 50e-12) == pytest.approx(1.15e-9, abs=1e-12)
    assert fa.one_hot_time(time, lines, 0.35, 0.1e-9, 10e-12) == pytest.approx(1.10e-9, abs=1e-12)
    # a line that comes back within the hold time breaks the stretch
    lines[5][(time > 1.18e-9) & (time < 1.19e-9)] = 0.7
    assert fa.one_hot_time(time, lines, 0.35, 0.1e-9, 50e-12) == pytest.approx(1.19e-9, abs=1e-12)


def test_select_that_never_reads_one_hot_fails():
    time = np.arange(0, 1e-9, 1e-12)
    lines = [np.full(time.size, 0.7 if k in (3, 7) else 0.0) for k in range(8)]
    with pytest.raises(fa.BenchError, match="one-hot"):
        fa.one_hot_time(time, lines, 0.35, 0.0, 10e-12)


def test_least_high_and_low_times_in_either_order():
    for lows in ((20e-12, 30e-12), (30e-12, 20e-12)):
        rises = np.array([0.0, 100e-12 + lows[0], 200e-12 + lows[0] + lows[1]])
        falls = np.array([100e-12, 200e-12 + lows[0]])
        high, low = fa.high_low(rises, falls)
        assert low == pytest.approx(20e-12)
        assert high == pytest.approx(100e-12)
    with pytest.raises(fa.BenchError):
        fa.high_low(np.array([0.0]), np.array([]))


def test_fault_state_holds_two_lines_and_a_quiet_filter():
    state = fa.fault_state((2, 6), 0.665)
    values = dict(item[2:].split(")=") for item in state.split()[1:])
    assert [k for k in range(8) if values[f"fa.sel{k}"] == "0.6650"] == [2, 6]
    assert all(values[f"fa.sel{k}.y"] == ("0" if k in (2, 6) else "0.6650") for k in range(8))
    assert values["fa.ok"] == "0.6650" and values["fa.okd"] == "0.6650" and values["fa.runb"] == "0"
    assert values["fa.rsync2"] == "0.6650"


def test_restore_deck_holds_reset_released_and_writes_the_select(tmp_path):
    deck, _ = fa.adder_deck(deck_corner(tmp_path), 44, 8, 0.41, 7e-9, 4.5e-12, fault=(2, 6))
    assert "VRST rstsrc 0 {vdd}" in deck
    assert "v(fa.sel2)=0.7000" in deck
    assert "v(fa.runb) v(fa.sel0)" in deck
    plain, _ = fa.adder_deck(deck_corner(tmp_path), 44, 8, 0.41, 7e-9, 4.5e-12)
    assert "v(fa.sel" not in plain


def test_restore_without_waveforms_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        fa.analyse_restore(fake_corner(), 44, tmp_path, MUX)
    (tmp_path / "waves.dat").write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        fa.analyse_restore(fake_corner(), 44, tmp_path, MUX)


def test_restore_length_holds_its_patterns():
    pattern = 16 * (44 / 8) / 8 / 3.0e9
    assert pattern == pytest.approx(3.667e-9, rel=1e-3)
    assert fa.restore_length(44, 3.0e9) > fa.RESTORE_PATTERNS * pattern


def test_setting_for_the_fast_target(ladders, monkeypatch):
    monkeypatch.setitem(fa.START_BAND, "tt", 8)
    band, vctrl, expected, ladder, slope = fa.choose_setting(fake_corner(), 3.5e9, {"tt": 5})
    assert ring(band, vctrl) == pytest.approx(3.5e9, rel=1e-6)
    frequencies = {code: ring(code, VMID) for code in range(32)}
    assert band == min(frequencies, key=lambda code: abs(frequencies[code] - 3.5e9))


def restore_waves(folder, wrong_pick=None):
    """A restore run written as the bench's wrdata file: ok falls at 10 ps, runb rises at 60 ps,
    rs falls at 80 ps, lines 2 and 6 clear at 250 ps, line 0 is on from 270 ps and rs rises at
    400 ps. s follows ph0 until the first edge after the release and then picks as w = 44 does."""
    time = np.arange(0, 8.5e-9, 1e-12)
    ph = [(((time - k * PERIOD / 8) % PERIOD) < PERIOD / 2) * 0.7 for k in range(8)]
    release = 400e-12
    picks = picks_after(release, 44, 40)
    edges = np.concatenate([np.arange(0, release, PERIOD) + MUX, picks])
    if wrong_pick is not None:
        edges[np.searchsorted(edges, release) + wrong_pick] += PERIOD / 8
    s = np.zeros(time.size)
    for edge in edges:
        s[(time >= edge) & (time < edge + 60e-12)] = 0.7
    step = lambda at, up: np.where(time >= at, 0.7 if up else 0.0, 0.0 if up else 0.7)
    sel = [np.zeros(time.size) for _ in range(8)]
    sel[2] = step(250e-12, False)
    sel[6] = step(250e-12, False)
    sel[0] = step(270e-12, True)
    waves = {"s": s, "fa_out": np.zeros(time.size), "ok": step(10e-12, False), "runb": step(60e-12, True),
             "rs": np.where((time >= 80e-12) & (time < release), 0.0, 0.7)}
    waves.update({f"ph{k}": ph[k] for k in range(8)})
    waves.update({f"sel{k}": sel[k] for k in range(8)})
    waves.update({name: np.zeros(time.size) for name in ("sck",) + fa.ACC_INPUTS})
    columns = []
    for name in fa.RESTORE_PROBES:
        columns += [time, waves[name]]
    np.savetxt(folder / "waves.dat", np.column_stack(columns))
    # picks from the second accumulator pattern (16 picks, 11 periods) to a period before the end
    return int(np.sum((picks[1:] >= 10e-12 + 11 * PERIOD) & (picks[1:] < time[-1] - PERIOD)))


def test_restore_figures_of_a_known_run(tmp_path):
    judged = restore_waves(tmp_path)
    result = fa.analyse_restore(fake_corner(), 44, tmp_path, MUX)
    assert result["filter"] == pytest.approx(50e-12, abs=1e-12)
    assert result["one_hot"] == pytest.approx(260e-12, abs=1e-12)
    assert result["release"] == pytest.approx(390e-12, abs=1e-12)
    assert result["restores"] == 1
    assert result["pick_errors"] == 0
    assert result["picks"] == judged == 19


def test_restore_counts_a_late_pick_in_the_judged_patterns(tmp_path):
    restore_waves(tmp_path, wrong_pick=30)
    assert fa.analyse_restore(fake_corner(), 44, tmp_path, MUX)["pick_errors"] == 1
    # a wrong pick inside the first pattern is left to the restore
    restore_waves(tmp_path, wrong_pick=5)
    assert fa.analyse_restore(fake_corner(), 44, tmp_path, MUX)["pick_errors"] == 0


# LOW ACCUMULATOR SETUP AND HOLD

def test_setup_and_hold_of_known_edges_with_the_worst_input_either_way():
    edges = np.array([0.0, 178e-12, 356e-12, 534e-12])
    # df2 settles 30 ps before the second edge, dcy 45 ps before the third; dcy moves 20 ps after
    # the first edge, df2 35 ps after the second
    for first, second in (("df2", "dcy"), ("dcy", "df2")):
        inputs = {first: [], second: []}
        inputs["df2"] = [100e-12, 148e-12, 178e-12 + 35e-12]
        inputs["dcy"] = [20e-12, 356e-12 - 45e-12]
        ordered = {name: inputs[name] for name in (first, second)}
        setup, hold = fa.setup_hold(edges, ordered)
        assert setup[0] == pytest.approx(30e-12) and setup[1] == "df2" and setup[2] == pytest.approx(178e-12)
        assert hold[0] == pytest.approx(20e-12) and hold[1] == "dcy" and hold[2] == pytest.approx(0.0)


def test_setup_takes_the_last_crossing_and_hold_the_first_within_a_cycle():
    edges = np.array([0.0, 178e-12])
    # a glitch that returns counts for hold, the last crossing for setup
    setup, hold = fa.setup_hold(edges, {"df0": [60e-12, 70e-12, 120e-12]})
    assert setup[0] == pytest.approx(58e-12)
    assert hold[0] == pytest.approx(60e-12)


def test_inputs_that_never_move_give_no_setup():
    assert fa.setup_hold(np.array([0.0, 1e-10, 2e-10]), {"df0": [], "dcy": []}) == (None, None)
    runs = [dict(setup=None), dict(setup=(40e-12, "df1", 0.0)), dict(setup=(25e-12, "df2", 0.0))]
    assert fa.least_setup(runs) == pytest.approx(25e-12)
    with pytest.raises(fa.BenchError, match="moved in no run"):
        fa.least_setup([dict(setup=None)])


def test_setup_without_clock_edges_fails():
    with pytest.raises(fa.BenchError, match="clock edges"):
        fa.setup_hold(np.array([1e-10]), {"df0": [0.5e-10]})


def test_accumulator_timing_of_a_known_waveform():
    time = np.arange(0, 1e-9, 0.5e-12)
    period = 178e-12
    sck = np.where((time % period) < 137e-12, 0.7, 0.0)
    waves = {"sck": sck}
    # each input switches a fixed time after every sck rise, df2 the latest
    after = {"df0": 30e-12, "df1": 60e-12, "df2": 120e-12, "dcy": 90e-12}
    for name, delay in after.items():
        cycle = np.floor((time - delay) / period)
        waves[name] = np.where((cycle % 2 == 0) & (time >= delay), 0.7, 0.0)
    setup, hold = fa.accumulator_timing(time, waves, 0.35, 0.1e-9, 0.9e-9)
    assert setup[0] == pytest.approx(period - 120e-12, abs=1e-12) and setup[1] == "df2"
    assert hold[0] == pytest.approx(30e-12, abs=1e-12) and hold[1] == "df0"


def test_accumulator_timing_without_an_input_fails():
    time = np.arange(0, 1e-9, 1e-12)
    waves = {"sck": np.where((time % 178e-12) < 137e-12, 0.7, 0.0), "df0": np.zeros(time.size)}
    with pytest.raises(KeyError):
        fa.accumulator_timing(time, waves, 0.35, 0.0, 1e-9)


def test_adder_deck_writes_the_accumulator_nodes(tmp_path):
    deck, _ = fa.adder_deck(deck_corner(tmp_path), 41, 8, 0.41, 7e-9, 4.5e-12)
    line = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert line.split()[2:] == [f"v(fa.{name})" if name in ("s", "rs", "sck") + fa.ACC_INPUTS else f"v({name})"
                                for name in fa.PROBES]


# MODEL AGAINST THE BENCH

TOGGLE = 30e-12
RAMP = 10e-12


def ramps(time, rises, falls):
    """A 0.7 V wave with 10 ps linear edges, so that crossings interpolate exactly on a 1 ps grid."""
    events = sorted([(t, 0.7) for t in rises] + [(t, 0.0) for t in falls])
    points, level = [(time[0], 0.0 if not events or events[0][1] else 0.7)], None
    for at, level in events:
        points += [(at - RAMP / 2, 0.7 - level), (at + RAMP / 2, level)]
    points.append((time[-1], points[-1][1]))
    return np.interp(time, *zip(*points))


def adder_run(folder, w, offsets, late_pick=None, stop=None):
    """A healthy adder run written as the bench's wrdata file: released at 0.95 ns, s following
    ph0 before that and picking as the accumulator does after it, each phase offsets[k] late at
    s and fa_out toggling 30 ps after every edge of s from the release on."""
    release = 0.95e-9
    count = int(np.ceil((fa.PATTERNS[w] * fa.pattern_picks(w) + 8) * 1.1 * 8 / 7 + 10))
    picks = picks_after(release, w, count) - MUX
    stop = stop or picks[-1] + 3 * PERIOD
    time = np.arange(0, stop, 1e-12)
    phase_of = lambda edges: np.round((edges % PERIOD) / (PERIOD / 8)).astype(int) % 8
    s_edges = np.concatenate([np.arange(0, release, PERIOD), picks])
    s_edges = s_edges + np.asarray(offsets)[phase_of(s_edges)] + MUX
    if late_pick is not None:
        s_edges[np.searchsorted(s_edges, release) + late_pick] += PERIOD / 8
    s_edges = s_edges[s_edges < stop - PERIOD]
    toggles = s_edges[s_edges > release] + TOGGLE
    waves = {"s": ramps(time, s_edges, s_edges + 60e-12),
             "fa_out": ramps(time, toggles[0::2], toggles[1::2]),
             "rs": ramps(time, [release], [])}
    for k in range(8):
        rises = np.arange(k * PERIOD / 8, stop, PERIOD)
        waves[f"ph{k}"] = ramps(time, rises, rises + PERIOD / 2)
    waves["sck"] = waves["s"]
    waves.update({name: np.zeros(time.size) for name in fa.ACC_INPUTS})
    np.savetxt(folder / "waves.dat", np.column_stack([column for name in fa.PROBES for column in (time, waves[name])]))


def test_bench_reads_a_late_phase_and_the_model_follows_it(tmp_path):
    offsets = np.zeros(8)
    offsets[3] = 2.0e-12
    adder_run(tmp_path, 44, offsets)
    result = fa.analyse(fake_corner(), 44, tmp_path)
    assert result["pick_errors"] == 0 and result["model_matched"] == result["model_picks"] == 16
    np.testing.assert_allclose(result["at_s"] - np.mean(result["at_s"]), offsets - np.mean(offsets), atol=0.05e-12)
    assert result["model_tie"] == pytest.approx(result["tie_pp"], abs=0.05e-12)
    # the grid's D/2 at w = 44 and the late phase, which one edge of the pattern takes
    assert result["tie_pp"] > PERIOD / 16 + 1.0e-12
    steps, own = fa.tie_shares(result["tie_pp"], result["f_ring"], 44)
    assert steps == pytest.approx(result["tie_pp"] * 8 / PERIOD, rel=1e-3)
    assert own == pytest.approx(result["tie_pp"] - PERIOD / 16, abs=0.05e-12)


def test_a_pick_the_model_does_not_make_fails_the_tie_code_alone(tmp_path):
    adder_run(tmp_path, 44, np.zeros(8), late_pick=9)
    with pytest.raises(fa.BenchError, match="15 of the window's 16 picks"):
        fa.analyse(fake_corner(), 44, tmp_path)
    adder_run(tmp_path, 47, np.zeros(8), late_pick=9)
    result = fa.analyse(fake_corner(), 47, tmp_path)
    assert result["pick_errors"] == 1
    assert result["model_picks"] - result["model_matched"] == 1


def test_window_accumulator_counts_from_the_release_that_holds_the_first_pick():
    segments = [dict(times=np.array([1.0, 2.0, 3.0])), dict(times=np.array([5.0, 6.0, 7.0]))]
    assert fa.window_accumulator(segments, 2.0, 44) == (40 + 44) % 64
    assert fa.window_accumulator(segments, 7.0, 41) == (40 + 2 * 41) % 64
    with pytest.raises(fa.BenchError, match="no release"):
        fa.window_accumulator(segments, 4.0, 44)


def test_tie_shares_of_an_odd_and_an_even_code():
    step = 1 / (8 * 3.0e9)
    assert fa.tie_shares(38e-12, 3.0e9, 41) == pytest.approx((38e-12 / step, 38e-12 - 7 / 8 * step))
    assert fa.tie_shares(22e-12, 3.0e9, 44) == pytest.approx((22e-12 / step, 22e-12 - step / 2))
    assert fa.tie_shares(5e-12, 3.0e9, 40)[1] == pytest.approx(5e-12)


# MODEL CASE FROM THE BENCH AT SS

CASES = Path(__file__).resolve().parent / "cases"


def test_model_on_the_ss_offsets_makes_every_pick_and_fa_tie_within_2_ps():
    case = fa_model_case.read_case(CASES / "fa_model_ss.json")
    assert case["w"] == fa.TIE_CODE and case["seed"] == fa.SEED and case["corner"] == "ss"
    comparison = fa_model_case.compare(case)
    assert comparison["matched"] == comparison["picks"] == case["picks"].size >= 16
    assert abs(comparison["difference"]) <= fa_model_case.TIE_AGREEMENT_S
    # without the offsets the model gives the grid's D/2 alone, short of fa_tie by more than 2 ps
    case["offsets_s"] = np.zeros(8)
    assert fa_model_case.compare(case)["tie_pp"] == pytest.approx(1 / (16 * case["f_ring"]), abs=1e-18)
    assert abs(fa_model_case.compare(case)["difference"]) > fa_model_case.TIE_AGREEMENT_S


def test_a_case_that_is_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        fa_model_case.read_case(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"w\": 44,")
    with pytest.raises(StudyError, match="not JSON"):
        fa_model_case.read_case(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text("{\"w\": 44}")
    with pytest.raises(StudyError, match="lacks some of generated"):
        fa_model_case.read_case(tmp_path / "short.json")
    with pytest.raises(StudyError, match="expected 8 offsets"):
        fa_model_case.read_case(CASES / "fa_model_garbled.json")


def test_a_case_whose_picks_the_model_does_not_make_reads_so():
    case = fa_model_case.read_case(CASES / "fa_model_ss.json")
    case["x0"] = (case["x0"] + 8) % 64
    assert fa_model_case.compare(case)["matched"] < case["picks"].size
