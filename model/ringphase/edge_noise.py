from pathlib import Path

import numpy as np

from . import measure, spice
from .codes import tie
from .netlist import NetlistError, parse_netlist
from .pump import SOURCE_OHM
from .ring import PH, PHASES
from .ring_noise import BOLTZMANN, device_noise

RAILS = ("0", "vdd")
# ph0's rising edge through restorer X0 of the phase buffers, in the order the edge passes
PHBUF_PATH = (("xphbuf.m0", "fall"), ("xphbuf.x0", "rise"), ("xphbuf.x0.xb", "fall"), ("ph0", "rise"))
# fb's rising edge: ph0 clocks the divider, and the retiming flop X8 releases fbq
DIVIDER_PATH = (("xdiv.ckb", "fall"), ("xdiv.ck", "rise"), ("xdiv.x8.qb", "fall"), ("xdiv.fbq", "rise"),
                ("xdiv.fbb", "fall"), ("fb", "rise"))
START_FRACTION = 0.1
DIVIDER_N = 12
DIVIDER_RESET_S = 0.3e-9
# fb first rises on the second clock edge after reset at every N. At tt that edge reads within
# 0.1 fs of fb's rising edge 12 cycles later, so the run stops half a cycle after it.
DIVIDER_CYCLES = 3.5
DIVIDER_STEPS = [2e-12, 1e-12]


class EdgeNoiseError(ValueError):
    pass


# NETLIST

def flatten(subckts, path, name, nodes):
    """Devices of one instance, their nodes named as ngspice names them (xphbuf.x0.xb for xb of X0 in Xphbuf)."""
    if name not in subckts:
        raise NetlistError(f"subcircuit {name} is not in the netlist")
    ports, _, body = subckts[name]
    if len(nodes) != len(ports):
        raise NetlistError(f"{path}: {name} has {len(ports)} ports, {len(nodes)} given")
    mapping = dict(zip(ports, nodes))

    def node(net):
        return "0" if net == "0" else mapping.get(net, f"{path}.{net}".lower())

    devices = []
    for line in body:
        words = line.split()
        letter = words[0][0].upper()
        if letter == "N":
            devices.append(dict(name=f"{path}.{words[0]}".lower(),
                                line=[words[0]] + [node(net) for net in words[1:5]] + words[5:]))
        elif letter == "X" and words[-1] in subckts:
            devices += flatten(subckts, f"{path}.{words[0]}".lower(), words[-1], [node(net) for net in words[1:-1]])
    return devices


def top_devices(netlist_text, instance, name, nodes):
    return flatten(parse_netlist(netlist_text), instance.lower(), name, [node.lower() for node in nodes])


def node_sources(devices, node):
    """The devices that charge node and every device whose channel noise reaches it.

    The first are those with drain or source on node. A device in series below one of
    them, through a node that no gate sees, counts in full too, which the stack's own
    division can only lower.
    """
    gates = {device["line"][2] for device in devices}
    charging = [device for device in devices if node in (device["line"][1], device["line"][3])]
    if not charging:
        raise NetlistError(f"no device charges {node}")
    noisy = list(charging)
    seen = {node}
    frontier = [device["line"][3] if device["line"][1] == node else device["line"][1] for device in charging]
    while frontier:
        net = frontier.pop()
        if net in RAILS or net in gates or net in seen:
            continue
        seen.add(net)
        for device in devices:
            if net in (device["line"][1], device["line"][3]) and device not in noisy:
                noisy.append(device)
                frontier.append(device["line"][3] if device["line"][1] == net else device["line"][1])
    return charging, noisy


def saved_nodes(devices, path):
    """Every node the path's crossings and its devices' bias points need from the transient."""
    names = set()
    for node, _ in path:
        names.add(node)
        for device in node_sources(devices, node)[1]:
            names.update(device["line"][1:5])
    return sorted(names - set(RAILS))


# CROSSINGS

def crossing(time, wave, direction, near, after, before, settle):
    """The crossing of the wave's mid level in direction nearest to near, between after and before, with its levels.

    The mid level lies halfway between the wave's least and greatest values from after to
    settle, which must leave the edge time to end.
    """
    time = measure._times("time", time, 4)
    wave = measure._samples("wave", wave, time.size)
    if wave.size != time.size:
        raise EdgeNoiseError(f"{time.size} times against {wave.size} samples")
    if not after < before <= settle:
        raise EdgeNoiseError(f"the span {after:g} to {before:g} s and its settling to {settle:g} s are out of order")
    levels = (time >= after) & (time <= settle)
    if np.count_nonzero((time >= after) & (time <= before)) < 4:
        raise EdgeNoiseError(f"fewer than four samples between {after:g} and {before:g} s")
    low, high = float(np.min(wave[levels])), float(np.max(wave[levels]))
    if not high - low > 0:
        raise EdgeNoiseError("the wave does not move in the span")
    found = measure.crossings(time[levels], wave[levels], (low + high) / 2, direction)
    found = found[(found >= after) & (found <= before)]
    if np.size(found) == 0:
        raise EdgeNoiseError(f"no {direction} crossing of {(low + high) / 2:.3f} V between {after:g} and {before:g} s")
    return dict(mid=float(found[np.argmin(np.abs(found - near))]), low=low, high=high)


def sampled(time, wave, direction, levels, at):
    """Slew (V/s) at time at and the window (s) from the start of the node's transition to it.

    The transition starts where the wave last left START_FRACTION of its swing from the
    level it left.
    """
    low, high = levels["low"], levels["high"]
    start_level = low + START_FRACTION * (high - low) if direction == "rise" else high - START_FRACTION * (high - low)
    starts = measure.crossings(time, wave, start_level, direction)
    starts = starts[starts <= at]
    if starts.size == 0:
        raise EdgeNoiseError(f"the transition has not started by {at:g} s")
    slope = np.interp(at, time, np.gradient(wave, time))
    slew = slope if direction == "rise" else -slope
    if not slew > 0:
        raise EdgeNoiseError(f"the node does not move in its direction at {at:g} s (slope {slope:g} V/s)")
    return dict(time=at, slew=float(slew), window=float(at - starts[-1]), swing=high - low)


def path_crossings(time, waves, path, edge, period):
    """Each node of the path at its own mid crossing: its slew there and the window from the start of its transition.

    Each mid crossing is the one in its direction nearest to the edge, from half a period
    before it to a quarter after, and levels are read to half a period after it. A node's
    next stage can switch before the node is halfway (x rises before m has fallen halfway,
    as the mirror turns on early), and such a node is still taken at its own mid crossing,
    where its window is the longer one.
    """
    crossings = {}
    for node, direction in path:
        if node not in waves:
            raise EdgeNoiseError(f"no wave for {node}")
        levels = crossing(time, waves[node], direction, edge, edge - period / 2, edge + period / 4, edge + period / 2)
        crossings[node] = sampled(time, waves[node], direction, levels, levels["mid"])
    return crossings


def bias_rows(devices, crossings, time, waves, vdd):
    """Terminal voltages (d, g, s, b) of every device at the crossing of the node it charges or reaches."""
    fixed = {"0": 0.0, "vdd": vdd}
    rows = []
    for device, node in devices:
        at = crossings[node]["time"]
        row = []
        for net in device["line"][1:5]:
            if net in fixed:
                row.append(fixed[net])
            elif net in waves:
                row.append(float(np.interp(at, time, waves[net])))
            else:
                raise EdgeNoiseError(f"no wave for {net}, a terminal of {device['name']}")
        rows.append(row)
    return rows


# EDGE TIME NOISE

def node_current(charging, currents, node):
    """Net current (A) into node from the devices that charge it, from their drain currents at the crossing."""
    total = 0.0
    for device, current in zip(charging, currents):
        total += -current if device["line"][1] == node else current
    return total


def edge_noise(crossing_values, white, flicker, current, kelvin):
    """Variance (s^2) of one edge's time from one node, and its flicker coefficient (s^2).

    A node charged at current I over a window W, from the start of its transition to its
    mid crossing, takes the noise charge of that window, so white drain noise S (A^2/Hz,
    one-sided) moves the edge by S W / (2 I^2) in variance and a slow noise A / f by W / I per
    ampere. The charge on the node as the transition starts is kT/C with C = I / slew, which
    adds kT / (I slew).
    """
    slew, window = crossing_values["slew"], crossing_values["window"]
    current = abs(current)
    if not (current > 0 and slew > 0 and window > 0):
        raise EdgeNoiseError(f"current {current:g} A, slew {slew:g} V/s and window {window:g} s must be positive")
    white, flicker = np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(white)) or not np.all(np.isfinite(flicker)):
        raise EdgeNoiseError("device noise must be finite and not negative")
    variance = np.sum(white) * window / (2 * current ** 2) + BOLTZMANN * kelvin / (current * slew)
    return float(variance), float(np.sum(flicker) * (window / current) ** 2)


def time_psd(variance, flicker, f_hz, edge_hz):
    """One-sided PSD (s^2/Hz) of the time error of edges sampled at edge_hz, each with its own white variance.

    Independent errors at every edge are white up to edge_hz / 2 at 2 variance / edge_hz; the
    slow part stays at baseband.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    if not edge_hz > 0 or np.any(f_hz <= 0) or np.any(f_hz > edge_hz / 2 * (1 + 1e-9)):
        raise EdgeNoiseError(f"edges at {edge_hz:g} Hz carry noise only up to half that, asked {f_hz.max():g} Hz")
    if variance < 0 or flicker < 0:
        raise EdgeNoiseError("variance and flicker must not be negative")
    return 2 * variance / edge_hz + flicker / f_hz


def path_noise(corner, devices, path, time, waves, edge, period, folder):
    """White variance and flicker coefficient of one output edge, summed over the path's nodes, and each node's part.

    Each switching node on the way to the edge is read in the transient at its mid crossing:
    its slew, and the window from the start of its transition. The devices that charge it,
    and those in series below them, are biased at their terminal voltages of that moment for
    .noise (ring_noise.device_noise, one deck for the whole path), which gives their white and
    flicker drain noise and their currents. The noise charge of the window over the charging
    current is the edge's time error from that node (edge_noise), the nodes add in power,
    and time_psd turns the result into a PSD at the rate the edges sample it.
    """
    kelvin = corner.temp + 273.15
    crossings = path_crossings(time, waves, path, edge, period)
    rows, parts = [], []
    for node, _ in path:
        charging, noisy = node_sources(devices, node)
        parts.append((node, len(charging), len(noisy)))
        rows += [(device, node) for device in noisy]
    biases = bias_rows(rows, crossings, time, waves, corner.vdd)
    white, signed_root, _, currents = device_noise(corner, [device for device, _ in rows], [biases], folder)
    white, flicker, currents = white[:, 0], signed_root[:, 0] ** 2, currents[:, 0]

    variance, slow, nodes = 0.0, 0.0, {}
    start = 0
    for node, charging_count, noisy_count in parts:
        span = slice(start, start + noisy_count)
        current = node_current([device for device, _ in rows[span]][:charging_count], currents[span][:charging_count],
                               node)
        part = edge_noise(crossings[node], white[span], flicker[span], current, kelvin)
        variance += part[0]
        slow += part[1]
        nodes[node] = dict(crossings[node], current=current, sigma_s=np.sqrt(part[0]))
        start += noisy_count
    return variance, slow, nodes


# PHASE BUFFERS

def phbuf_devices(netlist_text):
    nodes = PHASES.split() + PH.split() + ["vdd", "vdd", "0"]
    return top_devices(netlist_text, "Xphbuf", "phbuf", nodes)


def phbuf_noise(corner, time, waves, period, folder):
    """ph0's last rising edge through its buffer in the ring's probe run, whose end is its most settled part.

    The edge must leave half a period of the run after it, where its nodes' levels are read.
    """
    devices = phbuf_devices(corner.netlist.read_text())
    if "ph0" not in waves:
        raise EdgeNoiseError("no ph0 wave")
    rises = np.asarray(measure.crossings(time, waves["ph0"], corner.vdd / 2, "rise"))
    rises = rises[(rises >= time[0] + period) & (rises <= time[-1] - period / 2)]
    if rises.size == 0:
        raise EdgeNoiseError("no ph0 edge with a period of the run before it and half a period after it")
    return path_noise(corner, devices, PHBUF_PATH, time, waves, float(rises[-1]), period, folder)


# DIVIDER

def divider_devices(netlist_text, n=DIVIDER_N):
    return top_devices(netlist_text, "Xdiv", "div", ["ph0"] + tie(n, 4).split() + ["rstb", "fb", "vdd", "0"])


def clock_source(vdd, period, ramp, stop):
    """ph0 as a PWL clock of the measured period, its edges the measured ph0 ramp, high for half a period."""
    points = ["0 0"]
    start = period / 2
    while start + period < stop:
        points.append(f"{start:.6e} 0 {start + ramp:.6e} {vdd:g} {start + period / 2:.6e} {vdd:g} "
                      f"{start + period / 2 + ramp:.6e} 0")
        start += period
    return f"Vph phsrc 0 PWL({' '.join(points)})\n"


def divider_deck(corner, period, ramp, saves, stop, step, n=DIVIDER_N):
    """The divider at N from reset, clocked through a 50 ohm source, fb into the detector's two input stages."""
    vectors = " ".join(f"v({name})" for name in saves)
    return f"""divider edge at N = {n}
{corner.includes()}Vdd vdd 0 {corner.vdd:g}
{clock_source(corner.vdd, period, ramp, stop)}Rph phsrc ph0 {SOURCE_OHM}
Vrst rstb 0 PWL(0 0 {DIVIDER_RESET_S:.4e} 0 {DIVIDER_RESET_S + 20e-12:.4e} {corner.vdd:g})
Xdiv ph0 {tie(n, 4)} rstb fb vdd 0 div
Xdrive1 fb fbn vdd 0 pfd_drive
Xdrive2 fbn fbc vdd 0 pfd_drive
Cw_ph0 ph0 0 {{0.15f*wload*cfac}}
Cw_fb fb 0 {{0.15f*wload*cfac}}
Cw_fbn fbn 0 {{0.15f*wload*cfac}}
.option method=trap klu
{spice.transient_tail(vectors, stop, step, "divider.dat")}"""


def divider_noise(corner, period, ph0_slew, folder, n=DIVIDER_N):
    """fb's first rising edge in a short divider run from reset, clocked at the ring's period with ph0's slew.

    The clocked nodes of the flops switch on every cycle from the reset's release, so the
    path from ph0 to fb is already in the state it has in lock when that edge passes.
    """
    folder = Path(folder)
    devices = divider_devices(corner.netlist.read_text(), n)
    saves = saved_nodes(devices, DIVIDER_PATH)
    ramp = corner.vdd / ph0_slew
    stop = DIVIDER_RESET_S + DIVIDER_CYCLES * period
    spice.run_stepped(lambda step: divider_deck(corner, period, ramp, saves, stop, step, n), folder, "divider",
                      DIVIDER_STEPS)
    time, waves = spice.read_wrdata(folder / "divider.dat", saves)
    rises = np.asarray(measure.crossings(time, waves["fb"], corner.vdd / 2, "rise"))
    if rises.size != 1:
        raise EdgeNoiseError(f"fb rose {rises.size} times after reset, once needed")
    cycles = (rises[0] - DIVIDER_RESET_S) / period
    if not 1 < cycles < 2.5:
        raise EdgeNoiseError(f"fb rose {cycles:.2f} cycles after reset, on the second clock edge expected")
    return path_noise(corner, devices, DIVIDER_PATH, time, waves, float(rises[0]), period, folder / "noise")
