from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from ringphase import measure
from ringphase.measure import PHASES, MeasurementError

CODES = range(40, 64)
LOW_BITS = 3
MODES = ("none", "phase", "frequency")

# Fibonacci LFSR of x^17 + x^3 + 1, s[n + 17] = s[n + 3] xor s[n]. 2^17 - 1 is prime, so every
# irreducible polynomial of degree 17 is primitive. It leaps three bits a pick: the three new bits
# read state bits 0 to 5 alone, so three xor gates make them at once.
LFSR_LENGTH = 17
LFSR_TAP = 3
LFSR_SEED = 0x1D2B5

# SPECTRUM
SEGMENT_EDGES = 4096
SEGMENTS = 8
OVERSAMPLE = 4
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
# the window's main lobe spans four bins either side of a line
GUARD_BINS = 6


# DITHER

def _seed(seed):
    if int(seed) != seed or not 0 < seed < 1 << LFSR_LENGTH:
        raise MeasurementError(f"LFSR seed must be an integer 1 to {(1 << LFSR_LENGTH) - 1}, got {seed}")
    return int(seed)


def lfsr_states(count, seed=LFSR_SEED):
    """State of the LFSR at each pick, bit j holding s[n + j], the first being the seed."""
    state = _seed(seed)
    states = np.empty(int(count), dtype=np.int64)
    for k in range(int(count)):
        states[k] = state
        new = ((state >> LFSR_TAP) ^ state) & 0b111
        state = (state >> 3) | (new << (LFSR_LENGTH - 3))
    return states


def lfsr_values(count, seed=LFSR_SEED):
    """Three bits of the m-sequence a pick, s[n] as the low bit, read from flops 0 to 2."""
    return lfsr_states(count, seed) & 0b111


def dither(mode, bits, count, seed=LFSR_SEED):
    """What the dither adds to the accumulator's value x at each pick.

    phase: r[k], uniform over the low `bits` bits, added to x before x[5:3] is taken
    (Sotiriadis and Galanopoulos, Section V-C). frequency: the accumulator adds
    w + r[k] - r[k-1] each pick (Section V-A, the 1 - z^-1 shaped dither), so x carries the
    running sum of the differences.
    """
    if mode not in MODES:
        raise MeasurementError(f"dither mode must be one of {', '.join(MODES)}, got {mode!r}")
    if int(count) != count or count < 1:
        raise MeasurementError(f"count must be a positive integer, got {count}")
    if mode == "none":
        if bits:
            raise MeasurementError(f"no dither takes no bits, got {bits}")
        return np.zeros(int(count), dtype=np.int64)
    if int(bits) != bits or not 1 <= bits <= LOW_BITS:
        raise MeasurementError(f"dither takes 1 to {LOW_BITS} low bits, got {bits}")
    r = lfsr_values(count, seed) & ((1 << int(bits)) - 1)
    if mode == "phase":
        return r

    # the difference's register starts at 0, as the accumulator does
    increments = np.diff(r, prepend=0)
    return np.cumsum(increments)


# EDGES

@dataclass(frozen=True)
class Edges:
    """fa_out's edges: pick k rises when k is even and falls when it is odd."""
    w: int
    f_ring: float
    offsets: np.ndarray
    mode: str
    bits: int
    seed: int
    x0: int
    picks: np.ndarray
    steps: np.ndarray

    @property
    def step(self):
        return 1 / (PHASES * self.f_ring)

    @property
    def times(self):
        return self.steps * self.step + self.offsets[self.picks]


def _offsets(offsets, step):
    if offsets is None:
        return np.zeros(PHASES)
    try:
        values = np.asarray(offsets, dtype=float)
    except (TypeError, ValueError):
        values = np.array([np.nan])
    if values.shape != (PHASES,) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"offsets: expected {PHASES} finite values in seconds, got {offsets!r}")
    # an offset of half a step would reorder the grid, and reads as ps given for seconds
    if np.any(np.abs(values) >= step / 2):
        raise MeasurementError(f"offsets of up to {np.max(np.abs(values)):g} s against a {step:g} s step")
    return values


def adder_edges(w, f_ring, count, offsets=None, mode="none", bits=0, seed=LFSR_SEED, x0=0):
    """Edges of count picks: x adds w each pick, x[5:3] picks the phase and fa_out toggles.

    Phase p of a ring at f_ring rises at p D + offsets[p] in each period, D = 1 / (8 f_ring).
    """
    if int(w) != w or w not in CODES:
        raise MeasurementError(f"w = {w}: the W register takes 40 to 63")
    f_ring = measure._positive("f_ring", f_ring)
    step = 1 / (PHASES * f_ring)
    added = dither(mode, bits, count, seed)
    picks = measure.flying_adder_picks(w, count, x0, added)
    steps = measure.flying_adder_edge_steps(w, count, x0, added)
    return Edges(int(w), f_ring, _offsets(offsets, step), mode, int(bits), int(seed), int(x0), picks, steps)


# TIMING

def average_frequency(edges):
    """fa_out's whole periods from its first to its last rising edge over their span, exact.

    The span is summed as fractions, so whole accumulator patterns with their offsets give
    f_ring x 32 / w to the last digit.
    """
    last = (edges.steps.size - 1) // 2 * 2
    if last < 2:
        raise MeasurementError(f"{edges.steps.size} edges hold no whole fa_out period")
    span = (Fraction(int(edges.steps[last] - edges.steps[0])) / (PHASES * Fraction(edges.f_ring))
            + Fraction(float(edges.offsets[edges.picks[last]])) - Fraction(float(edges.offsets[edges.picks[0]])))
    return float(Fraction(last // 2) / span)


def interval_error(edges):
    """TIE of every edge against the ideal train at f_ring x 32 / w, as the fa bench takes fa_tie."""
    return measure.time_interval_error(edges.times, measure.flying_adder_frequency(edges.f_ring, edges.w))


def output_periods(edges):
    """Shortest and longest fa_out period, rising edge to rising edge."""
    rises = edges.times[0::2]
    if rises.size < 2:
        raise MeasurementError(f"{edges.times.size} edges hold no whole fa_out period")
    periods = np.diff(rises)
    return float(np.min(periods)), float(np.max(periods))


def turns(edges):
    """Fewest and most phase steps between two picks. The mux makes turns of 5 to 8 steps alone:
    at 4 s has no low time, and a ninth step reads as the first."""
    steps = np.diff(edges.steps)
    return int(np.min(steps)), int(np.max(steps))


def against_bench(w, f_ring, offsets, picks, x0):
    """The model's TIE on the phase offsets that a bench measured, with how many of the
    bench's picks, from x0 on, it makes the same."""
    picks = np.asarray(picks)
    if picks.ndim != 1 or picks.size < 2 or not np.issubdtype(picks.dtype, np.integer):
        raise MeasurementError(f"picks: expected at least two phase indices, got {picks!r}")
    edges = adder_edges(w, f_ring, picks.size, offsets, x0=x0)
    return dict(tie_pp=measure.peak_to_peak(interval_error(edges)), matched=int(np.sum(edges.picks == picks)),
                picks=int(picks.size))


# SPECTRUM

@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray  # Hz
    line: np.ndarray  # one-sided power of a line at each bin, the +-1 square wave's being 1
    density: np.ndarray  # one-sided power density, 1/Hz
    resolution: float  # Hz, noise bandwidth of the window
    bin_width: float  # Hz, one over a segment's length; the transform is taken on a finer grid


def _window(position):
    return sum((-1) ** i * a * np.cos(2 * np.pi * i * position) for i, a in enumerate(BLACKMAN_HARRIS))


def spectrum(edges, top_hz, segment_edges=SEGMENT_EDGES):
    """Averaged spectrum of fa_out over whole segments of its edges, from DC to top_hz.

    fa_out's derivative is an impulse of +-2 at each edge, so each segment's transform is a
    sum over the edges, windowed at the edge times, over j 2 pi f. The steps lie on the grid
    of D, so the sum is one FFT a phase with that phase's offset applied after.
    """
    top_hz = measure._positive("top_hz", top_hz)
    if int(segment_edges) != segment_edges or segment_edges < 16 or segment_edges % 2:
        raise MeasurementError(f"segment_edges must be an even integer of at least 16, got {segment_edges}")
    segments = edges.steps.size // int(segment_edges)
    if segments < 1:
        raise MeasurementError(f"{edges.steps.size} edges, at least {segment_edges} needed for a segment")
    step = edges.step
    starts = [k * int(segment_edges) for k in range(segments)]
    spans = [int(edges.steps[start + segment_edges - 1] - edges.steps[start]) for start in starts]
    size = OVERSAMPLE * (1 << int(np.ceil(np.log2(max(spans) + 1))))
    bins = min(int(top_hz * size * step) + 1, size // 2 + 1)
    frequency = np.arange(bins) / (size * step)
    signs = np.where(np.arange(int(segment_edges)) % 2 == 0, 2.0, -2.0)

    line = np.zeros(bins)
    density = np.zeros(bins)
    lengths = []
    for start in starts:
        index = slice(start, start + int(segment_edges))
        grid = edges.steps[index] - edges.steps[start]
        picks = edges.picks[index]
        shift = edges.offsets[picks] - edges.offsets[picks[0]]
        length = grid[-1] * step + shift[-1]
        lengths.append(length)
        weights = signs * _window((grid * step + shift) / length)
        transform = np.zeros(bins, dtype=complex)
        for phase in np.unique(picks):
            chosen = picks == phase
            samples = np.zeros(size)
            samples[grid[chosen]] = weights[chosen]
            turn = np.exp(-2j * np.pi * frequency * shift[chosen][0])
            transform += np.fft.rfft(samples)[:bins] * turn
        with np.errstate(divide="ignore", invalid="ignore"):
            power = np.abs(transform) ** 2 / (2 * np.pi * frequency) ** 2
        power[0] = 0.0
        first = BLACKMAN_HARRIS[0] * length
        second = length * (BLACKMAN_HARRIS[0] ** 2 + sum(a * a for a in BLACKMAN_HARRIS[1:]) / 2)
        line += 2 * power / first ** 2 / segments
        density += 2 * power / second / segments

    mean_length = float(np.mean(lengths))
    noise_bandwidth = (BLACKMAN_HARRIS[0] ** 2 + sum(a * a for a in BLACKMAN_HARRIS[1:]) / 2) / BLACKMAN_HARRIS[0] ** 2
    return Spectrum(frequency, line, density, noise_bandwidth / mean_length, 1 / mean_length)


def carrier(spec, f_av):
    """Line power at f_av, the largest within the window's main lobe."""
    near = np.abs(spec.frequency - f_av) <= GUARD_BINS * spec.bin_width
    if not np.any(near):
        raise MeasurementError(f"the spectrum does not reach f_av = {f_av:g} Hz")
    return float(np.max(spec.line[near]))


def _band(spec, f_av):
    """Bins from DC to the second harmonic, each end and the carrier left out with the window's lobe."""
    guard = GUARD_BINS * spec.bin_width
    frequency = spec.frequency
    band = (frequency >= guard) & (frequency <= 2 * f_av - guard) & (np.abs(frequency - f_av) > guard)
    if frequency[-1] < 2 * f_av - guard or not np.any(band):
        raise MeasurementError(f"the spectrum, up to {frequency[-1]:g} Hz, does not reach 2 f_av = {2 * f_av:g} Hz")
    return band


def largest_spur(spec, f_av):
    """Largest line between DC and the second harmonic outside the carrier's lobe, in dBc, and its frequency."""
    band = _band(spec, f_av)
    index = np.flatnonzero(band)[np.argmax(spec.line[band])]
    return 10 * np.log10(spec.line[index] / carrier(spec, f_av)), float(spec.frequency[index])


def noise_floor(spec, f_av):
    """Median power density over the same band, in dBc/Hz."""
    band = _band(spec, f_av)
    return 10 * np.log10(np.median(spec.density[band]) / carrier(spec, f_av))


# FIGURES

def figures(w, f_ring, count, offsets=None, mode="none", bits=0, seed=LFSR_SEED, segment_edges=SEGMENT_EDGES):
    """Every figure of one setting."""
    edges = adder_edges(w, f_ring, count, offsets, mode, bits, seed)
    f_av = measure.flying_adder_frequency(f_ring, w)
    tie = measure.peak_to_peak(interval_error(edges))
    shortest, longest = output_periods(edges)
    fewest, most = turns(edges)
    spec = spectrum(edges, 2 * f_av, segment_edges)
    spur, spur_hz = largest_spur(spec, f_av)
    floor = noise_floor(spec, f_av)
    return dict(w=int(w), mode=mode, bits=int(bits), f_av=average_frequency(edges), tie_pp=tie,
                tie_steps=tie / edges.step, shortest_period=shortest, longest_period=longest,
                shortest_turn=fewest, longest_turn=most, spur_dbc=float(spur), spur_hz=spur_hz,
                floor_dbc_hz=float(floor), spur_over_floor_db=float(spur - floor - 10 * np.log10(spec.resolution)),
                resolution_hz=spec.resolution, edges=int(count))
