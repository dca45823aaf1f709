import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ringphase import measure, spice

CODES = (40, 41, 44, 47, 63)
TIE_CODE = 44
FREQUENCY_CODES = (40, 41, 47, 63)

# the w = 40 pattern lasts 1.7 ns, so it runs four times to keep edge noise under 100 ppm
PATTERNS = {40: 4, 41: 1, 44: 1, 47: 1, 63: 1}
N_DIV = 12
F_TARGET_HZ = 3.0e9
SEED = 20
RELEASE_S = 0.8e-9
MEASURE_DELAY_S = 0.8e-9
# ngspice can collapse its time step on ibias at 3 ps and at 2 ps, so a deck is run again
# with the next finer step when that happens
MAX_STEPS_S = (3e-12, 2e-12, 1e-12)
VCTRL_PROBE_V = 0.03
WORKERS = 2
KIT = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]

# rshunt gives the adder's dynamic TSPC nodes a DC path, without which the operating point
# fails at ss. 100 Mohm drains a held node by about 2 mV over the longest hold.
OPTIONS = ".option method=trap rshunt=1e8"
PROBES = ["s", "fa_out", "rs"] + [f"ph{k}" for k in range(8)]


class BenchError(RuntimeError):
    pass


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Subcircuits of the project's netlist as (ports, default parameters, body lines)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1], ports, defaults, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            subckts[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append(line)
    return subckts


def substitute(text, values):
    """Replace subcircuit parameters inside {...} by their values."""
    def inner(match):
        expression = re.sub(r"[A-Za-z_]\w*",
                            lambda name: f"({values[name.group(0)]})" if name.group(0) in values else name.group(0),
                            match.group(1))
        return "{" + expression + "}"
    return re.sub(r"\{([^}]*)\}", inner, text)


def number(value):
    value = value.strip().strip("{}")
    try:
        return float(eval(value, {"__builtins__": {}}))
    except Exception as error:
        raise BenchError(f"cannot evaluate {value!r}: {error}") from error


class Flattener:
    """Expands the project's blocks into flat device lines, each with its own threshold offset."""

    def __init__(self, netlist_text, sigvt1, seed):
        self.subckts = parse_netlist(netlist_text)
        self.sigvt1 = sigvt1
        self.random = np.random.default_rng(seed)
        self.devices = 0

    def instance(self, path, name, nodes, overrides=None):
        if name not in self.subckts:
            raise BenchError(f"subcircuit {name} is not in the netlist")
        ports, defaults, body = self.subckts[name]
        if len(nodes) != len(ports):
            raise BenchError(f"{path}: {name} has {len(ports)} ports, {len(nodes)} given")
        values = dict(defaults)
        values.update(overrides or {})
        mapping = dict(zip(ports, nodes))

        def node(net):
            if net == "0":
                return "0"
            return mapping.get(net, f"{path}.{net}")

        lines = []
        for line in body:
            words = substitute(line, values).split()
            letter = words[0][0].upper()
            flat_name = f"{letter}{path}.{words[0]}"
            if letter == "N":
                lines.append(self.device(flat_name, [node(n) for n in words[1:5]], words[5:]))
            elif letter in "RC":
                lines.append(" ".join([flat_name, node(words[1]), node(words[2])] + words[3:]))
            elif letter == "X":
                split = next(i for i in range(len(words) - 1, 0, -1) if "=" not in words[i])
                child, child_nodes = words[split], [node(n) for n in words[1:split]]
                child_values = dict(word.split("=", 1) for word in words[split + 1:])
                if child in self.subckts:
                    lines += self.instance(f"{path}.{words[0][1:]}", child, child_nodes, child_values)
                else:
                    lines.append(" ".join([flat_name] + child_nodes + words[split:]))
            else:
                raise BenchError(f"{path}: unexpected line in {name}: {line}")
        return lines

    def device(self, name, nodes, rest):
        fins = [word for word in rest if word.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise BenchError(f"{name}: no nfin")
        if any(word.lower().startswith("delvtrand=") for word in rest):
            raise BenchError(f"{name}: already has delvtrand")
        nfin = number(fins[0].split("=", 1)[1])
        offset = self.random.normal(0.0, self.sigvt1 / np.sqrt(nfin))
        self.devices += 1
        return " ".join([name] + nodes + rest + [f"delvtrand={offset:.6f}"])


# DECKS

def ties(value, width, name):
    bits = [(value >> i) & 1 for i in reversed(range(width))]
    return [f"{name}{i}" for i in reversed(range(width))], ["vdd" if bit else "0" for bit in bits]


def phases(prefix):
    return [f"{prefix}{k}" for k in reversed(range(8))]


def vmid(corner):
    return (0.25 + corner.vdd - 0.15) / 2


def ring_blocks(flat, band):
    lines = []
    lines += flat.instance("bias", "bias", ["ibias", "ibcp", "ibreg", "ibpre", "vdd", "0"])
    lines += flat.instance("reg", "reg", ["vctrl", "vring", "ibreg", "vdd", "0"])
    lines += flat.instance("ring", "ring", ["vring"] + ties(band, 5, "band")[1] + phases("p") + ["vdd", "0"])
    lines += flat.instance("phbuf", "phbuf", phases("p") + phases("ph") + ["vdd", "0"])
    return lines


def common_deck(corner, title, vctrl):
    return [
        title,
        f".include {corner.header}",
        ".include kitcells.spice",
        "VDD vdd 0 {vdd}",
        "IBIAS vdd ibias 20u",
        "RBIAS vdd ibias 200k",
        f"VCTRL vctrlsrc 0 {vctrl:.4f}",
        "RCTRL vctrlsrc vctrl {3k*rfac}",
    ]


def wire_loads(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wload*cfac}}" for net in nets]


def start_state(vctrl):
    high = " ".join(f"v(p{k})={vctrl:.4f}" for k in range(4))
    low = " ".join(f"v(p{k})=0" for k in range(4, 8))
    return f".ic v(vring)={vctrl:.4f} {high} {low}"


BETWEEN_BLOCKS = ["ibias", "vctrl", "vring", "ibcp", "ibreg", "ibpre"] + phases("p") + phases("ph")


def calibration_deck(corner, band, vctrl, stop, max_step):
    # every phase carries the divider's input and the first gate of the adder's mux
    flat = Flattener(corner.netlist.read_text(), corner.sigvt1, SEED)
    lines = common_deck(corner, f"fa bench band check {band}", vctrl)
    lines += ring_blocks(flat, band)
    for k in range(8):
        lines += flat.instance(f"load{k}", "div_load", [f"ph{k}", "vdd", "0"])
        lines += flat.instance(f"mux{k}", "fa_nand2", [f"ph{k}", "vdd", f"mux{k}", "vdd", "0"])
        lines.append(f"Xphy{k} 0 vdd ph{k} phy{k} INVx2_ASAP7_75t_R")
    lines += wire_loads(BETWEEN_BLOCKS)
    lines += [start_state(vctrl), OPTIONS, ".control",
              f"tran {max_step:g} {stop:.4e}", "wrdata band.dat v(ph0)", "echo RUN DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def adder_deck(corner, w, band, vctrl, stop, max_step):
    flat = Flattener(corner.netlist.read_text(), corner.sigvt1, SEED)
    lines = common_deck(corner, f"fa bench w={w}", vctrl)
    lines.append(f"VRST rstsrc 0 PWL(0 0 {RELEASE_S:.4e} 0 {RELEASE_S + 20e-12:.4e} {{vdd}})")
    lines.append("RRST rstsrc rstb 1k")
    lines += ring_blocks(flat, band)
    lines += flat.instance("div", "div", ["ph0"] + ties(N_DIV, 4, "n")[1] + ["vdd", "fb", "vdd", "0"])
    for k in range(1, 8):
        lines += flat.instance(f"load{k}", "div_load", [f"ph{k}", "vdd", "0"])
    lines += flat.instance("fa", "fa", phases("ph") + ties(w, 6, "w")[1] + ["rstb", "fa_out", "vdd", "0"])
    for k in range(8):
        lines.append(f"Xphy{k} 0 vdd ph{k} phy{k} INVx2_ASAP7_75t_R")
    lines.append("Xclk 0 vdd fa_out clk INVx4_ASAP7_75t_R")
    lines += wire_loads(BETWEEN_BLOCKS + ["fb", "rstb", "fa_out"])
    lines += [start_state(vctrl), OPTIONS, ".control",
              f"tran {max_step:g} {stop:.4e}",
              "wrdata waves.dat v(fa.s) v(fa_out) v(fa.rs) " + " ".join(f"v(ph{k})" for k in range(8)),
              "echo RUN DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", flat.devices


# RUNS

def run_deck(make_deck, folder, name):
    return spice.run_stepped(make_deck, folder, name, MAX_STEPS_S)[0]


# RING FREQUENCY

def band_frequency(corner, band, vctrl):
    folder = corner.folder / f"band{band:02d}_{vctrl * 1000:.0f}mv"
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    run_deck(lambda max_step: calibration_deck(corner, band, vctrl, 3.0e-9, max_step), folder, "band")
    time, waves = spice.read_wrdata(folder / "band.dat", ["ph0"])
    edges = measure.crossings(time, waves["ph0"], corner.vdd / 2, "rise")
    edges = edges[edges > 1.5e-9]
    if edges.size < 3:
        raise BenchError(f"band {band}: the ring does not run")
    return measure.mean_frequency(edges)


def choose_band(corner, vctrl):
    """Binary search for the band nearest 3.0 GHz at vctrl. The frequency falls as the code rises."""
    low, high = 0, 31
    tried = {}
    for _ in range(6):
        if low > high:
            break
        band = (low + high) // 2
        tried[band] = band_frequency(corner, band, vctrl)
        if tried[band] > F_TARGET_HZ:
            low = band + 1
        else:
            high = band - 1
    band = min(tried, key=lambda b: abs(tried[b] - F_TARGET_HZ))
    return band, tried[band]


def choose_vctrl(corner, band, vctrl, f_band):
    """One secant step on vctrl towards 3.0 GHz, kept inside the control window."""
    probe = vctrl + VCTRL_PROBE_V
    slope = (band_frequency(corner, band, probe) - f_band) / VCTRL_PROBE_V
    if slope <= 0:
        raise BenchError(f"band {band}: the ring does not speed up with vctrl")
    target = vctrl + (F_TARGET_HZ - f_band) / slope
    return float(np.clip(target, 0.25, corner.vdd - 0.15))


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


def analyse(corner, w, folder):
    time, waves = spice.read_wrdata(folder / "waves.dat", PROBES)
    half = corner.vdd / 2
    ph0 = measure.crossings(time, waves["ph0"], half, "rise")
    s_rise = measure.crossings(time, waves["s"], half, "rise")
    s_fall = measure.crossings(time, waves["s"], half, "fall")
    out_rise = measure.crossings(time, waves["fa_out"], half, "rise")
    out_fall = measure.crossings(time, waves["fa_out"], half, "fall")
    released = measure.crossings(time, waves["rs"], half, "rise")
    if released.size != 1:
        raise BenchError(f"w = {w}: reset released {released.size} times")
    released = released[0]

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
    stop = start + PATTERNS[w] * picks_per_pattern * (w / 8) * step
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
    expected = PATTERNS[w] * picks_per_pattern
    extra = picks_s.size - expected

    # Every pick after reset against the accumulator. The first edge after release still
    # comes from ph0 and loads x = w - w[2:0], because the low bits start one pick ahead at 0.
    after = s_rise[(s_rise > released + 1.25 * period) & (s_rise < time[-1] - period)]
    picked = pick_index(after, ph0, mux_delay, step)
    ideal = measure.flying_adder_picks(w, picked.size, (w - w % 8) % 64)
    errors = int(np.sum(picked != ideal))

    s_high, s_low = high_low(inside(s_rise), inside(s_fall))
    out_high, out_low = high_low(inside(out_rise), inside(out_fall))

    # whole fa_out periods from the first rising edge in the window, against the same
    # number of whole ring periods from the ph0 edge before it
    rises = out_rise[out_rise >= start]
    periods = expected // 2
    ring_periods = PATTERNS[w] * w // np.gcd(w, 64)
    first = np.searchsorted(ph0, rises[0]) - 1
    if rises.size <= periods or first + ring_periods >= ph0.size:
        raise BenchError(f"w = {w}: too few edges for a whole pattern")
    f_out = periods / (rises[periods] - rises[0])
    f_pattern = ring_periods / (ph0[first + ring_periods] - ph0[first])
    f_err_ppm = abs(measure.frequency_error_ppm(f_out, measure.flying_adder_frequency(f_pattern, w)))

    edges = np.sort(np.concatenate([inside(out_rise), inside(out_fall)]))
    tie = measure.time_interval_error(edges, f_av)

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

    return dict(f_ring=f_ring, f_out=f_out, f_err_ppm=f_err_ppm, pick_errors=errors, s_extra=extra,
                s_high=s_high, s_low=s_low, out_high=out_high, out_low=out_low,
                tie_pp=measure.peak_to_peak(tie), picks=picked.size, mux_delay=mux_delay,
                phase_pp=np.ptp(at_ph), mux_pp=np.nanmax(at_s) - np.nanmin(at_s))


def run_code(corner, w, band, vctrl, f_ring):
    folder = corner.folder / f"w{w}"
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    pattern_s = pattern_picks(w) * (w / 8) / 8 / f_ring
    stop = RELEASE_S + 0.8e-9 + MEASURE_DELAY_S + PATTERNS[w] * pattern_s * 1.05 + 0.6e-9
    devices = []

    def make_deck(max_step):
        deck, count = adder_deck(corner, w, band, vctrl, stop, max_step)
        devices.append(count)
        return deck

    run_deck(make_deck, folder, "fa")
    return analyse(corner, w, folder), devices[-1]


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    overrides = {} if args.temp is None else {"temp": args.temp}
    corner = spice.Corner(args.corner, **overrides) if args.corner else spice.Corner()

    band, f_band = choose_band(corner, vmid(corner))
    vctrl = choose_vctrl(corner, band, vmid(corner), f_band)
    f_ring = band_frequency(corner, band, vctrl)
    print(f"band {band}, vctrl {vctrl:.4f} V: {f_ring / 1e9:.3f} GHz with the adder's input load", file=sys.stderr)

    with ThreadPoolExecutor(WORKERS) as pool:
        longest_first = sorted(CODES, key=lambda w: -PATTERNS[w] * w * pattern_picks(w))
        jobs = {w: pool.submit(run_code, corner, w, band, vctrl, f_ring) for w in longest_first}
        results = {w: job.result()[0] for w, job in jobs.items()}
        devices = jobs[CODES[0]].result()[1]

    for w in CODES:
        r = results[w]
        print(f"w {w}: f_ring {r['f_ring'] / 1e9:.4f} GHz, {r['picks']} picks, {r['pick_errors']} wrong, "
              f"{r['f_err_ppm']:.1f} ppm, tie pp {r['tie_pp'] * 1e12:.1f} ps, mux delay {r['mux_delay'] * 1e12:.1f} ps, "
              f"phase placement pp {r['phase_pp'] * 1e12:.1f} ps at ph and {r['mux_pp'] * 1e12:.1f} ps at s",
              file=sys.stderr)
    print(f"{devices} devices in the adder deck", file=sys.stderr)

    figures = {
        "tie_pp_ps": results[TIE_CODE]["tie_pp"] * 1e12,
        "f_err_max_ppm": max(results[w]["f_err_ppm"] for w in FREQUENCY_CODES),
        "pick_errors": sum(results[w]["pick_errors"] for w in CODES),
        "s_edges_extra": sum(results[w]["s_extra"] for w in CODES),
        "s_high_min_ps": min(results[w]["s_high"] for w in CODES) * 1e12,
        "s_low_min_ps": min(results[w]["s_low"] for w in CODES) * 1e12,
        "fa_out_high_min_ps": min(results[w]["out_high"] for w in CODES) * 1e12,
        "fa_out_low_min_ps": min(results[w]["out_low"] for w in CODES) * 1e12,
    }
    spice.print_figures(figures, "fa", corner)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"fa bench failed: {error}", file=sys.stderr)
        sys.exit(1)
