import numpy as np

from .measure import MeasurementError, crossings

BANDS = 32
BITS = 5
EDGE = 20e-12

# SETTLING
# A band change that carries through several bits injects the switches' gate and
# plate charge into the ring, and vring recovers with a time constant of about
# 0.5 ns (ss, -40 C). Each toggled bit past the first therefore adds settling.
SETTLE_START = 1.5e-9  # ring from its differential .ic, regulator from its operating point
SETTLE_BAND = 0.5e-9
SETTLE_BIT = 0.4e-9
SETTLE_BAND_COARSE = 0.3e-9  # window ends: 1 % is far inside every row
SETTLE_BIT_COARSE = 0.15e-9


def control_levels(vdd):
    """The window's ends, vmid - 50 mV, vmid and vmid + 50 mV, in that order."""
    top = vdd - 0.15
    vmid = (0.25 + top) / 2
    return [0.25, vmid - 0.05, vmid, vmid + 0.05, top]


def toggled(a, b):
    return bin(a ^ b).count("1")


def settle_after_band(previous, band, fine):
    bits = toggled(previous, band)
    if fine:
        return SETTLE_BAND + SETTLE_BIT * (bits - 1)
    return SETTLE_BAND_COARSE + SETTLE_BIT_COARSE * (bits - 1)


def period_guess(probe, band, level_index):
    """Period of a band from the two end bands measured at the same level.

    The band capacitance grows linearly with the code, so the period does too.
    """
    first = 1 / probe[(0, level_index)]
    last = 1 / probe[(BANDS - 1, level_index)]
    return first + (last - first) * band / (BANDS - 1)


def level_schedule(bands, level, level_index, windows, fine, start=SETTLE_START):
    """Bands in turn at one control level, each with its settling and its window."""
    segments = []
    now = 0.0
    previous = None
    for band in bands:
        wait = start if previous is None else settle_after_band(previous, band, fine)
        begin = now + wait
        stop = begin + windows[band]
        segments.append(dict(band=band, index=level_index, level=level, change=now, start=begin, stop=stop))
        now = stop
        previous = band
    return segments, now


def walk_schedule(bands, levels, window, settle):
    """Each band through every level, walking up and down alternately."""
    segments = []
    now = 0.0
    previous = levels[0]
    for position, band in enumerate(bands):
        order = range(len(levels)) if position % 2 == 0 else range(len(levels) - 1, -1, -1)
        for count, index in enumerate(order):
            level = levels[index]
            if not segments:
                wait = SETTLE_START
            elif count == 0:
                wait = SETTLE_BAND + SETTLE_BIT * (toggled(segments[-1]["band"], band) - 1)
            else:
                wait = settle(level - previous)
            start = now + wait
            stop = start + window(band, level)
            segments.append(dict(band=band, index=index, level=level, change=now, start=start, stop=stop))
            now = stop
            previous = level
    return segments, now


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def sources(segments, vdd):
    """vctrl and the band bits as PWL points, each change with a 20 ps edge."""
    vctrl = [(0.0, segments[0]["level"])]
    bits = {b: [(0.0, vdd if segments[0]["band"] >> b & 1 else 0.0)] for b in range(BITS)}
    for previous, segment in zip(segments, segments[1:]):
        if segment["level"] != previous["level"]:
            vctrl += [(segment["change"], previous["level"]), (segment["change"] + EDGE, segment["level"])]
        if segment["band"] != previous["band"]:
            for b in range(BITS):
                old = vdd if previous["band"] >> b & 1 else 0.0
                new = vdd if segment["band"] >> b & 1 else 0.0
                if old != new:
                    bits[b] += [(segment["change"], old), (segment["change"] + EDGE, new)]
    return vctrl, bits


def restart(segments):
    """The segments again from time zero, the first after SETTLE_START and each other after its own settling."""
    moved = []
    now = 0.0
    for position, segment in enumerate(segments):
        wait = SETTLE_START if position == 0 else segment["start"] - segment["change"]
        start = now + wait
        stop = start + segment["stop"] - segment["start"]
        moved.append(dict(segment, change=now, start=start, stop=stop))
        now = stop
    return moved, now


def deck(title, includes, segments, stop, step, vdd, bench_lines, data="tuning.txt"):
    """A tuning deck: supply, the filter's R1 into vctrl, band bits through 50 ohm, and the bench's own lines."""
    vctrl, bits = sources(segments, vdd)
    level = segments[0]["level"]
    lines = [
        title,
        includes,
        ".option method=trap",
        "Vsupply vdd 0 {vdd}",
        f"Vfilter filter 0 {pwl(vctrl)}",
        "Rfilter filter vctrl {3k*rfac}",
    ]
    for b in range(BITS):
        lines.append(f"Vband{b} bit{b} 0 {pwl(bits[b])}")
        lines.append(f"Rband{b} bit{b} band{b} 50")
    lines.append(bench_lines)

    # the ring starts in its differential state, so no time goes on start-up
    high = " ".join(f"v(p{k})={level:g} v(ph{k})={vdd:g}" for k in range(4))
    low = " ".join(f"v(p{k})=0 v(ph{k})=0" for k in range(4, 8))
    lines.append(f".ic {high} {low}")
    lines += [
        ".control",
        f"tran 1p {stop:.6e} 0 {step:g}",
        f"wrdata {data} v(p0) v(p4) v(vring) v(vctrl)",
        "echo RUN DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def segment_frequency(time, difference, start, stop):
    """Frequency from the zero crossings of p0 - p4 inside one window.

    Whole periods are used where the window holds three crossings or more, and the
    last ones are taken because they are the best settled. Two crossings give
    half a period, which holds because p4 is p0 delayed by half a period.
    """
    edges = crossings(time, difference, 0.0, edge="both")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise MeasurementError(f"{len(inside)} crossings of p0 - p4 between {start:.4e} and {stop:.4e} s")
    if len(inside) == 2:
        return 0.5 / (inside[1] - inside[0]), inside
    periods = (len(inside) - 1) // 2
    used = inside[-(2 * periods + 1):]
    return periods / (used[-1] - used[0]), used


def measure_segments(time, wave, segments):
    """Frequency and mean vring and vctrl of every segment of a tuning run."""
    difference = np.asarray(wave["p0"]) - np.asarray(wave["p4"])
    results = []
    for segment in segments:
        try:
            frequency, used = segment_frequency(time, difference, segment["start"], segment["stop"])
        except MeasurementError as error:
            raise MeasurementError(f"band {segment['band']} at {segment['level']:.4f} V: {error}") from None
        span = (time >= used[0]) & (time <= used[-1])
        if span.sum() < 2:
            raise MeasurementError(f"band {segment['band']} at {segment['level']:.4f} V: too few samples")
        length = used[-1] - used[0]
        vring = np.trapezoid(np.asarray(wave["vring"])[span], time[span]) / length
        vctrl = np.trapezoid(np.asarray(wave["vctrl"])[span], time[span]) / length
        results.append(dict(segment, f=frequency, vring=vring, vctrl=vctrl))
    return results


def reaching(bottom, top, low=2.5e9, high=3.5e9):
    """The bands whose span from the window's bottom to its top reaches into the output range.

    A band whose bottom was not measured does not reach.
    """
    bottom = np.asarray(bottom, dtype=float)
    top = np.asarray(top, dtype=float)
    known = np.isfinite(bottom) & np.isfinite(top)
    return known & (np.where(known, top, 0.0) >= low) & (np.where(known, bottom, np.inf) <= high)


def choosable(vmid, low=2.5e9, high=3.5e9):
    """The bands that calibration can choose for a target from low to high: those whose vmid frequency
    lies in the range, and the band nearest each end."""
    vmid = np.asarray(vmid, dtype=float)
    measured = {band: vmid[band] for band in np.flatnonzero(np.isfinite(vmid))}
    if not measured:
        raise MeasurementError("no band was measured at vmid")
    found = {band for band, frequency in measured.items() if low <= frequency <= high}
    for end in (low, high):
        found.add(min(measured, key=lambda band: (abs(measured[band] - end), band)))
    return sorted(int(band) for band in found)


def band_figures(table, levels, low=2.5e9, high=3.5e9):
    """Range, overlap and Kv/f from a table of frequency by band and level.

    Band b + 1 is the slower neighbour of band b, so the overlap is the top of
    b + 1 above the bottom of b, for every pair of bands that both reach into
    the output range. Every band needs the window's top, and a band whose top
    reaches the range needs its bottom. A band that reaches the range needs
    vmid, and a band that calibration can choose needs the two side levels of
    Kv/f, which is NaN on the others.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(levels) or table.shape[0] < 2:
        raise MeasurementError(f"table of shape {table.shape} for {len(levels)} levels")
    if np.any(table[np.isfinite(table)] <= 0):
        raise MeasurementError("table holds a non-positive frequency")

    bottom = table[:, 0]
    top = table[:, -1]
    if not np.all(np.isfinite(top)):
        raise MeasurementError("some band lacks the window's top")
    if not np.all(np.isfinite(bottom[top >= low])):
        raise MeasurementError(f"a band whose top reaches {low / 1e9:g} GHz lacks the window's bottom")
    reach = reaching(bottom, top, low, high)
    if not np.all(np.isfinite(table[reach, 2])):
        raise MeasurementError("a band that reaches the output range lacks vmid")
    overlaps = [(top[b + 1] - bottom[b]) / bottom[b] * 100 for b in range(len(table) - 1) if reach[b] and reach[b + 1]]
    if not overlaps:
        raise MeasurementError(f"no two adjacent bands reach {low / 1e9:g} to {high / 1e9:g} GHz")
    chosen = choosable(np.where(reach, table[:, 2], np.nan), low, high)
    sides = table[chosen][:, [1, 3]]
    if not np.all(np.isfinite(sides)):
        raise MeasurementError("a band that calibration can choose lacks a Kv level")
    kv_over_f = np.full(len(table), np.nan)
    kv_over_f[chosen] = (table[chosen, 3] - table[chosen, 1]) / ((levels[3] - levels[1]) * table[chosen, 2])
    return dict(
        f_min=np.nanmin(table),
        f_max=np.nanmax(table),
        overlap_min_pct=min(overlaps),
        kv_over_f=kv_over_f,
        choosable=chosen,
    )


# DRIFT AFTER LOCK

def point_schedule(points, levels, windows, settle):
    """Segments for (band, level index) points in the order given, each after the settling its changes need."""
    segments = []
    now = 0.0
    previous = None
    for band, index in points:
        if previous is None:
            wait = SETTLE_START
        else:
            wait = 0.0
            if band != previous[0]:
                wait = settle_after_band(previous[0], band, True)
            if index != previous[1]:
                wait = max(wait, settle(levels[index] - levels[previous[1]]))
        start = now + wait
        stop = start + windows[(band, index)]
        segments.append(dict(band=band, index=index, level=levels[index], change=now, start=start, stop=stop))
        now = stop
        previous = (band, index)
    return segments, now


def vctrl_for(levels, freqs, target):
    """The control level at which a band runs at target, linear in log frequency between measured levels.

    Outside the measured span the line through the two nearest levels is extended, so a band
    that cannot reach the target inside the window gives a level outside it. A band whose
    frequency stops rising toward the window's top (the regulator out of headroom) is read on
    its rising part below that, where a loop can hold it, and fails if the target lies above it.
    """
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.shape != freqs.shape or levels.ndim != 1:
        raise MeasurementError(f"{levels.size} levels for {freqs.size} frequencies")
    if not target > 0:
        raise MeasurementError(f"target frequency {target}")
    known = np.isfinite(freqs)
    levels, freqs = levels[known], freqs[known]
    if len(freqs) < 2:
        raise MeasurementError(f"{len(freqs)} measured levels, two are needed")
    if np.any(freqs <= 0) or np.any(np.diff(levels) <= 0):
        raise MeasurementError("a non-positive frequency, or levels out of order")
    rising = 1
    while rising < len(freqs) and freqs[rising] > freqs[rising - 1]:
        rising += 1
    if rising < 2 or np.any(freqs[rising:] > freqs[rising - 1]):
        raise MeasurementError("the frequency does not rise with the control level")
    if rising < len(freqs) and target > freqs[rising - 1]:
        raise MeasurementError(f"the band stops rising at {freqs[rising - 1] / 1e9:.4g} GHz, "
                               f"below the target of {target / 1e9:.4g} GHz")
    levels, freqs = levels[:rising], freqs[:rising]
    logs = np.log(freqs)
    upper = int(np.clip(np.searchsorted(logs, np.log(target)), 1, len(logs) - 1))
    lower = upper - 1
    fraction = (np.log(target) - logs[lower]) / (logs[upper] - logs[lower])
    return float(levels[lower] + fraction * (levels[upper] - levels[lower]))


def worst_move(moves):
    """The move of largest magnitude, with its sign; the first of equal ones."""
    moves = [float(move) for move in moves]
    if not moves or not all(np.isfinite(moves)):
        raise MeasurementError(f"moves {moves}")
    return max(moves, key=abs)


def window_margin(values, low, high):
    """Least distance of the values from the window's nearer end, negative outside it."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not low < high:
        raise MeasurementError(f"values {values.tolist()} in a window from {low} to {high}")
    return float(np.min(np.minimum(values - low, high - values)))
