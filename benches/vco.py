import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ringphase import spice, tuning
from ringphase.measure import MeasurementError, crossings, full_swing_edges, full_swing_rises, in_ring_order
from ringphase.netlist import Flattener, NetlistError
from ringphase.ring import nearest_band, phy_loads
from ringphase.spice import Corner, SimulationError, at_temperature, read_wrdata, record_cpu

BANDS = tuning.BANDS
PHASES = 8
WAVES = ["p0", "p4", "vring", "vctrl"]

# TIME STEP
# The phase buffers, not the ring, set the step. Their output edges take 4.7 ps
# (10-90 %) at ff and -40 C, and a longer step across one sends the Newton
# iteration of the BSIM-CMG devices, which have no voltage limiting, to tens of
# volts. When it ends in NaN every shorter retry starts from that NaN, so the run
# stops with "timestep too small". With regulator, ring and phase buffers a 6 ps
# trap step reads the frequency 2000 ppm low at 2.7 GHz and the error grows with
# (step x f)^2, so 4.5 ps reads about 1400 ppm low at 3 GHz.
STEP = 4.5e-12
# The restorers' assisted falling edge on x reaches 110 V/ns on band 0 near 9 GHz. With the
# next stages on the phases, decks stalled at 4.5 ps on bands from 4 GHz up (tt, -40 C), and
# at 3 ps from about 5.5 GHz, most often in their first 30 ps. Bands that the probe puts over
# F_FAST therefore run in decks of their own from 3 ps, and every deck runs from its slowest
# band. A stalled deck keeps the windows it finished, and the rest runs at the next step.
RETRY_STEPS = (3e-12, 2e-12, 1e-12)
SLOW_STEPS = (STEP,) + RETRY_STEPS
FAST_STEPS = RETRY_STEPS
F_FAST = 4e9
REACH_LOW = 2.5e9
# the last accepted points before a stall can already lean towards the runaway
STALL_GUARD = 20e-12

# window margins over the guessed period: half a period at the window ends,
# a whole period at the three Kv levels
END_WINDOW = 1.25
KV_WINDOW = 1.65

# bias with its two other outputs returned to vdd
BIAS = """Iref vdd ibias 20u
Rref vdd ibias 200k
Xbias ibias vdd ib vdd vdd 0 bias
"""

KIT = ["INVx2_ASAP7_75t_R"]

# the phase buffers' assist stays enabled in every deck but the power-on and common-level ones
ENABLE = "Venable ensrc 0 {vdd}\nRenable ensrc en 50\n"


# NEXT STAGES
# Every phase carries the divider's input, the adder's enabled mux gate and the PHY's first
# stage, as in the phases bench. ph0 takes the divider's load copy in place of the divider,
# because the ring sees the divider only through its clock buffer, which the copy repeats.
# Each mux gate drives a stand-in for the pair gate that follows it in the adder, as the
# PHY's first stage does for its own next stage. The pair gate's input a holds six fins of
# gate, about 0.6 fF at the 0.1 fF a fin of the kit's INVx2 (12 fins, 1.19 fF in its
# Liberty). The divider with the detector, and the pair and quad gates of the phases bench,
# would add 252 devices to the 203 of the bias, regulator, ring and phase buffers, and none of
# them loads a phase.
MUX_NEXT_STAGE = "{0.6f*cfac}"


def next_stages():
    lines = [f"Xload{k} ph{k} vdd 0 div_load" for k in range(PHASES)]
    for k in range(PHASES):
        lines.append(f"Xmux{k} ph{k} vdd mux{k} vdd 0 fa_nand2")
        lines.append(f"Cmux{k} mux{k} 0 {MUX_NEXT_STAGE}")
    lines.append(phy_loads().rstrip())
    return "\n".join(lines) + "\n"


PHASE_NETS = [f"ph{k}" for k in range(PHASES)] + [f"mux{k}" for k in range(PHASES)]
TOP_NETS = ["vctrl", "vring", "ib", "ibias", "en"] + [f"band{b}" for b in range(5)] + [f"p{k}" for k in range(PHASES)]
WIRES = [f"Cw_{net} {net} 0 {{0.15f*wload*cfac}}" for net in TOP_NETS + PHASE_NETS]

RING = "\n".join([
    "Xreg vctrl vring ib vdd 0 reg",
    "Xring vring band4 band3 band2 band1 band0 p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 ring",
    "Xphbuf p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 en vdd 0 phbuf",
])
BENCH = "\n".join([".include kitcells.spice", BIAS, ENABLE, RING, next_stages()] + WIRES)


# PROBE WINDOWS

def rough_frequency(band, level):
    """A low guess of the ring frequency, used only to size the probe run's windows."""
    band0_ghz = np.interp(level, [0.20, 0.25, 0.325, 0.40, 0.475, 0.55, 0.60], [1.0, 2.9, 5.0, 6.5, 7.3, 7.7, 7.8])
    return 1e9 * band0_ghz / (1 + 0.1 * band)


def probe_window(band, level):
    # cold slow corners run at a quarter of the typical speed at the bottom of the window
    slowest = 0.25 if level < 0.3 else 0.45
    return max(0.5e-9, 1.2 / (slowest * rough_frequency(band, level)))


def probe_settle(step):
    return 0.8e-9 + 6e-9 * abs(step)


# RUNS

RUNS = []


def stall_time(message):
    found = re.search(r"time\s*=\s*([-+0-9.eE]+)", message)
    return float(found.group(1)) if found else float("nan")


def run_stepped(make_deck, folder, name, steps):
    """As spice.run_stepped, keeping each try's step, CPU time and the time where it stalled."""
    folder = Path(folder)
    tries = []
    for step in steps:
        before = spice.cpu_seconds()
        try:
            spice.run(make_deck(step), folder, name)
        except SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            tries.append((step, spice.cpu_seconds() - before, stall_time(str(error))))
            continue
        tries.append((step, spice.cpu_seconds() - before, None))
        RUNS.append((folder.name, tries))
        return step
    RUNS.append((folder.name, tries))
    raise SimulationError(f"{folder.name}: the time step stalled at every step tried")


def print_runs():
    for name, tries in RUNS:
        parts = []
        for step, seconds, stall, *kept in tries:
            text = f"{step * 1e12:g} ps {seconds:.1f} s"
            if stall is not None:
                text += f" stalled at {stall * 1e9:.3f} ns"
                if kept:
                    text += f" after {kept[0]} windows"
            parts.append(text)
        print(f"run {name}: {', '.join(parts)}", file=sys.stderr)


def run_tuning(corner, segments, name, steps=SLOW_STEPS):
    """Frequency of every segment; a deck that stalls keeps the windows it finished and the rest runs at the next step.

    A stalled run writes its waveforms up to the stall, and the windows that end before it
    read as they would in a whole run at that step.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(KIT, folder)
    results = []
    tries = []
    remaining = segments
    for part, step in enumerate(steps):
        schedule, stop = tuning.restart(remaining)
        deck_name = "tuning" if part == 0 else f"tuning_rest{part}"
        data = folder / f"{deck_name}.txt"
        data.unlink(missing_ok=True)
        text = tuning.deck(f"vco tuning {name}", corner.includes(), schedule, stop, step, corner.vdd, BENCH, data.name)
        before = spice.cpu_seconds()
        try:
            spice.run(text, folder, deck_name)
            stall = None
            done = schedule
        except SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            stall = stall_time(str(error))
            done = [segment for segment in schedule if segment["stop"] < stall - STALL_GUARD] if data.is_file() else []
        tries.append((step, spice.cpu_seconds() - before, stall, len(done)))
        if done:
            time, wave = read_wrdata(data, WAVES)
            try:
                results += tuning.measure_segments(time, wave, done)
            except MeasurementError as error:
                raise SimulationError(f"{name}: {error}") from None
        if stall is None:
            RUNS.append((name, tries))
            return results
        remaining = remaining[len(done):]
    RUNS.append((name, tries))
    raise SimulationError(f"{name}: the time step stalled at every step tried")


def probe(corner, levels):
    """The end bands at every level, to size the windows of the level runs."""
    guess = {}
    for band, steps in ((0, FAST_STEPS), (BANDS - 1, SLOW_STEPS)):
        segments, _ = tuning.walk_schedule([band], levels, probe_window, probe_settle)
        for item in run_tuning(corner, segments, f"vco_probe_band{band:02d}", steps):
            guess[(item["band"], item["index"])] = item["f"]
    return guess


def level_runs(corner, levels, index, guess, bands):
    """Bands at one level, those the probe puts above F_FAST in a deck of their own at the shorter steps."""
    fine = index not in (0, len(levels) - 1)
    margin = KV_WINDOW if fine else END_WINDOW
    periods = {band: tuning.period_guess(guess, band, index) for band in bands}
    descending = sorted(bands, reverse=True)
    fast = [band for band in descending if periods[band] < 1 / F_FAST]
    slow = [band for band in descending if band not in fast]
    results = []
    for part, steps, name in ((fast, FAST_STEPS, f"vco_level{index}_fast"), (slow, SLOW_STEPS, f"vco_level{index}")):
        if part:
            windows = {band: margin * periods[band] for band in part}
            # the slowest band opens the deck and is read in its first window, so the ring runs
            # one more of its periods from the initial condition first
            start = tuning.SETTLE_START + periods[part[0]]
            segments, _ = tuning.level_schedule(part, levels[index], index, windows, fine, start)
            results += run_tuning(corner, segments, name, steps)
    return results


def sweep(corner):
    """The top of the window on every band, the rest where a row or the calibration needs it.

    Band code b switches b units of capacitance onto every ring node, so the frequency falls as
    the code rises at every level and band 31 at the bottom of the window is the lowest. The
    bottom is run on band 31 and on the bands whose top reaches 2.5 GHz, vmid on the end bands
    and on those that reach the output range, and the two Kv levels on the bands that
    calibration can choose. A table that does not fall with the code fails.
    """
    levels = tuning.control_levels(corner.vdd)
    top = len(levels) - 1
    table = np.full((BANDS, len(levels)), np.nan)
    results = []

    def measured(found):
        for item in found:
            table[item["band"], item["index"]] = item["f"]
        results.extend(found)

    guess = probe(corner, levels)
    every = list(range(BANDS))
    ends = {0, BANDS - 1}

    measured(level_runs(corner, levels, top, guess, every))
    if np.any(np.diff(table[:, top]) >= 0):
        raise SimulationError("the top of the window does not fall on every band as the code rises")
    measured(level_runs(corner, levels, 0, guess, [band for band in every if table[band, top] >= REACH_LOW or band in ends]))
    reach = tuning.reaching(table[:, 0], table[:, top])
    if not reach.any():
        raise SimulationError("no band reaches the output range")
    measured(level_runs(corner, levels, 2, guess, [band for band in every if reach[band] or band in ends]))
    try:
        chosen = tuning.choosable(np.where(reach, table[:, 2], np.nan))
    except MeasurementError as error:
        raise SimulationError(str(error)) from None
    for index in (1, 3):
        measured(level_runs(corner, levels, index, guess, chosen))
    if np.any(np.diff(table[:, 0][np.isfinite(table[:, 0])]) >= 0):
        raise SimulationError("the bottom of the window does not fall with the band code")

    try:
        found = tuning.band_figures(table, levels)
    except MeasurementError as error:
        raise SimulationError(str(error)) from None
    vring_error = max(abs(item["vring"] - item["vctrl"]) for item in results)

    kv_over_f = found["kv_over_f"]
    figures = {
        "f_min_ghz": found["f_min"] / 1e9,
        "f_max_ghz": found["f_max"] / 1e9,
        "overlap_min_pct": found["overlap_min_pct"],
        "kv_over_f_max": np.nanmax(kv_over_f),
        "kv_over_f_min": np.nanmin(kv_over_f),
    }
    for band in found["choosable"]:
        figures[f"kv_over_f_band{band:02d}"] = kv_over_f[band]
    figures["f_vmid_band00_ghz"] = table[0, 2] / 1e9
    figures[f"f_vmid_band{BANDS - 1}_ghz"] = table[BANDS - 1, 2] / 1e9
    figures["vring_err_mv_max"] = vring_error * 1e3
    return figures, table


# DRIFT AFTER LOCK
# The loop is calibrated once, at the temperature where it starts. Each call takes its own band
# at vmid and runs the other end of the temperature range in one more deck: at vmid that band
# and the bands around it, for the band a calibration there would choose, then the own band
# at the two Kv levels.

F_TARGET = 3.0e9
TEMPS = (-40.0, 110.0)
# The frequency at a fixed vctrl moves by up to about 10 % between -40 and 110 C, two to
# three bands near 3 GHz, so four bands either side hold the other end's choice.
DRIFT_BANDS = 4
DRIFT_PERIODS = 2.0


def drift_settle(step):
    # The probe's walked readings came out up to 4 % slow at ss and -40 C, 1.4 ns after a
    # 100 mV step, so the drift deck's level steps wait about three times longer.
    return 1.5e-9 + 30e-9 * abs(step)


def drift(corner, table):
    """vctrl after the die moves to the other end of the range, on the band chosen at each end."""
    if corner.temp not in TEMPS:
        return None
    other_temp = TEMPS[1] if corner.temp == TEMPS[0] else TEMPS[0]
    levels = tuning.control_levels(corner.vdd)
    at_vmid = {band: table[band, 2] for band in range(BANDS) if np.isfinite(table[band, 2])}
    own_band = nearest_band(at_vmid, F_TARGET)
    candidates = [band for band in range(own_band - DRIFT_BANDS, own_band + DRIFT_BANDS + 1) if band in at_vmid]

    points = [(own_band, 2)] + [(band, 2) for band in candidates if band != own_band] + [(own_band, 3), (own_band, 1)]
    windows = {(band, index): DRIFT_PERIODS / table[band, index] for band, index in points}
    segments, _ = tuning.point_schedule(points, levels, windows, drift_settle)
    results = run_tuning(at_temperature(corner, other_temp), segments, f"vco_drift_temp{other_temp:g}")
    other = {(item["band"], item["index"]): item["f"] for item in results}

    other_band = nearest_band({band: other[(band, 2)] for band in candidates}, F_TARGET)
    if other_band in (candidates[0], candidates[-1]) and other_band not in (0, BANDS - 1):
        raise SimulationError(f"the band chosen at {other_temp:g} C, {other_band}, is the last of those tried")

    try:
        locked_here = tuning.vctrl_for(levels, table[own_band], F_TARGET)
        moved_there = tuning.vctrl_for(levels[1:4], [other[(own_band, index)] for index in (1, 2, 3)], F_TARGET)
        if other_band == own_band:
            locked_there = moved_there
        else:
            # The neighbouring band runs within half a band step of the target at vmid, and its
            # log slope against vctrl is that of the own band within about 1 %.
            slope = np.log(other[(own_band, 3)] / other[(own_band, 1)]) / (levels[3] - levels[1])
            if not slope > 0:
                raise MeasurementError(f"band {own_band} does not rise across the Kv levels at {other_temp:g} C")
            locked_there = levels[2] + np.log(F_TARGET / other[(other_band, 2)]) / slope
        moved_here = tuning.vctrl_for(levels, table[other_band], F_TARGET)
        moves = [moved_there - locked_here, moved_here - locked_there]
        worst = tuning.worst_move(moves)
        margin = tuning.window_margin([moved_there, moved_here], levels[0], levels[-1])
    except MeasurementError as error:
        raise SimulationError(f"drift: {error}") from None

    cold = corner.temp == TEMPS[0]
    bands = {"cold": own_band if cold else other_band, "hot": other_band if cold else own_band}
    return {
        "drift_band_cold": bands["cold"],
        "drift_band_hot": bands["hot"],
        # vctrl at 110 C on the band chosen at -40 C, and at -40 C on the band chosen at 110 C
        "drift_vctrl_hot_v": moved_there if cold else moved_here,
        "drift_vctrl_cold_v": moved_here if cold else moved_there,
        "drift_warming_mv": 1e3 * (moves[0] if cold else moves[1]),
        "drift_cooling_mv": 1e3 * (moves[1] if cold else moves[0]),
        "drift_mv": 1e3 * worst,
        "drift_margin_mv": 1e3 * margin,
    }


# COMMON LEVEL
# The phase buffers' armed stacks close a loop through all eight restorers. With the assist
# enabled and the ring's nodes held at one level, that loop oscillated at 3.5 to 15.7 GHz for
# levels of 0.13 to 0.22 V (ss and ff, -40 C), so a stuck ring still showed edges to band
# search and the divider. The sequencer therefore holds en low until the ring runs. This deck
# holds the ring's nodes at each level through 500 ohm with en low, the next stages on the
# phases and the offsets of one seed, and no phase may swing from 0.3 to 0.7 VDD.
COMMON_OHM = 500
COMMON_SEED = 20
# both ends of the supply range, whatever the corner's own
COMMON_SUPPLIES = (0.665, 0.735)
COMMON_PATTERNS_MV = {
    "alternate": (15, -15, 15, -15, 15, -15, 15, -15),
    "ramp": tuple(5.0 * (k - 3.5) for k in range(PHASES)),
    "halves": (10, 10, 10, 10, -10, -10, -10, -10),
}
PATTERN_LEVELS = (0.14, 0.18, 0.22, 0.26)
COMMON_HOLD = 0.8e-9
COMMON_SETTLE = 0.25e-9
COMMON_EDGE = 50e-12
SUPPLY_SETTLE = 1e-9
# Nothing switches with the assist off, so the deck starts at 10 ps. With the assist on the
# oscillation stalls it there, and it runs again at 4.5 ps.
COMMON_STEPS = (10e-12, STEP) + RETRY_STEPS
COMMON_PROBES = [f"ph{k}" for k in range(PHASES)] + [f"phy{k}" for k in range(PHASES)]


def common_levels(top):
    """0 to the window's top, in steps of 20 mV from 0.1 to 0.3 V and 50 mV elsewhere."""
    levels = [0.0, 0.05] + list(np.round(np.arange(0.10, 0.30 + 1e-9, 0.02), 4))
    levels += [level for level in np.round(np.arange(0.35, top, 0.05), 4) if level < top - 0.01] + [top]
    return levels


def common_schedule():
    """Every level with all nodes equal, then every pattern, at each supply in turn."""
    segments = []
    now = 0.0
    for supply in COMMON_SUPPLIES:
        cases = [("common", level, np.zeros(PHASES)) for level in common_levels(tuning.control_levels(supply)[-1])]
        cases += [(name, level, 1e-3 * np.array(offsets))
                  for name, offsets in COMMON_PATTERNS_MV.items() for level in PATTERN_LEVELS]
        for position, (name, level, offsets) in enumerate(cases):
            settle = SUPPLY_SETTLE if position == 0 and segments else COMMON_SETTLE
            segments.append(dict(supply=supply, name=name, level=level, nodes=level + offsets,
                                 change=now, start=now + settle, stop=now + settle + COMMON_HOLD - COMMON_SETTLE))
            now = segments[-1]["stop"]
    return segments


def common_sources(segments, assist):
    """Supply, enable and the eight node sources as PWL points, each change with a real edge."""
    supply = [(0.0, segments[0]["supply"])]
    nodes = [[(0.0, segments[0]["nodes"][k])] for k in range(PHASES)]
    for previous, segment in zip(segments, segments[1:]):
        edge = segment["change"] + COMMON_EDGE
        if segment["supply"] != previous["supply"]:
            supply += [(segment["change"], previous["supply"]), (edge, segment["supply"])]
        for k in range(PHASES):
            nodes[k] += [(segment["change"], previous["nodes"][k]), (edge, segment["nodes"][k])]
    enable = supply if assist else [(0.0, 0.0)]
    return supply, enable, nodes


def common_deck(corner, segments, step, assist=False):
    flat = Flattener(corner.netlist.read_text(), corner.sigvt1, COMMON_SEED)
    supply, enable, nodes = common_sources(segments, assist)
    lines = [
        f"vco common level, assist {'on' if assist else 'off'}",
        corner.includes(),
        ".include kitcells.spice",
        ".option method=trap",
        f"Vsupply vdd 0 {tuning.pwl(supply)}",
        f"Venable ensrc 0 {tuning.pwl(enable)}",
        "Renable ensrc en 50",
    ]
    for k in range(PHASES):
        lines.append(f"Vlevel{k} level{k} 0 {tuning.pwl(nodes[k])}")
        lines.append(f"Rlevel{k} level{k} p{k} {COMMON_OHM}")
    lines += flat.instance("phbuf", "phbuf", [f"p{k}" for k in reversed(range(PHASES))]
                           + [f"ph{k}" for k in reversed(range(PHASES))] + ["en", "vdd", "0"])
    for k in range(PHASES):
        lines += flat.instance(f"load{k}", "div_load", [f"ph{k}", "vdd", "0"])
        lines += flat.instance(f"mux{k}", "fa_nand2", [f"ph{k}", "vdd", f"mux{k}", "vdd", "0"])
        lines.append(f"Cmux{k} mux{k} 0 {MUX_NEXT_STAGE}")
    lines.append(phy_loads().rstrip())
    nets = ["en"] + [f"p{k}" for k in range(PHASES)] + PHASE_NETS
    lines += [f"Cw_{net} {net} 0 {{0.15f*wload*cfac}}" for net in nets]
    names = " ".join(f"v({name})" for name in COMMON_PROBES)
    lines += [
        ".control",
        f"tran 1p {segments[-1]['stop']:.6e} 0 {step:g}",
        f"wrdata common.txt {names}",
        "echo RUN DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def count_common_edges(time, wave, segments):
    """Full-swing edges of every phase and PHY input inside each segment's window, a list of counts."""
    missing = [name for name in COMMON_PROBES if name not in wave]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    counts = []
    for segment in segments:
        inside = (time >= segment["start"]) & (time <= segment["stop"])
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"no samples in the window of {segment['name']} at {segment['level']:.3f} V")
        low, high = 0.3 * segment["supply"], 0.7 * segment["supply"]
        counts.append(sum(full_swing_edges(wave[name][inside], low, high) for name in COMMON_PROBES))
    return counts


def common_level(corner, assist=False):
    segments = common_schedule()
    name = "vco_common_level" + ("_assist_on" if assist else "")
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(KIT, folder)
    data = folder / "common.txt"
    data.unlink(missing_ok=True)
    try:
        run_stepped(lambda step: common_deck(corner, segments, step, assist), folder, "common", COMMON_STEPS)
    except NetlistError as error:
        raise SimulationError(f"common level: {error}") from None
    time, wave = read_wrdata(data, COMMON_PROBES)
    try:
        counts = count_common_edges(time, wave, segments)
    except MeasurementError as error:
        raise SimulationError(f"common level: {error}") from None
    for segment, count in zip(segments, counts):
        if count:
            print(f"common level: {count} edges at {segment['level']:.3f} V ({segment['name']}), "
                  f"VDD {segment['supply']:g} V", file=sys.stderr)
    return {"common_level_edges": float(sum(counts))}


# POWER-ON

# The sequencer holds the assist off through power-on and bias settling, and enables it only
# once it has seen fb move, so en rises here after the ring's first cycles.
ENABLE_DELAY = 8e-9


def startup_deck(corner, band, ramp, level, stop, step=STEP):
    def ramped(final):
        return f"PWL(0 0 {ramp:g} {final})"

    enable_at = ramp + ENABLE_DELAY

    lines = [
        "vco power-on",
        corner.includes(),
        ".option method=trap",
        f"Vsupply vdd 0 {ramped('{vdd}')}",
        f"Iref vdd ibias {ramped('20u')}",
        "Rref vdd ibias 200k",
        "Xbias ibias vdd ib vdd vdd 0 bias",
        f"Vfilter filter 0 {ramped(f'{level:.4f}')}",
        "Rfilter filter vctrl {3k*rfac}",
        f"Venable ensrc 0 PWL(0 0 {enable_at:g} 0 {enable_at + 20e-12:g} {{vdd}})",
        "Renable ensrc en 50",
    ]
    # the band register sits on vdd, so its outputs ramp with it
    for b in range(5):
        level = "{vdd}" if band >> b & 1 else "0"
        lines.append(f"Vband{b} bit{b} 0 {ramped(level)}")
        lines.append(f"Rband{b} bit{b} band{b} 50")
    lines += [".include kitcells.spice", RING, next_stages()] + WIRES
    names = " ".join(f"v({name})" for name in STARTUP_PROBES)
    lines += [
        ".control",
        f"tran 1p {stop:g} 0 {step:g} uic",
        f"wrdata startup.txt {names}",
        "echo RUN DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_full_cycle(t, p0, supply):
    """The first p0 rise that starts below 10 % of vring and ends above 90 %."""
    rises = crossings(t, p0, 0.5 * supply)
    falls = crossings(t, p0, 0.5 * supply, edge="fall")
    for rise in rises:
        before = falls[falls < rise]
        after = falls[falls > rise]
        if len(before) == 0 or len(after) == 0:
            continue
        low_part = (t > before[-1]) & (t < rise)
        high_part = (t > rise) & (t < after[0])
        if p0[low_part].min() < 0.1 * supply and p0[high_part].max() > 0.9 * supply:
            return rise
    return None


def phases_in_order(t, wave, supply, span, prefix="p"):
    """Every phase rises k/8 of a period after the first, within a quarter of a phase step."""
    late = t > t[-1] - span
    edges = [crossings(t[late], wave[f"{prefix}{k}"][late], 0.5 * supply) for k in range(PHASES)]
    if any(len(e) < 3 for e in edges):
        return False
    period = np.mean(np.diff(edges[0]))
    reference = edges[0][1]
    for k in range(1, PHASES):
        following = edges[k][edges[k] > reference]
        if len(following) == 0:
            return False
        if abs(following[0] - reference - k * period / PHASES) > 0.25 * period / PHASES:
            return False
    return True


STARTUP_PROBES = [f"p{k}" for k in range(PHASES)] + [f"ph{k}" for k in range(PHASES)] + ["vring", "vdd"]


def phase_edges_in_order(t, wave, vdd):
    """Every full-swing rise of ph0 to ph7, once VDD is above half its final level, follows the one of the phase before it.

    A rise counts when a phase passes 0.7 VDD after it was last under 0.3 VDD, both taken against
    the supply at that time.
    """
    powered = wave["vdd"] > 0.5 * vdd
    if np.count_nonzero(powered) < 2:
        raise MeasurementError("the supply never reaches half its level")
    t, supply = t[powered], wave["vdd"][powered]
    rises = [full_swing_rises(t, wave[f"ph{k}"][powered] / supply, 0.3, 0.7) for k in range(PHASES)]
    labels = np.concatenate([np.full(len(times), k) for k, times in enumerate(rises)])
    order = np.argsort(np.concatenate(rises), kind="stable")
    return len(order) > 0 and in_ring_order(labels[order])


def startup_case(corner, band, ramp, level, name, span=3e-9):
    stop = ramp + ENABLE_DELAY + span + 1e-9
    folder = corner.folder / f"vco_startup_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(KIT, folder)
    # at ff and -40 C band 0 stalled at 4.5 ps 1.8 ns into a 1 ns ramp, and held at 3 ps
    run_stepped(lambda step: startup_deck(corner, band, ramp, level, stop, step), folder, "startup",
                (STEP,) + RETRY_STEPS)
    t, wave = read_wrdata(folder / "startup.txt", STARTUP_PROBES)
    supply = np.mean(wave["vring"][t > stop - 3e-9])
    first = first_full_cycle(t, wave["p0"], supply)
    try:
        phases_ok = phase_edges_in_order(t, wave, corner.vdd)
    except MeasurementError as error:
        raise SimulationError(f"power-on {name}: {error}") from None
    ok = (first is not None and phases_ok and phases_in_order(t, wave, supply, span)
          and phases_in_order(t, wave, corner.vdd, span, "ph"))
    return ok, first


def startup(corner):
    """Both end bands at vmid after a 1 and a 50 ns ramp, and band 31 at the window's bottom after 20 ns."""
    levels = tuning.control_levels(corner.vdd)
    # the order is read over at least three periods: band 31 runs at 0.98 GHz at vmid at ss and
    # -40 C, and at 0.37 GHz at the bottom
    cases = [(band, ramp, levels[2], f"band{band:02d}_ramp{ramp * 1e9:g}ns", 4e-9)
             for band in (0, BANDS - 1) for ramp in (1e-9, 50e-9)]
    cases.append((BANDS - 1, 20e-9, levels[0], f"band{BANDS - 1}_ramp20ns_bottom", 9e-9))
    figures = {}
    for band, ramp, level, name, span in cases:
        ok, first = startup_case(corner, band, ramp, level, name, span)
        figures[f"startup_ok_{name}"] = float(ok)
        # no full-swing cycle is printed as NaN, which fails the bench
        figures[f"startup_first_cycle_ns_{name}"] = np.nan if first is None else first * 1e9
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--startup", action="store_true")
    # the common-level deck alone, and with the assist enabled to show the loop it breaks
    parser.add_argument("--common-level", action="store_true")
    parser.add_argument("--assist-on", action="store_true")
    parser.add_argument("--folder")
    args = parser.parse_args()

    overrides = {} if args.folder is None else {"folder": Path(args.folder).resolve()}
    if args.startup:
        corner = Corner(args.corner or "ff", temp=-40, **overrides)
    elif args.corner or args.common_level:
        if args.temp is not None:
            overrides["temp"] = args.temp
        corner = Corner(args.corner or "tt", **overrides)
    else:
        corner = Corner()

    try:
        if args.startup:
            figures = startup(corner)
            table = None
        elif args.common_level:
            figures = common_level(corner, args.assist_on)
            table = None
        else:
            figures = common_level(corner)
            found, table = sweep(corner)
            figures.update(found)
            found = drift(corner, table)
            if found is None:
                print(f"vco: drift after lock is measured only in the calls at -40 and 110 C, not at {corner.temp:g} C",
                      file=sys.stderr)
            else:
                figures.update(found)
    except SimulationError as error:
        print_runs()
        print(f"vco: {error}", file=sys.stderr)
        return 1

    if table is not None:
        np.savetxt(corner.folder / "vco_table.txt", table / 1e9, fmt="%.4f")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print_runs()
    record_cpu("vco-startup" if args.startup else "vco-common-level" if args.common_level else "vco", corner)
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        print(f"vco: {', '.join(bad)} could not be measured", file=sys.stderr)
        return 1
    if args.startup and not all(value == 1.0 for name, value in figures.items() if name.startswith("startup_ok")):
        print("vco: a power-on case did not start in order", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
