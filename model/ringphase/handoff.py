import re
import sys
from pathlib import Path

import numpy as np

from . import spice

# A stalled run keeps the points it finished up to a few steps before the stall, and a window
# at the next shorter step takes over from the circuit's state there.
BACK_POINTS = 3
FINE_WINDOW_S = 0.25e-9
# after this many stalls at one step the rest of the run keeps the next step, as a run that
# stalls that often saves nothing at the longer one
HANDOFFS = 6
# the replay's waves at the restart point must match the stalled run's to this
REPLAY_TOLERANCE_V = 1e-6
MARGIN_S = 1e-16

STALL = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class Segment:
    """One ngspice run of a handed-off deck: its start, stop and step, and where it stalled."""

    def __init__(self, start_s, stop_s, step_s, stalled_s=None, replay=False):
        self.start_s, self.stop_s, self.step_s, self.stalled_s, self.replay = start_s, stop_s, step_s, stalled_s, replay

    def __repr__(self):
        end = f"stalled {self.stalled_s * 1e9:.4f} ns" if self.stalled_s is not None else f"to {self.stop_s * 1e9:.4f} ns"
        kind = "replay" if self.replay else "run"
        return f"{kind} at {self.step_s * 1e12:g} ps from {self.start_s * 1e9:.4f} ns {end}"


# DECK TEXT

def spice_number(token):
    match = NUMBER.match(token.strip())
    if not match:
        raise spice.SimulationError(f"not a number: {token!r}")
    scale = SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def same_level(first, second):
    """Two PWL values, numbers or expressions, that give the same level."""
    if first == second:
        return True
    try:
        return spice_number(first) == spice_number(second)
    except spice.SimulationError:
        return False


def shifted_pwl(points_text, start_s):
    """The points of a PWL source as seen from start_s, which must not lie inside a ramp."""
    tokens = points_text.split()
    if len(tokens) < 2 or len(tokens) % 2:
        raise spice.SimulationError(f"PWL with {len(tokens)} tokens: {points_text[:60]!r}")
    times = [spice_number(token) for token in tokens[0::2]]
    values = tokens[1::2]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise spice.SimulationError(f"PWL times go backwards: {points_text[:60]!r}")
    before = [index for index, time in enumerate(times) if time <= start_s]
    if not before:
        raise spice.SimulationError(f"PWL starts after {start_s:g} s")
    last = before[-1]
    if last + 1 < len(times) and times[last] < start_s and not same_level(values[last], values[last + 1]):
        raise spice.SimulationError(f"a window starts at {start_s:g} s inside a PWL ramp")
    points = [("0", values[last])]
    points += [(f"{time - start_s:.12e}", value) for time, value in zip(times, values) if time > start_s]
    return " ".join(f"{time} {value}" for time, value in points)


def ramps(deck_text):
    """(start, end) of every PWL segment whose two values differ."""
    found = []
    for match in re.finditer(r"PWL\(([^)]*)\)", deck_text, re.I):
        tokens = match.group(1).split()
        times = [spice_number(token) for token in tokens[0::2]]
        values = tokens[1::2]
        found += [(times[i], times[i + 1]) for i in range(len(times) - 1) if not same_level(values[i], values[i + 1])]
    return found


def clear_of_ramps(time_s, deck_text):
    """time_s, or the end of the PWL ramps it falls in."""
    spans = ramps(deck_text)
    for _ in range(len(spans) + 1):
        inside = [end for start, end in spans if start < time_s < end]
        if not inside:
            return time_s
        time_s = max(inside)
    raise spice.SimulationError(f"no time clear of the PWL ramps after {time_s:g} s")


def control_commands(deck_text):
    control = re.search(r"^\.control\s*\n(.*?)^\.endc", deck_text, re.M | re.S | re.I)
    if not control:
        raise spice.SimulationError("the deck has no .control block")
    return [line.strip() for line in control.group(1).splitlines() if line.strip()]


def transient_tokens(deck_text):
    """The fields of the deck's one transient, a .tran line run from the control block or a tran
    command in it; it must start at 0."""
    lines = [line for line in deck_text.splitlines() if re.match(r"^\.tran\s", line, re.I)]
    lines += [command for command in control_commands(deck_text) if re.match(r"^tran\s", command, re.I)]
    if len(lines) != 1:
        raise spice.SimulationError(f"{len(lines)} transients, one needed")
    fields = lines[0].split()
    if not 3 <= len(fields) <= 5 or (len(fields) > 3 and spice_number(fields[3]) != 0):
        raise spice.SimulationError(f"a handed-off deck needs 'tran tstep tstop [0 [tmax]]': {lines[0]!r}")
    return fields


def transient(deck_text):
    """tstep, tstop and tmax of the deck's transient; tmax defaults to tstep."""
    fields = transient_tokens(deck_text)
    tmax = fields[4] if len(fields) == 5 else fields[1]
    return fields[1], spice_number(fields[2]), tmax


def waves_line(deck_text):
    """File and vectors of the one wrdata line in the deck's control block."""
    commands = control_commands(deck_text)
    writes = [command for command in commands if command.lower().startswith("wrdata ")]
    others = [command for command in commands
              if command not in writes and command.lower() not in ("run", "echo run done")
              and not re.match(r"^tran\s", command, re.I)]
    if len(writes) != 1 or others:
        raise spice.SimulationError("a handed-off deck's control block must be a transient, one wrdata and "
                                    "echo RUN DONE")
    fields = writes[0].split()
    return fields[1], fields[2:]


def segment_deck(deck_text, start_s, stop_s, state=None, save_all=False, record_from_s=None, halt_after_s=None,
                 name="segment"):
    """The deck run from start_s to stop_s: sources shifted, every node started from state if given."""
    tstep, deck_stop_s, tmax = transient(deck_text)
    _, vectors = waves_line(deck_text)
    if re.search(r"^[VI]\S*\s+\S+\s+\S+\s+(dc\s+\S+\s+)?(PULSE|SIN|EXP|SFFM|AM|TRNOISE|TRRANDOM)\s*\(", deck_text,
                 re.I | re.M):
        raise spice.SimulationError("a handed-off deck may use only dc and PWL sources")
    # ngspice reads the same number written with more digits a bit apart, and a run from 0
    # keeps the deck's own numbers so that it follows the deck's own run exactly
    text = deck_text
    if start_s > 0:
        text = re.sub(r"PWL\(([^)]*)\)", lambda match: f"PWL({shifted_pwl(match.group(1), start_s)})", text,
                      flags=re.I)
    stop = transient_tokens(deck_text)[2] if start_s == 0 and stop_s == deck_stop_s else f"{stop_s - start_s:.15e}"
    # the replay records from just before its restart point and halts just after it
    record = "0" if record_from_s is None else f"{max(record_from_s - start_s - MARGIN_S, 0.0):.15e}"
    analysis = f"tran {tstep} {stop} {record} {tmax}"
    text = re.sub(r"^\.tran\s.*\n", "", text, flags=re.M | re.I)
    if state is not None:
        text = re.sub(r"^\.ic\s.*\n", "", text, flags=re.M | re.I)
        names = [node for node in state if "#" not in node]
        lines = [".ic " + " ".join(f"v({node})={state[node]:.12g}" for node in names[i:i + 8])
                 for i in range(0, len(names), 8)]
        text = re.sub(r"^\.control\s*\n", "\n".join(lines) + "\n.control\n", text, count=1, flags=re.M | re.I)
    if save_all:
        text = re.sub(r"^\.save\s.*\n", "", text, flags=re.M | re.I)
    commands = []
    if halt_after_s is not None:
        commands.append(f"stop when time > {halt_after_s - start_s + MARGIN_S:.15e}")
    commands += [analysis, f"wrdata {name}.dat {' '.join(vectors)}"]
    if save_all:
        commands.append(f"write {name}.raw")
    commands.append("echo RUN DONE")
    return re.sub(r"^\.control\s*\n.*?^\.endc", ".control\n" + "\n".join(commands) + "\n.endc", text,
                  flags=re.M | re.S | re.I)


# RAW FILES

def read_raw(path):
    """Names and rows (time first) of a binary ngspice raw file of a real transient."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:")
        names = [header[start + 1 + index].split("\t")[2].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path}: unreadable header ({error})") from error
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise spice.SimulationError(f"{path}: complex data")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points or names[0] != "time":
        raise spice.SimulationError(f"{path}: {data.size} values for {count} variables and {points} points")
    return names, data.reshape(points, count)


def node_state(names, row):
    """Node voltages of one raw row, keyed by node name."""
    return {name[2:-1]: float(value) for name, value in zip(names, row) if name.startswith("v(")}


# RUNS

def attempt(deck_text, folder, name):
    """Run one deck; give its log and the time it stalled at, or None. Other failures raise."""
    try:
        return spice.run(deck_text, folder, name), None
    except spice.SimulationError as error:
        log = (Path(folder) / f"{name}.log").read_text()
        stalls = STALL.findall(log)
        other = [line for line in log.splitlines()
                 if any(pattern.search(line) for pattern in spice.ERROR_PATTERNS)
                 and not re.search(r"timestep too small|simulation\(s\) aborted|incomplete or empty netlist", line, re.I)]
        if len(stalls) != 1 or other or "RUN DONE" not in log:
            raise
        return log, float(stalls[0])


def read_rows(path, count):
    """wrdata rows as time and one column a vector; a run that stalled in its first step has none."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing waveform file {path}")
    text = path.read_text().strip()
    if not text:
        return np.zeros((0, count + 1))
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise spice.SimulationError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return np.column_stack([data[:, 0], data[:, 1::2]])


class Segments(list):
    """The segments of a run, with every node's voltage at a time it was asked to keep, if it kept it."""

    state = None
    state_s = None


def take_state(segments, names, raw, start_s, time_s):
    """Keep the last point at or before time_s of a segment's saved nodes."""
    times = raw[:, 0] + start_s
    inside = np.flatnonzero(times <= time_s + MARGIN_S)
    if segments.state is None and inside.size and times[-1] >= time_s - MARGIN_S:
        segments.state = node_state(names, raw[inside[-1]])
        segments.state_s = float(times[inside[-1]])


def run_handed_off(make_deck, folder, name, steps, fine_window_s=FINE_WINDOW_S, window_s=None, start_s=0.0,
                   state=None, lead=None, keep_state_at_s=None, run=attempt):
    """Run make_deck(steps[0]) to its end; a stall hands the run to the next step for a window.

    The run keeps the points it finished, replays its own run to a point a few steps before
    the stall with every node saved, and starts a window of fine_window_s at the next shorter
    step from those node voltages (the devices' internal nodes come from the operating point
    with every other node held). The window's last point starts the rest at steps[0] again.
    With window_s the run at steps[0] goes in windows of that length with every node saved, so a
    stall needs no replay; this suits a deck whose stalls come late or often. After HANDOFFS
    stalls at one step the rest of the run starts from the next step.
    A run can start at start_s from the node voltages of state, with lead (time and one column a
    vector) ahead of its own waves, and can keep every node's voltage at keep_state_at_s.
    The waveforms are joined into the file that the deck's wrdata names. Gives the segments.
    """
    folder = Path(folder)
    steps = list(steps)
    coarse_deck = make_deck(steps[0])
    _, stop_s, _ = transient(coarse_deck)
    target, vectors = waves_line(coarse_deck)
    rows = np.zeros((0, len(vectors) + 1)) if lead is None else lead[lead[:, 0] < start_s]
    segments = Segments()
    level = 0
    while start_s < stop_s:
        deck = coarse_deck if level == 0 else make_deck(steps[level])
        length = fine_window_s if level > 0 else window_s
        end_s = stop_s if length is None else min(clear_of_ramps(start_s + length, deck), stop_s)
        keeping = keep_state_at_s is not None and segments.state is None and start_s <= keep_state_at_s
        keep_all = level > 0 or window_s is not None or keeping
        label = f"{name}{len(segments)}"
        text = segment_deck(deck, start_s, end_s, state, save_all=keep_all, name=label)
        _, stalled = run(text, folder, label)
        segment = Segment(start_s, end_s, steps[level], None if stalled is None else start_s + stalled)
        segments.append(segment)
        own = read_rows(folder / f"{label}.dat", len(vectors))
        own[:, 0] += start_s
        if stalled is None:
            rows = np.vstack([rows[rows[:, 0] < start_s], own])
            if keep_all:
                names, raw = read_raw(folder / f"{label}.raw")
                state = node_state(names, raw[-1])
                if keeping:
                    take_state(segments, names, raw, start_s, keep_state_at_s)
                (folder / f"{label}.raw").unlink()
            start_s, level = end_s, 0
            continue

        print(f"# {name}: {segment}", file=sys.stderr)
        if level + 1 >= len(steps):
            raise spice.SimulationError(f"{name}: the time step stalled at every step tried: {segments}")
        kept = own[own[:, 0] > start_s]
        restart_s = kept[-1 - BACK_POINTS, 0] if len(kept) > BACK_POINTS else start_s
        if restart_s > start_s:
            if keep_all:
                names, raw = read_raw(folder / f"{label}.raw")
                if keeping and restart_s > keep_state_at_s:
                    take_state(segments, names, raw, start_s, keep_state_at_s)
            else:
                replay = f"{name}{len(segments)}"
                run(segment_deck(deck, start_s, stop_s, state, save_all=True, record_from_s=restart_s,
                                 halt_after_s=restart_s, name=replay), folder, replay)
                segments.append(Segment(start_s, restart_s, steps[level], replay=True))
                names, raw = read_raw(folder / f"{replay}.raw")
            for path in folder.glob(f"{name}[0-9]*.raw"):
                path.unlink()
            times = raw[:, 0] + start_s
            index = int(np.argmin(np.abs(times - restart_s)))
            if abs(times[index] - restart_s) > MARGIN_S:
                raise spice.SimulationError(f"{name}: no point at {restart_s:g} s in the replay")
            check = [names.index(vector.lower()) for vector in vectors]
            if np.max(np.abs(raw[index, check] - kept[kept[:, 0] == restart_s][0, 1:])) > REPLAY_TOLERANCE_V:
                raise spice.SimulationError(f"{name}: the replay left the stalled run before {restart_s:g} s")
            state = node_state(names, raw[index])
        rows = np.vstack([rows[rows[:, 0] < start_s], kept[kept[:, 0] < restart_s]])
        start_s, level = restart_s, level + 1
        if sum(other.stalled_s is not None and other.step_s == steps[0] for other in segments) >= HANDOFFS:
            print(f"# {name}: {HANDOFFS} stalls at {steps[0] * 1e12:g} ps, the rest at {steps[1] * 1e12:g} ps",
                  file=sys.stderr)
            steps, level = steps[1:], level - 1
            coarse_deck = make_deck(steps[0])

    columns = []
    for index in range(len(vectors)):
        columns += [rows[:, 0], rows[:, 1 + index]]
    np.savetxt(folder / target, np.column_stack(columns), fmt="%.12e")
    return segments
