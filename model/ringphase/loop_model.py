from dataclasses import dataclass
from math import factorial

import numpy as np
from scipy import optimize, signal

from .codes import F_REF_HZ, N_MAX, N_MIN

GAUSS_POINTS, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(12)
PIECE_S = 0.5e-9
EDGE_TOLERANCE_S = 1e-17


class ModelError(ValueError):
    pass


@dataclass
class LoopParameters:
    n: int                          # divider ratio, 10 to 14
    icp_a: float                    # pump current, N x unit(trim)
    r1_ohm: float
    c1_f: float
    c2_f: float
    kv_hz_per_v: float              # ring Hz per volt of vctrl at the lock point, regulator dc gain included
    reg_pole_hz: float              # vring pole
    f_ref_hz: float = F_REF_HZ
    sampling_delay_s: float = 2e-9  # half a reference period
    reg_gain: float = 1.0           # vring per volt of vctrl at dc
    leak_a: float = 0.0             # constant current into vctrl, for the step response only
    ring_poly_hz: tuple = None      # f(vring) coefficients, highest power first, for the step response only

    def __post_init__(self):
        if int(self.n) != self.n or not N_MIN <= self.n <= N_MAX:
            raise ModelError(f"N = {self.n}: the divider takes integers {N_MIN} to {N_MAX}")
        self.n = int(self.n)
        for name in ("icp_a", "r1_ohm", "c1_f", "c2_f", "kv_hz_per_v", "reg_pole_hz", "f_ref_hz", "reg_gain"):
            value = float(getattr(self, name))
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive and finite, got {getattr(self, name)}")
            setattr(self, name, value)
        for name in ("sampling_delay_s", "leak_a"):
            value = float(getattr(self, name))
            if not np.isfinite(value) or (name == "sampling_delay_s" and value < 0):
                raise ModelError(f"{name} must be finite{' and not negative' if name == 'sampling_delay_s' else ''}, "
                                 f"got {getattr(self, name)}")
            setattr(self, name, value)
        if self.ring_poly_hz is not None:
            poly = np.asarray(self.ring_poly_hz, dtype=float)
            if poly.ndim != 1 or poly.size < 2 or not np.all(np.isfinite(poly)):
                raise ModelError(f"ring_poly_hz must hold at least two finite coefficients, got {self.ring_poly_hz}")
            self.ring_poly_hz = tuple(poly)

    @property
    def t_ref_s(self):
        return 1 / self.f_ref_hz


# CONTINUOUS TIME

def filter_zero_s(p):
    return p.r1_ohm * p.c1_f


def filter_pole_s(p):
    return p.r1_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)


def filter_impedance(p, s):
    """vctrl per ampere of pump current: (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))."""
    s = np.asarray(s, dtype=complex)
    return (1 + s * filter_zero_s(p)) / (s * (p.c1_f + p.c2_f) * (1 + s * filter_pole_s(p)))


def regulator_transfer(p, s):
    return p.reg_gain / (1 + np.asarray(s, dtype=complex) / (2 * np.pi * p.reg_pole_hz))


def open_loop_gain(p, f_hz):
    """Icp / (2 pi) x Z x Hreg x 2 pi Kv / s / N x exp(-s Td), Kv per volt of vctrl."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    hreg = regulator_transfer(p, s) / p.reg_gain
    return (p.icp_a / (2 * np.pi) * filter_impedance(p, s) * hreg
            * 2 * np.pi * p.kv_hz_per_v / s / p.n * np.exp(-s * p.sampling_delay_s))


def open_loop_phase_deg(p, f_hz):
    """Phase of the open loop, unwrapped: -180 from the two integrators, then zero, poles and delay."""
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    radians = (-np.pi + np.arctan(w * filter_zero_s(p)) - np.arctan(w * filter_pole_s(p))
               - np.arctan(w / (2 * np.pi * p.reg_pole_hz)) - w * p.sampling_delay_s)
    return np.degrees(radians)


def crossover_hz(p):
    """Frequency where |G| = 1; |G| falls monotonically for this loop."""
    def excess(log_f):
        return np.log(abs(open_loop_gain(p, 10 ** log_f)))
    low, high = 2.0, 11.0
    if excess(low) < 0 or excess(high) > 0:
        raise ModelError("the open loop does not cross unity between 100 Hz and 100 GHz")
    return 10 ** optimize.brentq(excess, low, high, xtol=1e-12)


def phase_margin_deg(p):
    return 180.0 + float(open_loop_phase_deg(p, crossover_hz(p)))


def closed_loop_gain(p, f_hz):
    """G / (1 + G), the feedback phase per reference phase."""
    g = open_loop_gain(p, f_hz)
    return g / (1 + g)


def closed_loop_bandwidth_hz(p):
    """-3 dB frequency of G / (1 + G), past its peak."""
    grid = np.logspace(3, np.log10(p.f_ref_hz / 2), 4000)
    magnitude = np.abs(closed_loop_gain(p, grid))
    below = np.flatnonzero(magnitude < 1 / np.sqrt(2))
    below = below[below > np.argmax(magnitude)]
    if below.size == 0:
        raise ModelError("the closed loop has no -3 dB point below half the reference frequency")
    first = below[0]

    def excess(log_f):
        return abs(closed_loop_gain(p, 10 ** log_f)) - 1 / np.sqrt(2)
    return 10 ** optimize.brentq(excess, np.log10(grid[first - 1]), np.log10(grid[first]), xtol=1e-12)


def error_transfer_system(p, pade_order=4):
    """1 / (1 + G) as a rational transfer function, the sampling delay as a Pade approximant."""
    tz, tp = filter_zero_s(p), filter_pole_s(p)
    tr = 1 / (2 * np.pi * p.reg_pole_hz)
    gain = p.icp_a * p.kv_hz_per_v / (p.n * (p.c1_f + p.c2_f))
    delay_num, delay_den = (np.array([1.0]), np.array([1.0]))
    if p.sampling_delay_s > 0:
        delay_num, delay_den = pade_delay(p.sampling_delay_s, pade_order)
    num = gain * np.polymul([tz, 1.0], delay_num)
    den = np.polymul(np.polymul([1.0, 0.0, 0.0], np.polymul([tp, 1.0], [tr, 1.0])), delay_den)
    return signal.TransferFunction(den, np.polyadd(den, num))


def pade_delay(delay_s, order):
    """Coefficients of the [order/order] Pade approximant of exp(-s delay), highest power first."""
    k = np.arange(order + 1)
    c = np.array([factorial(2 * order - j) * factorial(order)
                  / (factorial(2 * order) * factorial(j) * factorial(order - j)) for j in k])
    num = c * (-delay_s) ** k
    den = c * delay_s ** k
    return num[::-1], den[::-1]


# Phase errors are in seconds at the detector, t_fb - t_ref, positive when the feedback edge
# lags the reference (the sign of measure.phase_errors). A positive reference step moves every
# reference edge from cycle 0 on earlier by step_s, so the error jumps by +step_s and the pump
# answers with UP.
def continuous_step_response(p, step_s, times_s):
    """Phase error after a reference step of step_s at t = 0, from the continuous-time loop."""
    times_s = np.asarray(times_s, dtype=float)
    if times_s.size == 0 or np.any(times_s < 0) or not np.all(np.isfinite(times_s)):
        raise ModelError("times must be finite and not negative")
    # signal.step starts at the first time it is given, so it runs from 0 on a fine grid
    grid = np.linspace(0.0, max(times_s.max(), p.t_ref_s), 20001)
    _, error = signal.step(error_transfer_system(p), T=grid)
    return step_s * np.interp(times_s, grid, error)


# CYCLE BY CYCLE

class Plant:
    """Filter, regulator and ring between detector events, each segment at a constant pump current."""

    def __init__(self, p, vctrl_v, c1_v, vring_v, f_offset_hz):
        self.p = p
        self.vctrl0 = vctrl_v
        self.vring0 = vring_v
        self.f_offset_hz = f_offset_hz
        self.c_total = p.c1_f + p.c2_f
        self.tau_filter = filter_pole_s(p)
        self.w_reg = 2 * np.pi * p.reg_pole_hz
        self.kv_ring = p.kv_hz_per_v / p.reg_gain
        self.charge = p.c2_f * vctrl_v + p.c1_f * c1_v
        self.across = vctrl_v - c1_v
        self.vring = vring_v

    def target(self, vctrl):
        # vring's settled value for a vctrl, anchored at the starting state
        return self.vring0 + self.p.reg_gain * (vctrl - self.vctrl0)

    def vctrl(self):
        return (self.charge + self.p.c1_f * self.across) / self.c_total

    def c1(self):
        return (self.charge - self.p.c2_f * self.across) / self.c_total

    def ring_hz(self, vring):
        if self.p.ring_poly_hz is not None:
            return np.polyval(self.p.ring_poly_hz, vring) + self.f_offset_hz
        return self.p.n * self.p.f_ref_hz + self.f_offset_hz + self.kv_ring * (vring - self.vring0)

    def segment(self, current_a):
        """vring(tau) and the state at the segment's end, as closed forms of tau."""
        p = self.p
        lam = 1 / self.tau_filter
        across_end = current_a * self.tau_filter / p.c2_f
        # vctrl(tau) = alpha + beta tau + gamma exp(-lam tau)
        alpha = (self.charge + p.c1_f * across_end) / self.c_total
        beta = current_a / self.c_total
        gamma = p.c1_f * (self.across - across_end) / self.c_total
        g = p.reg_gain
        a, b, c = self.target(alpha), g * beta, g * gamma
        w = self.w_reg
        if abs(w - lam) < 1e-9 * w:
            raise ModelError("the regulator pole equals the filter pole, which the closed form does not take")
        exp_gain = c * w / (w - lam)
        k = self.vring - (a - b / w + exp_gain)

        def vring(tau):
            tau = np.asarray(tau, dtype=float)
            return a + b * tau - b / w + exp_gain * np.exp(-lam * tau) + k * np.exp(-w * tau)

        def advance(tau):
            self.vring = float(vring(tau))
            self.charge += current_a * tau
            self.across = across_end + (self.across - across_end) * np.exp(-lam * tau)
        return vring, advance

    def cycles_gained(self, vring, tau):
        """Feedback cycles the ring runs in the first tau of a segment."""
        if tau <= 0:
            return 0.0
        pieces = max(1, int(np.ceil(tau / PIECE_S)))
        edges = np.linspace(0.0, tau, pieces + 1)
        half = np.diff(edges)[:, None] / 2
        points = (edges[:-1, None] + half) + half * GAUSS_POINTS[None, :]
        return float(np.sum(half * GAUSS_WEIGHTS[None, :] * self.ring_hz(vring(points)))) / self.p.n

    def time_to_cycles(self, vring, cycles, horizon):
        """Time into the segment at which the ring has run the given feedback cycles, or None past horizon."""
        # an edge that coincides with the segment's start can land a rounding error behind it
        if cycles <= 0:
            return 0.0
        if self.cycles_gained(vring, horizon) < cycles:
            return None
        return optimize.brentq(lambda tau: self.cycles_gained(vring, tau) - cycles, 0.0, horizon,
                               xtol=EDGE_TOLERANCE_S)


STATE_KEYS = ("vctrl_v", "c1_v", "vring_v", "phase_error_s")


def check_state(state, p):
    missing = [key for key in STATE_KEYS if key not in state]
    if missing:
        raise ModelError(f"state has no {', '.join(missing)}")
    values = {key: float(state[key]) for key in STATE_KEYS}
    values["f_offset_hz"] = float(state.get("f_offset_hz", 0.0))
    values["lead_s"] = float(state.get("lead_s", p.t_ref_s / 4))
    bad = [key for key, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ModelError(f"state values not finite: {', '.join(bad)}")
    if not 0 < values["lead_s"] < p.t_ref_s:
        raise ModelError(f"lead_s = {values['lead_s']:g} s must lie inside one reference period")
    return values


def phase_step_response(p, state, step_s, cycles):
    """Phase error at reference edges 0 .. cycles - 1 after a reference step at edge 0.

    state holds vctrl_v, c1_v and vring_v sampled lead_s (default a quarter period) before
    the reference edge of cycle 0 while the pump is idle, phase_error_s, the error that
    edge would have had without the step, and optionally f_offset_hz, the ring's frequency
    less N f_ref at that vring (linear ring) or less the fitted f(vring) (ring_poly_hz).
    The pump runs Icp for the time between the two edges (UP when the reference leads),
    the filter and regulator follow in closed form, and the ring's phase is integrated
    over that closed-form vring.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles must be a positive integer, got {cycles}")
    values = check_state(state, p)
    step_s = float(step_s)
    t_ref = p.t_ref_s
    lead = values["lead_s"]
    if not np.isfinite(step_s) or abs(step_s) + abs(values["phase_error_s"]) >= min(lead, t_ref / 2):
        raise ModelError(f"step {step_s:g} s with error {values['phase_error_s']:g} s does not fit "
                         f"between the state and the first edge ({lead:g} s)")

    # ring phase at the state, from the unstepped edges of cycle 0
    plant = Plant(p, values["vctrl_v"], values["c1_v"], values["vring_v"], values["f_offset_hz"])
    fb0 = lead + values["phase_error_s"]
    segments = [(0.0, min(lead, fb0), 0.0)]
    if fb0 > lead:
        segments.append((lead, fb0, p.icp_a))
    phase = 0.0
    for start, stop, pump in segments:
        vring, advance = plant.segment(pump + p.leak_a)
        phase -= plant.cycles_gained(vring, stop - start)
        advance(stop - start)
    plant = Plant(p, values["vctrl_v"], values["c1_v"], values["vring_v"], values["f_offset_hz"])

    refs = lead - step_s + t_ref * np.arange(cycles)
    fbs = []
    now, pump, ref_index = 0.0, 0, 0
    next_fb_phase = 0.0
    while len(fbs) < cycles:
        vring, advance = plant.segment(pump * p.icp_a + p.leak_a)
        next_ref = refs[ref_index] if ref_index < cycles else np.inf
        horizon = min(next_ref, now + 2 * t_ref) - now
        tau = plant.time_to_cycles(vring, next_fb_phase - phase, horizon)
        if tau is not None and (tau < horizon or next_ref == np.inf):
            # feedback edge: ends UP, or starts DN
            phase = next_fb_phase
            next_fb_phase += 1.0
            fbs.append(now + tau)
            pump = 0 if pump == 1 else -1
        elif next_ref < np.inf:
            tau = horizon
            phase += plant.cycles_gained(vring, tau)
            ref_index += 1
            pump = 0 if pump == -1 else 1
        else:
            raise ModelError("the ring stopped short of a feedback edge for two reference periods")
        advance(tau)
        now += tau
    return np.array(fbs) - refs
