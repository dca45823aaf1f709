import argparse
import sys
from pathlib import Path

import numpy as np

from ringphase import tuning
from ringphase.measure import MeasurementError, crossings
from ringphase.spice import Corner, SimulationError, read_wrdata, record_cpu, run_stepped

BANDS = tuning.BANDS
PHASES = 8
WAVES = ["p0", "p4", "vring", "vctrl"]

# TIME STEP
# The phase buffers, not the ring, set the step. Their output edges take 4.7 ps
# (10-90 %) at ff and -40 C, and a longer step across one sends the Newton
# iteration of the BSIM-CMG devices, which have no voltage limiting, to tens of
# volts. When it ends in NaN every shorter retry starts from that NaN, so the run
# stops with "timestep too small". With regulator, ring and phase buffers a 6 ps
# trap step reads the frequency 2000 ppm low at 2.7 GHz and the error grows with
# (step x f)^2, so 4.5 ps reads about 1400 ppm low at 3 GHz.
STEP = 4.5e-12
# The restorers' assisted falling edge on x reaches 110 V/ns on band 0 near 9 GHz. There
# the probe run stalled at 4.5 ps at ss and -40 C, and at 4.5 and 3 ps at ff and -40 C
# (10 to 11 GHz), and held at 3 and 2 ps. The top level's run at ff and -40 C stalled in
# its first 20 ps at 4.5, 3 and 2 ps and held at 1 ps. A stalled run is run again whole
# at the next step.
RETRY_STEPS = (3e-12, 2e-12, 1e-12)

# window margins over the guessed period: half a period at the window ends,
# a whole period at the three Kv levels
END_WINDOW = 1.25
KV_WINDOW = 1.65

# the phase buffers are the ring's load, and their own load (PHY inverter, divider input
# copy, mux input) stands as 2.5 fF a phase because it reaches the ring only through them
PHASE_LOAD = """Xphbuf p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd 0 phbuf
""" + "".join(f"Cph{k} ph{k} 0 {{2.5f*cfac}}\n" for k in range(PHASES))

# bias with its two other outputs returned to vdd
BIAS = """Iref vdd ibias 20u
Rref vdd ibias 200k
Xbias ibias vdd ib vdd vdd 0 bias
"""

TOP_NETS = ["vctrl", "vring", "ib", "ibias"] + [f"band{b}" for b in range(5)] + [f"p{k}" for k in range(PHASES)]

BENCH = "\n".join(
    [
        BIAS,
        "Xreg vctrl vring ib vdd 0 reg",
        "Xring vring band4 band3 band2 band1 band0 p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 ring",
        PHASE_LOAD,
    ]
    + [f"Cw_{net} {net} 0 {{0.15f*wload*cfac}}" for net in TOP_NETS]
)


# PROBE WINDOWS

def rough_frequency(band, level):
    """A low guess of the ring frequency, used only to size the probe run's windows."""
    band0_ghz = np.interp(level, [0.20, 0.25, 0.325, 0.40, 0.475, 0.55, 0.60], [1.0, 2.9, 5.0, 6.5, 7.3, 7.7, 7.8])
    return 1e9 * band0_ghz / (1 + 0.1 * band)


def probe_window(band, level):
    # cold slow corners run at a quarter of the typical speed at the bottom of the window
    slowest = 0.25 if level < 0.3 else 0.45
    return max(0.5e-9, 1.2 / (slowest * rough_frequency(band, level)))


def probe_settle(step):
    return 0.8e-9 + 6e-9 * abs(step)


# RUNS

def run_tuning(corner, segments, stop, name):
    folder = corner.folder / name

    def make_deck(step):
        return tuning.deck(f"vco tuning {name}", corner.includes(), segments, stop, step, corner.vdd, BENCH)

    run_stepped(make_deck, folder, "tuning", (STEP,) + RETRY_STEPS)
    time, wave = read_wrdata(folder / "tuning.txt", WAVES)
    try:
        return tuning.measure_segments(time, wave, segments)
    except MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None


def probe(corner, levels):
    """The end bands at every level, to size the windows of the level runs."""
    segments, stop = tuning.walk_schedule([0, BANDS - 1], levels, probe_window, probe_settle)
    results = run_tuning(corner, segments, stop, "vco_probe")
    return {(item["band"], item["index"]): item["f"] for item in results}


def level_run(corner, levels, index, guess, bands):
    fine = index not in (0, len(levels) - 1)
    margin = KV_WINDOW if fine else END_WINDOW
    windows = {band: margin * tuning.period_guess(guess, band, index) for band in bands}
    segments, stop = tuning.level_schedule(bands, levels[index], index, windows, fine)
    return run_tuning(corner, segments, stop, f"vco_level{index}")


def sweep(corner):
    """Every band at the window's ends and vmid; the Kv levels on the bands that reach the range.

    Range and overlap need only the window's ends. Kv/f matters on the bands that calibration
    can choose, and the two side levels on the other bands took about a quarter of the
    simulated time.
    """
    levels = tuning.control_levels(corner.vdd)
    guess = probe(corner, levels)
    every = list(range(BANDS))
    results = []
    for index in (0, len(levels) - 1, 2):
        results += level_run(corner, levels, index, guess, every)
    table = np.full((BANDS, len(levels)), np.nan)
    for item in results:
        table[item["band"], item["index"]] = item["f"]
    if np.isnan(table[:, [0, 2, len(levels) - 1]]).any():
        raise SimulationError("some band was not measured at the window's ends or vmid")
    reach = [int(band) for band in np.flatnonzero(tuning.reaching(table[:, 0], table[:, -1]))]
    if not reach:
        raise SimulationError("no band reaches the output range")
    for index in (1, 3):
        for item in level_run(corner, levels, index, guess, reach):
            table[item["band"], item["index"]] = item["f"]
            results.append(item)
    try:
        found = tuning.band_figures(table, levels)
    except MeasurementError as error:
        raise SimulationError(str(error)) from None
    vring_error = max(abs(item["vring"] - item["vctrl"]) for item in results)

    kv_over_f = found["kv_over_f"]
    figures = {
        "f_min_ghz": found["f_min"] / 1e9,
        "f_max_ghz": found["f_max"] / 1e9,
        "overlap_min_pct": found["overlap_min_pct"],
        "kv_over_f_max": np.nanmax(kv_over_f),
        "kv_over_f_min": np.nanmin(kv_over_f),
    }
    for band in reach:
        figures[f"kv_over_f_band{band:02d}"] = kv_over_f[band]
    figures["f_vmid_band00_ghz"] = table[0, 2] / 1e9
    figures[f"f_vmid_band{BANDS - 1}_ghz"] = table[BANDS - 1, 2] / 1e9
    figures["vring_err_mv_max"] = vring_error * 1e3
    return figures, table


# POWER-ON

def startup_deck(corner, band, ramp, vmid, stop, step=STEP):
    def ramped(final):
        return f"PWL(0 0 {ramp:g} {final})"

    lines = [
        "vco power-on",
        corner.includes(),
        ".option method=trap",
        f"Vsupply vdd 0 {ramped('{vdd}')}",
        f"Iref vdd ibias {ramped('20u')}",
        "Rref vdd ibias 200k",
        "Xbias ibias vdd ib vdd vdd 0 bias",
        f"Vfilter filter 0 {ramped(f'{vmid:.4f}')}",
        "Rfilter filter vctrl {3k*rfac}",
    ]
    # the band register sits on vdd, so its outputs ramp with it
    for b in range(5):
        level = "{vdd}" if band >> b & 1 else "0"
        lines.append(f"Vband{b} bit{b} 0 {ramped(level)}")
        lines.append(f"Rband{b} bit{b} band{b} 50")
    lines += [
        "Xreg vctrl vring ib vdd 0 reg",
        "Xring vring band4 band3 band2 band1 band0 p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 ring",
        PHASE_LOAD,
    ]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wload*cfac}}" for net in TOP_NETS]
    names = " ".join(f"v(p{k})" for k in range(PHASES))
    lines += [
        ".control",
        f"tran 1p {stop:g} 0 {step:g} uic",
        f"wrdata startup.txt {names} v(vring)",
        "echo RUN DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_full_cycle(t, p0, supply):
    """The first p0 rise that starts below 10 % of vring and ends above 90 %."""
    rises = crossings(t, p0, 0.5 * supply)
    falls = crossings(t, p0, 0.5 * supply, edge="fall")
    for rise in rises:
        before = falls[falls < rise]
        after = falls[falls > rise]
        if len(before) == 0 or len(after) == 0:
            continue
        low_part = (t > before[-1]) & (t < rise)
        high_part = (t > rise) & (t < after[0])
        if p0[low_part].min() < 0.1 * supply and p0[high_part].max() > 0.9 * supply:
            return rise
    return None


def phases_in_order(t, wave, supply, span):
    """Every phase rises k/8 of a period after p0, within a quarter of a phase step."""
    late = t > t[-1] - span
    edges = [crossings(t[late], wave[f"p{k}"][late], 0.5 * supply) for k in range(PHASES)]
    if any(len(e) < 3 for e in edges):
        return False
    period = np.mean(np.diff(edges[0]))
    reference = edges[0][1]
    for k in range(1, PHASES):
        following = edges[k][edges[k] > reference]
        if len(following) == 0:
            return False
        if abs(following[0] - reference - k * period / PHASES) > 0.25 * period / PHASES:
            return False
    return True


def startup_case(corner, band, ramp):
    vmid = tuning.control_levels(corner.vdd)[2]
    stop = ramp + 12e-9
    folder = corner.folder / f"vco_startup_band{band:02d}_ramp{ramp * 1e9:g}ns"
    # at ff and -40 C band 0 stalled at 4.5 ps 1.8 ns into a 1 ns ramp, and held at 3 ps
    run_stepped(lambda step: startup_deck(corner, band, ramp, vmid, stop, step), folder, "startup",
                (STEP,) + RETRY_STEPS)
    names = [f"p{k}" for k in range(PHASES)] + ["vring"]
    t, wave = read_wrdata(folder / "startup.txt", names)
    supply = np.mean(wave["vring"][t > stop - 3e-9])
    first = first_full_cycle(t, wave["p0"], supply)
    ok = first is not None and phases_in_order(t, wave, supply, 3e-9)
    return ok, first


def startup(corner):
    figures = {}
    for band in (0, BANDS - 1):
        for ramp in (1e-9, 50e-9):
            ok, first = startup_case(corner, band, ramp)
            case = f"band{band:02d}_ramp{ramp * 1e9:g}ns"
            figures[f"startup_ok_{case}"] = float(ok)
            # no full-swing cycle is printed as NaN, which fails the bench
            figures[f"startup_first_cycle_ns_{case}"] = np.nan if first is None else first * 1e9
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--startup", action="store_true")
    parser.add_argument("--folder")
    args = parser.parse_args()

    overrides = {} if args.folder is None else {"folder": Path(args.folder).resolve()}
    if args.startup:
        corner = Corner("ff", temp=-40, **overrides)
    elif args.corner:
        if args.temp is not None:
            overrides["temp"] = args.temp
        corner = Corner(args.corner, **overrides)
    else:
        corner = Corner()

    try:
        if args.startup:
            figures = startup(corner)
            table = None
        else:
            figures, table = sweep(corner)
    except SimulationError as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1

    if table is not None:
        np.savetxt(corner.folder / "vco_table.txt", table / 1e9, fmt="%.4f")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    record_cpu("vco-startup" if args.startup else "vco", corner)
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        print(f"vco: {', '.join(bad)} could not be measured", file=sys.stderr)
        return 1
    if args.startup and not all(value == 1.0 for name, value in figures.items() if name.startswith("startup_ok")):
        print("vco: a power-on case did not start in order", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
