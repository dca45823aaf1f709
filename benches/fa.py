import argparse
import re
import sys

import numpy as np

from ringphase import flying_adder, handoff, measure, spice
from ringphase.netlist import Flattener, NetlistError
from ringphase.ring import DETECTOR_NETS, MUX_NETS, clock_load, detector_input, mux_loads, phy_loads

CODES = (40, 41, 44, 47, 63)
RUN_ORDER = (44, 63, 47, 41, 40)
TIE_CODE = 44
FREQUENCY_CODES = (40, 41, 47, 63)

# the top of the ring's range, run at ss alone because the select register's timing is worst there
FAST_CORNERS = ("ss",)
FAST_TARGET_HZ = 3.5e9
FAST_RUN_ORDER = (40, 41)
FAST_START_BAND = {"ss": 6}

# Restore case: two select lines four steps apart hold s high. The first accumulator pattern
# is left for the restore, and the picks after it are judged.
RESTORE_CODE = 44
RESTORE_LINES = (2, 6)
RESTORE_PATTERNS = 2

# a single w = 40 pattern (1.7 ns) read up to 290 ppm of edge noise at tt, so it runs four times
PATTERNS = {40: 4, 41: 1, 44: 1, 47: 1, 63: 1}
N_DIV = 12
F_TARGET_HZ = 3.0e9
SEED = 20
RELEASE_S = 0.8e-9
MEASURE_DELAY_S = 0.8e-9
# the first run allows for the reset's lag and the ring's frequency generously, and the
# others are cut to what it measured
FIRST_RESET_LAG_S = 0.8e-9
FIRST_MARGIN = 0.05
RESET_LAG_MARGIN_S = 0.1e-9
MARGIN = 0.005
TAIL_PERIODS = 3
# A step longer than the deck's fastest edge sends the BSIM-CMG Newton iteration away and
# stalls the run; a stalled deck hands a window to the next finer step. With fb driving the
# detector's input stages and the tuning deck's mux gates driving pair gates, the adder and
# tuning decks hold 4.5 ps at tt and ss and 3 ps at ff. The adder deck at w = 44 stalled at
# 6 ps at tt and at 4.5, 4 and 3.5 ps at ff, and the tuning deck at 4.5 ps at ff. In the ff
# stalls the PHY stand-in's output, the load copy's node and a phase buffer's inner node each
# moved about 0.4 V in one step. At ss the w = 44 deck held 6 ps, which was not tried on the
# longer decks.
# Against 2 ps runs of the same decks at ff, TIE at w = 44 moved 0.2 ps (24.9 and 25.1 ps), the
# tuning run's vctrl 0.12 mV, and the frequency error at w = 40 12 ppm (16.5 and 4.1 ppm, of
# the 200 ppm limit). At tt and ss a 4.5 ps tuning run picks the same band but sets vctrl 0.3
# to 0.4 mV higher, which moved w = 40 from 30 to 54 ppm at tt, so tuning stays at 2 ps there.
MAX_STEPS_S = {"ff": (3e-12, 2e-12, 1e-12)}
# the adder decks at ff stall at 3 ps up to three times a deck, as late as 15 ns in, so they run
# in windows of 8 ns (about 70 MB of saved nodes each) and a stall needs no replay
ADDER_WINDOWS_S = {"ff": 8e-9}
DEFAULT_STEPS_S = (4.5e-12, 3e-12, 2e-12, 1e-12)
TUNING_STEPS_S = {"ff": (3e-12, 2e-12, 1e-12)}
DEFAULT_TUNING_STEPS_S = (2e-12, 1.5e-12, 1e-12)
VCTRL_PROBE_V = 0.03

# band ladder of the tuning run, centred where 3.0 GHz lay at vmid in the last runs
START_BAND = {"tt": 13, "ss": 8, "ff": 23}
LADDER_SPAN = 2
LADDER_RUNS = 6
# a band step moves vring through the regulator, and 0.4 ns left band 8 0.4 % slow at tt
START_SETTLE_S = 1.5e-9
VCTRL_SETTLE_S = 1.2e-9
BAND_SETTLE_S = 0.8e-9
# three ph0 edges down to 2.3 GHz
TUNING_WINDOW_S = 1.3e-9
EDGE_S = 20e-12
KIT = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]

# rshunt gives the adder's dynamic TSPC nodes a DC path, without which the operating point
# fails at ss. 100 Mohm drains a held node by about 2 mV over the longest hold.
# KLU takes about 30 % less CPU than the default solver on the adder deck and gives the same
# waveforms. It warns of a singular matrix during gmin stepping, which then converges.
OPTIONS = ".option method=trap rshunt=1e8 klu"
# the low accumulator's clock and the inputs of its flops, for their setup times
ACC_INPUTS = ("df0", "df1", "df2", "dcy")
PROBES = ["s", "fa_out", "rs"] + [f"ph{k}" for k in range(8)] + ["sck"] + list(ACC_INPUTS)
RESTORE_PROBES = PROBES + ["ok", "runb"] + [f"sel{k}" for k in range(8)]


class BenchError(RuntimeError):
    pass


# DECKS

def ties(value, width, name):
    bits = [(value >> i) & 1 for i in reversed(range(width))]
    return [f"{name}{i}" for i in reversed(range(width))], ["vdd" if bit else "0" for bit in bits]


def phases(prefix):
    return [f"{prefix}{k}" for k in reversed(range(8))]


def vmid(corner):
    return (0.25 + corner.vdd - 0.15) / 2


def ring_blocks(flat, band_nodes, enable="vdd"):
    # the tuning deck draws the same offsets for these blocks as the adder deck, because
    # both flatten them first with the same seed
    lines = []
    lines += flat.instance("bias", "bias", ["ibias", "ibcp", "ibreg", "ibpre", "vdd", "0"])
    lines += flat.instance("reg", "reg", ["vctrl", "vring", "ibreg", "vdd", "0"])
    lines += flat.instance("ring", "ring", ["vring"] + band_nodes + phases("p") + ["vdd", "0"])
    lines += flat.instance("phbuf", "phbuf", phases("p") + phases("ph") + [enable, "vdd", "0"])
    return lines


def common_deck(corner, title, control):
    return [
        title,
        f".include {corner.header}",
        ".include kitcells.spice",
        "VDD vdd 0 {vdd}",
        "IBIAS vdd ibias 20u",
        "RBIAS vdd ibias 200k",
        f"VCTRL vctrlsrc 0 {control}",
        "RCTRL vctrlsrc vctrl {3k*rfac}",
    ]


def wire_loads(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wload*cfac}}" for net in nets]


def start_state(vctrl):
    high = " ".join(f"v(p{k})={vctrl:.4f}" for k in range(4))
    low = " ".join(f"v(p{k})=0" for k in range(4, 8))
    return f".ic v(vring)={vctrl:.4f} {high} {low}"


BETWEEN_BLOCKS = ["ibias", "vctrl", "vring", "ibcp", "ibreg", "ibpre"] + phases("p") + phases("ph")
def tuning_deck(corner, segments, stop, max_step):
    # every phase carries the divider's input and the first gate of the adder's mux
    flat = Flattener(corner.netlist.read_text(), corner.sigvt1, SEED)
    first = segments[0]
    lines = common_deck(corner, "fa bench band and vctrl tuning", pwl(level_points(segments)))
    for bit in range(5):
        lines.append(f"VBAND{bit} bandsrc{bit} 0 {pwl(bit_points(segments, bit, corner.vdd))}")
        lines.append(f"RBAND{bit} bandsrc{bit} band{bit} 50")
    lines += ["VEN ensrc 0 {vdd}", "REN ensrc en 50"]
    lines += ring_blocks(flat, [f"band{bit}" for bit in reversed(range(5))], "en")
    for k in range(8):
        lines += flat.instance(f"load{k}", "div_load", [f"ph{k}", "vdd", "0"])
        lines += flat.instance(f"mux{k}", "fa_nand2", [f"ph{k}", "vdd", f"mux{k}", "vdd", "0"])
    lines += mux_loads(flat)
    lines.append(phy_loads())
    lines += wire_loads(BETWEEN_BLOCKS + MUX_NETS)
    lines += [start_state(first["level"]), OPTIONS, ".control",
              f"tran {max_step:g} {stop:.4e}", "wrdata tuning.dat v(ph0) v(vring)", "echo RUN DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fault_state(lines_on, vdd):
    """Select flops holding two lines on with the clock high, fa_rstb long released, and the
    check and its filter still reading one-hot, so the fault appears at the start of the run."""
    high, low = f"{vdd:.4f}", "0"
    nodes = {}
    for k in range(8):
        on = k in lines_on
        nodes[f"fa.sel{k}"] = high if on else low
        nodes[f"fa.sel{k}.y"] = low if on else high
    nodes.update({"fa.rsync1": low, "fa.rsync1.y": high, "fa.rsync2": high, "fa.rsync2.y": low,
                  "fa.ok": high, "fa.filt1": low, "fa.filt2": high, "fa.filt3": low, "fa.okd": high,
                  "fa.runb": low})
    return ".ic " + " ".join(f"v({node})={value}" for node, value in nodes.items())


def adder_deck(corner, w, band, vctrl, stop, max_step, fault=None):
    flat = Flattener(corner.netlist.read_text(), corner.sigvt1, SEED)
    lines = common_deck(corner, f"fa bench w={w}" + (" restore" if fault else ""), f"{vctrl:.4f}")
    if fault:
        lines.append("VRST rstsrc 0 {vdd}")
    else:
        lines.append(f"VRST rstsrc 0 PWL(0 0 {RELEASE_S:.4e} 0 {RELEASE_S + 20e-12:.4e} {{vdd}})")
    lines.append("RRST rstsrc rstb 1k")
    lines += ring_blocks(flat, ties(band, 5, "band")[1])
    lines += flat.instance("div", "div", ["ph0"] + ties(N_DIV, 4, "n")[1] + ["vdd", "fb", "vdd", "0"])
    for k in range(1, 8):
        lines += flat.instance(f"load{k}", "div_load", [f"ph{k}", "vdd", "0"])
    lines += flat.instance("fa", "fa", phases("ph") + ties(w, 6, "w")[1] + ["rstb", "fa_out", "vdd", "0"])
    lines += detector_input(flat)
    lines.append(phy_loads())
    lines.append(clock_load())
    lines += wire_loads(BETWEEN_BLOCKS + ["fb", "rstb", "fa_out"] + DETECTOR_NETS)
    probes = "v(fa.s) v(fa_out) v(fa.rs) " + " ".join(f"v(ph{k})" for k in range(8))
    probes += " v(fa.sck) " + " ".join(f"v(fa.{node})" for node in ACC_INPUTS)
    if fault:
        lines.append(fault_state(fault, corner.vdd))
        probes += " v(fa.ok) v(fa.runb) " + " ".join(f"v(fa.sel{k})" for k in range(8))
    lines += [start_state(vctrl), OPTIONS, ".control",
              f"tran {max_step:g} {stop:.4e}", f"wrdata waves.dat {probes}",
              "echo RUN DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", flat.devices


# RUNS

RUNS = []


def run_deck(make_deck, folder, name, label, stop, steps, window_s=None):
    before = spice.cpu_seconds()
    handoff.run_handed_off(make_deck, folder, name, steps, window_s=window_s)
    RUNS.append((label, stop, steps[0], spice.cpu_seconds() - before))


# BAND AND VCTRL

def tuning_schedule(centre, low, high, level):
    """Bands centre + 1 up to high, then low up to centre, all at level, then centre at level + probe.

    The probe comes last so that the start-up and the ladder have settled the regulator,
    and only the centre band, which is nearest the expected choice, waits for a vctrl step.
    """
    segments = []
    now = 0.0

    def hold(band, volts, settle):
        nonlocal now
        start = now + settle
        segments.append(dict(band=band, level=volts, change=now, start=start, stop=start + TUNING_WINDOW_S))
        now = start + TUNING_WINDOW_S

    bands = list(range(centre + 1, high + 1)) + list(range(low, centre + 1))
    for position, band in enumerate(bands):
        if position == 0:
            settle = START_SETTLE_S
        elif band < bands[position - 1]:
            settle = 2 * BAND_SETTLE_S
        else:
            settle = BAND_SETTLE_S
        hold(band, level, settle)
    hold(centre, level + VCTRL_PROBE_V, VCTRL_SETTLE_S)
    return segments, now


def pwl(points):
    return "PWL(" + " ".join(f"{time:.5e} {value:.5g}" for time, value in points) + ")"


def level_points(segments):
    points = [(0.0, segments[0]["level"])]
    for previous, segment in zip(segments, segments[1:]):
        if segment["level"] != previous["level"]:
            points += [(segment["change"], previous["level"]), (segment["change"] + EDGE_S, segment["level"])]
    return points


def bit_points(segments, bit, vdd):
    value = lambda segment: vdd if segment["band"] >> bit & 1 else 0.0
    points = [(0.0, value(segments[0]))]
    for previous, segment in zip(segments, segments[1:]):
        if value(segment) != value(previous):
            points += [(segment["change"], value(previous)), (segment["change"] + EDGE_S, value(segment))]
    return points


def segment_frequencies(time, ph0, vring, segments, vdd):
    edges = measure.crossings(time, ph0, vdd / 2, "rise")
    for segment in segments:
        inside = edges[(edges >= segment["start"]) & (edges <= segment["stop"])]
        if inside.size < 3:
            # fewer than three edges means a period over a third of the window, far under any target
            segment["f"] = None
            continue
        segment["f"] = measure.mean_frequency(inside)
        span = (time >= inside[0]) & (time <= inside[-1])
        segment["vring"] = float(np.mean(vring[span]))
    return segments


def tuning_run(corner, centre, low, high):
    segments, stop = tuning_schedule(centre, low, high, vmid(corner))
    folder = corner.folder / f"tuning{centre:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    run_deck(lambda max_step: tuning_deck(corner, segments, stop, max_step), folder, "tuning",
             f"tuning, bands {low} to {high}", stop,
             TUNING_STEPS_S.get(corner.process, DEFAULT_TUNING_STEPS_S))
    time, waves = spice.read_wrdata(folder / "tuning.dat", ["ph0", "vring"])
    return segment_frequencies(time, waves["ph0"], waves["vring"], segments, corner.vdd)


def choose_setting(corner, target=F_TARGET_HZ, start_bands=START_BAND):
    """The band nearest the target at vmid, then vctrl from the slope measured on the last ladder's centre band.

    The frequency falls as the code rises. A ladder that does not bracket the target is run
    again further out, so a corner far from typical costs a second run and never a wrong band.
    """
    level = vmid(corner)
    centre = start_bands.get(corner.process, START_BAND["tt"])
    at_level = {}
    for _ in range(LADDER_RUNS):
        low, high = max(0, centre - LADDER_SPAN), min(31, centre + LADDER_SPAN)
        segments = tuning_run(corner, centre, low, high)
        probe, reference = segments[-1], segments[-2]
        at_level.update({segment["band"]: segment for segment in segments[:-1]})
        fastest, slowest = at_level[min(at_level)], at_level[max(at_level)]
        if fastest["f"] is None or (fastest["f"] < target and fastest["band"] > 0):
            if fastest["band"] == 0:
                break
            centre = max(0, fastest["band"] - LADDER_SPAN - 1)
        elif slowest["f"] is not None and slowest["f"] > target and slowest["band"] < 31:
            centre = min(31, slowest["band"] + LADDER_SPAN + 1)
        else:
            break
    else:
        raise BenchError(f"no band ladder brackets {target / 1e9:g} GHz")

    measured = {band: segment for band, segment in at_level.items() if segment["f"] is not None}
    if not measured or probe["f"] is None or reference["f"] is None:
        raise BenchError(f"band {probe['band']}: too few ph0 edges in the tuning windows to set vctrl")
    slope = (probe["f"] - reference["f"]) / VCTRL_PROBE_V
    if slope <= 0:
        raise BenchError(f"band {probe['band']}: the ring does not speed up with vctrl")
    chosen = min(measured.values(), key=lambda segment: abs(segment["f"] - target))

    # Kv/f is taken as the centre band's, which is within a few per cent over the ladder
    band_slope = slope * chosen["f"] / reference["f"]
    vctrl = float(np.clip(level + (target - chosen["f"]) / band_slope, 0.25, corner.vdd - 0.15))
    f_expected = chosen["f"] + band_slope * (vctrl - level)
    return chosen["band"], vctrl, f_expected, at_level, slope


def prepare(folder):
    kit = spice.kit_cells(KIT, folder)
    # the kit's extracted devices carry W=, which the OSDI model refuses
    kit.write_text(re.sub(r" W=[0-9.eE+-]+", "", kit.read_text()))


# PICKS AND TIMING

def pattern_picks(w):
    return 64 // np.gcd(w, 64)


def high_low(rises, falls):
    """Least high time and least low time of a waveform from its edges."""
    highs = [falls[falls > r][0] - r for r in rises if np.any(falls > r)]
    lows = [rises[rises > f][0] - f for f in falls if np.any(rises > f)]
    if not highs or not lows:
        raise BenchError("too few edges for high and low times")
    return min(highs), min(lows)


def pick_index(edges, ph0, mux_delay, step):
    """Phase index of each s edge, from the ph0 edge before it."""
    base = ph0[np.searchsorted(ph0, edges - mux_delay) - 1]
    return np.round((edges - mux_delay - base) / step).astype(int) % 8


def pick_segments(s_rise, ph0, releases, restores, end, w, mux_delay, period):
    """Picks from each release of rs to the next restore, against an accumulator started from reset.

    The first edge after a release still comes from ph0 and loads x = w - w[2:0], because the
    low bits start one pick ahead at 0, so each segment starts at the edge after it. A restore
    releases later after its edge than the reset does, so a fixed delay cannot skip that edge.
    """
    segments = []
    for release in releases:
        later = restores[restores > release]
        stop = later[0] if later.size else end - period
        times = s_rise[(s_rise > release) & (s_rise < stop)][1:]
        if times.size == 0:
            segments.append(dict(times=times, picked=times.astype(int), ideal=times.astype(int)))
            continue
        picked = pick_index(times, ph0, mux_delay, period / 8)
        ideal = measure.flying_adder_picks(w, picked.size, (w - w % 8) % 64)
        segments.append(dict(times=times, picked=picked, ideal=ideal))
    return segments


def window_accumulator(segments, first_pick, w):
    """x at the window's first pick, counted on from the release of the segment that holds it."""
    for segment in segments:
        index = np.flatnonzero(segment["times"] == first_pick)
        if index.size:
            return int((w - w % 8 + index[0] * w) % 64)
    raise BenchError(f"w = {w}: the window's first pick follows no release")


def tie_shares(tie_pp, f_ring, w):
    """TIE in phase steps D, and the adder's own share, the TIE less the grid's (8 - gcd(w, 8)) / 8 of D."""
    step = 1 / (8 * f_ring)
    return tie_pp / step, tie_pp - measure.inherent_tie_pp(w) * step


def leading_right(segment):
    """Picks that were right from the start of a segment up to its first wrong one."""
    wrong = np.flatnonzero(segment["picked"] != segment["ideal"])
    return int(wrong[0]) if wrong.size else int(segment["picked"].size)


def setup_hold(edges, inputs):
    """Least time from an input's last crossing to the clock edge after it (setup), and from a
    clock edge to an input's first crossing after it (hold), over every pair of edges.

    inputs maps each flop input to the times of its crossings, either way. An input that does
    not move between two edges holds its state and gives no figure there. Returns the least
    setup and hold, each with its input and edge, or None where nothing moved.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 2:
        raise BenchError(f"{edges.size} clock edges for the accumulator's setup")
    setup = hold = None
    for name, moves in inputs.items():
        moves = np.sort(np.asarray(moves, dtype=float))
        for before, edge in zip(edges, edges[1:]):
            inside = moves[(moves > before) & (moves < edge)]
            if inside.size == 0:
                continue
            if setup is None or edge - inside[-1] < setup[0]:
                setup = (edge - inside[-1], name, edge)
            if hold is None or inside[0] - before < hold[0]:
                hold = (inside[0] - before, name, before)
    return setup, hold


def accumulator_timing(time, waves, level, start, stop):
    """Setup and hold of the low accumulator's flops on the edges of sck from start to stop."""
    edges = measure.crossings(time, waves["sck"], level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    inputs = {name: measure.crossings(time, waves[name], level, "both") for name in ACC_INPUTS}
    return setup_hold(edges, inputs)


def one_hot_time(time, lines, level, after, hold):
    """Start of the first stretch from after on in which exactly one select line is above level for hold."""
    one = np.sum(np.vstack([line > level for line in lines]), axis=0) == 1
    one &= time >= after
    starts = np.flatnonzero(one & ~np.concatenate([[False], one[:-1]]))
    for start in starts:
        broken = np.flatnonzero(~one[start:])
        stop = time[start + broken[0]] if broken.size else time[-1]
        if stop - time[start] >= hold:
            return time[start]
    raise BenchError("the select never reads one-hot")


def analyse(corner, w, folder, patterns=None):
    patterns = patterns or PATTERNS[w]
    time, waves = spice.read_wrdata(folder / "waves.dat", PROBES)
    half = corner.vdd / 2
    ph0 = measure.crossings(time, waves["ph0"], half, "rise")
    s_rise = measure.crossings(time, waves["s"], half, "rise")
    s_fall = measure.crossings(time, waves["s"], half, "fall")
    out_rise = measure.crossings(time, waves["fa_out"], half, "rise")
    out_fall = measure.crossings(time, waves["fa_out"], half, "fall")
    rs_rise = measure.crossings(time, waves["rs"], half, "rise")
    rs_fall = measure.crossings(time, waves["rs"], half, "fall")
    if rs_rise.size == 0:
        raise BenchError(f"w = {w}: reset never released")
    released = rs_rise[0]
    # every later fall of rs is the one-hot restore
    restores = rs_fall[rs_fall > released]

    # in reset s follows ph0, which gives the mux delay
    held = s_rise[(s_rise > released - 0.8e-9) & (s_rise < released)]
    previous = np.searchsorted(ph0, held) - 1
    if held.size < 2 or np.any(previous < 0):
        raise BenchError(f"w = {w}: s does not follow ph0 in reset")
    mux_delay = np.median(held - ph0[previous])
    in_reset = (time > released - 0.8e-9) & (time < released)
    if np.max(waves["fa_out"][in_reset]) > 0.1 * corner.vdd:
        raise BenchError(f"w = {w}: fa_out is not held low in reset")

    # window of whole patterns, starting half a step before a pick
    period = 1 / measure.mean_frequency(ph0[ph0 > released])
    step = period / 8
    picks_per_pattern = pattern_picks(w)
    first = s_rise[s_rise > released + MEASURE_DELAY_S][0]
    start = first - step / 2
    stop = start + patterns * picks_per_pattern * (w / 8) * step
    if stop + 2 * period > time[-1]:
        raise BenchError(f"w = {w}: the run ends before the window")
    inside = lambda edges: edges[(edges >= start) & (edges < stop)]

    ring = inside(ph0)
    index = np.arange(ring.size)
    period = np.polyfit(index, ring, 1)[0]
    step = period / 8
    f_ring = 1 / period
    f_av = measure.flying_adder_frequency(f_ring, w)

    picks_s = inside(s_rise)
    expected = patterns * picks_per_pattern
    extra = picks_s.size - expected

    # every pick after reset and after each restore
    segments = pick_segments(s_rise, ph0, np.concatenate([[released], rs_rise[rs_rise > released]]),
                             restores, time[-1], w, mux_delay, period)
    errors = sum(int(np.sum(segment["picked"] != segment["ideal"])) for segment in segments)
    picks = sum(segment["picked"].size for segment in segments)

    # the least high and low time of s over every pick of the run
    every = lambda edges: edges[(edges > released + 1.25 * period) & (edges < time[-1] - period)]
    s_high, s_low = high_low(every(s_rise), every(s_fall))
    setup, hold = accumulator_timing(time, waves, half, released + 1.25 * period, time[-1] - period)
    # a run whose picks fail can lack output edges, and then gives these as NaN, which fails the
    # figures that take them
    try:
        out_high, out_low = high_low(inside(out_rise), inside(out_fall))
    except BenchError:
        out_high = out_low = np.nan

    # Whole fa_out periods from the first rising edge in the window, against the same number of
    # whole ring periods from the ph0 edge before it. Where restores have taken picks away the
    # edges that are there are used, and the error they give is reported as it is.
    rises = out_rise[out_rise >= start]
    periods = expected // 2
    ring_periods = patterns * w // np.gcd(w, 64)
    first = np.searchsorted(ph0, rises[0]) - 1 if rises.size else 0
    if rises.size < 2 or first + ring_periods >= ph0.size:
        raise BenchError(f"w = {w}: too few edges for a whole pattern")
    whole = rises.size > periods
    if whole:
        f_out = periods / (rises[periods] - rises[0])
    else:
        f_out = (rises.size - 1) / (rises[-1] - rises[0])
    f_pattern = ring_periods / (ph0[first + ring_periods] - ph0[first])
    f_err_ppm = abs(measure.frequency_error_ppm(f_out, measure.flying_adder_frequency(f_pattern, w)))

    edges = np.sort(np.concatenate([inside(out_rise), inside(out_fall)]))
    try:
        tie_pp = measure.peak_to_peak(measure.time_interval_error(edges, f_av))
    except measure.MeasurementError:
        tie_pp = np.nan

    # how far each phase sits from its place, at the phase buffer and after the mux
    offsets = []
    for k in range(8):
        phase = inside(measure.crossings(time, waves[f"ph{k}"], half, "rise"))
        before = ph0[np.searchsorted(ph0, phase + step / 2) - 1]
        offsets.append(np.mean(phase - before - k * step))
    at_ph = np.array(offsets) - np.mean(offsets)
    base = ph0[np.searchsorted(ph0, picks_s - mux_delay) - 1]
    late = picks_s - mux_delay - base - np.round((picks_s - mux_delay - base) / step) * step
    window_picks = pick_index(picks_s, ph0, mux_delay, step)
    at_s = np.array([np.mean(late[window_picks == k]) if np.any(window_picks == k) else np.nan
                     for k in range(8)])

    # the model on these offsets, from the accumulator's value at the window's first pick
    x0 = window_accumulator(segments, picks_s[0], w) if picks_s.size else 0
    model = flying_adder.against_bench(w, f_ring, np.nan_to_num(at_s), window_picks, x0)
    if w == TIE_CODE and model["matched"] != model["picks"]:
        raise BenchError(f"w = {w}: the model makes {model['matched']} of the window's {model['picks']} picks")

    return dict(w=w, f_ring=f_ring, f_out=f_out, f_err_ppm=f_err_ppm, whole=whole, pick_errors=errors,
                s_extra=extra, s_high=s_high, s_low=s_low, out_high=out_high, out_low=out_low,
                tie_pp=tie_pp, picks=picks, mux_delay=mux_delay, setup=setup, hold=hold,
                reset_lag=released - RELEASE_S, restores=restores.size,
                right_after=[leading_right(segment) for segment in segments],
                phase_pp=np.ptp(at_ph), mux_pp=np.nanmax(at_s) - np.nanmin(at_s),
                at_s=at_s, window_picks=window_picks, x0=x0, model_tie=model["tie_pp"],
                model_matched=model["matched"], model_picks=model["picks"])


def analyse_restore(corner, w, folder, mux_delay):
    """Filter delay, time to one-hot and the picks from the second accumulator pattern on."""
    time, waves = spice.read_wrdata(folder / "waves.dat", RESTORE_PROBES)
    half = corner.vdd / 2
    ok_fall = measure.crossings(time, waves["ok"], half, "fall")
    forcing = measure.crossings(time, waves["runb"], half, "rise")
    rs_rise = measure.crossings(time, waves["rs"], half, "rise")
    rs_fall = measure.crossings(time, waves["rs"], half, "fall")
    if ok_fall.size == 0 or rs_fall.size == 0:
        raise BenchError(f"restore, w = {w}: the check never forced reset")
    fault = ok_fall[0]
    forced = forcing[forcing > fault]
    releases = rs_rise[rs_rise > rs_fall[0]]
    if forced.size == 0 or releases.size == 0:
        raise BenchError(f"restore, w = {w}: the restore never released")
    # A line left on for a moment while the others clear is not yet one-hot, so the select must
    # hold for 71 ps, a quarter of the ring period at 3.5 GHz.
    one_hot = one_hot_time(time, [waves[f"sel{k}"] for k in range(8)], half, rs_fall[0], 0.25 / FAST_TARGET_HZ)

    ph0 = measure.crossings(time, waves["ph0"], half, "rise")
    s_rise = measure.crossings(time, waves["s"], half, "rise")
    s_fall = measure.crossings(time, waves["s"], half, "fall")
    period = 1 / measure.mean_frequency(ph0[ph0 > releases[0]])
    cycle = pattern_picks(w) * (w / 8) * period / 8
    segments = pick_segments(s_rise, ph0, releases, rs_fall[rs_fall > releases[0]], time[-1], w,
                             mux_delay, period)
    judged = [segment["times"] >= fault + cycle for segment in segments]
    picks = sum(int(np.sum(mask)) for mask in judged)
    if picks < pattern_picks(w):
        raise BenchError(f"restore, w = {w}: {picks} picks after the first accumulator pattern")
    errors = sum(int(np.sum((segment["picked"] != segment["ideal"])[mask]))
                 for segment, mask in zip(segments, judged))
    every = lambda edges: edges[(edges > releases[-1] + 1.25 * period) & (edges < time[-1] - period)]
    s_high, s_low = high_low(every(s_rise), every(s_fall))
    return dict(filter=forced[0] - fault, one_hot=one_hot - fault, release=releases[0] - fault,
                restores=rs_fall.size, pick_errors=errors, picks=picks, s_low=s_low, f_ring=1 / period)


def run_length(w, f_ring, reset_lag, margin, patterns=None):
    """Release, the reset's own lag and the settling delay, the patterns, and the edges after them."""
    patterns = (patterns or PATTERNS[w]) * pattern_picks(w) * (w / 8) / 8 / f_ring
    return RELEASE_S + reset_lag + MEASURE_DELAY_S + patterns * (1 + margin) + TAIL_PERIODS / f_ring


def restore_length(w, f_ring):
    return RESTORE_PATTERNS * pattern_picks(w) * (w / 8) / 8 / f_ring * (1 + FIRST_MARGIN) + TAIL_PERIODS / f_ring


def run_code(corner, w, band, vctrl, f_ring, reset_lag, margin, name=None, patterns=None):
    folder = corner.folder / (name or f"w{w}")
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    stop = run_length(w, f_ring, reset_lag, margin, patterns)
    devices = []

    def make_deck(max_step):
        deck, count = adder_deck(corner, w, band, vctrl, stop, max_step)
        devices.append(count)
        return deck

    run_deck(make_deck, folder, "fa", name or f"w = {w}", stop, MAX_STEPS_S.get(corner.process, DEFAULT_STEPS_S),
             ADDER_WINDOWS_S.get(corner.process))
    return analyse(corner, w, folder, patterns), devices[-1]


def run_restore(corner, band, vctrl, f_ring, mux_delay):
    w = RESTORE_CODE
    folder = corner.folder / "restore"
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    stop = restore_length(w, f_ring)
    run_deck(lambda max_step: adder_deck(corner, w, band, vctrl, stop, max_step, fault=RESTORE_LINES)[0],
             folder, "fa", f"restore, w = {w}", stop, MAX_STEPS_S.get(corner.process, DEFAULT_STEPS_S),
             ADDER_WINDOWS_S.get(corner.process))
    return analyse_restore(corner, w, folder, mux_delay)


# MAIN

def run_codes(corner, band, vctrl, f_expected, order, suffix=""):
    # The first run measures the ring, which is the same deck in every run, so the runs after
    # it can be cut to their patterns with a small margin.
    results = {}
    f_ring, reset_lag, margin = f_expected, FIRST_RESET_LAG_S, FIRST_MARGIN
    for w in order:
        name = f"w{w}{suffix}" if suffix else None
        results[w], devices = run_code(corner, w, band, vctrl, f_ring, reset_lag, margin, name)
        f_ring, margin = results[w]["f_ring"], MARGIN
        reset_lag = results[w]["reset_lag"] + RESET_LAG_MARGIN_S
    return results, devices


def print_setting(band, vctrl, f_expected, ladder, slope):
    for code in sorted(ladder):
        if ladder[code]["f"] is None:
            print(f"band {code} at {ladder[code]['level']:.4f} V: too slow to count in its window", file=sys.stderr)
            continue
        print(f"band {code} at {ladder[code]['level']:.4f} V: {ladder[code]['f'] / 1e9:.4f} GHz, "
              f"vring {ladder[code]['vring']:.4f} V", file=sys.stderr)
    print(f"band {band}, vctrl {vctrl:.4f} V, slope {slope / 1e9:.2f} GHz/V: "
          f"{f_expected / 1e9:.4f} GHz expected with the adder's input load", file=sys.stderr)


def timing_text(result):
    if result["setup"] is None:
        return "accumulator held"
    setup, hold = result["setup"], result["hold"]
    return (f"accumulator setup min {setup[0] * 1e12:.1f} ps ({setup[1]}, edge at {setup[2] * 1e9:.3f} ns), "
            f"hold min {hold[0] * 1e12:.1f} ps ({hold[1]})")


def print_run(label, result):
    coverage = "" if result["whole"] else ", fewer fa_out edges than a whole pattern"
    restores = ""
    if result["restores"]:
        restores = (f", {result['restores']} restores, picks right after each release "
                    + " ".join(str(count) for count in result["right_after"]))
    steps, own = tie_shares(result["tie_pp"], result["f_ring"], result["w"])
    print(f"{label}: f_ring {result['f_ring'] / 1e9:.4f} GHz, {result['picks']} picks, {result['pick_errors']} wrong, "
          f"{result['f_err_ppm']:.1f} ppm{coverage}, tie pp {result['tie_pp'] * 1e12:.1f} ps ({steps:.3f} D, "
          f"own share {own * 1e12:.1f} ps), model {result['model_tie'] * 1e12:.1f} ps with "
          f"{result['model_matched']} of {result['model_picks']} picks alike, "
          f"s low min {result['s_low'] * 1e12:.1f} ps, {timing_text(result)}, mux delay {result['mux_delay'] * 1e12:.1f} ps, "
          f"reset lag {result['reset_lag'] * 1e12:.0f} ps, "
          f"phase placement pp {result['phase_pp'] * 1e12:.1f} ps at ph and {result['mux_pp'] * 1e12:.1f} ps at s"
          f"{restores}", file=sys.stderr)


def least_setup(runs):
    """The low accumulator's least setup over every run in which it moved."""
    moved = [run["setup"][0] for run in runs if run["setup"] is not None]
    if not moved:
        raise BenchError("the low accumulator moved in no run")
    return min(moved)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    overrides = {} if args.temp is None else {"temp": args.temp}
    corner = spice.Corner(args.corner, **overrides) if args.corner else spice.Corner()

    setting = choose_setting(corner)
    band, vctrl, f_expected = setting[:3]
    print_setting(*setting)
    results, devices = run_codes(corner, band, vctrl, f_expected, RUN_ORDER)
    restore = run_restore(corner, band, vctrl, results[TIE_CODE]["f_ring"], results[TIE_CODE]["mux_delay"])

    fast = {}
    if corner.process in FAST_CORNERS:
        setting = choose_setting(corner, FAST_TARGET_HZ, FAST_START_BAND)
        print_setting(*setting)
        fast, _ = run_codes(corner, *setting[:3], FAST_RUN_ORDER, "_fast")

    for w in CODES:
        print_run(f"w {w}", results[w])
    for w in FAST_RUN_ORDER:
        if w in fast:
            print_run(f"w {w} at {FAST_TARGET_HZ / 1e9:g} GHz", fast[w])
    print(f"restore, w {RESTORE_CODE}, lines {RESTORE_LINES[0]} and {RESTORE_LINES[1]} on: "
          f"filter {restore['filter'] * 1e12:.1f} ps, one-hot after {restore['one_hot'] * 1e12:.0f} ps, "
          f"released after {restore['release'] * 1e12:.0f} ps, {restore['restores']} restores, "
          f"{restore['picks']} picks judged, {restore['pick_errors']} wrong, "
          f"s low min {restore['s_low'] * 1e12:.1f} ps", file=sys.stderr)
    tie = results[TIE_CODE]
    print(f"fa_tie at w = {TIE_CODE}: {tie['tie_pp'] * 1e12:.2f} ps, model {tie['model_tie'] * 1e12:.2f} ps on the "
          f"phase offsets measured at s in the same window, {tie['model_matched']} of {tie['model_picks']} picks alike",
          file=sys.stderr)
    print(f"{devices} devices in the adder deck", file=sys.stderr)
    for label, stop, step, seconds in RUNS:
        print(f"run {label}: {stop * 1e9:.2f} ns at {step * 1e12:g} ps, {seconds:.1f} s CPU", file=sys.stderr)

    runs = list(results.values()) + list(fast.values())
    figures = {
        "tie_pp_ps": results[TIE_CODE]["tie_pp"] * 1e12,
        "f_err_max_ppm": max([results[w]["f_err_ppm"] for w in FREQUENCY_CODES]
                             + [run["f_err_ppm"] for run in fast.values()]),
        "pick_errors": sum(run["pick_errors"] for run in runs),
        "restores": sum(run["restores"] for run in runs),
        "s_edges_extra": sum(results[w]["s_extra"] for w in CODES),
        "s_high_min_ps": min(run["s_high"] for run in runs) * 1e12,
        "s_low_min_ps": min([run["s_low"] for run in runs] + [restore["s_low"]]) * 1e12,
        "acc_setup_min_ps": least_setup(runs) * 1e12,
        "fa_out_high_min_ps": min(results[w]["out_high"] for w in CODES) * 1e12,
        "fa_out_low_min_ps": min(results[w]["out_low"] for w in CODES) * 1e12,
        "restore_filter_ps": restore["filter"] * 1e12,
        "restore_one_hot_ps": restore["one_hot"] * 1e12,
        "restore_pick_errors": restore["pick_errors"],
    }
    spice.print_figures(figures, "fa", corner)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"fa bench failed: {error}", file=sys.stderr)
        sys.exit(1)
