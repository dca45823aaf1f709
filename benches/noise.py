import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from ringphase import bench, calibration, edge_noise, jitter, loop_model, ring_noise, ripple, spice

ROOT = Path(__file__).resolve().parents[1]
JITTER_N = 12
# the design review's budget by source
BUDGET_PS = (("ring", "rj_ring_ps", 2.2), ("R1 and pump", "rj_r1_pump_ps", 1.6),
             ("phase buffers and divider", "rj_phbuf_div_ps", 0.8), ("total", "rj_ps", 2.8))
ESTIMATE_NOTE = ("noise: rj and phase noise are estimates from simulated impulse sensitivity and device noise "
                 "(.noise at the bias points), not from a transient run")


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
    phbuf_saves = edge_noise.saved_nodes(edge_noise.phbuf_devices(corner.netlist.read_text()), edge_noise.PHBUF_PATH)
    ring = ring_noise.ring_phase_noise(corner, band, vctrl_lock, vring_lock, i_poly, folder / "ring_noise",
                                       extra_saves=phbuf_saves)
    cpu_ring = spice.cpu_seconds()
    measured = jitter.measure_sources(corner, parameters, trim, vctrl_lock, i_poly, folder / "jitter")
    cpu_loop = spice.cpu_seconds()
    phbuf = edge_noise.phbuf_noise(corner, *ring["probe"], ring["period_s"], folder / "phbuf")
    divider = edge_noise.divider_noise(corner, ring["period_s"], phbuf[2]["ph0"]["slew"], folder / "divider")
    print(f"# jitter CPU: ring noise {cpu_ring - cpu_start:.1f} s, loop noise decks {cpu_loop - cpu_ring:.1f} s, "
          f"phase buffer and divider edges {spice.cpu_seconds() - cpu_loop:.1f} s", file=sys.stderr)

    f_hz = jitter.band_grid()
    sources = jitter.input_psds(f_hz, measured)
    ring_free = ring_noise.excess_time_psd(ring["white"], ring["flicker"], f_hz)
    psds = jitter.output_psds(parameters, f_hz, ring_free, sources["vring_v2"], sources["pump_a2"],
                              sources["refbuf_s2"], corner.temp,
                              phbuf_out_s2=edge_noise.time_psd(*phbuf[:2], f_hz, ring["f0_hz"]),
                              phbuf_loop_s2=edge_noise.time_psd(*phbuf[:2], f_hz, parameters.f_ref_hz),
                              div_s2=edge_noise.time_psd(*divider[:2], f_hz, parameters.f_ref_hz))
    shares = jitter.jitter_by_source(f_hz, psds)
    write_jitter_data(folder / f"jitter_{corner.name}.dat", corner, f_hz, psds, ring_free, shares)

    result = {"rj_ps": shares["total"] * 1e12}
    for name in jitter.SOURCES:
        result[f"rj_{name}_ps"] = shares[name] * 1e12
    result["rj_r1_pump_ps"] = np.hypot(shares["r1"], shares["pump"]) * 1e12
    result["rj_phbuf_div_ps"] = np.hypot(shares["phbuf"], shares["div"]) * 1e12
    result["phbuf_edge_fs"] = np.sqrt(phbuf[0]) * 1e15
    result["div_edge_fs"] = np.sqrt(divider[0]) * 1e15
    budget = ", ".join(f"{label} {result[key]:.2f} of {limit}" for label, key, limit in BUDGET_PS)
    print(f"# jitter budget (ps): {budget}; regulator {result['rj_reg_ps']:.2f} and reference buffer "
          f"{result['rj_refbuf_ps']:.2f} with no line of their own", file=sys.stderr)
    for label, (_, _, nodes) in (("phase buffer, ph0 rising", phbuf), ("divider, fb rising", divider)):
        parts = ", ".join(f"{node} {values['sigma_s'] * 1e15:.0f}" for node, values in nodes.items())
        print(f"# {label}: white time noise a crossing (fs rms) {parts}", file=sys.stderr)
    result["ring_pn_1mhz_dbc"] = ring["phase_noise_1mhz_dbc"]
    result["ring_power_uw"] = ring["power_w"] * 1e6
    result["ring_white_kt_per_p"] = ring["white_kt_per_p"]
    result["ring_inverter_kt_per_p"] = ring["inverter_kt_per_p"]
    result["ring_kick_lobe_min"] = ring["lobe_samples_min"]
    result["ring_kick_gap"] = ring["phase_gap"]
    floor = ring_noise.KTC_FLOOR_KT_PER_P
    side = "above" if ring["white_kt_per_p"] > floor else "BELOW"
    print(f"# ring: white phase noise {ring['white_kt_per_p']:.2f} kT/P at {ring['power_w'] * 1e6:.1f} uW, {side} "
          f"the kT/C bound of {floor:g} kT/P; an ideal saturated-inverter ring reads "
          f"{ring['inverter_kt_per_p']:.2f} kT/P at that power, which bounds no ring charged through resistors; "
          f"kicks at least {ring['lobe_samples_min']} on every lobe, widest gap {ring['phase_gap']:.3f} of a cycle",
          file=sys.stderr)
    result["ring_rj_free_running_ps"] = ring["rj_free_running_ps"]
    result["ring_flicker_corner_mhz"] = ring["flicker_corner_hz"] / 1e6
    result["pump_on_ps"] = measured["reset_pulse_s"] * 1e12
    result["refbuf_out_slew_v_per_ns"] = measured["refbuf_out_slew_v_per_s"] / 1e9
    return result


def ripple_figures(corner, parameters, band, vctrl_lock, folder):
    values = ripple.ripple_jitter(corner, band, vctrl_lock, parameters, folder / "ripple", ripple.RIPPLE_HZ)
    return {
        "ripple_pj_pp_ps": values["ripple_pj_pp_ps"],
        "ripple_open_loop_pp_ps": values["open_loop_pp_ps"],
        "ripple_vring_mv": values["vring_ripple_mv"],
        "ripple_error_transfer": values["error_transfer"],
    }


# MAIN

def figures(corner):
    result = {}
    shutil.rmtree(corner.folder / "model", ignore_errors=True)
    loop = calibration.calibrate(corner, (JITTER_N,))
    row = loop["rows"][JITTER_N]
    parameters, band, trim, vring_lock = row["parameters"], row["band"], row["trim"], row["vring_lock"]
    reg = loop["reg"]
    result.update(band_n12=band, trim_n12=trim, vring_lock_mv_n12=vring_lock * 1e3, reg_gain=reg["gain"],
                  reg_pole_mhz=reg["pole_hz"] / 1e6, pump_efficiency=loop["efficiency"],
                  bw_mhz_n12=loop_model.closed_loop_bandwidth_hz(parameters) / 1e6)

    folder = corner.folder / "noise"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    vctrl_lock = ripple.lock_vctrl(loop["reg_levels"], reg["vring"], vring_lock)
    result["vctrl_lock_mv_n12"] = vctrl_lock * 1e3
    result.update(jitter_figures(corner, parameters, band, trim, vring_lock, vctrl_lock, row["fit"]["i_poly"], folder))
    print(f"# {ESTIMATE_NOTE}", file=sys.stderr)
    result.update(ripple_figures(corner, parameters, band, vctrl_lock, folder))
    return result


def main():
    return bench.corner_bench("noise", "noise bench at one corner", figures, ROOT)


if __name__ == "__main__":
    sys.exit(main())
