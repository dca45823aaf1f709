"""Loop bench: the settling run and the transistor run at one corner."""

import argparse
import resource
import sys

import numpy as np

from ringphase import measure, pump, spice
from ringphase.codes import F_REF_HZ, T_REF_S, tie, trim_code, vmid
from ringphase.codes import pump_current_a
from ringphase.ring import (
    KIT, PH, PHASES, RING_STEPS, choose_band, phase_loads, phy_loads, ring_fit, ring_kick, supplies,
)

N_LOCK = 12
F_TARGET_HZ = N_LOCK * F_REF_HZ
LPF_C1_F = 70e-12
W_LOCK = 44
STEP_S = 10e-12
PRESET_ERROR_S = 200e-12
SETTLE_CYCLES = 300
LAST_CYCLES = 32
MAIN_CYCLES = 10
STEP_CYCLE = 3
EDGE_S = 20e-12
LPF_C2_F = 1.5e-12
SETTLE_STEPS = [5e-12, 2e-12]
WHOLE_STEPS = [2e-12, 1e-12]
RSTB_RELEASE_S = 5e-9
SETTLED_S = 2.5e-9
FREQUENCY_TOLERANCE = 3e-4


class BenchError(RuntimeError):
    pass


class CpuClock:
    def __init__(self):
        self.start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    def seconds(self):
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self.start


# SHARED DECK PARTS

def pwl_clock(times, vdd, level0=0.0):
    """A PWL clock with 20 ps edges that rises at each time and falls half a period later."""
    points = [(0.0, level0)]
    for t in times:
        for when, value in ((t - EDGE_S / 2, 0.0), (t + EDGE_S / 2, vdd),
                            (t + T_REF_S / 2 - EDGE_S / 2, vdd), (t + T_REF_S / 2 + EDGE_S / 2, 0.0)):
            points.append((when, value))
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def detector_idle(corner, prefix=""):
    # the operating point leaves the detector's flip-flops half way, and resolving that in the
    # first steps stalls the time step, so the run starts them cleared
    return f".ic v({prefix}xpfd.qup)=0 v({prefix}xpfd.qdn)=0"


# SETTLING RUN

def settling_deck(corner, band, trim, f_poly, i_poly, phase0, step):
    """Detector, pump, filter, preset, regulator and bias on transistors; ring and divider behavioural."""
    level = vmid(corner)
    f_expr = " + ".join(f"({c:.6e})*pwr(v(vring),{p})" for p, c in enumerate(f_poly[::-1]))
    i_expr = " + ".join(f"({c:.6e})*pwr(v(vring),{p})" for p, c in enumerate(i_poly[::-1]))
    ref_times = [1e-9 + k * T_REF_S for k in range(SETTLE_CYCLES + 1)]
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

.ic v(vctrl)={level:.4f} v(xlpf.zero)={level:.4f} v(vring)={level:.4f} v(phi)={phase0:.6f}
{detector_idle(corner)}
.option method=trap
.save v(refo) v(fb) v(vctrl)
.tran 10p {stop:.6e} 0 {step:g}
.control
run
wrdata settle.dat v(refo) v(fb) v(vctrl)
echo RUN DONE
.endc
.end
"""


def settling_run(corner, band, trim, f_poly, i_poly):
    folder = corner.folder / "settle"
    f_start = np.polyval(f_poly, vmid(corner))
    # first feedback edge PRESET_ERROR_S after the first reference edge
    phase0 = 1.0 - (1e-9 + PRESET_ERROR_S) * f_start / N_LOCK
    spice.run_stepped(lambda step: settling_deck(corner, band, trim, f_poly, i_poly, phase0, step),
                      folder, "settle", SETTLE_STEPS)
    time, waves = spice.read_wrdata(folder / "settle.dat", ["refo", "fb", "vctrl"])
    refs = measure.crossings(time, waves["refo"], corner.vdd / 2, "rise")
    fbs = measure.crossings(time, waves["fb"], corner.vdd / 2, "rise")
    ref_times, errors = measure.phase_errors(refs, fbs)
    if len(errors) < SETTLE_CYCLES - 10:
        raise BenchError(f"settling run: only {len(errors)} paired edges")
    first_error = errors[0]
    if abs(first_error) < 100e-12:
        raise BenchError(f"settling run started with {first_error * 1e12:.1f} ps, less than 100 ps")
    last = errors[-LAST_CYCLES:]
    return dict(
        settle_pe_ps=measure.peak_abs(last) * 1e12,
        spe_ps=measure.mean_abs(last) * 1e12,
        settle_start_pe_ps=first_error * 1e12,
        offset_s=float(np.mean(last)),
        vctrl_lock=float(np.mean(waves["vctrl"][time > time[-1] - LAST_CYCLES * T_REF_S])),
    ), (ref_times, errors)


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
        f"{phy_loads()}XFA 0 vdd fa_out fa_load INVx4_ASAP7_75t_R\n"
    )


def frequency_trim_deck(corner, band, trim, levels, hold_s, step):
    steps = []
    t = 0.0
    for level in levels:
        steps.append(f"{t:.4e} {level:.5f} {t + hold_s - 50e-12:.4e} {level:.5f}")
        t += hold_s
    return f"""regulator, ring and divider at two control levels, band {band}
{corner.includes()}.include kitcells.spice
{supplies()}VCTRL vctrl 0 PWL({' '.join(steps)})
Xreg vctrl vring ibreg vdd 0 reg
Xbias ibias ibcp ibreg ibpre vdd 0 bias
Xring vring {tie(band, 5)} {PHASES} vdd 0 ring
Xphbuf {PHASES} {PH} vdd 0 phbuf
{phase_loads(N_LOCK)}VREF refsrc 0 PULSE(0 {{vdd}} 0.5n 20p 20p 2n 4n)
RREF refsrc ref 50
Xrefbuf ref refo vdd 0 refbuf
.ic v(vring)={levels[0]:.4f}
{ring_kick(levels[0])}.option method=trap
.save v(ph0) v(vring) v(ref) v(refo)
.tran 1p {t:.4e} 0 {step:g}
.control
run
wrdata trim.dat v(ph0) v(vring) v(ref) v(refo)
echo RUN DONE
.endc
.end
"""


def frequency_trim(corner, band, trim, vctrl_guess, kv):
    """Finds the control voltage that puts the transistor ring at exactly N x f_ref."""
    folder = corner.folder / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(KIT, folder)
    delta = 0.01
    levels = [vctrl_guess - delta, vctrl_guess + delta]
    hold_s = 6e-9
    spice.run_stepped(lambda step: frequency_trim_deck(corner, band, trim, levels, hold_s, step),
                      folder, "trim", RING_STEPS)
    time, waves = spice.read_wrdata(folder / "trim.dat", ["ph0", "vring", "ref", "refo"])
    freqs, vrings = [], []
    for index in range(2):
        window = (time >= index * hold_s + 3e-9) & (time <= (index + 1) * hold_s - 60e-12)
        edges = measure.crossings(time[window], waves["ph0"][window], corner.vdd / 2, "rise")
        freqs.append(measure.mean_frequency(edges))
        vrings.append(float(np.mean(waves["vring"][window])))
    slope = (freqs[1] - freqs[0]) / (2 * delta)
    if slope <= 0:
        raise BenchError(f"frequency does not rise with vctrl ({slope:.3e} Hz/V)")
    vctrl = levels[0] + (F_TARGET_HZ - freqs[0]) / slope
    vring = vrings[0] + (vrings[1] - vrings[0]) * (vctrl - levels[0]) / (2 * delta)
    ref_edges = measure.crossings(time, waves["ref"], corner.vdd / 2, "rise")
    refo_edges = measure.crossings(time, waves["refo"], corner.vdd / 2, "rise")
    delay = float(np.mean(refo_edges[: len(ref_edges)] - ref_edges[: len(refo_edges)]))
    return vctrl, vring, slope, delay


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
{ring_kick(vring)}{detector_idle(corner, "xtop.")}
* the adder's dynamic nodes need a firmer shunt for the operating point at ss; 1 Gohm
* leaks 0.4 nA from vctrl, 0.07 ps of static phase error
.option method=trap rshunt=1e9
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
    folder = corner.folder / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(KIT, folder)

    # feedback timing with the reference held low, up to the first feedback edge after reset;
    # the whole deck loads the ring a little differently from the fitted decks, so its own
    # frequency sets vctrl (secant steps, at most four runs) and its own vring the start
    pre_stop = RSTB_RELEASE_S + 1.5 * N_LOCK / F_TARGET_HZ
    tried = []
    for attempt in range(4):
        _, step = spice.run_stepped(
            lambda step: transistor_deck(corner, band, trim, vctrl, vring, [], pre_stop,
                                         "whole transistor deck, reference held low", step),
            folder, "pre", WHOLE_STEPS)
        time, waves = spice.read_wrdata(folder / "tr.dat", ["refo", "fb", "ph0", "vctrl", "c1", "vring"])
        fbs = measure.crossings(time, waves["fb"], corner.vdd / 2, "rise")
        if len(fbs) < 1:
            raise BenchError(f"pre-run: no feedback edge in {pre_stop * 1e9:.1f} ns")
        settled = (time > SETTLED_S) & (time < fbs[0])
        frequency = measure.mean_frequency(
            measure.crossings(time[settled], waves["ph0"][settled], corner.vdd / 2, "rise"))
        error = frequency / F_TARGET_HZ - 1
        print(f"# pre-run {attempt}: vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz", file=sys.stderr)
        if abs(error) < FREQUENCY_TOLERANCE:
            break
        tried.append((vctrl, frequency))
        if len(tried) > 1:
            (v0, f0), (v1, f1) = tried[-2:]
            if f1 != f0 and v1 != v0:
                slope_hz_per_v = (f1 - f0) / (v1 - v0)
        vring = float(np.mean(waves["vring"][settled])) - error * F_TARGET_HZ / slope_hz_per_v
        vctrl -= error * F_TARGET_HZ / slope_hz_per_v
    else:
        raise BenchError(f"pre-run: the ring stayed {error * 1e6:.0f} ppm off after four runs")

    # the decks are equal up to the first reference edge, which is placed on the first
    # feedback edge less the settled offset; a later feedback edge would have held DN on
    refo_times = fbs[0] - offset_s + T_REF_S * np.arange(MAIN_CYCLES + 1)
    refo_times[STEP_CYCLE:] -= STEP_S
    ref_times = list(refo_times - refbuf_delay_s)
    stop = refo_times[-1] + T_REF_S / 2
    clock = CpuClock()
    # the main run must take the pre-run's step, or its feedback edges move
    spice.run(transistor_deck(corner, band, trim, vctrl, vring, ref_times, stop,
                              "whole transistor deck in lock, 10 ps reference step", step), folder, "main")
    cpu = clock.seconds()
    time, waves = spice.read_wrdata(folder / "tr.dat", ["refo", "fb", "ph0", "vctrl", "c1", "vring"])
    refs = measure.crossings(time, waves["refo"], corner.vdd / 2, "rise")
    fbs = measure.crossings(time, waves["fb"], corner.vdd / 2, "rise")
    ph0 = measure.crossings(time, waves["ph0"], corner.vdd / 2, "rise")
    ref_times_seen, errors = measure.phase_errors(refs, fbs)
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
        tr_cpu_s=cpu,
    ), (ref_times_seen, errors)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    results = {}

    clock = CpuClock()
    band, tried = choose_band(corner)
    level = vmid(corner)
    levels = level + np.array([-0.10, -0.05, 0.0, 0.05, 0.10])
    freqs, currents = ring_fit(corner, band, list(levels))
    f_poly = np.polyfit(levels, freqs, 2)
    i_poly = np.polyfit(levels, currents, 2)
    kv = np.polyval(np.polyder(f_poly), level)
    trim = trim_code(kv)
    results["fit_cpu_s"] = clock.seconds()
    print(f"# band {band}, Kv {kv / 1e9:.3f} GHz/V, trim {trim}, tried "
          + ", ".join(f"{b}:{f / 1e9:.3f}" for b, f in sorted(tried.items())), file=sys.stderr)

    clock = CpuClock()
    settle, _ = settling_run(corner, band, trim, f_poly, i_poly)
    results.update({k: v for k, v in settle.items() if k.endswith("_ps")})
    results["settle_cpu_s"] = clock.seconds()

    vctrl, vring, slope, refbuf_delay = frequency_trim(corner, band, trim, settle["vctrl_lock"], kv)
    transistor, _ = transistor_runs(corner, band, trim, vctrl, vring, slope, refbuf_delay, settle["offset_s"])
    results.update(transistor)

    results["leak_ps_n10"] = pump.leakage_ps(corner)

    spice.print_figures(results, "loop", corner)


if __name__ == "__main__":
    main()
