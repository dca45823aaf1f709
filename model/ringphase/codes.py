"""Codes and laws that the circuits, the benches, the model and the logic share."""

import numpy as np

F_REF_HZ = 250e6
T_REF_S = 1 / F_REF_HZ
N_MIN = 10
N_MAX = 14
BANDS = 32

# pump unit law
UNIT_BASE_A = 0.8e-6
UNIT_STEP_A = 0.12e-6
# The pump delivers 0.61 to 0.71 of its dc current per second of phase error (pulsed gain,
# model bench), so the dc unit x Kv is held at 2.75 uA x 5 GHz/V, which keeps the bandwidth
# inside 4 to 12 MHz from the least efficient corner (ff) to the most (ss).
UNIT_KV_TARGET = 2.75e-6 * 5e9
TRIM_MAX = 15

# control window, above the pump's headroom at both ends
WINDOW_LOW_V = 0.25
WINDOW_TOP_MARGIN_V = 0.15


def window(corner):
    return WINDOW_LOW_V, corner.vdd - WINDOW_TOP_MARGIN_V


def vmid(corner):
    low, high = window(corner)
    return (low + high) / 2


def bits(value, width):
    """Bits of a code, most significant first."""
    return [(value >> i) & 1 for i in reversed(range(width))]


def tie(value, width):
    """A code as supply ties, most significant first, for a subcircuit's port list."""
    return " ".join("vdd" if bit else "0" for bit in bits(value, width))


def unit_current_a(trim):
    return UNIT_BASE_A + UNIT_STEP_A * trim


def pump_current_a(n, trim):
    return n * unit_current_a(trim)


def trim_code(kv_hz_per_v):
    """Trim that holds the dc unit x Kv at UNIT_KV_TARGET, Kv in ring Hz per volt at the lock point."""
    if not kv_hz_per_v > 0:
        raise ValueError(f"Kv must be positive, got {kv_hz_per_v}")
    unit = UNIT_KV_TARGET / kv_hz_per_v
    return int(np.clip(round((unit - UNIT_BASE_A) / UNIT_STEP_A), 0, TRIM_MAX))
