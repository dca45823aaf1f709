import argparse
import sys
import time
from pathlib import Path

import numpy as np

import fa_model_case
from ringphase import flying_adder, measure
from ringphase.study import StudyError, git, table

F_RING = 3.0e9
CASE = Path("tests/cases/fa_model_ss.json")
DOCUMENT = Path("doc/fa_dither.md")
PLOT = Path("doc/plots/fa_dither_spectra.png")
EDGES = flying_adder.SEGMENTS * flying_adder.SEGMENT_EDGES
DITHERED = [(mode, bits) for mode in ("phase", "frequency") for bits in (1, 2, 3)]
SETTINGS = [("none", 0)] + DITHERED
PLOT_CODES = (44, 41)
# a spur that stands less than this over the floor in its bandwidth is the floor's own peak
FLOOR_PEAK_DB = 8.0
# files whose changes would change the figures
INPUTS = ("model", "benches/fa_dither.py", "benches/fa_model_case.py", str(CASE))
PLOT_BINS = 8
# the window's leakage between the lines of a spectrum without noise reads under this
LINES_ONLY_DBC_HZ = -150.0
# the Blackman-Harris window's sidelobes reach -92 dB, so a bin under this is no spur
NO_SPUR_DBC = -85.0


# FIGURES

def offsets_from(case_path):
    case = fa_model_case.read_case(case_path)
    if np.any(np.isnan(case["offsets_s"])):
        raise StudyError(f"{case_path}: a phase has no measured offset")
    return case


def study(offsets, codes=flying_adder.CODES, edges=EDGES, segment_edges=flying_adder.SEGMENT_EDGES):
    """Every code at every setting on the measured offsets, and undithered on ideal phases.

    Frequency dither must give the figures of phase dither to the last bit, because the
    accumulator then holds x + r[k].
    """
    rows = {}
    for w in codes:
        row = {"ideal": flying_adder.figures(w, F_RING, edges, segment_edges=segment_edges)}
        for mode, bits in SETTINGS:
            row[(mode, bits)] = flying_adder.figures(w, F_RING, edges, offsets, mode, bits,
                                                     segment_edges=segment_edges)
        if abs(row["ideal"]["tie_steps"] - measure.inherent_tie_pp(w)) > 1e-9:
            raise StudyError(f"w = {w}: the ideal adder's TIE is not the grid's (8 - gcd(w, 8)) / 8 of a step")
        for bits in (1, 2, 3):
            phase, frequency = row[("phase", bits)], row[("frequency", bits)]
            if any(phase[key] != frequency[key] for key in phase if key != "mode"):
                raise StudyError(f"w = {w}, {bits} bits: frequency dither does not give phase dither's figures")
        rows[w] = row
    return rows


def allowed(figures):
    return figures["shortest_turn"] >= 5 and figures["longest_turn"] <= 8


# PAGE

def spur_text(figures):
    if figures["spur_dbc"] < NO_SPUR_DBC:
        return "-"
    text = f"{figures['spur_dbc']:.1f} ({figures['spur_hz'] / 1e9:.3f})"
    return text + " *" if figures["spur_over_floor_db"] < FLOOR_PEAK_DB else text


def floor_text(figures):
    return "-" if figures["floor_dbc_hz"] < LINES_ONLY_DBC_HZ else f"{figures['floor_dbc_hz']:.1f}"


def settings_header(first):
    return ["w", first, "none"] + [f"{bits} bit{'s' if bits > 1 else ''}" for bits in (1, 2, 3)]


def code_rows(rows, cell, ideal=True):
    lines = []
    for w, row in rows.items():
        cells = [str(w)] + ([cell(row["ideal"])] if ideal else [])
        cells += [cell(row[("none", 0)])] + [cell(row[("phase", bits)]) for bits in (1, 2, 3)]
        lines.append(cells)
    return lines


def codes_text(codes, every=tuple(flying_adder.CODES)):
    """Codes as runs, or as the multiples of 2, 4 or 8 among every code when they are exactly those."""
    if not codes:
        return "no code"
    for divisor, name in ((8, "40, 48 and 56"), (4, "every w divisible by 4"), (2, "every even w")):
        if list(codes) == [w for w in every if w % divisor == 0]:
            return name
    runs, start = [], codes[0]
    for previous, code in zip(codes, codes[1:] + [None]):
        if code != previous + 1:
            runs.append(f"{start}" if start == previous else f"{start} to {previous}")
            start = code
    return ", ".join(runs)


def summary(rows):
    """The figures the decision quotes, taken from the rows."""
    odd = [w for w in rows if w % 2]
    gain = {bits: [rows[w][("none", 0)]["spur_dbc"] - rows[w][("phase", bits)]["spur_dbc"] for w in odd]
            for bits in (1, 2, 3)}
    tie = {bits: max(rows[w][("phase", bits) if bits else ("none", 0)]["tie_steps"] for w in rows)
           for bits in (0, 1, 2, 3)}
    legal = {bits: [w for w in rows if allowed(rows[w][("phase", bits)])] for bits in (1, 2, 3)}
    within = {bits: [w for w in rows if rows[w][("phase", bits)]["tie_steps"] < 1] for bits in (1, 2, 3)}
    floors = [rows[w][("phase", bits)]["floor_dbc_hz"] for w in rows for bits in (1, 2, 3)
              if rows[w][("phase", bits)]["floor_dbc_hz"] >= LINES_ONLY_DBC_HZ]
    return dict(gain=gain, tie=tie, legal=legal, within=within, floors=(min(floors), max(floors)))


def page(rows, case, commit, changed, cpu_s):
    resolution = [row[("phase", 3)]["resolution_hz"] for row in rows.values()]
    undithered_floor = max(row[key]["floor_dbc_hz"] for row in rows.values() for key in ("ideal", ("none", 0)))
    if undithered_floor >= LINES_ONLY_DBC_HZ:
        raise StudyError(f"an undithered spectrum has a floor of {undithered_floor:.1f} dBc/Hz, not lines alone")
    figures = summary(rows)
    bench = fa_model_case.compare(case)
    changes = f", with uncommitted changes to {', '.join(changed)}" if changed else ""
    spur = lambda w, key: rows[w][key]["spur_dbc"]
    lines = [
        "Generated by benches/fa_dither.py, so edits here are lost. Regenerate with `make fa-dither`.",
        "",
        "# Flying adder with dither, on the model",
        "",
        "The flying adder's edges fall on the eight-phase grid, so fa_out repeats with the accumulator's "
        "pattern and carries spurs at multiples of the pattern's rate. Dither breaks the pattern "
        "(Sotiriadis and Galanopoulos, Sections V-A and V-C). We model two ways of adding it:",
        "",
        "- phase dither, in which r[k], uniform over the low one, two or three bits, is added to x before "
        "x[5:3] picks the phase,",
        "- first-order shaped frequency dither, in which the accumulator adds w + r[k] - r[k-1] each pick, "
        "with the difference's register cleared by reset as the accumulator is.",
        "",
        "The accumulator of the second then holds x + r[k], so both pick the same phases, and this page "
        "gives their figures once. The generator computes both and stops if any figure differs. r comes "
        f"from a {flying_adder.LFSR_LENGTH}-bit Fibonacci LFSR of x^17 + x^3 + 1 (maximal length, "
        f"2^17 - 1 states), which leaps three bits a pick, so three xor gates of state bits 0 to 5 make the "
        "new bits. The one, two or three bits that leave the register are r[k].",
        "",
        f"Run: model (`ringphase.flying_adder`) on commit {commit or 'unknown'}{changes}, {CPU_TEXT.format(cpu_s / 60)}. "
        f"The ring runs at {F_RING / 1e9:.1f} GHz (D = {1e12 / (8 * F_RING):.2f} ps) with the phase offsets "
        f"that the fa bench measured at s at ss, w = {case['w']} and mismatch seed {case['seed']} "
        f"({case['run']}, case file `{CASE}`). The LFSR starts from {flying_adder.LFSR_SEED:#x}, and every "
        f"setting runs {EDGES} edges from x = 0.",
        "",
        "## The model against the transistor adder",
        "",
        f"On the offsets and from the accumulator value of that run's window, the undithered model makes "
        f"{bench['matched']} of its {bench['picks']} picks alike and reads a TIE of {bench['tie_pp'] * 1e12:.2f} ps "
        f"against fa_tie's {case['tie_pp_s'] * 1e12:.2f} ps ({bench['difference'] * 1e12:+.2f} ps). The grid "
        f"alone gives {1e12 / (16 * case['f_ring']):.2f} ps at w = {case['w']}. The offsets are each phase's mean "
        "lateness at s, so the model leaves out the toggle flop's rise and fall delays, the ring's period moving "
        "within the window and the spread of one phase's lateness from pick to pick. pytest holds the picks "
        "and the 2 ps on the committed case.",
        "",
        "## Method",
        "",
        "- The TIE is taken as the fa bench takes fa_tie: every rising and falling edge against "
        "t0 + k / (2 f_av), f_av = f_ring x 32 / w, peak to peak, in phase steps D. On ideal phases the "
        "undithered TIE is the grid's (8 - gcd(w, 8)) / 8 of D at every w, which is what "
        "`measure.inherent_tie_pp` gives and the fa sweep subtracts for the adder's own share. The generator "
        "stops if it is not.",
        "- fa_out is a +-1 square wave. Its spectrum is the average of "
        f"{flying_adder.SEGMENTS} Blackman-Harris windowed segments of {flying_adder.SEGMENT_EDGES} edges, "
        f"with a noise bandwidth of {min(resolution) / 1e6:.2f} to {max(resolution) / 1e6:.2f} MHz. Spurs and "
        "the floor are read from DC to the second harmonic, both left out, and outside the carrier, each "
        f"with {flying_adder.GUARD_BINS} bins of the window's lobe.",
        "- The largest spur is the largest bin against the carrier, with its frequency in GHz. A spur that "
        f"stands less than {FLOOR_PEAK_DB:g} dB over the floor in that bandwidth is the floor's own peak and "
        f"is marked *. A bin under {NO_SPUR_DBC:g} dBc is the window's own sidelobe, and the spur is given as -.",
        "- The floor is the median density over the same band. An undithered fa_out has lines alone, and so "
        "has a dither that never carries into x[5:3], so their floor is given as - (the window's leakage "
        f"between the lines reads under {LINES_ONLY_DBC_HZ:g} dBc/Hz).",
        "- A turn is the number of phase steps between two picks. The mux makes 5 to 8: at 4, the new phase "
        "rises as the old one falls, so s has no low time for the select register, and 9 reads as 1.",
        "",
        "## Largest spur (dBc, at GHz)",
        "",
        "The first column is the undithered adder on ideal phases, and the others are on the measured offsets. "
        "Each dithered column stands for phase and frequency dither alike, here and below.",
        "",
        table(settings_header("ideal phases, none"), code_rows(rows, spur_text)),
        "",
        "## Floor (dBc/Hz)",
        "",
        table(["w", "none", "1 bit", "2 bits", "3 bits"], code_rows(rows, floor_text, ideal=False)),
        "",
        "## TIE (D)",
        "",
        table(settings_header("ideal phases, none"), code_rows(rows, lambda f: f"{f['tie_steps']:.3f}")),
        "",
        "## Shortest fa_out period (ps) and turns (steps)",
        "",
        "The controller's clock must close timing on the shortest period, rising edge to rising edge.",
        "",
        table(["w", "none", "1 bit", "2 bits", "3 bits"],
              code_rows(rows, lambda f: f"{f['shortest_period'] * 1e12:.1f} ({f['shortest_turn']} to "
                                        f"{f['longest_turn']})", ideal=False)),
        "",
        "## Spectra",
        "",
        f"![fa_out at w = {PLOT_CODES[0]} and {PLOT_CODES[1]}, without and with each dither](plots/{PLOT.name})",
        "",
        f"The plot gives the power in each bin against the carrier, the largest of every {PLOT_BINS} bins. "
        f"At w = 44 the ideal fa_out is a square wave of period 11 D with no spur below the second harmonic, "
        f"and the lines of the undithered trace ({spur(44, ('none', 0)):.1f} dBc at most) come from the phase "
        f"offsets. At w = 41 the grid alone gives lines every 8/41 of f_ring, and the offsets add weaker ones "
        "between them at multiples of f_ring / 41.",
        "",
    ]
    lines += decision(rows, figures)
    return "\n".join(lines) + "\n"


CPU_TEXT = "{:.1f} CPU-minutes for the whole page"


def decision(rows, figures):
    gain, tie, legal, within = figures["gain"], figures["tie"], figures["legal"], figures["within"]
    low, high = figures["floors"]
    return [
        "## Decision on a circuit mode",
        "",
        "We do not build a dithered mode. What one would need and what it would give:",
        "",
        "- Where the dither enters. The select is one-hot and is turned one pick ahead by w[5:3] and the "
        "low accumulator's carry, so both dithers are the same circuit: the low accumulator adds "
        "w[2:0] + r[k] - r[k-1] in place of w[2:0]. That 3-bit add is built for w held, with w[2:0] as static "
        "switches, and settles 71.4 ps before the edge of sck at ss with doubled wire loads and the ring at "
        "3.5 GHz (fa bench). A dither that changes every pick takes the static switches away. The LFSR runs "
        "ahead, so w[2:0] + r[k+1] - r[k] can be added and registered one pick early, and the add then sees "
        "two flop outputs. The carry becomes signed (-1 to +2), so the next-pick network needs four turns a "
        "line in place of two.",
        "- Turns. The mux makes turns of 5 to 8 steps. Codes whose turns stay there: "
        f"{codes_text(legal[1])} with one bit, {codes_text(legal[2])} with two and {codes_text(legal[3])} "
        "with three. The others must be refused in the dithered mode, because a turn of 4 leaves s no low "
        "time and a turn of 9 reads as a turn of 1, a whole period early.",
        "- LFSR timing at 3.5 GHz at ss. Its 17 flops run on sck and shift by three a pick, with one xor gate "
        "before three of them, so each path is a flop and at most one gate. The shortest allowed turn is "
        "5 steps, 178 ps at the 3.51 GHz that the fa bench's tuning sets at ss. In the kit's Liberty at its "
        "slow corner (0.63 V, 100 C), DFFHQNx1 takes 78 to 96 ps from clock to QN at 10 to 20 ps of slew and "
        "1.4 to 2.9 fF, XOR2xp5 30 to 46 ps at 0.7 to 1.4 fF, and the setup is up to 19 ps, which leaves 17 "
        "to 56 ps of the 178 ps. Its least low clock pulse (32 to 35 ps) is close to the 39.2 ps that s stays "
        "low at 3.5 GHz at ss, so kit flops are not a safe choice. The adder's own TSPC flops moved their "
        "first input 57.0 ps after sck through one gate at ss with doubled wire loads (fa bench), so an LFSR "
        "of them would settle about 120 ps before the next edge. Its flop-to-flop shifts have no gate between "
        "TSPC stages, whose hold has not been measured.",
        "- Power. Each LFSR flop clocks once a pick, 2 f_av (3.0 to 4.8 GHz, 4.36 GHz at w = 44). The kit's "
        "Liberty gives about 0.5 fJ a clock cycle inside a flop whose output holds and 0.9 fJ inside one "
        "that toggles. Half of them toggle, so 17 flops take 17 x 0.7 fJ x 4.36 GHz = 52 uW at w = 44. Their "
        "outputs (about 0.75 fF each with the wire, half of them toggling) and clock pins (about 0.5 fF each) "
        "add about 11 and 15 uW at 0.63 V, about 78 uW in all, or 95 uW scaled by the square of the supply to "
        "0.7 V. The mode would add about 0.1 mW, nearly twice the whole adder's 55.2 uW at tt (power bench), "
        "against the IP's 1.65 mW and the specification's 24 mW.",
        "- Control. A 2-bit field beside w in the W register (0 for none, 1 to 3 for the bits), applied "
        "only while the adder is held in reset, as w is, and refused with a flag for a code whose turns "
        "leave 5 to 8.",
        "",
        "What it gives, on the measured offsets:",
        "",
        f"- At odd w, where the grid's spurs are largest, one bit lowers the largest spur by "
        f"{min(gain[1]):.1f} to {max(gain[1]):.1f} dB, two bits by {min(gain[2]):.1f} to {max(gain[2]):.1f} dB "
        f"and three bits by {min(gain[3]):.1f} to {max(gain[3]):.1f} dB. The floor rises to between "
        f"{low:.1f} and {high:.1f} dBc/Hz.",
        f"- The TIE grows from {tie[0]:.3f} D at most to {tie[1]:.3f}, {tie[2]:.3f} and {tie[3]:.3f} D with "
        "one, two and three bits. The specification puts every edge within one phase step of the ideal "
        f"train, which holds with one bit at {codes_text(within[1])}, with two at {codes_text(within[2])} "
        f"and with three at {codes_text(within[3])}. The shortest period shrinks by up to a step too.",
        "- w = 40, 48 and 56 keep x[2:0] at 0, so phase dither of up to three bits never carries and leaves "
        "their square wave as it is.",
        "",
        "The spur reduction is not worth the TIE for a controller's clock. Only three bits lower the grid's "
        f"spurs by more than a few dB, and they take the TIE to {tie[3]:.2f} steps, outside the "
        "specification's one step, shorten the period the controller must close timing on, and rule out "
        f"{len(rows) - len(legal[3])} of the {len(rows)} codes. The dithered adder "
        "stays a mode of the model with its own figures on this page, and the undithered rows never judge "
        "it.",
    ]


# PLOT

def plot(offsets, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharey=True)
    for row, w in zip(axes, PLOT_CODES):
        f_av = measure.flying_adder_frequency(F_RING, w)
        for axis, mode in zip(row, ("phase", "frequency")):
            for bits in (0, 1, 2, 3):
                setting = ("none", 0) if bits == 0 else (mode, bits)
                edges = flying_adder.adder_edges(w, F_RING, EDGES, offsets, *setting)
                spec = flying_adder.spectrum(edges, 2 * f_av)
                relative = spec.line / flying_adder.carrier(spec, f_av)
                count = relative.size // PLOT_BINS * PLOT_BINS
                peaks = relative[:count].reshape(-1, PLOT_BINS).max(axis=1)
                frequency = spec.frequency[:count:PLOT_BINS] / 1e9
                label = "none" if bits == 0 else f"{bits} bit{'s' if bits > 1 else ''}"
                axis.plot(frequency, 10 * np.log10(np.maximum(peaks, 1e-15)), linewidth=0.5, label=label)
            axis.set_title(f"w = {w}, {mode} dither", fontsize=9)
            axis.set_xlim(0, 2 * f_av / 1e9)
            axis.set_ylim(-110, 5)
            axis.grid(linewidth=0.3)
    for axis in axes[:, 0]:
        axis.set_ylabel("dBc in a bin")
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")
    axes[0, 0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="fa_dither")
    parser.add_argument("--case", default=str(CASE))
    parser.add_argument("--out", default=str(DOCUMENT))
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)
    started = time.process_time()
    commit = (git("rev-parse", "HEAD") or "")[:7]
    changed = [line[3:] for line in (git("status", "--porcelain", "--", *INPUTS) or "").splitlines() if line.strip()]
    case = offsets_from(args.case)
    rows = study(case["offsets_s"])
    plot(case["offsets_s"], args.plot)
    Path(args.out).write_text(page(rows, case, commit, changed, time.process_time() - started))
    print(f"{args.out} and {args.plot}: {len(rows)} codes, {time.process_time() - started:.1f} s CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, measure.MeasurementError) as error:
        print(f"fa dither study failed: {error}", file=sys.stderr)
        sys.exit(1)
