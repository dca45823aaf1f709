import math

import numpy as np

F_REF_HZ = 250e6
T_REF_S = 1 / F_REF_HZ
N_MIN = 10
N_MAX = 14
BANDS = 32

# pump unit law
UNIT_BASE_A = 0.8e-6
UNIT_STEP_A = 0.12e-6
# The pump delivers 0.57 (ff) to 0.79 (ss) of its dc current per second of phase error, and R1
# moves by +-20 % with the corner, none of which the trim sees. The dc unit x Kv is set so that
# the lowest bandwidth at ff and the highest at ss lie about equally far inside 4 and 12 MHz.
UNIT_KV_TARGET = 2.9e-6 * 5e9
TRIM_BITS = 5
TRIM_MAX = (1 << TRIM_BITS) - 1
TRIM_RESET = 8  # tt at 25 C needs 8 at N = 12, the reset ratio

# Kv count of the logic
KV_COUNT_CYCLES = 128
KV_SPAN_V = 0.100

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


def trim_limits():
    """Products delta x N below which the logic's trim code is above t, for t = 0 to TRIM_MAX - 1.

    Kv = delta x N x f_ref / KV_COUNT_CYCLES / KV_SPAN_V, so the unit that meets the target is
    UNIT_KV_TARGET x KV_COUNT_CYCLES x KV_SPAN_V / f_ref / (delta x N), and code t + 1 is nearer
    than t once that unit passes the midpoint between them.
    """
    scale = UNIT_KV_TARGET * KV_COUNT_CYCLES * KV_SPAN_V / F_REF_HZ
    # The product is an integer, so the quotient is rounded up. The small offset keeps a quotient
    # that is exactly an integer from rounding up on float error.
    return [math.ceil(scale / (UNIT_BASE_A + UNIT_STEP_A * (t + 0.5)) - 1e-9) for t in range(TRIM_MAX)]


def trim_headroom(trims):
    """Codes between the nearest end of the range and the trim chosen closest to it, over every N."""
    trims = list(trims)
    if not trims:
        raise ValueError("no trim codes to judge")
    for trim in trims:
        if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim <= TRIM_MAX:
            raise ValueError(f"trim code {trim!r} is not an integer from 0 to {TRIM_MAX}")
    return min(min(int(trim), TRIM_MAX - int(trim)) for trim in trims)
