import sys

import numpy as np

from . import blocks, loop_model, pump
from .codes import F_REF_HZ, KV_SPAN_V, N_MAX, N_MIN, TRIM_MAX, trim_code, vmid, window
from .measure import MeasurementError
from .ring import gain_at

SURVEY_BANDS = (0, 1, 2, 4, 8, 16)
WINDOW_BAND = 8
SURVEY_MEASURE_S = 1.4e-9
SURVEY_LONG_S = 2.8e-9
TUNING_RUNS = 3
ALL_N = tuple(range(N_MIN, N_MAX + 1))
GAIN_N = 12
# The unit law's step is taken from codes 0 and 15, where the sign-off corners' codes lie. The
# chord to code 31 has a step 2 to 3 % smaller at tt and ss, enough to move the logic bench's trim
# check at tt by a code.
LAW_TRIM = 15


# RING

def survey(corner, levels):
    """Band law at the mid preset from a few bands, and the window ends at one band."""
    low, high = window(corner)
    segments = [(band, levels["mid"]) for band in SURVEY_BANDS] + [(WINDOW_BAND, low), (WINDOW_BAND, high)]
    try:
        freqs, _ = blocks.tuning_run(corner, segments, "survey", measure_s=SURVEY_MEASURE_S)
    except blocks.TooFewEdges:
        # At ss and -40 C band 8 runs near 1 GHz at the window's low end and gives one edge in
        # the short window, so the survey runs again with a window twice as long.
        freqs, _ = blocks.tuning_run(corner, segments, "survey_long", measure_s=SURVEY_LONG_S)
    middle = dict(zip(SURVEY_BANDS, freqs[:len(SURVEY_BANDS)]))
    ratio = np.polyfit([low, levels["mid"], high], [freqs[-2], middle[WINDOW_BAND], freqs[-1]], 2) / middle[WINDOW_BAND]
    return middle, ratio


def choose_bands(law, ns=ALL_N):
    return {n: blocks.nearest_band_for(law, n * F_REF_HZ) for n in ns}


def tune(corner, bands, levels, name):
    """Each band at the three preset levels of vring: f(vring) quadratics and supply currents."""
    points = [levels["lo"], levels["mid"], levels["hi"]]
    segments = [(band, level) for band in bands for level in points]
    freqs, currents = blocks.tuning_run(corner, segments, name)
    fits = {}
    for index, band in enumerate(bands):
        part = slice(3 * index, 3 * index + 3)
        fits[band] = dict(f_poly=np.polyfit(points, freqs[part], 2), i_poly=np.polyfit(points, currents[part], 2),
                          f_mid=freqs[3 * index + 1])
    return fits


def search_bands(corner, middle, levels, ns=ALL_N):
    """Bands nearest N x f_ref at the mid preset, as band search ends; a band the refitted law moves to is tuned too."""
    law = blocks.band_law(list(middle), list(middle.values()))
    fits = {}
    for attempt in range(TUNING_RUNS + 1):
        bands = choose_bands(law, ns)
        missing = sorted(set(bands.values()) - set(fits))
        if not missing:
            break
        if attempt == TUNING_RUNS:
            raise MeasurementError(f"the band choice still moved after {TUNING_RUNS} tuning runs: {missing}")
        fits.update(tune(corner, missing, levels, f"tune{attempt}"))
        law = blocks.band_law(list(middle) + list(fits),
                              list(middle.values()) + [fit["f_mid"] for fit in fits.values()])

    # among tuned bands, the one nearest at the mid preset wins, as band search compares counts
    chosen = {}
    for n in bands:
        target = n * F_REF_HZ
        chosen[n] = min(fits, key=lambda band: (abs(fits[band]["f_mid"] - target), band))
    return chosen, fits, law


# LOOP PER N

def kv_logic(band_fit, reg_vring):
    """Kv as the logic counts it: f at the hi preset less f at the lo preset, over the nominal 100 mV."""
    return (np.polyval(band_fit["f_poly"], reg_vring["hi"]) - np.polyval(band_fit["f_poly"], reg_vring["lo"])) / KV_SPAN_V


def loop_row(n, band_fit, trim, unit_law, efficiency, filter_values, reg, window_range):
    """Loop parameters at the lock point of N on its band, with the pump at the given trim.

    The detector and pump deliver the share efficiency of Icp per second of phase error, as
    measured with pulses at N = 12.
    """
    target = n * F_REF_HZ
    vring_lock = blocks.lock_point(band_fit["f_poly"], target, *window_range)
    kv_ring = gain_at(band_fit["f_poly"], vring_lock)
    base, step = unit_law
    parameters = loop_model.LoopParameters(
        n=n, icp_a=n * (base + step * trim) * efficiency, kv_hz_per_v=kv_ring * reg["gain"], reg_pole_hz=reg["pole_hz"],
        ring_poly_hz=tuple(band_fit["f_poly"]), **filter_values)
    return parameters, vring_lock


def pump_unit_a(corner, trim):
    rows = pump.pump_currents(corner, N_MIN, trim, [vmid(corner)], f"model_trim{trim:02d}")
    return (rows[0]["up"] + rows[0]["dn"]) / 2 / N_MIN


def unit_law(corner):
    """Pump unit at trim 0 and its step a trim code, from the pump's own currents at vmid."""
    low = pump_unit_a(corner, 0)
    return low, (pump_unit_a(corner, LAW_TRIM) - low) / LAW_TRIM


# CALIBRATED LOOP

def calibration_codes(corner, ns=ALL_N):
    """Bands, Kv counts and trims for each N as the logic's calibration would leave them, with the
    blocks measured on the way: the filter as built, the preset levels, the ring's bands, the
    regulator loaded by the N = 12 band's ring and the pump's unit law."""
    filter_values = blocks.filter_as_built(corner)
    levels = pump.preset_levels(corner)
    window_range = (levels["lo"], levels["hi"])

    middle, ratio = survey(corner, levels)
    bands, fits, law = search_bands(corner, middle, levels, ns)
    print("# bands tuned " + ", ".join(f"{band}: {fit['f_mid'] / 1e9:.4f} GHz" for band, fit in sorted(fits.items())),
          file=sys.stderr)

    reg_levels = [levels["lo"], levels["mid"], levels["hi"]]
    reg = blocks.regulator(corner, fits[bands[GAIN_N]]["i_poly"], reg_levels)
    reg_vring = dict(zip(("lo", "mid", "hi"), reg["vring"]))

    rows = {}
    for n in ns:
        fit = fits[bands[n]]
        kv = kv_logic(fit, reg_vring)
        rows[n] = dict(band=bands[n], fit=fit, kv_logic=kv, trim=trim_code(kv))
    return dict(filter=filter_values, levels=levels, window_range=window_range, middle=middle, ratio=ratio, law=law,
                fits=fits, reg=reg, reg_levels=reg_levels, reg_vring=reg_vring, unit_law=unit_law(corner), rows=rows)


def calibrate(corner, ns=ALL_N):
    """Calibration's codes and the loop parameters for each N, with the pump's pulsed gain measured
    at N = 12 on its own trim."""
    if GAIN_N not in ns:
        raise ValueError(f"the pump's pulsed gain is measured at N = {GAIN_N}, which {list(ns)} leaves out")
    loop = calibration_codes(corner, ns)
    loop["unit_top"] = pump_unit_a(corner, TRIM_MAX)
    loop["gain"] = pump.pulsed_gain(corner, GAIN_N, loop["rows"][GAIN_N]["trim"], vmid(corner), "model_gain")
    loop["efficiency"] = loop["gain"]["efficiency"]
    for n, row in loop["rows"].items():
        row["parameters"], row["vring_lock"] = loop_row(n, row["fit"], row["trim"], loop["unit_law"], loop["efficiency"],
                                                        loop["filter"], loop["reg"], loop["window_range"])
    return loop
