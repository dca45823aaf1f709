import re

import numpy as np

from . import measure, pump, spice
from .codes import BANDS, N_MIN, TRIM_BITS, bits, tie, vmid
from .netlist import NetlistError, parse_netlist
from .ring import KIT, PH, PHASES, phase_loads, supplies

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
# a filter value outside these is a typing slip, not a design
PLAUSIBLE = dict(r1_ohm=(10.0, 1e6), c1_f=(1e-15, 1e-9), c2_f=(1e-15, 1e-9))
START_S = 1.0e-9
SETTLE_S = 0.25e-9
MEASURE_S = 1.2e-9
# the ring's drive nodes stall a 5 ps step at start-up, so the runs begin at 2 ps
TUNING_STEPS = [2e-12, 1e-12]
EDGE_S = 20e-12
PRESET_SETTLE_V = 2e-3
# At ff and -40 C with rfac = cfac = 1.2 the deck stalls 0.64 ns in at 2 and 1 ns and runs at 0.25 ns
PRESET_STEPS = [2e-9, 1e-9, 0.25e-9]
# from 0 V to vmid, then the two Kv levels and back, as the sequence visits them
PRESET_SEQUENCE = (("10", 4e-6), ("01", 3e-6), ("11", 3e-6), ("10", 3e-6))


class TooFewEdges(measure.MeasurementError):
    pass


# FILTER AS BUILT

def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word, re.I)
    if not match:
        raise NetlistError(f"not a number: {word!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_value(text, parameters):
    """A device value such as 3.0k or {3.0k*rfac}, with the corner's parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    expression = text[1:-1]
    if not re.fullmatch(r"[\w.+\-*/() ]+", expression):
        raise NetlistError(f"cannot evaluate {text!r}")

    def word(match):
        token = match.group(0)
        if token.lower() in parameters:
            return repr(float(parameters[token.lower()]))
        return repr(spice_number(token))
    python = re.sub(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?[a-z]*|[a-z_]\w*", word, expression,
                    flags=re.I)
    try:
        value = float(eval(python, {"__builtins__": {}}))
    except Exception as error:
        raise NetlistError(f"cannot evaluate {text!r}: {error}") from error
    if not np.isfinite(value):
        raise NetlistError(f"{text!r} is not finite")
    return value


def filter_from_text(text, rfac, cfac):
    """R1, C1 and C2 of the lpf subcircuit, each with the corner's spread."""
    try:
        ports, _, body = parse_netlist(text)["lpf"]
    except KeyError:
        raise NetlistError("the netlist has no lpf subcircuit") from None
    if len(ports) < 1 or ports[0].lower() != "vctrl":
        raise NetlistError(f"lpf ports {ports} do not start with vctrl")
    devices = {}
    for line in body:
        words = line.split()
        devices[words[0].upper()] = words
    parameters = dict(rfac=rfac, cfac=cfac)
    values = {}
    for name, key in (("R1", "r1_ohm"), ("C1", "c1_f"), ("C2", "c2_f")):
        if name not in devices or len(devices[name]) < 4:
            raise NetlistError(f"lpf has no {name} with a value")
        values[key] = spice_value(devices[name][3], parameters)
        low, high = PLAUSIBLE[key]
        if not low < values[key] < high:
            raise NetlistError(f"lpf {name} = {values[key]:g} lies outside {low:g} to {high:g}")
    nodes = {name: [word.lower() for word in devices[name][1:3]] for name in ("R1", "C1", "C2")}
    if "vctrl" not in nodes["R1"] or "vctrl" not in nodes["C2"] or "vctrl" in nodes["C1"]:
        raise NetlistError(f"lpf is not R1 in series with C1 and C2 on vctrl: {nodes}")
    return values


def filter_as_built(corner):
    return filter_from_text(corner.netlist.read_text(), corner.rfac, corner.cfac)


# RING TUNING

def tuning_loads():
    """The top's loads on every phase, the divider standing as its own input-load copy on ph0.

    The copy reads the same ring frequency as the divider to 1e-8 at tt and halves the CPU time.
    """
    text = phase_loads()
    divider = next(line for line in text.splitlines() if line.startswith("Xdiv "))
    return text.replace(divider, "Xload0 ph0 vdd 0 div_load")


def tuning_deck(corner, segments, measure_s, step):
    """Ring, phase buffers and their loads, band code and vring stepped through the segments."""
    vdd = corner.vdd
    times = np.cumsum([0.0, START_S + measure_s] + [SETTLE_S + measure_s] * (len(segments) - 1))
    vring_points, band_points = [], [[] for _ in range(5)]
    for index, (band, level) in enumerate(segments):
        start, stop = times[index], times[index + 1]
        edge = 0.0 if index == 0 else EDGE_S
        vring_points += [(start + edge, level), (stop, level)]
        for bit, value in enumerate(bits(band, 5)):
            band_points[bit] += [(start + edge, value * vdd), (stop, value * vdd)]

    def pwl(points):
        return "PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"
    bands = " ".join(f"band{bit}" for bit in reversed(range(5)))
    sources = "".join(f"VB{4 - bit} band{4 - bit} 0 {pwl(points)}\n" for bit, points in enumerate(band_points))
    kick = " ".join([f"v(p{k})=0" for k in range(4)] + [f"v(p{k})={segments[0][1]:.4f}" for k in range(4, 8)])
    return f"""ring tuning, {len(segments)} segments of band and vring
{corner.includes()}.include kitcells.spice
{supplies()}VRING vring 0 {pwl(vring_points)}
{sources}Xring vring {bands} {PHASES} vdd 0 ring
Xphbuf {PHASES} {PH} vdd vdd 0 phbuf
{tuning_loads()}.ic {kick}
.option method=trap
.save v(ph0) i(VRING)
.tran 1p {times[-1]:.5e} 0 {step:g}
.control
run
wrdata tuning.dat v(ph0) i(VRING)
echo RUN DONE
.endc
.end
"""


def tuning_run(corner, segments, name, measure_s=MEASURE_S):
    """Ring frequency (Hz) and supply current (A) in each (band, vring) segment of one run."""
    if not segments:
        raise measure.MeasurementError("no tuning segment")
    for band, level in segments:
        if int(band) != band or not 0 <= band < BANDS or not 0 < level < corner.vdd:
            raise measure.MeasurementError(f"tuning segment band {band} at {level} V is out of range")
    folder = corner.folder / "model" / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(KIT, folder)
    steps = getattr(corner, "tuning_steps", TUNING_STEPS)
    spice.run_stepped(lambda step: tuning_deck(corner, segments, measure_s, step), folder, "tuning", steps)
    return tuning_results(corner, folder / "tuning.dat", segments, name, measure_s)


def tuning_results(corner, path, segments, name, measure_s=MEASURE_S):
    time, waves = spice.read_wrdata(path, ["ph0", "ivring"])
    freqs, currents = [], []
    stop = 0.0
    for index in range(len(segments)):
        start = stop + (START_S if index == 0 else SETTLE_S)
        stop = start + measure_s
        inside = (time >= start) & (time <= stop)
        edges = measure.crossings(time[inside], waves["ph0"][inside], corner.vdd / 2, "rise")
        if len(edges) < 2:
            raise TooFewEdges(f"{name}: segment {index} {segments[index]} has {len(edges)} edges")
        freqs.append(measure.mean_frequency(edges))
        currents.append(-np.mean(waves["ivring"][inside]))
    return np.array(freqs), np.array(currents)


def band_bits(bands):
    """Rows of 1 and the five band bits, least significant first."""
    bands = np.atleast_1d(np.asarray(bands, dtype=int))
    return np.column_stack([np.ones(bands.size)] + [(bands >> bit) & 1 for bit in range(5)]).astype(float)


def band_law(bands, freqs):
    """1/f as a base plus one weight a band bit, since every bit switches its own capacitors.

    The weights are not binary (about 2.2 to 2.4 between neighbours at tt), so a law smooth
    in the code picks the wrong band near the MSB transitions.
    """
    rows = band_bits(bands)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise measure.MeasurementError(f"bands {sorted(set(np.atleast_1d(bands)))} do not set every bit's weight")
    law, *_ = np.linalg.lstsq(rows, 1 / np.asarray(freqs, dtype=float), rcond=None)
    return law


def band_frequency_hz(law, band):
    return 1 / (band_bits(band) @ law) if np.ndim(band) else float(1 / (band_bits(band) @ law)[0])


def nearest_band_for(law, target_hz):
    """The band whose frequency at the law's level lies nearest the target, as band search ends."""
    codes = np.arange(BANDS)
    return int(codes[np.argmin(np.abs(band_frequency_hz(law, codes) - target_hz))])


def lock_point(f_poly, target_hz, low, high):
    """vring where the fitted quadratic reaches the target, inside [low, high] widened by half the span."""
    span = high - low
    roots = np.roots(np.polysub(f_poly, [0, 0, target_hz]))
    real = [r.real for r in roots if abs(r.imag) < 1e-12 and low - span / 2 <= r.real <= high + span / 2]
    if not real:
        raise measure.MeasurementError(f"the ring does not reach {target_hz / 1e9:.3f} GHz near {low:.3f} to {high:.3f} V")
    middle = (low + high) / 2
    return min(real, key=lambda r: abs(r - middle))


# REGULATOR

def polynomial(poly, node="vring", low=0.0, high=1.0):
    """A fitted polynomial (highest power first) of a node's voltage, as a B-source expression.

    The voltage is held to the fit's neighbourhood: a Newton iterate far outside it made
    pwr() overflow in an operating point, and ngspice's error voids the run.
    """
    held = f"min(max(v({node}),{low:g}),{high:g})"
    return " + ".join(f"({c:.6e})*pwr({held},{p})" for p, c in enumerate(np.asarray(poly)[::-1]))


def regulator_deck(corner, i_poly, levels):
    """Regulator and bias, the ring as its fitted supply current, an operating point and an .ac at each
    vctrl level and at vmid, and the dropout with vctrl at VDD.

    The pump and the preset buffer take their bias as in the top, held idle, and a 0 V source in
    each bias output reads the current it delivers.
    """
    load = polynomial(i_poly)
    text = (f"regulator with the ring's supply current as its load\n{corner.includes()}{supplies()}"
            f"VCTRL vctrl 0 DC {vmid(corner):.4f} AC 1\n"
            "Xbias ibias ibcp ibreg ibpre vdd 0 bias\n"
            "VIBCP ibcp_in ibcp 0\nVIBREG ibreg_in ibreg 0\nVIBPRE ibpre_in ibpre 0\n"
            f"Xcp 0 vdd 0 vdd vctrl ibcp_in {tie(N_MIN, 4)} {tie(pump.TRIM_2UA, TRIM_BITS)} vctrl 0 vdd 0 cp\n"
            "Xpreset vdd 0 ibpre_in vset vdd 0 preset\n"
            "Xreg vctrl vring ibreg_in vdd 0 reg\n"
            f"BLOAD vring 0 I = max(0, {load})\n"
            "Cw_vring vring 0 {0.15f*wload*cfac}\n"
            ".control\n")

    def small_signal(tag):
        return ("ac dec 40 1e5 1e11\n"
                "let gain = abs(v(vring))\n"
                f"meas ac gain_{tag} find gain at=1e5\n"
                "let target = gain[0] / sqrt(2)\n"
                f"meas ac pole_{tag} when gain=target fall=1\n")
    for index, level in enumerate(levels):
        text += (f"alter VCTRL dc = {level:.5f}\nop\n"
                 f"let vring_{index} = v(vring)\n"
                 f"let ibcp_{index} = i(VIBCP)\nlet ibreg_{index} = i(VIBREG)\nlet ibpre_{index} = i(VIBPRE)\n"
                 f"let tail_margin_{index} = v(xreg.tail) - @n.xreg.n4[vdssat]\n"
                 f"print vring_{index} ibcp_{index} ibreg_{index} ibpre_{index} tail_margin_{index}\n"
                 + small_signal(index))
    # vctrl at VDD takes the gate as low as the amplifier can, so VDD - vring is the least drop
    # that the pass gate holds at the ring's current
    text += (f"alter VCTRL dc = {corner.vdd:g}\nop\n"
             f"let dropout = {corner.vdd:g} - v(vring)\nprint dropout\n"
             f"alter VCTRL dc = {vmid(corner):.5f}\n"
             + small_signal("mid") + "echo RUN DONE\n.endc\n.end\n")
    return text


def regulator_results(values, count):
    """vring, gain, pole, bias currents and tail margin at each level, the vmid gain and pole, and the dropout."""
    try:
        rows = [dict(vring=values[f"vring_{k}"], gain=values[f"gain_{k}"], pole_hz=values[f"pole_{k}"],
                     ibcp=values[f"ibcp_{k}"], ibreg=values[f"ibreg_{k}"], ibpre=values[f"ibpre_{k}"],
                     tail_margin=values[f"tail_margin_{k}"]) for k in range(count)]
        gain, pole, dropout = values["gain_mid"], values["pole_mid"], values["dropout"]
    except KeyError as missing:
        raise measure.MeasurementError(f"regulator: no measure {missing}") from None
    if not 0.5 < gain < 1.5 or not pole > 0:
        raise measure.MeasurementError(f"regulator: dc gain {gain:.3f}, pole {pole:g} Hz at vmid")
    for k, row in enumerate(rows):
        if not row["gain"] > 0 or not row["pole_hz"] > 0:
            raise measure.MeasurementError(f"regulator: dc gain {row['gain']:.3f}, pole {row['pole_hz']:g} Hz at level {k}")
    return dict(vring=np.array([row["vring"] for row in rows]), gain=gain, pole_hz=pole, levels=rows, dropout=dropout)


def regulator(corner, i_poly, levels, name="reg"):
    """vring at each vctrl level, and the small-signal dc gain and -3 dB pole of vring against vctrl at vmid."""
    folder = corner.folder / "model" / name
    deck = regulator_deck(corner, i_poly, levels)
    try:
        log = spice.run(deck, folder, name)
    except spice.SimulationError as error:
        if "operating point" not in str(error).lower():
            raise
        # At ff a load fit that moved in its sixth digit lost the operating point of the deck, which
        # holds the pump's bias chain; gmin stepping first held it with the same gain to six digits.
        log = spice.run(deck.replace(".control\n", ".option noopiter\n.control\n", 1), folder, name + "_gmin")
    return regulator_results(spice.measures(log), len(levels))


def window_figures(reg, levels, names=("low", "mid", "high")):
    """Gain and pole at each level, and the worst bias current, tail margin and vring offset over them."""
    if len(reg["levels"]) != len(levels) or len(levels) != len(names):
        raise measure.MeasurementError(f"regulator: {len(reg['levels'])} rows for {len(levels)} levels")
    figures = {}
    for name, row in zip(names, reg["levels"]):
        figures[f"reg_gain_{name}"] = row["gain"]
        figures[f"reg_pole_mhz_{name}"] = row["pole_hz"] / 1e6
    for net in ("ibcp", "ibreg", "ibpre"):
        figures[f"{net}_ua"] = min(row[net] for row in reg["levels"]) * 1e6
    figures["reg_tail_margin_mv"] = min(row["tail_margin"] for row in reg["levels"]) * 1e3
    figures["reg_offset_mv_max"] = max(abs(row["vring"] - level) for row, level in zip(reg["levels"], levels)) * 1e3
    figures["reg_dropout_mv"] = reg["dropout"] * 1e3
    return figures


# PRESET TRANSIENT

def preset_transient_deck(corner, sequence, step):
    """Preset block and pump switch into the filter as built, the select stepped through the codes."""
    vdd = corner.vdd
    points = [[], []]
    start = 0.0
    for index, (code, hold) in enumerate(sequence):
        for bit in (0, 1):
            level = int(code[bit]) * vdd
            points[bit] += [(start + (EDGE_S if index else 0.0), level), (start + hold, level)]
        start += hold

    def pwl(values):
        return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in values) + ")"
    return f"""preset transient into the filter as built
{corner.includes()}Vdd vdd 0 {vdd:g}
Iref vdd ibias 20u
Rpar vdd ibias 200k
Xbias ibias ibcp ibreg ibpre vdd 0 bias
Rreg vdd ibreg 10k
Vsel1 sel1 0 {pwl(points[0])}
Vsel0 sel0 0 {pwl(points[1])}
Xpreset sel1 sel0 ibpre vset vdd 0 preset
Xcp 0 vdd 0 vdd vctrl ibcp {tie(N_MIN, 4)} {tie(pump.TRIM_2UA, TRIM_BITS)} vset vdd vdd 0 cp
Xlpf vctrl vdd 0 lpf
.ic v(vctrl)=0 v(xlpf.zero)=0
.option method=trap
.save v(vctrl) v(xlpf.zero)
.tran 1n {start:.6e} 0 {step:g}
.control
run
wrdata preset.dat v(vctrl) v(xlpf.zero)
echo RUN DONE
.endc
.end
"""


def settle_time_s(time, wave, start, stop, level, tolerance=PRESET_SETTLE_V):
    """Time from start until the wave stays within tolerance of the level up to stop."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside]
    if t.size < 3:
        raise measure.MeasurementError(f"no samples between {start:g} and {stop:g} s")
    outside = np.flatnonzero(np.abs(v - level) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= t.size - 1 or t[-1] - t[last] < 0.05 * (stop - start):
        raise measure.MeasurementError(
            f"vctrl is {abs(v[-1] - level) * 1e3:.1f} mV from {level:.4f} V at {stop * 1e6:.2f} us, "
            f"not settled within {tolerance * 1e3:.1f} mV")
    return float(t[last + 1] - start)


def preset_transient(corner, targets, sequence=PRESET_SEQUENCE):
    """Time for vctrl, and for C1 behind R1, to come within 2 mV of each preset level in turn, from 0 V.

    vring follows vctrl, so vctrl sets when a Kv count can start. C1 sets what vctrl
    falls back to when vpre goes low and the switch opens.
    """
    folder = corner.folder / "model" / "preset"
    spice.run_stepped(lambda step: preset_transient_deck(corner, sequence, step), folder, "preset",
                      PRESET_STEPS)
    time, waves = spice.read_wrdata(folder / "preset.dat", ["vctrl", "c1"])
    rows = []
    start = 0.0
    for code, hold in sequence:
        stop = start + hold
        rows.append(dict(code=code, level_v=targets[code],
                         settle_s=settle_time_s(time, waves["vctrl"], start, stop, targets[code]),
                         c1_settle_s=settle_time_s(time, waves["c1"], start, stop, targets[code])))
        start = stop
    return rows, (time, waves)


def preset_slew_and_tau(time, vctrl, sequence, targets):
    """Mean slope from 10 % to 70 % of the first step, and the longest time constant of the tails."""
    level = targets[sequence[0][0]]
    first = time < sequence[0][1]
    t, v = time[first], vctrl[first]
    crossings = [t[np.argmax(v >= fraction * level)] for fraction in (0.1, 0.7)]
    if not v.max() >= 0.7 * level or crossings[1] <= crossings[0]:
        raise measure.MeasurementError("vctrl never rises through 70 % of the first preset level")
    slew = 0.6 * level / (crossings[1] - crossings[0])

    taus = []
    start = sequence[0][1]
    previous = level
    for code, hold in sequence[1:]:
        inside = (time > start) & (time <= start + hold)
        error = np.abs(vctrl[inside] - targets[code])
        step = abs(targets[code] - previous)
        # the tail between 30 % and 5 % of the step is past any slewing
        tail = (error < 0.3 * step) & (error > 0.05 * step)
        if step > 5 * PRESET_SETTLE_V and np.count_nonzero(tail) >= 5:
            slope = np.polyfit(time[inside][tail], np.log(error[tail]), 1)[0]
            if slope >= 0:
                raise measure.MeasurementError("vctrl does not approach its preset level")
            taus.append(-1 / slope)
        start += hold
        previous = targets[code]
    if not taus:
        raise measure.MeasurementError("no preset step large enough for a time constant")
    return slew, max(taus)
