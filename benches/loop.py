"""Loop bench: the settling run and the transistor run at one corner."""

import argparse
import dataclasses
import sys

import numpy as np

from ringphase import blocks, measure, pump, settling, spice
from ringphase.codes import F_REF_HZ, T_REF_S, pump_current_a, tie, trim_code, vmid, window
from ringphase.loop_model import LoopParameters, phase_step_response
from ringphase.ring import KIT, PH, clock_load, phy_loads, supplies
from ringphase.whole import (EDGE_S, WHOLE_STEPS, CpuClock, at_shorter_steps, detector_idle, fit_ring, main_run,
                             pwl_clock, secant_pre_runs)

N_LOCK = 12
F_TARGET_HZ = N_LOCK * F_REF_HZ
LPF_C1_F = 70e-12
LPF_C2_F = 1.5e-12
W_LOCK = 44
STEP_S = 10e-12

# settling run
PRESET_ERROR_S = 200e-12
LAST_CYCLES = 32
# model's excursion at the start of the last 32 cycles: its mean over them is at most 0.8 of
# it at the slowest pole, 1.6 ps against the 15 ps of static_phase_error
SETTLED_WITHIN_S = 2e-12
PHASE_STEP_S = 80e-12
# of the step, where the compared response ends; the largest difference comes in the first
# tens of cycles (2.5 to 7 % of the step), and the tail past 2 % can add at most that
RESPONSE_WITHIN = 0.02
MIN_CYCLES = 40
HORIZON_TAUS = 12               # model horizon in slowest-pole time constants
# 20 ps read the ss trajectory within 0.5 ps of 10 ps for 24 % less CPU, but stalled part
# way at tt and ff, and the retry at 10 ps cost more than the saving
SETTLE_STEPS = [10e-12, 5e-12]

# transistor run
MAIN_CYCLES = 10
STEP_CYCLE = 3
RSTB_RELEASE_S = 4e-9
SETTLED_S = 2e-9
FIRST_FB_WITHIN = 0.5           # of a feedback period after the reset's release (0.41 to 0.71 ns seen)
# 150 to 200 ppm left the main run drifting up to 0.8 ps a cycle at tt, which the step's charge
# baseline does not take off
FREQUENCY_TOLERANCE = 1e-4
PRE_RUNS = 4


class BenchError(RuntimeError):
    pass


# SETTLING RUN

SETTLE_WAVES = ["ref", "refo", "fb", "vctrl", "c1", "vring"]


def settling_deck(corner, band, trim, f_poly, i_poly, phase0, ref_times, step, start=None):
    """Detector, pump, filter, preset, regulator and bias on transistors; ring and divider behavioural."""
    level = vmid(corner)
    start = start or dict(vctrl=level, c1=level, vring=level)
    f_expr = blocks.polynomial(f_poly)
    i_expr = blocks.polynomial(i_poly)
    stop = ref_times[-1] + T_REF_S / 2
    return f"""settling run, behavioural ring and divider fitted at band {band}
{corner.includes()}
{supplies()}VREF refsrc 0 {pwl_clock(ref_times, corner.vdd)}
RREF refsrc ref 50
Xrefbuf ref refo vdd 0 refbuf
Xpfd refo fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl ibcp {tie(N_LOCK, 4)} {tie(trim, 4)} vset 0 vdd 0 cp
Xlpf vctrl vdd 0 lpf
Xpreset vdd 0 ibpre vset vdd 0 preset
Xreg vctrl vring ibreg vdd 0 reg
Xbias ibias ibcp ibreg ibpre vdd 0 bias

* behavioural ring and divider: supply current and phase in feedback cycles from the fit
BLOAD vring 0 I = max(0, {i_expr})
CPHI phi 0 1
BPHI 0 phi I = ({f_expr}) / {N_LOCK}
BFB fbsrc 0 V = {{vdd}}/2*(1 + tanh(32*sin(2*pi*v(phi))))
RFB fbsrc fb 1k

.ic v(vctrl)={start["vctrl"]:.5f} v(xlpf.zero)={start["c1"]:.5f} v(vring)={start["vring"]:.5f} v(phi)={phase0:.6f}
{detector_idle(corner)}
* tight truncation control at the edges: against 1 ps steps this reads the phase error to
* 0.11 ps at tt with a 10 ps cap, where a 5 ps cap alone was 1 ps off and 10 ps alone stalled
.option method=trap trtol=1 chgtol=1e-16
.save v(ref) v(refo) v(fb) v(vctrl) v(xlpf.zero) v(vring)
.tran 10p {stop:.6e} 0 {step:g}
.control
run
wrdata settle.dat v(ref) v(refo) v(fb) v(vctrl) v(xlpf.zero) v(vring)
echo RUN DONE
.endc
.end
"""


def settling_run(corner, band, trim, f_poly, i_poly, vring_start, settle_cycles, response_cycles):
    """From vmid with PRESET_ERROR_S of phase error, settle_cycles, then the phase step and its response."""
    folder = corner.folder / "settle"
    f_start = np.polyval(f_poly, vring_start)
    # first feedback edge PRESET_ERROR_S after the first reference edge
    phase0 = 1.0 - (1e-9 + PRESET_ERROR_S) * f_start / N_LOCK
    ref_times = 1e-9 + T_REF_S * np.arange(settle_cycles + response_cycles + 1)
    ref_times[settle_cycles:] -= PHASE_STEP_S
    clock = CpuClock()
    _, step = spice.run_stepped(
        lambda step: settling_deck(corner, band, trim, f_poly, i_poly, phase0, list(ref_times), step),
        folder, "settle", SETTLE_STEPS)
    cpu = clock.seconds()
    time, waves = spice.read_wrdata(folder / "settle.dat", SETTLE_WAVES)
    half = corner.vdd / 2
    refs = measure.crossings(time, waves["refo"], half, "rise")
    fbs = measure.crossings(time, waves["fb"], half, "rise")
    paired_refs, errors = measure.phase_errors(refs, fbs)
    if abs(errors[0]) < 100e-12:
        raise BenchError(f"settling run started with {errors[0] * 1e12:.1f} ps, less than 100 ps")

    # the reference buffer's delay, for the transistor run's source
    sources = measure.crossings(time, waves["ref"], half, "rise")
    count = min(len(sources), len(refs))
    refbuf_delay = float(np.median(refs[:count] - sources[:count]))
    if not 0 < refbuf_delay < T_REF_S / 4:
        raise BenchError(f"reference buffer delay {refbuf_delay * 1e12:.1f} ps")

    step_ref = ref_times[settle_cycles] + refbuf_delay
    last, response = settling.step_window(paired_refs, errors, step_ref, LAST_CYCLES, response_cycles)
    quiet = (time > step_ref - LAST_CYCLES * T_REF_S) & (time < step_ref - T_REF_S / 2)
    static = float(np.mean(last))

    # loop state a quarter period ahead of where the stepped edge would have been
    lead = T_REF_S / 4
    at = step_ref + PHASE_STEP_S - lead
    state = dict(vctrl_v=settling.sample(time, waves["vctrl"], at),
                 c1_v=settling.sample(time, waves["c1"], at),
                 vring_v=settling.sample(time, waves["vring"], at),
                 phase_error_s=float(response[0] - PHASE_STEP_S), lead_s=lead)
    figures = dict(
        settle_pe_ps=measure.peak_abs(last) * 1e12,
        spe_ps=measure.mean_abs(last) * 1e12,
        settle_slope_ps=settling.slope_per_cycle(last) * 1e12,
        settle_start_pe_ps=errors[0] * 1e12,
        settle_start_ppm=measure.frequency_error_ppm(f_start, F_TARGET_HZ),
        settle_cycles=settle_cycles,
        settle_step_ps=step * 1e12,
        settle_cpu_s=cpu,
        settle_ns=time[-1] * 1e9,
    )
    lock = dict(static_s=static, state=state, response=response, refbuf_delay_s=refbuf_delay,
                vctrl=float(np.mean(waves["vctrl"][quiet])), vring=float(np.mean(waves["vring"][quiet])))
    return figures, lock, (paired_refs, errors)


def model_agreement(params, lock, response_cycles):
    """The model's step response from the run's state, against the run's own, cycle by cycle."""
    static = lock["static_s"]
    # the linear model has no static error of its own: the offset current holds it at the run's
    offset = settling.offset_current_a(params.icp_a, static, T_REF_S)
    with_offset = dataclasses.replace(params, leak_a=offset)
    model = phase_step_response(with_offset, lock["state"], PHASE_STEP_S, response_cycles)
    plain = phase_step_response(params, lock["state"], PHASE_STEP_S, response_cycles)
    run = lock["response"]
    return dict(
        model_err_pct=settling.agreement_pct(model, run, PHASE_STEP_S),
        model_err_pct_no_offset=settling.agreement_pct(plain, run, PHASE_STEP_S),
        model_cycles=response_cycles,
        model_step_ps=PHASE_STEP_S * 1e12,
        model_offset_na=offset * 1e9,
    ), model


# TRANSISTOR RUN

def filter_charge(time, c1, vctrl, start, stop, cfac):
    """Charge that the pump put on the filter between two times, from its two capacitor voltages."""
    def rise(wave):
        return np.interp(stop, time, wave) - np.interp(start, time, wave)
    return LPF_C1_F * cfac * rise(c1) + LPF_C2_F * cfac * rise(vctrl)


def step_correction(time, c1, vctrl, refs, cfac, icp_a):
    """Net pump charge in the three reference cycles after the step, over Icp x step x 3.

    The run starts a few ps from the whole deck's own lock point, so the charge of the
    three cycles before the step is taken off as the baseline.
    """
    if len(refs) < STEP_CYCLE + 4:
        raise BenchError(f"{len(refs)} reference edges, {STEP_CYCLE + 4} needed around the step")
    before = refs[0] - 0.25 * T_REF_S
    step = refs[STEP_CYCLE] - 0.25 * T_REF_S
    after = step + 3 * T_REF_S
    charge = filter_charge(time, c1, vctrl, step, after, cfac) - filter_charge(time, c1, vctrl, before, step, cfac)
    return charge / (icp_a * STEP_S * 3)


def top_instance(band, trim, rstb="rstb", fa_rstb="fa_rstb"):
    return (
        f"Xtop ref ibias {tie(N_LOCK, 4)} {tie(trim, 4)} {tie(band, 5)} vdd 0 0 {rstb} "
        f"{tie(W_LOCK, 6)} {fa_rstb} {PH} fa_out fb vctrl vring vdd 0 ringphase\n"
        f"{phy_loads()}{clock_load()}"
    )


def transistor_deck(corner, band, trim, vctrl, vring, ref_times, stop_s, title, step):
    ref_line = (f"VREF refsrc 0 {pwl_clock(ref_times, corner.vdd)}" if ref_times
                else "VREF refsrc 0 0")
    return f"""{title}
{corner.includes()}.include kitcells.spice
.include {spice.ROOT / "cells" / "ringphase.sp"}
{supplies()}{ref_line}
RREF refsrc ref 50
VRSTB rstbsrc 0 PWL(0 0 {RSTB_RELEASE_S:.4e} 0 {RSTB_RELEASE_S + EDGE_S:.4e} {{vdd}})
RRSTB rstbsrc rstb 1k
VFARSTB farstbsrc 0 PWL(0 0 2.0n 0 2.02n {{vdd}})
RFARSTB farstbsrc fa_rstb 1k
{top_instance(band, trim)}
.ic v(vctrl)={vctrl:.5f} v(xtop.xlpf.zero)={vctrl:.5f} v(vring)={vring:.5f}
{detector_idle(corner, "xtop.")}
* no kick: the ring starts from its operating point, which the band bits and the loads leave
* unbalanced, and runs at its settled period from about 1.2 ns
* the adder's dynamic nodes need a firmer shunt for the operating point at ss; 1 Gohm
* leaks 0.4 nA from vctrl, 0.07 ps of static phase error
* KLU took 11 % less CPU than the default solver on this deck (12 ns at tt, 2 ps steps)
.option method=trap rshunt=1e9 klu
.save v(xtop.refo) v(fb) v(ph0) v(vctrl) v(xtop.xlpf.zero) v(vring)
.tran 1p {stop_s:.6e} 0 {step:g}
.control
run
wrdata tr.dat v(xtop.refo) v(fb) v(ph0) v(vctrl) v(xtop.xlpf.zero) v(vring)
echo RUN DONE
.endc
.end
"""


def transistor_runs(corner, band, trim, vctrl, vring, slope_hz_per_v, refbuf_delay_s, offset_s):
    """Pre-runs and the main run at one step; a main run that stalls takes both again at the next step.

    At ff the main run held 3 ps in one whole run and stalled 7 ns into it in the next, from a
    settling state a few cycles longer.
    """
    return at_shorter_steps(
        lambda steps: transistor_attempt(corner, band, trim, vctrl, vring, slope_hz_per_v, refbuf_delay_s,
                                         offset_s, steps),
        WHOLE_STEPS[corner.process])


def transistor_attempt(corner, band, trim, vctrl, vring, slope_hz_per_v, refbuf_delay_s, offset_s, steps):
    folder = corner.folder / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(KIT, folder)

    # pre-runs with the reference held low, up to the first feedback edge after reset. The
    # whole deck loads the ring a little differently from the fitted decks, so its own
    # frequency sets vctrl and vring (secant steps). The ring starts from its operating point,
    # so its first feedback edge moves with the start values and is read from the last pre-run.
    pre_stop = RSTB_RELEASE_S + FIRST_FB_WITHIN * N_LOCK / F_TARGET_HZ

    def pre_run(vctrl, vring):
        _, step = spice.run_stepped(
            lambda step: transistor_deck(corner, band, trim, vctrl, vring, [], pre_stop,
                                         "whole transistor deck, reference held low", step),
            folder, "pre", steps)
        time, waves = spice.read_wrdata(folder / "tr.dat", ["refo", "fb", "ph0", "vctrl", "c1", "vring"])
        return time, waves, step

    clock = CpuClock()
    pre = secant_pre_runs(pre_run, vctrl, vring, slope_hz_per_v, F_TARGET_HZ, FREQUENCY_TOLERANCE, PRE_RUNS,
                          RSTB_RELEASE_S, SETTLED_S, corner.vdd)
    pre_cpu = clock.seconds()
    vctrl, vring, step, error = pre["vctrl"], pre["vring"], pre["step"], pre["error"]

    refo_times = pre["first_fb"] - offset_s + T_REF_S * np.arange(MAIN_CYCLES + 1)
    refo_times[STEP_CYCLE:] -= STEP_S
    ref_times = list(refo_times - refbuf_delay_s)
    stop = refo_times[-1] + T_REF_S / 2
    clock = CpuClock()
    # the main run must take the pre-run's step, or its feedback edges move
    main_run(transistor_deck(corner, band, trim, vctrl, vring, ref_times, stop,
                             "whole transistor deck in lock, 10 ps reference step", step), folder, "main", step)
    cpu = clock.seconds()
    time, waves = spice.read_wrdata(folder / "tr.dat", ["refo", "fb", "ph0", "vctrl", "c1", "vring"])
    refs = measure.crossings(time, waves["refo"], corner.vdd / 2, "rise")
    fbs = measure.crossings(time, waves["fb"], corner.vdd / 2, "rise")
    ph0 = measure.crossings(time, waves["ph0"], corner.vdd / 2, "rise")
    ref_times_seen, errors = measure.phase_errors(refs, fbs)
    lead_in = ph0[(ph0 > SETTLED_S) & (ph0 < refs[0])]
    drift = measure.mean_frequency(lead_in) / F_TARGET_HZ - 1
    if len(errors) < MAIN_CYCLES:
        raise BenchError(f"transistor run: only {len(errors)} paired edges")
    fb_window = fbs[fbs >= refs[0] - T_REF_S / 2]
    counts = measure.cycle_counts(fb_window, ph0)
    if len(counts) < MAIN_CYCLES - 1:
        raise BenchError(f"transistor run: only {len(counts)} feedback intervals")

    correction = step_correction(time, waves["c1"], waves["vctrl"], refs, corner.cfac, pump_current_a(N_LOCK, trim))
    return dict(
        tr_pe_ps=measure.peak_abs(errors[:MAIN_CYCLES + 1]) * 1e12,
        tr_count_err=measure.count_error(counts, N_LOCK),
        tr_correction=correction,
        tr_start_ps=errors[0] * 1e12,
        tr_drift_ppm=drift * 1e6,
        tr_pre_ppm=error * 1e6,
        tr_pre_runs=pre["runs"],
        tr_slope_ps=settling.slope_per_cycle(errors[:STEP_CYCLE]) * 1e12,
        tr_step_ps=step * 1e12,
        tr_pre_cpu_s=pre_cpu,
        tr_cpu_s=cpu,
        tr_ns=stop * 1e9,
    ), (ref_times_seen, errors)


# LOOP PARAMETERS

def loop_parameters(corner, f_poly, i_poly, trim):
    """The model's parameters from this bench's own measurements at the corner."""
    low, high = window(corner)
    vring_lock = blocks.lock_point(f_poly, F_TARGET_HZ, low, high)
    kv_ring = float(np.polyval(np.polyder(f_poly), vring_lock))
    regulator = blocks.regulator(corner, i_poly, [vmid(corner)])
    # the model's pump is the charge per second of phase error, measured with pulses
    gain = pump.pulsed_gain(corner, N_LOCK, trim, vring_lock, "loop_pump")
    icp = gain["gain_a"]
    built = blocks.filter_as_built(corner)
    params = LoopParameters(n=N_LOCK, icp_a=icp, r1_ohm=built["r1_ohm"], c1_f=built["c1_f"], c2_f=built["c2_f"],
                            kv_hz_per_v=kv_ring * regulator["gain"], reg_pole_hz=regulator["pole_hz"],
                            reg_gain=regulator["gain"], ring_poly_hz=tuple(f_poly))
    return params, dict(vring_lock=vring_lock, kv_lock_ghz_per_v=kv_ring / 1e9, icp_ua=gain["dc_a"] * 1e6, pump_gain_ua=icp * 1e6, pump_efficiency=gain["efficiency"], icp_law_ua=pump_current_a(N_LOCK, trim) * 1e6,
                        reg_gain=regulator["gain"], reg_pole_mhz=regulator["pole_hz"] / 1e6,
                        vring_start=float(regulator["vring"][0]))


def run_lengths(params, vring_lock, vring_start, tau):
    """Settling and response cycles from the model started as the settling run starts.

    The run settles until the model's excursion stays within SETTLED_WITHIN_S, then takes
    its last 32 cycles; the response is compared until the model's stays within
    RESPONSE_WITHIN of the step.
    """
    # far past settling the error shrinks toward the solver's tolerance, where the model's
    # edge search can fail, so its horizon is a fixed count of time constants
    horizon = settling.cycles_for(HORIZON_TAUS, tau, T_REF_S, 4 * MIN_CYCLES)
    # The regulator leaves vring a few mV off vctrl (8.8 mV at ss), which the model's gain
    # does not hold, so the model starts where that offset puts the ring. Started at vmid
    # instead, it cut the ss run at 195 cycles, still 50 ps from lock.
    level = vring_start / params.reg_gain
    start = dict(vctrl_v=level, c1_v=level, vring_v=vring_start, phase_error_s=PRESET_ERROR_S)
    excursion = phase_step_response(params, start, 0.0, horizon)
    settle = settling.settled_after(excursion, SETTLED_WITHIN_S) + LAST_CYCLES
    locked = dict(vctrl_v=vring_lock, c1_v=vring_lock, vring_v=vring_lock, phase_error_s=0.0)
    response = phase_step_response(params, locked, PHASE_STEP_S, horizon)
    respond = max(MIN_CYCLES, settling.settled_after(response, RESPONSE_WITHIN * PHASE_STEP_S))
    return max(MIN_CYCLES, settle), respond


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    results = {}

    # ring fit, trim and model
    clock = CpuClock()
    band, f_poly, i_poly, tried = fit_ring(corner, F_TARGET_HZ, "loop")
    kv = float(np.polyval(np.polyder(f_poly), vmid(corner)))
    trim = trim_code(kv)
    results["fit_cpu_s"] = clock.seconds()
    clock = CpuClock()
    params, measured = loop_parameters(corner, f_poly, i_poly, trim)
    tau = settling.slowest_time_constant_s(params)
    settle_cycles, response_cycles = run_lengths(params, measured["vring_lock"], measured["vring_start"], tau)
    results.update(band=band, trim=trim, kv_ghz_per_v=kv / 1e9, tau_ns=tau * 1e9, **measured)
    results["response_cycles"] = response_cycles
    results["blocks_cpu_s"] = clock.seconds()
    print(f"# band {band}, Kv {kv / 1e9:.3f} GHz/V, trim {trim}, slowest pole {tau * 1e9:.0f} ns, "
          f"{settle_cycles} + {response_cycles} cycles; bands "
          + ", ".join(f"{b}:{f / 1e9:.3f}" for b, f in sorted(tried.items())), file=sys.stderr)

    # settling run and the model's step response
    settle, lock, _ = settling_run(corner, band, trim, f_poly, i_poly, measured["vring_start"],
                                  settle_cycles, response_cycles)
    results.update(settle)
    agreement, _ = model_agreement(params, lock, response_cycles)
    results.update(agreement)

    # transistor run from the settled state
    slope = kv * measured["reg_gain"]
    transistor, _ = transistor_runs(corner, band, trim, lock["vctrl"], lock["vring"], slope,
                                    lock["refbuf_delay_s"], lock["static_s"])
    results.update(transistor)

    spice.print_figures(results, "loop", corner)


if __name__ == "__main__":
    main()
