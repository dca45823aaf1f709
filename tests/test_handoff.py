import re

import numpy as np
import pytest

from ringphase import handoff, spice

DECK = """handed-off deck
VA a 0 PWL(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)
RA a b 1k
CB b 0 1f
.ic v(b)=0.1
.option method=trap
.save v(a) v(b)
.tran 1p 4n 0 4.5e-12
.control
run
wrdata tr.dat v(a) v(b)
echo RUN DONE
.endc
.end
"""


# DECK TEXT

def test_spice_number_reads_suffixes():
    assert handoff.spice_number("2.02n") == pytest.approx(2.02e-9)
    assert handoff.spice_number("4.5e-12") == pytest.approx(4.5e-12)
    assert handoff.spice_number("1meg") == pytest.approx(1e6)
    assert handoff.spice_number("3") == 3.0


def test_spice_number_garbled_fails():
    with pytest.raises(spice.SimulationError):
        handoff.spice_number("{vdd}")


def test_pwl_shift_keeps_the_level_and_later_points():
    shifted = handoff.shifted_pwl("0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0", 2e-9).split()
    assert shifted[:2] == ["0", "{vdd}"]
    times = [float(token) for token in shifted[0::2]]
    assert times == pytest.approx([0.0, 1e-9, 1.02e-9])
    assert shifted[1::2] == ["{vdd}", "{vdd}", "0"]


def test_pwl_shift_before_a_ramp_and_after_the_last_point():
    assert handoff.shifted_pwl("0 0 1n 0 1.02n 0.7", 0.5e-9).split()[1::2] == ["0", "0", "0.7"]
    assert handoff.shifted_pwl("0 0 1n 0 1.02n 0.7", 5e-9) == "0 0.7"


def test_pwl_levels_written_two_ways_are_not_a_ramp():
    assert handoff.shifted_pwl("0 0 1n 0.7000 2n 0.7", 1.5e-9).split()[:2] == ["0", "0.7000"]
    assert handoff.ramps("V1 a 0 PWL(0 0 1n 0.0000 2n 0.7)") == [(1e-9, 2e-9)]


def test_pwl_shift_inside_a_ramp_fails():
    with pytest.raises(spice.SimulationError, match="ramp"):
        handoff.shifted_pwl("0 0 1n 0 1.02n 0.7", 1.01e-9)


def test_pwl_odd_token_count_fails():
    with pytest.raises(spice.SimulationError):
        handoff.shifted_pwl("0 0 1n", 0.0)


def test_window_end_moves_past_a_ramp():
    assert handoff.clear_of_ramps(1.01e-9, DECK) == pytest.approx(1.02e-9)
    assert handoff.clear_of_ramps(2e-9, DECK) == 2e-9


def test_segment_deck_starts_from_the_state():
    text = handoff.segment_deck(DECK, 2e-9, 4e-9, {"a": 0.7, "b": 0.65, "n.x#t": 0.3}, save_all=True, name="seg")
    assert ".ic v(a)=0.7 v(b)=0.65\n" in text and "v(b)=0.1" not in text and "#t" not in text
    assert "\ntran 1p 2.000000000000000e-09 0 4.5e-12\n" in text and ".tran" not in text
    assert ".save" not in text and "write seg.raw" in text and "wrdata seg.dat v(a) v(b)" in text
    assert "PWL(0 {vdd} 1.000000000000e-09 {vdd}" in text


def test_segment_deck_replay_records_from_a_time_and_halts():
    text = handoff.segment_deck(DECK, 0.0, 4e-9, record_from_s=1.5e-9, halt_after_s=1.5e-9, save_all=True)
    fields = next(line for line in text.splitlines() if line.startswith("tran ")).split()
    assert fields[2] == "4n" and 0 < 1.5e-9 - float(fields[3]) <= handoff.MARGIN_S * 1.01
    halt = next(line for line in text.splitlines() if line.startswith("stop when"))
    assert 0 < float(halt.split()[-1]) - 1.5e-9 <= handoff.MARGIN_S * 1.01
    assert text.index("stop when") < text.index("\ntran ")
    assert "v(b)=0.1" in text


def test_deck_with_a_pulse_source_fails():
    with pytest.raises(spice.SimulationError, match="PWL"):
        handoff.segment_deck(DECK.replace("PWL(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)", "PULSE(0 1 1n 1p 1p 1n 2n)"),
                             0.0, 4e-9)


def test_a_sine_in_an_expression_is_not_a_source():
    deck = DECK.replace("RA a b 1k", "RA a b 1k\nBX x 0 V = sin(2*pi*v(a))")
    assert "BX x 0 V = sin(2*pi*v(a))" in handoff.segment_deck(deck, 0.0, 4e-9)


def test_transient_in_the_control_block_takes_tstep_as_its_step():
    deck = DECK.replace(".tran 1p 4n 0 4.5e-12\n", "").replace("run\n", "tran 3e-12 4n\n")
    assert handoff.transient(deck) == ("3e-12", pytest.approx(4e-9), "3e-12")
    text = handoff.segment_deck(deck, 2e-9, 4e-9)
    assert "\ntran 3e-12 2.000000000000000e-09 0 3e-12\nwrdata" in text
    assert "\ntran 3e-12 4n 0 3e-12\n" in handoff.segment_deck(deck, 0.0, 4e-9)


def test_transient_that_does_not_start_at_zero_or_comes_twice_fails():
    with pytest.raises(spice.SimulationError, match="tran"):
        handoff.transient(DECK.replace(".tran 1p 4n 0 4.5e-12", ".tran 1p 4n 1n 4.5e-12"))
    with pytest.raises(spice.SimulationError, match="transients"):
        handoff.transient(DECK.replace("run\n", "tran 3e-12 4n\n"))


def test_control_block_with_other_commands_fails():
    with pytest.raises(spice.SimulationError, match="control"):
        handoff.waves_line(DECK.replace("run\n", "run\nmeas tran x find v(b) at=1n\n"))


# RAW FILES

def write_raw(path, names, rows, points=None):
    header = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes())


def test_read_raw_gives_the_rows_and_the_state(tmp_path):
    path = tmp_path / "s.raw"
    write_raw(path, ["time", "v(a)", "i(va)", "v(n.x#t)"], [[0, 0.1, 1e-6, 0.2], [1e-12, 0.3, 2e-6, 0.4]])
    names, rows = handoff.read_raw(path)
    assert rows.shape == (2, 4) and rows[1, 1] == 0.3
    assert handoff.node_state(names, rows[-1]) == {"a": 0.3, "n.x#t": 0.4}


def test_read_raw_short_data_fails(tmp_path):
    path = tmp_path / "s.raw"
    write_raw(path, ["time", "v(a)"], [[0, 0.1], [1e-12, 0.3]], points=3)
    with pytest.raises(spice.SimulationError):
        handoff.read_raw(path)


def test_read_raw_missing_or_text_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        handoff.read_raw(tmp_path / "none.raw")
    (tmp_path / "t.raw").write_text("Title: t\nValues:\n0 0\n")
    with pytest.raises(spice.SimulationError):
        handoff.read_raw(tmp_path / "t.raw")


# RUNS

class FakeSpice:
    """Stands in for ngspice on DECK: b follows a, and a run at 4.5 ps stalls once at 1.5 ns."""

    def __init__(self, stall_s=1.5e-9):
        self.stall_s = stall_s
        self.decks = []

    def __call__(self, text, folder, name):
        self.decks.append(text)
        fields = next(line for line in text.splitlines() if line.startswith("tran ")).split()
        step, stop, record = (handoff.spice_number(fields[index]) for index in (4, 2, 3))
        start = self.start(text)
        halt = [line for line in text.splitlines() if line.startswith("stop when")]
        end = float(halt[0].split()[-1]) if halt else stop
        stalled = None
        if step > 4e-12 and start < self.stall_s < start + end and not halt:
            stalled = self.stall_s - start
            end = stalled - step / 2
        time = np.arange(0.0, end + step / 2, step)
        a = np.array([self.level(start + t) for t in time])
        np.savetxt(folder / f"{name}.dat", np.column_stack([time, a, time, a + 1.0]))
        if "write" in text:
            keep = time >= record - 1e-18
            rows = np.column_stack([time, a, a + 1.0])[keep]
            write_raw(folder / f"{name}.raw", ["time", "v(a)", "v(b)"], rows)
        return "RUN DONE", stalled

    @staticmethod
    def level(t):
        return float(np.interp(t, [0, 1e-9, 1.02e-9, 3e-9, 3.02e-9], [0, 0, 0.7, 0.7, 0]))

    @staticmethod
    def start(text):
        points = re.search(r"PWL\(([^)]*)\)", text).group(1).split()
        if len(points) == 2:
            return 3.02e-9
        next_edge = 1e-9 if points[1] == "0" else 3e-9
        return next_edge - handoff.spice_number(points[2])


def test_stall_hands_a_window_to_the_next_step_and_back(tmp_path):
    fake = FakeSpice()
    segments = handoff.run_handed_off(lambda step: DECK.replace("4.5e-12", f"{step:g}"), tmp_path, "tr",
                                      [4.5e-12, 3e-12], fine_window_s=0.25e-9, run=fake)
    kinds = [(segment.replay, segment.step_s, segment.stalled_s is not None) for segment in segments]
    assert kinds == [(False, 4.5e-12, True), (True, 4.5e-12, False), (False, 3e-12, False), (False, 4.5e-12, False)]
    restart = segments[2].start_s
    assert restart < 1.5e-9 and segments[2].stop_s == pytest.approx(restart + 0.25e-9)
    assert segments[3].start_s == pytest.approx(restart + 0.25e-9) and segments[3].stop_s == pytest.approx(4e-9)
    time, waves = spice.read_wrdata(tmp_path / "tr.dat", ["a", "b"])
    assert np.all(np.diff(time) > 0) and time[-1] == pytest.approx(4e-9, abs=5e-12)
    assert waves["a"][(time > 1.1e-9) & (time < 2.9e-9)] == pytest.approx(0.7)
    assert waves["a"][time > 3.05e-9] == pytest.approx(0.0)
    assert waves["b"] == pytest.approx(waves["a"] + 1.0)


def test_windows_save_every_node_and_need_no_replay(tmp_path):
    fake = FakeSpice()
    segments = handoff.run_handed_off(lambda step: DECK.replace("4.5e-12", f"{step:g}"), tmp_path, "tr",
                                      [4.5e-12, 3e-12], fine_window_s=0.25e-9, window_s=1e-9, run=fake)
    kinds = [(segment.replay, segment.step_s, segment.stalled_s is not None) for segment in segments]
    assert kinds == [(False, 4.5e-12, False), (False, 4.5e-12, True), (False, 3e-12, False),
                     (False, 4.5e-12, False), (False, 4.5e-12, False), (False, 4.5e-12, False)]
    assert segments[1].start_s == pytest.approx(1e-9) and segments[3].start_s == pytest.approx(segments[2].stop_s)
    assert segments[4].start_s == pytest.approx(segments[3].start_s + 1e-9)
    assert all("write " in deck for deck in fake.decks) and not list(tmp_path.glob("*.raw"))
    time, waves = spice.read_wrdata(tmp_path / "tr.dat", ["a", "b"])
    assert np.all(np.diff(time) > 0) and waves["a"][(time > 1.1e-9) & (time < 2.9e-9)] == pytest.approx(0.7)


class StallingSpice(FakeSpice):
    """Every run at 4.5 ps stalls 0.3 ns after its own start."""

    def __init__(self):
        super().__init__(stall_s=0.3e-9)

    @staticmethod
    def start(text):
        return 0.0


def test_a_run_that_keeps_stalling_goes_on_at_the_next_step(tmp_path):
    plain = DECK.replace("VA a 0 PWL(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)", "VA a 0 0")
    fake = StallingSpice()
    segments = handoff.run_handed_off(lambda step: plain.replace("4.5e-12", f"{step:g}"), tmp_path, "tr",
                                      [4.5e-12, 3e-12], fine_window_s=0.1e-9, window_s=10e-9, run=fake)
    stalls = [segment for segment in segments if segment.stalled_s is not None]
    assert len(stalls) == handoff.HANDOFFS and all(segment.step_s == 4.5e-12 for segment in stalls)
    assert segments[-1].step_s == 3e-12 and segments[-1].stop_s == pytest.approx(4e-9)
    assert segments[-1].stop_s - segments[-1].start_s > 0.1e-9


def test_a_run_keeps_a_state_and_the_next_starts_from_it(tmp_path):
    make = lambda step: DECK.replace("4.5e-12", f"{step:g}")
    first = handoff.run_handed_off(make, tmp_path, "pre", [4.5e-12, 3e-12], keep_state_at_s=0.9e-9, run=FakeSpice())
    assert first.state_s <= 0.9e-9 < first.state_s + 4.5e-12 and first.state == {"a": 0.0, "b": 1.0}
    assert not list(tmp_path.glob("*.raw"))
    time, waves = spice.read_wrdata(tmp_path / "tr.dat", ["a", "b"])
    lead = np.column_stack([time, waves["a"], waves["b"] + 5.0])
    fake = FakeSpice()
    handoff.run_handed_off(make, tmp_path, "main", [4.5e-12, 3e-12], start_s=first.state_s, state=first.state,
                           lead=lead, run=fake)
    assert ".ic v(a)=0 v(b)=1\n" in fake.decks[0] and "PWL(0 0 " in fake.decks[0]
    time, waves = spice.read_wrdata(tmp_path / "tr.dat", ["a", "b"])
    assert np.all(np.diff(time) > 0) and time[-1] == pytest.approx(4e-9, abs=5e-12)
    assert waves["b"][time < first.state_s] == pytest.approx(waves["a"][time < first.state_s] + 6.0)
    assert waves["b"][time >= first.state_s] == pytest.approx(waves["a"][time >= first.state_s] + 1.0)


def test_stall_at_the_last_step_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="every step"):
        handoff.run_handed_off(lambda step: DECK.replace("4.5e-12", f"{step:g}"), tmp_path, "tr",
                               [4.5e-12], run=FakeSpice())


def test_attempt_reads_a_stall_and_raises_on_other_errors(tmp_path):
    deck = DECK.replace("{vdd}", "0.7")
    log, stalled = handoff.attempt(deck, tmp_path, "ok")
    assert stalled is None and "RUN DONE" in log
    with pytest.raises(spice.SimulationError):
        handoff.attempt(deck.replace("wrdata tr.dat v(a) v(b)", "wrdata tr.dat v(nowhere)"), tmp_path, "bad")
