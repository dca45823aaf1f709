import argparse
import dataclasses
import sys

import numpy as np

from ringphase import blocks, handoff, measure, pump, settling, spice
from ringphase.codes import F_REF_HZ, T_REF_S, TRIM_BITS, pump_current_a, tie, vmid, window
from ringphase.loop_model import LoopParameters, phase_step_response
from ringphase.ring import supplies
from ringphase.whole import CpuClock, calibrated_ring, detector_idle, pwl_clock

N_LOCK = 12
F_TARGET_HZ = N_LOCK * F_REF_HZ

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
# At tt and ss the run goes at 20 ps in windows that save every node, and a stall hands one
# reference cycle to 10 ps. At ff the run at 20 ps stalled every one to four cycles during
# pull-in, so ff keeps 10 ps, where it holds.
SETTLE_STEPS = {"ff": [10e-12, 5e-12]}
DEFAULT_SETTLE_STEPS = [20e-12, 10e-12, 5e-12]
SETTLE_WINDOWS_S = {"tt": 100e-9, "ss": 100e-9}
SETTLE_FINE_S = T_REF_S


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
Xcp up upb dn dnb vctrl ibcp {tie(N_LOCK, 4)} {tie(trim, TRIM_BITS)} vset 0 vdd 0 cp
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
    steps = SETTLE_STEPS.get(corner.process, DEFAULT_SETTLE_STEPS)
    segments = handoff.run_handed_off(
        lambda step: settling_deck(corner, band, trim, f_poly, i_poly, phase0, list(ref_times), step),
        folder, "settle", steps, fine_window_s=SETTLE_FINE_S, window_s=SETTLE_WINDOWS_S.get(corner.process))
    step = steps[0]
    cpu = clock.seconds()
    time, waves = spice.read_wrdata(folder / "settle.dat", SETTLE_WAVES)
    half = corner.vdd / 2
    refs = measure.crossings(time, waves["refo"], half, "rise")
    fbs = measure.crossings(time, waves["fb"], half, "rise")
    paired_refs, errors = measure.phase_errors(refs, fbs)
    if abs(errors[0]) < 100e-12:
        raise BenchError(f"settling run started with {errors[0] * 1e12:.1f} ps, less than 100 ps")

    # the reference buffer's delay, which places the stepped edge at the detector
    sources = measure.crossings(time, waves["ref"], half, "rise")
    count = min(len(sources), len(refs))
    refbuf_delay = float(np.median(refs[:count] - sources[:count]))
    if not 0 < refbuf_delay < T_REF_S / 4:
        raise BenchError(f"reference buffer delay {refbuf_delay * 1e12:.1f} ps")

    step_ref = ref_times[settle_cycles] + refbuf_delay
    last, response = settling.step_window(paired_refs, errors, step_ref, LAST_CYCLES, response_cycles)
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
        settle_stalls=sum(segment.stalled_s is not None for segment in segments),
        settle_cpu_s=cpu,
        settle_ns=time[-1] * 1e9,
    )
    lock = dict(static_s=static, state=state, response=response)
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
    ring = calibrated_ring(corner, F_TARGET_HZ, "loop")
    band, f_poly, i_poly, tried, kv, trim = (ring[key] for key in ("band", "f_poly", "i_poly", "tried", "kv", "trim"))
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

    spice.print_figures(results, "loop", corner)


if __name__ == "__main__":
    main()
