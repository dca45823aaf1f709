"""Pump bench: leakage, matching, currents, reset pulse, dead zone and preset levels at one corner."""

import argparse
import re
import sys

import numpy as np

from ringphase import measure, spice

T_REF_S = 4e-9
EDGE_S = 20e-12
SOURCE_OHM = 50
N_LOW = 10
N_HIGH = 14
TRIM_2UA = 10
WINDOW_POINTS = 7
PHASE_STEPS_PS = [0.5, 1.0, 2.0, 5.0]
WARM_S = 700e-12
EDGE_AT_S = 800e-12
EDGE_RUN_S = 1.45e-9
PRESET_CODES = {"lo": (0, 1), "mid": (1, 0), "hi": (1, 1), "code00": (0, 0)}


class BenchError(RuntimeError):
    pass


# CODES AND LEVELS

def tie(value, width):
    return " ".join("vdd" if (value >> i) & 1 else "0" for i in reversed(range(width)))


def window(corner):
    return 0.25, corner.vdd - 0.15


def vmid(corner):
    low, high = window(corner)
    return (low + high) / 2


def window_levels(corner):
    low, high = window(corner)
    return list(np.linspace(low, high, WINDOW_POINTS))


def has_regulator(corner):
    return re.search(r"^\s*\.subckt\s+reg\s", corner.netlist.read_text(), re.M | re.I) is not None


# DECK PARTS

def simulate(deck, name, corner):
    """Run a deck, and once more with KLU if the operating point fails.

    Near -40 C the subthreshold currents are so small that the default sparse solver can
    fail on the operating point where KLU succeeds, and the reverse also happens.
    """
    try:
        return spice.run(deck, corner.folder / "cp", name)
    except spice.SimulationError as first:
        if "op" not in str(first).lower():
            raise
        retry = deck.replace(".option method=trap\n", ".option method=trap klu\n")
        return spice.run(retry, corner.folder / "cp", name + "_klu")


def wire(nets, tag):
    return "".join(f"Cw_{tag}_{net} {tag}{net} 0 {{0.15f*wload*cfac}}\n" for net in nets)


def stage(corner, tag, icp, trim, vpre="0", ref="0", fb="0", sel="0 0"):
    """Reference buffer, detector, pump, filter, preset, bias (and regulator if present), nets prefixed by tag."""
    t = tag
    text = (
        f"Iref_{t} vdd {t}ibias 20u\n"
        f"Rpar_{t} vdd {t}ibias 200k\n"
        f"Xbias_{t} {t}ibias {t}ibcp {t}ibreg {t}ibpre vdd 0 bias\n"
        f"Rref_{t} {ref} {t}ref {SOURCE_OHM}\n"
        f"Xrefbuf_{t} {t}ref {t}refo vdd 0 refbuf\n"
        f"Rfb_{t} {fb} {t}fb {SOURCE_OHM}\n"
        f"Xpfd_{t} {t}refo {t}fb {t}up {t}upb {t}dn {t}dnb vdd 0 pfd\n"
        f"Xcp_{t} {t}up {t}upb {t}dn {t}dnb {t}vctrl {t}ibcp {tie(icp, 4)} {tie(trim, 4)} "
        f"{t}vset {vpre} vdd 0 cp\n"
        f"Xlpf_{t} {t}vctrl vdd 0 lpf\n"
        f"Xpreset_{t} {sel} {t}ibpre {t}vset vdd 0 preset\n"
    )
    nets = ["ref", "refo", "fb", "up", "upb", "dn", "dnb", "vctrl", "vset", "ibcp", "ibpre", "ibreg"]
    if has_regulator(corner):
        # the ring stands as a resistor of about its supply current
        text += f"Xreg_{t} {t}vctrl {t}vring {t}ibreg vdd 0 reg\nRring_{t} {t}vring 0 1k\n"
        nets.append("vring")
    else:
        text += f"Rreg_{t} vdd {t}ibreg 1k\n"
    return text + wire(nets, t)


def edge_source(name, node, vdd, rises, falls):
    """PWL source with 20 ps edges at the given times (s)."""
    points = [(0.0, 0.0)]
    for time, level in sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(time, vdd - level), (time + EDGE_S, level)]
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")\n"


def head(corner, title):
    return (
        f"* {title}\n{corner.includes()}"
        f"Vdd vdd 0 {corner.vdd:g}\n"
        ".option method=trap\n"
    )


# PUMP CURRENTS AND LEAKAGE

STATES = {"i": (0, 0), "u": (1, 0), "d": (0, 1)}


def currents_deck(corner, icp, trim, levels, tag):
    """One copy with vctrl forced, stepped through the levels, idle (i), UP held (u) or DN held (d).

    The detector's operating point can sit anywhere, so an aligned edge pair first resets
    it, and the copy's own edge then sets its state. Each state runs as its own deck because
    the operating point of three copies together does not converge at -40 C.
    """
    vdd = corner.vdd
    up, dn = STATES[tag]
    warm = ([100e-12], [300e-12])
    text = head(corner, f"pump currents icp={icp} trim={trim} state={tag}")
    text += edge_source(f"Vr_{tag}", f"{tag}rsrc", vdd, warm[0] + [400e-12] * up, warm[1])
    text += edge_source(f"Vf_{tag}", f"{tag}fsrc", vdd, warm[0] + [400e-12] * dn, warm[1])
    text += stage(corner, tag, icp, trim, ref=f"{tag}rsrc", fb=f"{tag}fsrc")
    text += f"Vc_{tag} {tag}vctrl 0 {levels[0]:g}\n"
    text += ".control\n"
    for k, level in enumerate(levels):
        text += f"alter Vc_{tag} dc = {level:g}\n"
        text += "tran 5p 2n 0 5p\n"
        text += f"meas tran c_{tag}_{k} avg i(Vc_{tag}) from=1.5n to=2n\n"
        text += f"meas tran s_{tag}_{k} find v({tag}up) at=2n\n"
        text += f"meas tran r_{tag}_{k} find v({tag}dn) at=2n\n"
    text += "echo RUN DONE\n.endc\n.end\n"
    return text


def pump_currents(corner, icp, trim, levels, name):
    values = {}
    for tag in STATES:
        log = simulate(currents_deck(corner, icp, trim, levels, tag), f"{name}_{tag}", corner)
        values.update(spice.measures(log))
    half = corner.vdd / 2
    rows = []
    for k, level in enumerate(levels):
        try:
            idle, up, dn = (values[f"c_{tag}_{k}"] for tag in STATES)
            states = [values[f"{s}_{tag}_{k}"] > half for tag in STATES for s in "sr"]
        except KeyError as missing:
            raise BenchError(f"{name}: no measure {missing}") from None
        if states != [False, False, True, False, False, True]:
            raise BenchError(f"{name}: detector not in the intended state at vctrl = {level:g}")
        # current into the forcing source is charge delivered to vctrl, so DN shows as negative
        rows.append(dict(vctrl=level, idle=idle, up=up - idle, dn=-(dn - idle)))
    return rows


# EDGES

def edges_deck(corner, shifts_s):
    """One copy, vctrl forced at vmid, fb edge moved against the reference edge once a run."""
    text = head(corner, "detector edges")
    pulse = f"PULSE(0 {corner.vdd:g} {EDGE_AT_S - WARM_S:g} {EDGE_S:g} {EDGE_S:g} {WARM_S / 2:g} {WARM_S:g})"
    text += f"Vrefsrc refsrc 0 {pulse}\nVfbsrc fbsrc 0 {pulse}\n"
    text += stage(corner, "e", N_LOW, TRIM_2UA, ref="refsrc", fb="fbsrc")
    text += f"Vc_e evctrl 0 {vmid(corner):g}\n"
    half = corner.vdd / 2
    text += ".control\n"
    for k, shift in enumerate(shifts_s):
        delay = EDGE_AT_S + shift
        text += f"alter @Vfbsrc[pulse] = [ 0 {corner.vdd:g} {delay - WARM_S:g} {EDGE_S:g} {EDGE_S:g} {WARM_S / 2:g} {WARM_S:g} ]\n"
        text += f"tran 1p {EDGE_RUN_S:g} 0 1p\n"
        text += f"meas tran q_{k} integ i(Vc_e) from={EDGE_AT_S - 100e-12:g} to={EDGE_RUN_S:g}\n"
        text += f"meas tran tref_{k} when v(eref)={half:g} rise=2\n"
        text += f"meas tran trefo_{k} when v(erefo)={half:g} rise=2\n"
        text += f"meas tran tfb_{k} when v(efb)={half:g} rise=2\n"
        text += f"wrdata edges_{k}.txt v(eup) v(edn)\n"
    text += "echo RUN DONE\n.endc\n.end\n"
    return text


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


# PRESET

def preset_deck(corner):
    text = head(corner, "preset levels")
    text += "Vsel1 sel1 0 0\nVsel0 sel0 0 0\n"
    text += stage(corner, "p", N_LOW, TRIM_2UA, vpre="vdd", sel="sel1 sel0")
    text += ".control\n"
    for name, (bit1, bit0) in PRESET_CODES.items():
        text += f"alter Vsel1 dc = {bit1 * corner.vdd:g}\nalter Vsel0 dc = {bit0 * corner.vdd:g}\nop\n"
        text += f"let preset_{name} = v(pvctrl)\nprint preset_{name}\n"
    text += "echo RUN DONE\n.endc\n.end\n"
    return text


def preset_levels(corner):
    values = spice.measures(simulate(preset_deck(corner), "preset", corner))
    try:
        return {name: values[f"preset_{name}"] for name in PRESET_CODES}
    except KeyError as missing:
        raise BenchError(f"preset: no level {missing}") from None


# FIGURES

def leakage_figures(corner):
    """Idle leakage into vctrl at the window ends and vmid, as ps of static phase error at N = 10."""
    low, high = window(corner)
    rows = pump_currents(corner, N_LOW, TRIM_2UA, [low, vmid(corner), high], "leakage")
    figures = {}
    for label, row in zip(("low", "mid", "high"), rows):
        icp = (row["up"] + row["dn"]) / 2
        figures[f"leak_ps_n10_{label}"] = abs(T_REF_S * row["idle"] / icp) * 1e12
    return figures


def leakage_ps(corner):
    """Worst of the three idle leakage figures, for the loop bench."""
    if isinstance(corner, str):
        corner = spice.Corner(corner)
    return max(leakage_figures(corner).values())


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
    for trim in (0, 15):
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
    parser = argparse.ArgumentParser(description=__doc__)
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
