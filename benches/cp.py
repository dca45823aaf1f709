import argparse
import sys

import numpy as np

from ringphase import measure, spice
from ringphase.codes import TRIM_MAX, vmid
from ringphase.pump import (
    N_HIGH, N_LOW, TRIM_2UA, has_regulator, leakage_figures, preset_levels, pulse_deck, pump_currents,
    simulate, window_levels,
)

PHASE_STEPS_PS = [0.5, 1.0, 2.0, 5.0]


class BenchError(RuntimeError):
    pass


# EDGES

def edges_deck(corner, shifts_s):
    """One copy, vctrl forced at vmid, fb edge moved against the reference edge once a run."""
    return pulse_deck(corner, N_LOW, TRIM_2UA, vmid(corner), shifts_s, tag="e", record=True)


def overlap_s(corner, path):
    time, waves = spice.read_wrdata(path, ["up", "dn"])
    half = corner.vdd / 2
    both = (waves["up"] > half) & (waves["dn"] > half)
    if not both.any():
        raise BenchError(f"{path}: UP and DN never overlap")
    up_rise = measure.crossings(time, waves["up"], half, "rise")
    dn_rise = measure.crossings(time, waves["dn"], half, "rise")
    up_fall = measure.crossings(time, waves["up"], half, "fall")
    dn_fall = measure.crossings(time, waves["dn"], half, "fall")
    if min(len(up_rise), len(dn_rise), len(up_fall), len(dn_fall)) < 1:
        raise BenchError(f"{path}: an UP or DN edge is missing")
    return min(up_fall[0], dn_fall[0]) - max(up_rise[0], dn_rise[0])


def run_edges(corner, shifts_s, name):
    log = simulate(edges_deck(corner, shifts_s), name, corner)
    values = spice.measures(log)
    runs = []
    for k in range(len(shifts_s)):
        try:
            runs.append(dict(
                charge=values[f"q_{k}"],
                refbuf=values[f"trefo_{k}"] - values[f"tref_{k}"],
                phase=values[f"tfb_{k}"] - values[f"trefo_{k}"],
                overlap=overlap_s(corner, corner.folder / "cp" / f"edges_{k}.txt"),
            ))
        except KeyError as missing:
            raise BenchError(f"{name}: no measure {missing}") from None
    return runs


# FIGURES

def mismatch_pct(rows):
    return max(abs(row["up"] - row["dn"]) / ((row["up"] + row["dn"]) / 2) for row in rows) * 100


def icp_at_mid(rows):
    row = rows[len(rows) // 2]
    return (row["up"] + row["dn"]) / 2


def dead_zone(runs, icp):
    """Charge against the aligned run, in ps of Icp, and the smallest step that keeps its sign both ways."""
    aligned = runs[0]["charge"]
    by_step = {}
    for step, lead, lag in zip(PHASE_STEPS_PS, runs[1::2], runs[2::2]):
        by_step[step] = ((lead["charge"] - aligned) / icp * 1e12, (lag["charge"] - aligned) / icp * 1e12)
    right = [step for step, (ahead, behind) in by_step.items() if ahead > 0 and behind < 0]
    smallest = None
    for step in sorted(by_step, reverse=True):
        if step not in right:
            break
        smallest = step
    return by_step, smallest


def figures(corner):
    result = leakage_figures(corner)

    levels = window_levels(corner)
    low_rows = pump_currents(corner, N_LOW, TRIM_2UA, levels, "n10")
    high_rows = pump_currents(corner, N_HIGH, TRIM_2UA, levels, "n14")
    result["mismatch_pct_max"] = max(mismatch_pct(low_rows), mismatch_pct(high_rows))
    icp_n10 = icp_at_mid(low_rows)
    result["icp_ua_n10"] = icp_n10 * 1e6
    result["icp_ua_n14"] = icp_at_mid(high_rows) * 1e6
    for trim in (0, TRIM_MAX):
        rows = pump_currents(corner, N_LOW, trim, [vmid(corner)], f"trim{trim:02d}")
        result[f"unit_ua_trim{trim:02d}"] = icp_at_mid(rows) / N_LOW * 1e6

    # first run finds the source skew that lines fb up with refo at the detector
    probe = run_edges(corner, [0.0], "skew")[0]
    skew = -probe["phase"]
    shifts = [skew]
    for step in PHASE_STEPS_PS:
        shifts += [skew + step * 1e-12, skew - step * 1e-12]
    runs = run_edges(corner, shifts, "edges")
    result["refbuf_delay_ps"] = runs[0]["refbuf"] * 1e12
    result["reset_pulse_ps"] = runs[0]["overlap"] * 1e12
    result["reset_offset_ps"] = runs[0]["charge"] / icp_n10 * 1e12
    by_step, smallest = dead_zone(runs, icp_n10)
    if smallest is None:
        raise BenchError(f"charge has the wrong sign even at {max(PHASE_STEPS_PS)} ps: {by_step}")
    result["dead_zone_ps"] = smallest
    result["charge_ps_lead1"], result["charge_ps_lag1"] = by_step[1.0]
    result["phase_err_ps_max"] = max(abs(run["phase"] - shift + skew) for run, shift in zip(runs, shifts)) * 1e12

    levels = preset_levels(corner)
    for name in ("lo", "mid", "hi"):
        result[f"preset_mv_{name}"] = levels[name] * 1e3
    result["preset_mv_code00"] = levels["code00"] * 1e3
    return result


def main():
    parser = argparse.ArgumentParser(description="pump bench at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    overrides = {} if args.temp is None else {"temp": args.temp}
    corner = spice.Corner(args.corner, **overrides) if args.corner else spice.Corner()

    try:
        result = figures(corner)
    except (spice.SimulationError, BenchError, measure.MeasurementError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        return 1

    regulator = "with" if has_regulator(corner) else "without"
    print(f"leakage measured {regulator} the regulator input", file=sys.stderr)
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"cp bench failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    spice.record_cpu("cp", corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
