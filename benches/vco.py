import argparse
import sys
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ringphase.measure import crossings
from ringphase.spice import Corner, SimulationError, read_wrdata, record_cpu, run

BANDS = 32
PHASES = 8
STEP_MAX = 6e-12
STEP_RETRY = 3e-12
BAND_SETTLE = 1.0e-9
EDGE = 20e-12

# the phase buffers are the ring's load, and their own load (PHY inverter, divider input
# copy, mux input) stands as 2.5 fF a phase because it reaches the ring only through them
PHASE_LOAD = """Xphbuf p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd 0 phbuf
""" + "".join(f"Cph{k} ph{k} 0 {{2.5f*cfac}}\n" for k in range(8))

# bias with its two other outputs returned to vdd
BIAS = """Iref vdd ibias 20u
Rref vdd ibias 200k
Xbias ibias vdd ib vdd vdd 0 bias
"""

TOP_NETS = ["vctrl", "vring", "ib", "ibias"] + [f"band{b}" for b in range(5)] + [f"p{k}" for k in range(PHASES)]


def control_levels(corner):
    top = corner.vdd - 0.15
    vmid = (0.25 + top) / 2
    return [0.25, vmid - 0.05, vmid, vmid + 0.05, top]


def rough_frequency(band, level):
    """A low guess of the ring frequency, used only to size the measurement windows."""
    band0_ghz = np.interp(level, [0.20, 0.25, 0.325, 0.40, 0.475, 0.55, 0.60], [1.0, 2.9, 5.0, 6.5, 7.3, 7.7, 7.8])
    return 1e9 * band0_ghz / (1 + 0.1 * band)


def window(band, level):
    # cold slow corners run at a quarter of the typical speed at the bottom of the window
    slowest = 0.25 if level < 0.3 else 0.45
    return max(1.0e-9, 2.2 / (slowest * rough_frequency(band, level)))


def settle(step):
    return 1.5e-9 + 8e-9 * abs(step)


def schedule(bands, levels):
    """Bands in turn, the control levels walked up and down alternately so no band starts from a large step."""
    segments = []
    now = 0.4e-9
    previous = levels[0]
    for position, band in enumerate(bands):
        order = range(len(levels)) if position % 2 == 0 else range(len(levels) - 1, -1, -1)
        for count, index in enumerate(order):
            level = levels[index]
            if count == 0:
                wait = BAND_SETTLE if position else 1.0e-9
            else:
                wait = settle(level - previous)
            start = now + wait
            stop = start + window(band, level)
            segments.append(dict(band=band, index=index, level=level, change=now, start=start, stop=stop))
            now = stop
            previous = level
    return segments, now


def pwl(points):
    return "PWL(" + " ".join(f"{t:.5e} {v:.5g}" for t, v in points) + ")"


def tuning_deck(corner, segments, stop, step):
    vctrl = [(0.0, segments[0]["level"])]
    bits = {b: [(0.0, corner.vdd if segments[0]["band"] >> b & 1 else 0.0)] for b in range(5)}
    for previous, segment in zip(segments, segments[1:]):
        if segment["level"] != previous["level"]:
            vctrl += [(segment["change"], previous["level"]), (segment["change"] + EDGE, segment["level"])]
        if segment["band"] != previous["band"]:
            for b in range(5):
                old = corner.vdd if previous["band"] >> b & 1 else 0.0
                new = corner.vdd if segment["band"] >> b & 1 else 0.0
                bits[b] += [(segment["change"], old), (segment["change"] + EDGE, new)]
    start_high = " ".join(f"v(p{k})={segments[0]['level']:g}" for k in range(4))
    start_low = " ".join(f"v(p{k})=0" for k in range(4, 8))
    lines = [
        "vco tuning",
        corner.includes(),
        ".option method=trap",
        "Vsupply vdd 0 {vdd}",
        BIAS,
        f"Vfilter filter 0 {pwl(vctrl)}",
        "Rfilter filter vctrl {3k*rfac}",
    ]
    for b in range(5):
        lines.append(f"Vband{b} bit{b} 0 {pwl(bits[b])}")
        lines.append(f"Rband{b} bit{b} band{b} 50")
    lines += [
        "Xreg vctrl vring ib vdd 0 reg",
        "Xring vring band4 band3 band2 band1 band0 p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 ring",
    ]
    lines.append(PHASE_LOAD)
    lines += [f"Cw_{net} {net} 0 {{0.15f*wload*cfac}}" for net in TOP_NETS]
    # start the ring in its differential state so no time is spent on start-up
    lines.append(f".ic {start_high} {start_low}")
    lines += [
        ".control",
        f"tran 1p {stop:.5e} 0 {step:g}",
        "wrdata tuning.txt v(p0) v(p4) v(vring) v(vctrl)",
        "echo RUN DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_segments(path, segments):
    t, wave = read_wrdata(path, ["p0", "p4", "vring", "vctrl"])
    difference = wave["p0"] - wave["p4"]
    edges = crossings(t, difference, 0.0)
    results = []
    for segment in segments:
        inside = edges[(edges >= segment["start"]) & (edges <= segment["stop"])]
        if len(inside) < 2:
            raise SimulationError(f"band {segment['band']} at {segment['level']:.4f} V: {len(inside)} edges in its window")
        frequency = (len(inside) - 1) / (inside[-1] - inside[0])
        span = (t >= inside[0]) & (t <= inside[-1])
        vring = np.trapezoid(wave["vring"][span], t[span]) / (inside[-1] - inside[0])
        vctrl = np.trapezoid(wave["vctrl"][span], t[span]) / (inside[-1] - inside[0])
        results.append(dict(segment, f=frequency, vring=vring, vctrl=vctrl))
    return results


def run_half(corner, bands, name):
    levels = control_levels(corner)
    segments, stop = schedule(bands, levels)
    folder = corner.folder / name

    # ff at -40 C once lost its time step at 6 ps near the top of the window and ran at 4 ps,
    # so a collapsed step is retried once at a finer step instead of failing the bench
    try:
        run(tuning_deck(corner, segments, stop, STEP_MAX), folder, "tuning")
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"vco: {name} retried at {STEP_RETRY:g} s after a time-step collapse", file=sys.stderr)
        run(tuning_deck(corner, segments, stop, STEP_RETRY), folder, "tuning")
    return measure_segments(folder / "tuning.txt", segments)


def tuning(corner):
    halves = [list(range(0, BANDS // 2)), list(range(BANDS // 2, BANDS))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_half, corner, bands, f"vco_{i}") for i, bands in enumerate(halves)]
        results = [item for job in jobs for item in job.result()]

    levels = control_levels(corner)
    table = np.full((BANDS, len(levels)), np.nan)
    for item in results:
        table[item["band"], item["index"]] = item["f"]
    if np.isnan(table).any():
        raise SimulationError("some band and level were not measured")
    vring_error = max(abs(item["vring"] - item["vctrl"]) for item in results)

    low = table.min(axis=1)
    high = table.max(axis=1)
    kv_over_f = (table[:, 3] - table[:, 1]) / ((levels[3] - levels[1]) * table[:, 2])
    spans = (high >= 2.5e9) & (low <= 3.5e9)

    # band b+1 is the slower neighbour: overlap is its top above the bottom of band b
    overlaps = [
        (high[b + 1] - low[b]) / low[b] * 100
        for b in range(BANDS - 1)
        if spans[b] and spans[b + 1]
    ]
    if not overlaps:
        raise SimulationError("no two adjacent bands span 2.5 to 3.5 GHz")

    figures = {
        "f_min_ghz": low.min() / 1e9,
        "f_max_ghz": high.max() / 1e9,
        "overlap_min_pct": min(overlaps),
        "kv_over_f_max": kv_over_f.max(),
        "kv_over_f_min": kv_over_f.min(),
    }
    for band in range(BANDS):
        figures[f"kv_over_f_band{band:02d}"] = kv_over_f[band]
    figures["f_vmid_band00_ghz"] = table[0, 2] / 1e9
    figures[f"f_vmid_band{BANDS - 1}_ghz"] = table[BANDS - 1, 2] / 1e9
    figures["vring_err_mv_max"] = vring_error * 1e3
    return figures, table


def startup_deck(corner, vmid, stop):
    ramp = 1e-9
    lines = [
        "vco start-up",
        corner.includes(),
        ".option method=trap",
        f"Vsupply vdd 0 PWL(0 0 {ramp:g} {{vdd}})",
        BIAS,
        f"Vfilter filter 0 PWL(0 0 {ramp:g} {vmid:.4f})",
        "Rfilter filter vctrl {3k*rfac}",
        "Xreg vctrl vring ib vdd 0 reg",
        "Xring vring 0 0 0 0 0 p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 ring",
    ]
    lines.append(PHASE_LOAD)
    lines += [f"Cw_{net} {net} 0 {{0.15f*wload*cfac}}" for net in TOP_NETS if not net.startswith("band")]
    names = " ".join(f"v(p{k})" for k in range(PHASES))
    lines += [
        ".control",
        f"tran 1p {stop:g} 0 {STEP_MAX:g} uic",
        f"wrdata startup.txt {names} v(vring)",
        "echo RUN DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def startup(corner):
    vmid = control_levels(corner)[2]
    stop = 12e-9
    folder = corner.folder / "vco_startup"
    run(startup_deck(corner, vmid, stop), folder, "startup")
    names = [f"p{k}" for k in range(PHASES)] + ["vring"]
    t, wave = read_wrdata(folder / "startup.txt", names)
    supply = np.mean(wave["vring"][t > stop - 3e-9])

    # first full-swing cycle: a p0 rise that starts below 10 % and ends above 90 % of vring
    p0 = wave["p0"]
    rises = crossings(t, p0, 0.5 * supply)
    falls = crossings(t, p0, 0.5 * supply, edge="fall")
    first = None
    for rise in rises:
        before = falls[falls < rise]
        after = falls[falls > rise]
        if len(before) == 0 or len(after) == 0:
            continue
        low_part = (t > before[-1]) & (t < rise)
        high_part = (t > rise) & (t < after[0])
        if p0[low_part].min() < 0.1 * supply and p0[high_part].max() > 0.9 * supply:
            first = rise
            break

    # order and spacing over the last 3 ns
    ok = first is not None
    late = t > stop - 3e-9
    edges = [crossings(t[late], wave[f"p{k}"][late], 0.5 * supply) for k in range(PHASES)]
    if ok and all(len(e) >= 3 for e in edges):
        period = np.mean(np.diff(edges[0]))
        reference = edges[0][1]
        for k in range(1, PHASES):
            following = edges[k][edges[k] > reference]
            if len(following) == 0:
                ok = False
                break
            spacing = following[0] - reference
            if abs(spacing - k * period / PHASES) > 0.25 * period / PHASES:
                ok = False
    else:
        ok = False
    return ok, first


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
            ok, first = startup(corner)
            print(f"startup_ok = {int(ok)}")
            if first is None:
                print("no full-swing cycle seen", file=sys.stderr)
                return 1
            print(f"startup_first_cycle_ns = {first * 1e9:.3f}")
            return 0
        figures, table = tuning(corner)
    except SimulationError as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1

    np.savetxt(corner.folder / "vco_table.txt", table / 1e9, fmt="%.4f")
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"vco: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    record_cpu("vco", corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
