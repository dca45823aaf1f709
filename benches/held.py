import shutil
import sys
from pathlib import Path

import numpy as np

from ringphase import bench, blocks, calibration, loop_model, measure, pump, spice
from ringphase.calibration import GAIN_N
from ringphase.codes import F_REF_HZ, vmid

ROOT = Path(__file__).resolve().parents[1]

# The logic calibrates once, at start, and the die may then move to the other end of the range.
TEMPS = (-40.0, 110.0)
MOVES = {"warming": (-40.0, 110.0), "cooling": (110.0, -40.0)}
# Tuning runs start at 3 ps, where the model bench takes 2 ps. At tt that read the bands 160 to
# 540 ppm slower, chose the same bands and trims, moved every bandwidth by under 0.5 % and cost
# 31 % less CPU.
TUNING_STEPS = (3e-12, 2e-12, 1e-12)


# HELD CODES

def held_rows(codes, fits, reg, unit_law, efficiency, filter_values, window_range):
    """Loop parameters for each N on the band and trim of one calibration, with the ring, regulator and
    pump as measured at another temperature."""
    rows = {}
    for n, row in codes["rows"].items():
        if row["band"] not in fits:
            raise measure.MeasurementError(f"band {row['band']} of N = {n} was not tuned at the new temperature")
        parameters, vring_lock = calibration.loop_row(n, fits[row["band"]], row["trim"], unit_law, efficiency,
                                                      filter_values, reg, window_range)
        rows[n] = dict(band=row["band"], trim=row["trim"], parameters=parameters, vring_lock=vring_lock,
                       vring_move=vring_lock - codes["rows"][n]["vring_lock"])
    return rows


def loop_figures(rows):
    """Closed-loop bandwidth (MHz) and phase margin (deg) for each N."""
    return {n: (loop_model.closed_loop_bandwidth_hz(row["parameters"]) / 1e6, loop_model.phase_margin_deg(row["parameters"]))
            for n, row in rows.items()}


def move_figures(name, rows, loops, efficiency):
    figures = {f"{name}_efficiency": efficiency}
    for n, row in rows.items():
        figures[f"{name}_band_n{n}"] = row["band"]
        figures[f"{name}_trim_n{n}"] = row["trim"]
        figures[f"{name}_kv_ghz_per_v_n{n}"] = row["parameters"].kv_hz_per_v / 1e9
        figures[f"{name}_vring_move_mv_n{n}"] = row["vring_move"] * 1e3
        figures[f"{name}_bw_mhz_n{n}"], figures[f"{name}_pm_deg_n{n}"] = loops[n]
    return figures


def worst_figures(moves):
    """Least and largest bandwidth and least margin over every N of every move, from
    {move: {n: (bandwidth_mhz, margin_deg)}}."""
    pairs = [pair for loops in moves.values() for pair in loops.values()]
    if not pairs:
        raise measure.MeasurementError("no bandwidth or margin to judge")
    for bandwidth, margin in pairs:
        if not (np.isfinite(bandwidth) and bandwidth > 0 and np.isfinite(margin)):
            raise measure.MeasurementError(f"bandwidth {bandwidth} MHz and margin {margin} deg cannot be judged")
    bandwidths = [pair[0] for pair in pairs]
    margins = [pair[1] for pair in pairs]
    return dict(bw_held_min_mhz=min(bandwidths), bw_held_max_mhz=max(bandwidths), pm_held_min_deg=min(margins))


# MAIN

def end_corner(corner, temp):
    end = spice.at_temperature(corner, temp)
    end.folder = corner.folder / "held" / f"temp{temp:g}"
    end.folder.mkdir(parents=True, exist_ok=True)
    end.tuning_steps = TUNING_STEPS
    return end


def figures(corner):
    shutil.rmtree(corner.folder / "held", ignore_errors=True)
    ends = {temp: end_corner(corner, temp) for temp in TEMPS}
    codes = {temp: calibration.calibration_codes(ends[temp]) for temp in TEMPS}
    for loop in codes.values():
        for n, row in loop["rows"].items():
            row["vring_lock"] = blocks.lock_point(row["fit"]["f_poly"], n * F_REF_HZ, *loop["window_range"])

    result, moves = {}, {}
    for name, (start, end) in MOVES.items():
        start_codes, there = codes[start], codes[end]

        # the start's bands as the ring runs at the new temperature
        missing = sorted({row["band"] for row in start_codes["rows"].values()} - set(there["fits"]))
        fits = dict(there["fits"])
        if missing:
            fits.update(calibration.tune(ends[end], missing, there["levels"], f"held_{name}"))

        band = start_codes["rows"][GAIN_N]["band"]
        reg = blocks.regulator(ends[end], fits[band]["i_poly"], there["reg_levels"], f"reg_{name}")
        trim = start_codes["rows"][GAIN_N]["trim"]
        efficiency = pump.pulsed_gain(ends[end], GAIN_N, trim, vmid(ends[end]), f"gain_{name}")["efficiency"]
        rows = held_rows(start_codes, fits, reg, there["unit_law"], efficiency, there["filter"], there["window_range"])
        moves[name] = loop_figures(rows)
        result.update(move_figures(name, rows, moves[name], efficiency))
    result.update(worst_figures(moves))
    return result


def main():
    return bench.corner_bench("held", "bandwidth and margin with the calibration's codes held across the temperature range", figures, ROOT)


if __name__ == "__main__":
    sys.exit(main())
