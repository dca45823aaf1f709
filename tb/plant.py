import json
import math
import random
import sys
from pathlib import Path

# the trim law is the model's own, so the model's folder goes on the path for Icarus runs too
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from ringphase.codes import KV_COUNT_CYCLES, KV_SPAN_V, TRIM_MAX, TRIM_RESET, UNIT_KV_TARGET as KV_TARGET, unit_current_a  # noqa: E402

LOCK_TIMEOUT_US = 60  # cold start to lock, longest wait of a case

# window comparator: vlo rises when vctrl falls through its falling trip, vhi when vctrl rises through its rising one
WINDOW_KEYS = ("vlo_fall_v", "vlo_rise_v", "vhi_rise_v", "vhi_fall_v")


def load(path):
    """Plant parameters from a JSON file; a missing key or a band list of the wrong length fails.

    The window comparator's trip points are all there or all absent. Without them the comparator
    is left out and vlo and vhi stay low (see has_window).
    """
    params = json.loads(Path(path).read_text())
    keys = [
        "f_ref_hz", "window_v", "vmid_v", "band_f_low_hz", "band_f_mid_hz", "band_f_high_hz",
        "unit_base_a", "unit_step_a", "r1_ohm", "c1_f", "c2_f", "reg_pole_hz",
        "preset_levels_v", "preset_tau_s", "preset_slew_v_per_s", "vdd_v",
    ]
    missing = [key for key in keys if key not in params]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for key in ("band_f_low_hz", "band_f_mid_hz", "band_f_high_hz"):
        if len(params[key]) != 32:
            raise ValueError(f"{path}: {key} has {len(params[key])} bands, not 32")
    window = [key for key in WINDOW_KEYS if key in params]
    if window and len(window) != len(WINDOW_KEYS):
        missing = [key for key in WINDOW_KEYS if key not in params]
        raise ValueError(f"{path}: window comparator without {', '.join(missing)}")
    if window:
        if not params["vlo_fall_v"] < params["vlo_rise_v"] < params["vhi_fall_v"] < params["vhi_rise_v"]:
            raise ValueError(f"{path}: window trip points out of order")
    return params


def has_window(params):
    return all(key in params for key in WINDOW_KEYS)


def scaled(params, factor):
    """The same plant with every band's frequency multiplied by factor."""
    copy = dict(params)
    for key in ("band_f_low_hz", "band_f_mid_hz", "band_f_high_hz"):
        copy[key] = [f * factor for f in params[key]]
    return copy


def unit_a(params, trim):
    return params["unit_base_a"] + params["unit_step_a"] * trim


def ideal_trim(kv_hz_per_v):
    """Trim code whose unit at 25 C x Kv lies nearest to KV_TARGET.

    The pump's reference follows absolute temperature, so the plant's own unit at its corner is not
    the one the logic's law aims at.
    """
    return min(range(TRIM_MAX + 1), key=lambda t: abs(unit_current_a(t) * kv_hz_per_v - KV_TARGET))


class Ring:
    """Ring frequency against vring: a quadratic through each band's three points, linear outside."""

    def __init__(self, params):
        low, high = params["window_v"]
        self.vmid = params["vmid_v"]
        self.low = low
        self.high = high
        below = self.vmid - low
        above = high - self.vmid
        self.bands = []
        for f_low, f_mid, f_high in zip(
            params["band_f_low_hz"], params["band_f_mid_hz"], params["band_f_high_hz"]
        ):
            # f = f_mid + slope x dv + curve x dv^2 through the three points
            curve = ((f_high - f_mid) / above + (f_low - f_mid) / below) / (above + below)
            slope = (f_high - f_mid) / above - curve * above
            self.bands.append((f_low, f_mid, f_high, slope, curve))

    def frequency_hz(self, band, v):
        f_low, f_mid, f_high, slope, curve = self.bands[band]
        if v < self.low:
            end_slope = slope - 2 * curve * (self.vmid - self.low)
            f = f_low + end_slope * (v - self.low)
        elif v > self.high:
            end_slope = slope + 2 * curve * (self.high - self.vmid)
            f = f_high + end_slope * (v - self.high)
        else:
            dv = v - self.vmid
            f = f_mid + slope * dv + curve * dv * dv
        return max(f, 1e6)

    def kv_hz_per_v(self, band, v):
        step = 1e-4
        return (self.frequency_hz(band, v + step) - self.frequency_hz(band, v - step)) / (2 * step)


class Window:
    """The window comparator on vctrl: two trip points with hysteresis each."""

    def __init__(self, params):
        self.vlo_fall = params["vlo_fall_v"]
        self.vlo_rise = params["vlo_rise_v"]
        self.vhi_rise = params["vhi_rise_v"]
        self.vhi_fall = params["vhi_fall_v"]
        self.vlo = False
        self.vhi = False

    def update(self, v):
        if v < self.vlo_fall:
            self.vlo = True
        elif v > self.vlo_rise:
            self.vlo = False
        if v > self.vhi_rise:
            self.vhi = True
        elif v < self.vhi_fall:
            self.vhi = False


class Plant:
    """Pump, filter, preset, regulator pole, ring and divider, advanced in time by the bench.

    Times are in seconds. The bench calls advance() up to each event and then the edge methods.
    """

    SUBSTEP_S = 200e-12

    def __init__(self, params, pinned_ring_hz=None, jitter_s=0.0, seed=1):
        self.params = params
        self.ring = Ring(params)
        self.r1 = params["r1_ohm"]
        self.c1 = params["c1_f"]
        self.c2 = params["c2_f"]
        self.tau_reg = 1 / (2 * math.pi * params["reg_pole_hz"])
        self.vdd = params["vdd_v"]
        self.levels = params["preset_levels_v"]
        self.tau_preset = params["preset_tau_s"]
        self.slew = params["preset_slew_v_per_s"]
        self.pinned_ring_hz = pinned_ring_hz
        self.jitter_s = jitter_s
        self.random = random.Random(seed)
        self.window = Window(params) if has_window(params) else None
        self.scale = 1.0  # every band's frequency, for a drift after lock

        # extra voltage at the comparator's input, a step and a sine, for cases that move vctrl as it sees it
        self.window_offset_v = 0.0
        self.window_ripple_v = 0.0
        self.window_ripple_hz = 0.0
        self.time_s = 0.0

        # filter, regulator and ring state, all from a cold start
        self.v1 = 0.0
        self.vctrl = 0.0
        self.vring = 0.0
        self.phase = 0.0  # ring cycles
        self.next_fb_phase = math.inf
        self.up = False
        self.down = False

        # codes from the logic
        self.band = 16
        self.n = 12
        self.trim = TRIM_RESET
        self.sel = "00"
        self.vpre = True
        self.divider_on = False
        self.swallow = 0

    # CODES
    def set_codes(self, band, n, trim, sel, vpre, div_rstb):
        self.band, self.n, self.trim, self.sel, self.vpre = band, n, trim, sel, vpre
        if div_rstb and not self.divider_on:
            self.next_fb_phase = self.phase + n
        if not div_rstb:
            self.next_fb_phase = math.inf
        self.divider_on = bool(div_rstb)

    def ring_hz(self):
        if self.pinned_ring_hz is not None:
            return self.pinned_ring_hz
        return self.scale * self.ring.frequency_hz(self.band, self.vring)

    def vlo(self):
        return bool(self.window and self.window.vlo)

    def vhi(self):
        return bool(self.window and self.window.vhi)

    def pump_a(self):
        if self.vpre or self.up == self.down:
            return 0.0
        # charge per second of phase error is a share of the dc current (pump_efficiency, measured
        # with pulses by the model bench), because the current takes part of each pulse to build up
        icp = self.n * unit_a(self.params, self.trim) * self.params.get("pump_efficiency", 1.0)
        return icp if self.up else -icp

    # TIME
    def advance(self, dt):
        while dt > 0:
            step = min(dt, self.SUBSTEP_S)
            vctrl_before = self.vctrl
            if self.vpre:
                self._preset(step)
            else:
                self._filter(step, self.pump_a())
            average = 0.5 * (vctrl_before + self.vctrl)
            self.vring += (average - self.vring) * (1 - math.exp(-step / self.tau_reg))
            self.phase += self.ring_hz() * step
            self.time_s += step
            if self.window:
                ripple = self.window_ripple_v * math.sin(2 * math.pi * self.window_ripple_hz * self.time_s)
                self.window.update(self.vctrl + self.window_offset_v + ripple)
            dt -= step

    def _preset(self, dt):
        # slew-limited while far from the level, then a single time constant
        target = self.levels[self.sel]
        error = target - self.vctrl
        corner = self.slew * self.tau_preset
        if abs(error) > corner:
            ramp = min(dt, (abs(error) - corner) / self.slew)
            self.vctrl += math.copysign(self.slew * ramp, error)
            dt -= ramp
            error = target - self.vctrl
        self.vctrl = target - error * math.exp(-dt / self.tau_preset)
        self.v1 = self.vctrl

    def _filter(self, dt, current):
        # charge on C1 and C2 moves exactly with the pump; their difference relaxes through R1
        charge = self.c1 * self.v1 + self.c2 * self.vctrl + current * dt
        rate = (1 / self.c1 + 1 / self.c2) / self.r1
        settled = current / self.c2 / rate
        difference = settled + (self.vctrl - self.v1 - settled) * math.exp(-rate * dt)
        self.v1 = (charge - self.c2 * difference) / (self.c1 + self.c2)
        self.vctrl = min(max(self.v1 + difference, 0.0), self.vdd)
        if self.vctrl in (0.0, self.vdd):
            self.v1 = min(max(self.v1, 0.0), self.vdd)

    def time_to_fb_s(self):
        """Time until the divider's next output edge at the present frequency."""
        if not self.divider_on:
            return math.inf
        return max(self.next_fb_phase - self.phase, 0.0) / self.ring_hz()

    # EDGES
    def reference_edge(self):
        if self.down:
            self.down = False
        else:
            self.up = True

    def feedback_edge(self):
        """The divider's output edge at the detector; returns the delay of the fb pin's edge, or None."""
        self.next_fb_phase += self.n
        if self.swallow:
            self.swallow -= 1
            return None
        if self.up:
            self.up = False
        else:
            self.down = True
        if self.jitter_s:
            # the pin's edge straddles the next reference edge so the logic samples it either side
            return 1 / self.params["f_ref_hz"] + self.random.uniform(-self.jitter_s, self.jitter_s)
        return 0.0
