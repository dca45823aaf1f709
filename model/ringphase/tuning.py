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


def level_schedule(bands, level, level_index, windows, fine):
    """Bands in turn at one control level, each with its settling and its window."""
    segments = []
    now = 0.0
    previous = None
    for band in bands:
        wait = SETTLE_START if previous is None else settle_after_band(previous, band, fine)
        start = now + wait
        stop = start + windows[band]
        segments.append(dict(band=band, index=level_index, level=level, change=now, start=start, stop=stop))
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


def deck(title, includes, segments, stop, step, vdd, bench_lines):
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
    high = " ".join(f"v(p{k})={level:g}" for k in range(4))
    low = " ".join(f"v(p{k})=0" for k in range(4, 8))
    lines.append(f".ic {high} {low}")
    lines += [
        ".control",
        f"tran 1p {stop:.6e} 0 {step:g}",
        "wrdata tuning.txt v(p0) v(p4) v(vring) v(vctrl)",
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
    """The bands whose span from the window's bottom to its top reaches into the output range."""
    bottom = np.asarray(bottom, dtype=float)
    top = np.asarray(top, dtype=float)
    return (top >= low) & (bottom <= high)


def band_figures(table, levels, low=2.5e9, high=3.5e9):
    """Range, overlap and Kv/f from a table of frequency by band and level.

    Band b + 1 is the slower neighbour of band b, so the overlap is the top of
    b + 1 above the bottom of b, for every pair of bands that both reach into
    the output range. Every band needs the window's ends and vmid; the two side
    levels of Kv/f are needed only on the bands that reach the range, and Kv/f
    is NaN on the others.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(levels) or table.shape[0] < 2:
        raise MeasurementError(f"table of shape {table.shape} for {len(levels)} levels")
    whole = table[:, [0, 2, len(levels) - 1]]
    if not np.all(np.isfinite(whole)) or np.any(whole <= 0):
        raise MeasurementError("table holds a missing or non-positive frequency at the window's ends or vmid")

    bottom = table[:, 0]
    top = table[:, -1]
    reach = reaching(bottom, top, low, high)
    sides = table[reach][:, [1, 3]]
    if not np.all(np.isfinite(sides)) or np.any(sides <= 0):
        raise MeasurementError("a band that reaches the output range lacks a Kv level")
    overlaps = [(top[b + 1] - bottom[b]) / bottom[b] * 100 for b in range(len(table) - 1) if reach[b] and reach[b + 1]]
    if not overlaps:
        raise MeasurementError(f"no two adjacent bands reach {low / 1e9:g} to {high / 1e9:g} GHz")
    kv_over_f = np.full(len(table), np.nan)
    kv_over_f[reach] = (table[reach, 3] - table[reach, 1]) / ((levels[3] - levels[1]) * table[reach, 2])
    return dict(
        f_min=np.nanmin(table),
        f_max=np.nanmax(table),
        overlap_min_pct=min(overlaps),
        kv_over_f=kv_over_f,
    )
