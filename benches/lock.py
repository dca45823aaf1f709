import argparse
import sys

import numpy as np

from ringphase import blocks, handoff, measure, settling, spice
from ringphase.codes import F_REF_HZ, T_REF_S, TRIM_BITS, pump_current_a, tie
from ringphase.netlist import NetlistError
from ringphase.ring import KIT, PH, clock_load, monitor_loads, phy_loads, supplies
from ringphase.whole import (EDGE_S, WHOLE_STEPS, CpuClock, calibrated_ring, detector_idle, monitor_idle, pwl_clock,
                             refbuf_delay, secant, start_point)

N_LOCK = 12
F_TARGET_HZ = N_LOCK * F_REF_HZ
W_LOCK = 44
STEP_S = 10e-12

MAIN_CYCLES = 10
STEP_CYCLE = 3
RSTB_RELEASE_S = 4e-9
SETTLED_S = 2e-9
# the main run's deck is the last pre-run's up to the divider's release, so it starts from that
# run's nodes 50 ps before the release
SHARED_S = RSTB_RELEASE_S - 50e-12
FIRST_FB_WITHIN = 0.25          # of a feedback period after the reset's release (0.40 to 0.73 ns seen)

# PRE-RUN READING
# The whole deck's ring slows by about 90 ppm from 3 to 13 ns at tt while its start settles,
# and its period wobbles by up to 0.35 ps, repeating every 3 (ff) to 8 (tt) periods. It is
# therefore read over the span of the main run's first two reference cycles, with a sine
# fitted to the wobble.
READ_FROM_S = 4.5e-9
READ_STOP_S = 12.5e-9
FREQUENCY_TOLERANCE = 3e-5      # 50 ppm is 0.2 ps a reference cycle
# the fitted slope read 1.2 % above the whole deck's own at tt, from two readings 0.18 mV apart
SLOPE_SPREAD = 0.03
DRIFT_LIMIT = 1e-4              # vring's move across the reading, through the slope
PRE_RUNS = 4
# A run that stalls keeps what it finished and hands a window to the next step (ringphase.handoff),
# so every run of a call keeps the first step, 4.5 ps at tt and ss and 3 ps at ff. At ff the main
# run stalled 36 ns in, where a replay to the stall would cost most of a run, so ff runs in windows
# of 8 ns (about 100 MB of saved nodes each).
STEPS = WHOLE_STEPS
WINDOWS_S = {"ff": 8e-9}
WAVES = ["refo", "fb", "ph0", "vctrl", "c1", "vring"]


class BenchError(RuntimeError):
    pass


# CORRECTION

def filter_charge(time, c1, vctrl, start, stop, c1_f, c2_f):
    """Charge that the pump put on the filter between two times, from its two capacitor voltages."""
    def rise(wave):
        return np.interp(stop, time, wave) - np.interp(start, time, wave)
    return c1_f * rise(c1) + c2_f * rise(vctrl)


def step_correction(time, c1, vctrl, refs, c1_f, c2_f, icp_a):
    """Net pump charge in the three reference cycles after the step, over Icp x step x 3.

    The run starts a few ps from the whole deck's own lock point, so the charge of the
    three cycles before the step is taken off as the baseline.
    """
    if len(refs) < STEP_CYCLE + 4:
        raise BenchError(f"{len(refs)} reference edges, {STEP_CYCLE + 4} needed around the step")
    before = refs[0] - 0.25 * T_REF_S
    step = refs[STEP_CYCLE] - 0.25 * T_REF_S
    after = step + 3 * T_REF_S
    charge = (filter_charge(time, c1, vctrl, step, after, c1_f, c2_f)
              - filter_charge(time, c1, vctrl, before, step, c1_f, c2_f))
    return charge / (icp_a * STEP_S * 3)


# DECK

def top_instance(band, trim, rstb="rstb", fa_rstb="fa_rstb", phen="phen"):
    return (
        f"Xtop ref ibias {tie(N_LOCK, 4)} {tie(trim, TRIM_BITS)} {tie(band, 5)} vdd 0 0 {rstb} "
        f"{tie(W_LOCK, 6)} {fa_rstb} {phen} {PH} fa_out fb vctrl vring vlo vhi vdd 0 ringphase\n"
        f"{phy_loads()}{clock_load()}{monitor_loads()}"
    )


def transistor_deck(corner, band, trim, vctrl, vring, ref_times, stop_s, title, step, release_s=RSTB_RELEASE_S):
    rstb_line = (f"VRSTB rstbsrc 0 PWL(0 0 {release_s:.4e} 0 {release_s + EDGE_S:.4e} {{vdd}})" if release_s
                 else "VRSTB rstbsrc 0 0")
    ref_line = (f"VREF refsrc 0 {pwl_clock(ref_times, corner.vdd)}" if ref_times
                else "VREF refsrc 0 0")
    return f"""{title}
{corner.includes()}.include kitcells.spice
.include {spice.ROOT / "cells" / "ringphase.sp"}
{supplies()}{ref_line}
RREF refsrc ref 50
{rstb_line}
RRSTB rstbsrc rstb 1k
VFARSTB farstbsrc 0 PWL(0 0 2.0n 0 2.02n {{vdd}})
RFARSTB farstbsrc fa_rstb 1k
VPHEN phensrc 0 {{vdd}}
RPHEN phensrc phen 1k
{top_instance(band, trim)}
.ic v(vctrl)={vctrl:.5f} v(xtop.xlpf.zero)={vctrl:.5f} v(vring)={vring:.5f}
{detector_idle(corner, "xtop.")}
{monitor_idle("xtop.")}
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


# RUNS

def transistor_runs(corner, band, trim, vctrl, vring, slope_hz_per_v, refbuf_delay_s):
    """Pre-runs and the main run, all at the corner's first step."""
    folder = corner.folder / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(KIT, folder)
    steps = STEPS[corner.process]
    step = steps[0]
    stalls = []

    def handed_off(make_deck, name, **options):
        segments = handoff.run_handed_off(make_deck, folder, name, steps, window_s=WINDOWS_S.get(corner.process),
                                          **options)
        stalls.extend(segment for segment in segments if segment.stalled_s is not None)
        return segments

    def whole_run(vctrl, vring, stop, title, release_s, name, **options):
        segments = handed_off(
            lambda step: transistor_deck(corner, band, trim, vctrl, vring, [], stop, title, step, release_s), name,
            **options)
        time, waves = spice.read_wrdata(folder / "tr.dat", WAVES)
        return time, waves, segments

    # The pre-runs hold the divider in reset as well as the reference, because a feedback edge
    # with no reference edge sets DN and pulls vctrl down. The whole deck loads the ring a little
    # differently from the fitted decks, so its own frequency sets vctrl and vring.
    def read(vctrl, vring):
        time, waves, _ = whole_run(vctrl, vring, READ_STOP_S,
                                      "whole transistor deck, reference held low, divider in reset", None, "read")
        edges = measure.crossings(time, waves["ph0"], corner.vdd / 2, "rise")
        frequency = measure.fitted_frequency(edges, READ_FROM_S, READ_STOP_S)
        window = edges[(edges >= READ_FROM_S) & (edges <= READ_STOP_S)]
        half = (window.size - 1) // 2
        return dict(frequency=frequency, step=step,
                    drift_v=measure.settled_drift(time, waves["vring"], window),
                    vring=measure.wave_mean(time, waves["vring"], window[half], window[2 * half]))

    # The ring starts from its operating point, so its first feedback edge moves with the start
    # values (0.22 ns for 0.18 mV of vctrl at tt). It is taken from a run with the main run's own start.
    clock = CpuClock()
    pre = secant(read, vctrl, vring, slope_hz_per_v, F_TARGET_HZ, FREQUENCY_TOLERANCE, PRE_RUNS,
                 DRIFT_LIMIT, SLOPE_SPREAD)
    vctrl, vring = pre["vctrl"], pre["vring"]
    time, waves, pre_segments = whole_run(vctrl, vring, RSTB_RELEASE_S + FIRST_FB_WITHIN * T_REF_S,
                                          "whole transistor deck, reference held low", RSTB_RELEASE_S, "pre",
                                          keep_state_at_s=SHARED_S)
    lead = np.column_stack([time] + [waves[name] for name in WAVES])
    fbs = measure.crossings(time, waves["fb"], corner.vdd / 2, "rise")
    fbs = fbs[fbs > RSTB_RELEASE_S]
    if fbs.size < 1:
        raise BenchError(f"pre-run: no feedback edge in {time[-1] * 1e9:.2f} ns")
    print(f"# start at {step * 1e12:g} ps: vctrl {vctrl:.5f} V, vring {vring:.5f} V, "
          f"first feedback edge {fbs[0] * 1e9:.4f} ns", file=sys.stderr)
    pre_cpu = clock.seconds()
    error = pre["error"]

    # the buffered reference edges on the feedback edges the ring would give alone
    refo_times = fbs[0] + T_REF_S * np.arange(MAIN_CYCLES + 1)
    refo_times[STEP_CYCLE:] -= STEP_S
    ref_times = list(refo_times - refbuf_delay_s)
    stop = refo_times[-1] + T_REF_S / 2
    clock = CpuClock()
    # the main run takes the pre-run's own state where their decks still agree
    handed_off(lambda step: transistor_deck(corner, band, trim, vctrl, vring, ref_times, stop,
                                            "whole transistor deck in lock, 10 ps reference step", step), "main",
               **(dict(start_s=pre_segments.state_s, state=pre_segments.state, lead=lead)
                  if pre_segments.state is not None else {}))
    cpu = clock.seconds()
    time, waves = spice.read_wrdata(folder / "tr.dat", WAVES)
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

    built = blocks.filter_as_built(corner)
    correction = step_correction(time, waves["c1"], waves["vctrl"], refs, built["c1_f"], built["c2_f"],
                                 pump_current_a(N_LOCK, trim))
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
        tr_stalls=len(stalls),
        tr_pre_cpu_s=pre_cpu,
        tr_cpu_s=cpu,
        tr_ns=stop * 1e9,
    )


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    results = {}

    # band, trim and start point as calibration leaves them
    clock = CpuClock()
    ring = calibrated_ring(corner, F_TARGET_HZ, "lock")
    band, f_poly, i_poly, tried, kv, trim = (ring[key] for key in ("band", "f_poly", "i_poly", "tried", "kv", "trim"))
    vctrl, vring, slope = start_point(corner, f_poly, i_poly, F_TARGET_HZ)
    delay = refbuf_delay(corner)
    results.update(band=band, trim=trim, kv_ghz_per_v=kv / 1e9, start_vctrl_v=vctrl, start_vring_v=vring,
                   refbuf_ps=delay * 1e12, fit_cpu_s=clock.seconds())
    print(f"# band {band}, Kv {kv / 1e9:.3f} GHz/V, trim {trim}, start vctrl {vctrl:.5f} V vring {vring:.5f} V, "
          f"reference buffer {delay * 1e12:.1f} ps; bands "
          + ", ".join(f"{b}:{f / 1e9:.3f}" for b, f in sorted(tried.items())), file=sys.stderr)

    results.update(transistor_runs(corner, band, trim, vctrl, vring, slope, delay))
    spice.print_figures(results, "lock", corner)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, spice.SimulationError, NetlistError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
