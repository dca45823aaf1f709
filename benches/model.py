"""Model bench: block measurements at one corner, then the loop model for N = 10 to 14, jitter and cold start."""

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from ringphase import blocks, jitter, loop_model, measure, pump, ring_noise, ripple, spice
from ringphase.ring import gain_at
from ringphase.codes import BANDS, F_REF_HZ, N_MAX, N_MIN, T_REF_S, trim_code, vmid, window
from ringphase.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
KV_SPAN_V = 0.100
SURVEY_BANDS = (0, 1, 2, 4, 8, 16)
WINDOW_BAND = 8
SURVEY_MEASURE_S = 1.4e-9
SETTLE_MARGIN = 1.25
COLD_START_N = 12
TUNING_RUNS = 3
STEP_NAMES = ("0_to_mid", "mid_to_lo", "lo_to_hi", "hi_to_mid")
JITTER_N = 12
# the design review's budget by source
BUDGET_PS = (("ring", "rj_ring_ps", 2.2), ("R1 and pump", "rj_r1_pump_ps", 1.6), ("reference buffer", "rj_refbuf_ps", 0.8),
             ("total", "rj_ps", 2.8))
ESTIMATE_NOTE = ("model: rj and phase noise are estimates from simulated impulse sensitivity and device noise "
                 "(.noise at the bias points), not from a transient run")


class BenchError(RuntimeError):
    pass


# RING

def survey(corner, levels):
    """Band law at the mid preset from a few bands, and the window ends at one band."""
    low, high = window(corner)
    segments = [(band, levels["mid"]) for band in SURVEY_BANDS] + [(WINDOW_BAND, low), (WINDOW_BAND, high)]
    freqs, _ = blocks.tuning_run(corner, segments, "survey", measure_s=SURVEY_MEASURE_S)
    middle = dict(zip(SURVEY_BANDS, freqs[:len(SURVEY_BANDS)]))
    ratio = np.polyfit([low, levels["mid"], high], [freqs[-2], middle[WINDOW_BAND], freqs[-1]], 2) / middle[WINDOW_BAND]
    return middle, ratio


def choose_bands(law):
    return {n: blocks.nearest_band_for(law, n * F_REF_HZ) for n in range(N_MIN, N_MAX + 1)}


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


def search_bands(corner, middle, levels):
    """Bands nearest N x f_ref at the mid preset, as band search ends; a band the refitted law moves to is tuned too."""
    law = blocks.band_law(list(middle), list(middle.values()))
    fits = {}
    for attempt in range(TUNING_RUNS + 1):
        bands = choose_bands(law)
        missing = sorted(set(bands.values()) - set(fits))
        if not missing:
            break
        if attempt == TUNING_RUNS:
            raise BenchError(f"the band choice still moved after {TUNING_RUNS} tuning runs: {missing}")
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


def kv_logic(band_fit, reg_vring):
    """Kv as the logic counts it: f at the hi preset less f at the lo preset, over the nominal 100 mV."""
    return (np.polyval(band_fit["f_poly"], reg_vring["hi"]) - np.polyval(band_fit["f_poly"], reg_vring["lo"])) / KV_SPAN_V


# PRESET

def preset_figures(corner, levels):
    targets = {"00": levels["code00"], "01": levels["lo"], "10": levels["mid"], "11": levels["hi"]}
    rows, (time, waves) = blocks.preset_transient(corner, targets)
    figures = {}
    for row, name in zip(rows, STEP_NAMES):
        figures[f"preset_settle_us_{name}"] = row["settle_s"] * 1e6
        figures[f"preset_c1_settle_us_{name}"] = row["c1_settle_s"] * 1e6
    slew, tau = blocks.preset_slew_and_tau(time, waves["vctrl"], blocks.PRESET_SEQUENCE, targets)
    return figures, rows, slew, tau


def settle_cycles(settle_s):
    return int(np.ceil(settle_s * SETTLE_MARGIN / T_REF_S / 8) * 8)


# JITTER

def git_commit():
    """The tree's commit, with a mark when files differ from it, for the record beside the data."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True)
    except OSError:
        return "unknown"
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def write_jitter_data(path, corner, f_hz, psds, ring_free, shares):
    """Output excess-time PSD by source, for the phase-noise plot."""
    names = list(jitter.SOURCES)
    header = [
        f"model estimate from simulated sensitivities and device noise, corner {corner.name}, N = {JITTER_N}",
        f"run folder {corner.folder}",
        f"commit {git_commit()}",
        "rj_ps " + " ".join(f"{name}={shares[name] * 1e12:.4f}" for name in names + ["total"]),
        "f_hz " + " ".join(f"{name}_s2_per_hz" for name in names) + " total_s2_per_hz ring_free_running_s2_per_hz",
    ]
    columns = [f_hz] + [psds[name] for name in names] + [sum(psds[name] for name in names), ring_free]
    np.savetxt(path, np.column_stack(columns), header="\n".join(header), fmt="%.6e")


def jitter_figures(corner, parameters, band, trim, vring_lock, vctrl_lock, i_poly, folder):
    """Random jitter by source at the lock point of N = 12, and the ring's free-running phase noise."""
    cpu_start = spice.cpu_seconds()
    ring = ring_noise.ring_phase_noise(corner, band, vring_lock, folder / "ring_noise")
    cpu_ring = spice.cpu_seconds()
    measured = jitter.measure_sources(corner, parameters, trim, vctrl_lock, i_poly, folder / "jitter")
    print(f"# jitter CPU: ring noise {cpu_ring - cpu_start:.1f} s, loop noise decks "
          f"{spice.cpu_seconds() - cpu_ring:.1f} s", file=sys.stderr)

    f_hz = jitter.band_grid()
    sources = jitter.input_psds(f_hz, measured)
    ring_free = ring_noise.excess_time_psd(ring["white"], ring["flicker"], f_hz)
    psds = jitter.output_psds(parameters, f_hz, ring_free, sources["vring_v2"], sources["pump_a2"],
                              sources["refbuf_s2"], corner.temp)
    shares = jitter.jitter_by_source(f_hz, psds)
    write_jitter_data(folder / f"jitter_{corner.name}.dat", corner, f_hz, psds, ring_free, shares)

    result = {"rj_ps": shares["total"] * 1e12}
    for name in jitter.SOURCES:
        result[f"rj_{name}_ps"] = shares[name] * 1e12
    result["rj_r1_pump_ps"] = np.hypot(shares["r1"], shares["pump"]) * 1e12
    budget = ", ".join(f"{label} {result[key]:.2f} of {limit}" for label, key, limit in BUDGET_PS)
    print(f"# jitter budget (ps): {budget}; regulator {result['rj_reg_ps']:.2f} with no line of its own; "
          "the divider is not in the estimate", file=sys.stderr)
    result["ring_pn_1mhz_dbc"] = ring["phase_noise_1mhz_dbc"]
    result["ring_rj_free_running_ps"] = ring["rj_free_running_ps"]
    result["ring_flicker_corner_mhz"] = ring["flicker_corner_hz"] / 1e6
    result["pump_on_ps"] = measured["reset_pulse_s"] * 1e12
    result["refbuf_out_slew_v_per_ns"] = measured["refbuf_out_slew_v_per_s"] / 1e9
    return result


def ripple_figures(corner, parameters, band, vctrl_lock, folder):
    values = ripple.ripple_jitter(corner, band, vctrl_lock, parameters, folder / "ripple")
    return {
        "ripple_pj_pp_ps": values["ripple_pj_pp_ps"],
        "ripple_open_loop_pp_ps": values["open_loop_pp_ps"],
        "ripple_vring_mv": values["vring_ripple_mv"],
        "ripple_error_transfer": values["error_transfer"],
    }


# PLANT FILE

def plant(corner, levels, middle_law, ratio, fits, unit_law, efficiency, filter_values, reg, slew, tau):
    """The loop as the logic bench sees it; every band's frequency follows the survey band's shape in vring."""
    low, high = window(corner)
    mid = blocks.band_frequency_hz(middle_law, np.arange(BANDS))
    return {
        "corner": corner.name,
        "vdd_v": corner.vdd,
        "f_ref_hz": F_REF_HZ,
        "window_v": [low, high],
        "vmid_v": vmid(corner),
        "band_f_low_hz": list(mid * np.polyval(ratio, low)),
        "band_f_mid_hz": list(mid * np.polyval(ratio, vmid(corner))),
        "band_f_high_hz": list(mid * np.polyval(ratio, high)),
        "unit_base_a": unit_law[0],
        "unit_step_a": unit_law[1],
        "pump_efficiency": efficiency,
        "r1_ohm": filter_values["r1_ohm"], "c1_f": filter_values["c1_f"], "c2_f": filter_values["c2_f"],
        "reg_pole_hz": reg["pole_hz"],
        "preset_levels_v": {"00": levels["code00"], "01": levels["lo"], "10": levels["mid"], "11": levels["hi"]},
        "preset_tau_s": tau,
        "preset_slew_v_per_s": slew,
    }


def cold_start_us(plant_path, folder):
    command = [sys.executable, str(ROOT / "tb" / "run.py"), "--plant", str(plant_path), "--case", "cold_start",
               "--n", str(COLD_START_N), "--build", str(folder)]
    if not (ROOT / "tb" / "run.py").is_file():
        raise BenchError("tb/run.py is not there, so cold start cannot run")
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(folder) / "cold_start.log").parent.mkdir(parents=True, exist_ok=True)
    (Path(folder) / "cold_start.log").write_text(result.stdout)
    values = spice.measures(result.stdout)
    if result.returncode != 0 or "cold_start_us" not in values or "cold_start_locked" not in values:
        tail = " | ".join(result.stdout.strip().splitlines()[-3:])
        raise BenchError(f"cold start exited {result.returncode} without its figures: {tail}")
    return values["cold_start_us"], values["cold_start_locked"]


# MAIN

def figures(corner):
    result = {}
    shutil.rmtree(corner.folder / "model", ignore_errors=True)
    filter_values = blocks.filter_as_built(corner)
    levels = pump.preset_levels(corner)
    window_range = (levels["lo"], levels["hi"])

    # ring bands and Kv
    middle, ratio = survey(corner, levels)
    bands, fits, law = search_bands(corner, middle, levels)
    print("# bands tuned " + ", ".join(f"{band}: {fit['f_mid'] / 1e9:.4f} GHz" for band, fit in sorted(fits.items())),
          file=sys.stderr)

    # regulator with the N = 12 band's supply current as load
    reg_levels = [levels["lo"], levels["mid"], levels["hi"]]
    reg = blocks.regulator(corner, fits[bands[12]]["i_poly"], reg_levels)
    reg_vring = dict(zip(("lo", "mid", "hi"), reg["vring"]))
    result["reg_gain"] = reg["gain"]
    result["reg_pole_mhz"] = reg["pole_hz"] / 1e6

    # pump unit law from trim 0 and 15
    units = {}
    for trim in (0, 15):
        rows = pump.pump_currents(corner, N_MIN, trim, [vmid(corner)], f"model_trim{trim:02d}")
        units[trim] = (rows[0]["up"] + rows[0]["dn"]) / 2 / N_MIN
    unit_law = (units[0], (units[15] - units[0]) / 15)
    result["unit_ua_trim00"] = units[0] * 1e6
    result["unit_ua_trim15"] = units[15] * 1e6

    # detector and pump gain with real pulses, at N = 12 on its calibrated trim
    gain = pump.pulsed_gain(corner, 12, trim_code(kv_logic(fits[bands[12]], reg_vring)), vmid(corner), "model_gain")
    efficiency = gain["efficiency"]
    result["pump_gain_ua_n12"] = gain["gain_a"] * 1e6
    result["pump_efficiency"] = efficiency

    # loop for every N, with the trim calibration would choose and with the 2 uA unit
    bandwidths, margins, fixed, locks = {}, {}, {}, {}
    for n, band in bands.items():
        fit = fits[band]
        kv = kv_logic(fit, reg_vring)
        trim = trim_code(kv)
        parameters, vring_lock = loop_row(n, fit, trim, unit_law, efficiency, filter_values, reg, window_range)
        bandwidths[n] = loop_model.closed_loop_bandwidth_hz(parameters) / 1e6
        margins[n] = loop_model.phase_margin_deg(parameters)
        untrimmed, _ = loop_row(n, fit, pump.TRIM_2UA, unit_law, efficiency, filter_values, reg, window_range)
        fixed[n] = loop_model.closed_loop_bandwidth_hz(untrimmed) / 1e6
        locks[n] = (parameters, vring_lock, trim)
        result[f"band_n{n}"] = band
        result[f"kv_ghz_per_v_n{n}"] = parameters.kv_hz_per_v / 1e9
        result[f"kv_logic_ghz_per_v_n{n}"] = kv / 1e9
        result[f"trim_n{n}"] = trim
        result[f"vring_lock_mv_n{n}"] = vring_lock * 1e3
        result[f"bw_mhz_n{n}"] = bandwidths[n]
        result[f"pm_deg_n{n}"] = margins[n]
    result["bw_min_mhz"] = min(bandwidths.values())
    result["bw_max_mhz"] = max(bandwidths.values())
    result["pm_min_deg"] = min(margins.values())
    result["bw_ratio_n14_n10"] = bandwidths[N_MAX] / bandwidths[N_MIN]
    result["bw_ratio_n14_n10_untrimmed"] = fixed[N_MAX] / fixed[N_MIN]

    # preset transient
    settle, rows, slew, tau = preset_figures(corner, levels)
    result.update(settle)
    for row, name in zip(rows, STEP_NAMES):
        result[f"preset_settle_cycles_{name}"] = settle_cycles(row["settle_s"])
        result[f"preset_c1_settle_cycles_{name}"] = settle_cycles(row["c1_settle_s"])
    result["preset_tau_us"] = tau * 1e6
    result["preset_slew_v_per_us"] = slew / 1e6

    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)

    # jitter and ripple at the lock point of N = 12; random jitter is an estimate from simulated
    # sensitivities and device noise, because ngspice's devices are silent in transient
    parameters, vring_lock, trim = locks[JITTER_N]
    vctrl_lock = ripple.lock_vctrl(reg_levels, reg["vring"], vring_lock)
    result["vctrl_lock_mv_n12"] = vctrl_lock * 1e3
    result.update(jitter_figures(corner, parameters, bands[JITTER_N], trim, vring_lock, vctrl_lock,
                                 fits[bands[JITTER_N]]["i_poly"], folder))
    print(f"# {ESTIMATE_NOTE}", file=sys.stderr)
    result.update(ripple_figures(corner, parameters, bands[JITTER_N], vctrl_lock, folder))

    plant_path = folder / f"plant_{corner.name}.json"
    plant_path.write_text(json.dumps(
        plant(corner, levels, law, ratio, fits, unit_law, efficiency, filter_values, reg, slew, tau), indent=1) + "\n")
    return result, plant_path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    if args.corner:
        corner = spice.Corner(args.corner, folder=ROOT / "build" / "model_work" / args.corner)
    else:
        corner = spice.Corner()

    failures = (spice.SimulationError, measure.MeasurementError, loop_model.ModelError, NetlistError,
                BenchError, OSError, ValueError, KeyError, RuntimeError)
    try:
        result, plant_path = figures(corner)
    except failures as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # cold start through the logic bench on this corner's plant; the loop figures print either way
    try:
        result["cold_start_us"], result["cold_start_locked"] = cold_start_us(plant_path, plant_path.parent / "cold_start")
    except failures as error:
        spice.print_figures(result, "model", corner)
        print(f"model bench failed: cold start: {error}", file=sys.stderr)
        return 1
    spice.print_figures(result, "model", corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
