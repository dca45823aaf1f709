import numpy as np

PHASES = 8
ACCUMULATOR_SIZE = 64


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def _samples(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or infinity")
    return array


def _times(name, values, minimum=1):
    array = _samples(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name}: times are not strictly increasing")
    return array


def _positive(name, value):
    number = float(value)
    if not np.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name}: must be positive and finite, got {value}")
    return number


def _code(w):
    if int(w) != w or not 8 <= w < ACCUMULATOR_SIZE:
        raise MeasurementError(f"w = {w}: the flying adder takes integers 8 to 63")
    return int(w)


# EDGES AND FREQUENCY

def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times where value crosses level."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be rise, fall or both, got {edge!r}")
    time = _times("time", time, 2)
    value = _samples("value", value, 2)
    if value.size != time.size:
        raise MeasurementError(f"time has {time.size} points and value {value.size}")
    level = float(level)
    if not np.isfinite(level):
        raise MeasurementError("level is not finite")

    # a sample exactly at level counts as above it, so every bracket has a nonzero span
    above = value >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    selected = {"rise": rising, "fall": falling, "both": rising | falling}[edge]

    index = np.flatnonzero(selected)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def full_swing_edges(value, low, high):
    """Number of moves from under low to over high or back.

    A wave that turns between the two levels, or that sits between them from the start,
    adds nothing until it has reached one side.
    """
    value = _samples("value", value, 1)
    low, high = float(low), float(high)
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise MeasurementError(f"levels {low} and {high}: low must lie under high")
    side = np.where(value < low, -1, np.where(value > high, 1, 0))
    settled = side[side != 0]
    return int(np.count_nonzero(np.diff(settled)))


def full_swing_rises(time, value, low, high):
    """Times where value first passes high after it was last under low."""
    time = _times("time", time, 1)
    value = _samples("value", value, 1)
    if value.size != time.size:
        raise MeasurementError(f"time has {time.size} points and value {value.size}")
    low, high = float(low), float(high)
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise MeasurementError(f"levels {low} and {high}: low must lie under high")
    side = np.where(value < low, -1, np.where(value > high, 1, 0))
    where = np.flatnonzero(side)
    settled = side[where]
    moves = np.flatnonzero(np.diff(settled) > 0) + 1
    return time[where[moves]]


def in_ring_order(labels, phases=PHASES):
    """True when each label is the one before it plus one, modulo the number of phases."""
    labels = np.asarray(labels)
    if labels.ndim != 1 or labels.size == 0:
        raise MeasurementError("no edges to put in order")
    return bool(np.all(np.diff(labels) % phases == 1))


def mean_frequency(edge_times):
    """Frequency over the whole cycles between the first and the last rising edge."""
    edges = _times("edge_times", edge_times, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def fitted_frequency(edge_times, start, stop, shortest=3, longest_share=0.6):
    """Frequency of a line fitted through the rising edges between start and stop, fitted
    together with a sine of the period (in cycles) that leaves the least residual.

    A wobble of the period that repeats every few cycles moves the first and the last edge,
    and a plain line too, by tens of ppm over a short window. The sine's period is searched
    from shortest cycles up to longest_share of the window, so that it spans at least 1.7
    of its periods.
    """
    edges = _times("edge_times", edge_times, 2)
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    inside = edges[(edges >= start) & (edges <= stop)]
    cycles = np.arange(inside.size, dtype=float)
    longest = longest_share * (inside.size - 1)
    if inside.size < 8 or longest < shortest:
        raise MeasurementError(f"{inside.size} edges between {start:g} and {stop:g} s, "
                               f"at least {int(np.ceil(shortest / longest_share)) + 1} needed")
    line = np.column_stack([np.ones_like(cycles), cycles])
    best = None
    for period in np.arange(shortest, longest + 1e-9, 0.05):
        angle = 2 * np.pi * cycles / period
        model = np.column_stack([line, np.sin(angle), np.cos(angle)])
        coefficients = np.linalg.lstsq(model, inside, rcond=None)[0]
        residual = float(np.sum((model @ coefficients - inside) ** 2))
        if best is None or residual < best[0]:
            best = (residual, coefficients[1])
    return 1 / best[1]


def wave_mean(time, wave, start, stop):
    """Time average of a wave between two times inside it."""
    time = _times("time", time, 2)
    wave = _samples("wave", wave, 2)
    if wave.size != time.size:
        raise MeasurementError(f"time has {time.size} points and the wave {wave.size}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the wave ({time[0]:g} to {time[-1]:g} s)")
    points = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return float(np.trapezoid(np.interp(points, time, wave), points) / (stop - start))


def settled_drift(time, wave, edge_times):
    """Mean of a wave over the later half of the whole periods between the edges, less its mean over the earlier half."""
    edges = _times("edge_times", edge_times, 3)
    half = (edges.size - 1) // 2
    early = wave_mean(time, wave, edges[0], edges[half])
    late = wave_mean(time, wave, edges[half], edges[2 * half])
    return late - early


def frequency_error_ppm(f_measured, f_ideal):
    f_measured = float(f_measured)
    if not np.isfinite(f_measured):
        raise MeasurementError("f_measured is not finite")
    f_ideal = _positive("f_ideal", f_ideal)
    return (f_measured - f_ideal) / f_ideal * 1e6


# PHASE AND COUNT

def phase_errors(ref_edges, fb_edges):
    """t_fb - t_ref for each reference edge with a feedback edge within half a period.

    Positive means fb lags ref. Returns (ref_times, errors).
    """
    ref = _times("ref_edges", ref_edges, 2)
    fb = _times("fb_edges", fb_edges, 1)
    half_period = (ref[-1] - ref[0]) / (ref.size - 1) / 2

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    lag_after = fb[after] - ref
    lag_before = fb[before] - ref
    lag = np.where(np.abs(lag_before) < np.abs(lag_after), lag_before, lag_after)

    paired = np.abs(lag) < half_period
    if not np.any(paired):
        raise MeasurementError("no feedback edge lies within half a period of any reference edge")
    return ref[paired], lag[paired]


def cycle_counts(fb_edges, ring_edges):
    """Ring rising edges in each interval [fb_k, fb_k+1)."""
    fb = _times("fb_edges", fb_edges, 2)
    ring = _times("ring_edges", ring_edges, 1)
    return np.diff(np.searchsorted(ring, fb, side="left"))


def count_error(counts, n):
    counts = _samples("counts", counts)
    if not np.isfinite(n):
        raise MeasurementError(f"n is not finite, got {n}")
    return float(np.max(np.abs(counts - n)))


# STATISTICS

def peak_abs(values):
    return float(np.max(np.abs(_samples("values", values))))


def mean_abs(values):
    return float(abs(np.mean(_samples("values", values))))


def peak_to_peak(values):
    values = _samples("values", values, 2)
    return float(np.max(values) - np.min(values))


# CHARGE

def net_charge(time, current, t_start, t_stop):
    """Trapezoidal integral of current from t_start to t_stop, in coulombs for amperes."""
    time = _times("time", time, 2)
    current = _samples("current", current, 2)
    if current.size != time.size:
        raise MeasurementError(f"time has {time.size} points and current {current.size}")
    t_start, t_stop = float(t_start), float(t_stop)
    if not (time[0] <= t_start < t_stop <= time[-1]):
        raise MeasurementError(
            f"window {t_start:g} to {t_stop:g} s is empty or outside {time[0]:g} to {time[-1]:g} s"
        )

    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    i = np.concatenate(([np.interp(t_start, time, current)], current[inside],
                        [np.interp(t_stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


# TIMING ERROR

def time_interval_error(edge_times, f_av_hz):
    """TIE of alternate rising and falling edges against t0 + k / (2 f_av), t0 fitted."""
    edges = _times("edge_times", edge_times, 2)
    half_period = 1 / (2 * _positive("f_av_hz", f_av_hz))

    # A missing or extra edge shifts every later error by half a period and would read
    # as a large TIE, so refuse intervals far from half a period instead.
    intervals = np.diff(edges) / half_period
    if np.any((intervals <= 0.5) | (intervals >= 1.5)):
        raise MeasurementError(
            f"edge intervals of {intervals.min():.2f} to {intervals.max():.2f} half periods "
            "at f_av: an edge is missing or extra, or f_av is wrong"
        )

    residual = edges - np.arange(edges.size) * half_period
    return residual - np.mean(residual)


def spacing_errors(phase_edges, period):
    """(t_k - t_k-1) mod T - T/8 for every adjacent phase pair, 7 to 0 included, every cycle."""
    if len(phase_edges) != PHASES:
        raise MeasurementError(f"expected {PHASES} phases, got {len(phase_edges)}")
    period = _positive("period", period)
    phases = [_times(f"phase {k}", edges, 1) for k, edges in enumerate(phase_edges)]

    errors = []
    for k in range(PHASES):
        previous = phases[k - 1]

        # pair each edge with the latest edge of the previous phase at or before it
        index = np.searchsorted(previous, phases[k], side="right") - 1
        has_previous = index >= 0
        if not np.any(has_previous):
            raise MeasurementError(f"phase {k} has no edge after an edge of phase {(k - 1) % PHASES}")
        spacing = phases[k][has_previous] - previous[index[has_previous]]
        errors.append(np.mod(spacing, period) - period / PHASES)
    return np.concatenate(errors)


# FLYING ADDER

def _accumulator(w, count, x0, dither=None):
    if int(count) != count or count < 1:
        raise MeasurementError(f"count must be a positive integer, got {count}")
    if int(x0) != x0 or not 0 <= x0 < ACCUMULATOR_SIZE:
        raise MeasurementError(f"x0 must be an integer 0 to 63, got {x0}")
    x = int(x0) + _code(w) * np.arange(int(count))
    if dither is None:
        return x
    added = np.asarray(dither)
    if added.shape != x.shape or not np.issubdtype(added.dtype, np.integer):
        raise MeasurementError(f"dither: expected {x.size} integers, one a pick, got {added.dtype} of shape {added.shape}")
    return x + added


def flying_adder_picks(w, count, x0=0, dither=None):
    """Phase index x[5:3] of successive picks, x starting at x0 and advancing by w mod 64.

    dither, one integer a pick, is added to x before x[5:3] is taken.
    """
    return (_accumulator(w, count, x0, dither) % ACCUMULATOR_SIZE) >> 3


def flying_adder_edge_steps(w, count, x0=0, dither=None):
    """Ideal output edge times of the flying adder in phase steps D, the first pick at 0."""

    # Count steps on the unwrapped accumulator. The pick index alone loses a whole
    # ring period when two picks land on the same phase, which happens for w > 56.
    x = _accumulator(w, count, x0, dither)
    return x // PHASES - x[0] // PHASES


def flying_adder_frequency(f_ring, w):
    return _positive("f_ring", f_ring) * 32 / _code(w)


def inherent_tie_pp(w):
    """Peak-to-peak TIE of the ideal flying adder against its own average train, in D."""

    # 128 picks hold two whole accumulator patterns for every w, so the output's
    # rise and fall alternation repeats as well
    steps = flying_adder_edge_steps(w, 2 * ACCUMULATOR_SIZE)
    f_av = flying_adder_frequency(1 / PHASES, w)  # ring period is 8 D
    return peak_to_peak(time_interval_error(steps, f_av))


# DUTY CYCLE

def duty_cycle(rise_times, fall_times):
    """High time over period of every whole cycle, from one rising crossing to the next.

    The falls must alternate with the rises. Two falls or none between a pair of rises means
    a lost or extra crossing, which would read as a wrong duty, so it fails.
    """
    rises = _times("rise_times", rise_times, 2)
    falls = _times("fall_times", fall_times, 1)

    # falls between each pair of rises, and the first of them
    first = np.searchsorted(falls, rises[:-1], side="right")
    count = np.searchsorted(falls, rises[1:], side="left") - first
    if np.any(count != 1):
        bad = int(np.flatnonzero(count != 1)[0])
        raise MeasurementError(
            f"cycle from {rises[bad]:g} s has {count[bad]} falling crossings, exactly 1 needed"
        )
    return (falls[first] - rises[:-1]) / np.diff(rises)
