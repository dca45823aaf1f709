import shutil
from pathlib import Path

import numpy as np

from . import measure, spice
from .blocks import spice_value, tuning_loads
from .codes import tie
from .netlist import NetlistError, parse_netlist
from .ring import KIT, PH, PHASES, regulator_lines, ring_kick, supplies

BOLTZMANN = 1.380649e-23
STAGES = 8
F_CARRIER_HZ = 3.0e9
KICK_S = 1e-12
# At tt, h from -20 aC and from 40 aC lies within 5 % rms of h from 20 aC on p0, and within 9 %
# on the drive node, whose smaller shifts carry more of the step's ripple (a ring of 6-fin main
# nmos). The kick follows the ring's size, so it stays about 2 mV on p0 and 0.27 ps of shift
# at its most sensitive phase.
KICK_C_A_FIN = 20e-18 / 6      # per fin of the stage's main nmos
# A kick on vring moves the edges about 0.7 ps/fC at tt, so 2.5 node kicks give about 0.3 ps.
VRING_KICK_SCALE = 2.5
KICKS_A_NODE = 32
KICKS_ON_VRING = 8
# With the regulator in the deck a kick moves vring, which the pass gate and Cdec restore over
# 4 to 5 periods. The third and fourth edges after a kick on vring read within 4 % of its
# settled shift, and those after a kick on p0 within 1 % (tt).
KICK_SPACING = 4               # periods from one kick to the next
KICK_SKIP = 2                  # edges passed after a kick before its shift is read
KICK_AVERAGE = 2
# The period still creeps by 2e-4 between 2 and 7 ns at tt, so a period read from 2 to 5 ns let
# the plan's phases drift by 0.035 of a cycle over 36 kicks. The coverage check catches a worse drift.
PROBE_S = 6.0e-9
PROBE_SETTLE_S = 3.0e-9
PERIOD_TOLERANCE = 1e-3        # first half of the probe's settled cycles against the second
SETTLE_S = 2.0e-9
MIN_LOBE_SAMPLES = 4
LOBE_FLOOR = 0.2               # of the largest lobe's peak for a lobe, of a lobe's own peak for a sample on it
BIAS_POINTS = 48
NOISE_FREQS = "dec 1 1e4 1e10"
# At tt, 2 ps reads h within 10 % rms of 1 ps, and the white and flicker parts 3 and 5 % low.
# 4.5 ps does not settle after a kick.
KICK_STEPS = [2e-12, 1e-12]
JITTER_BAND_HZ = (1e4, 125e6)
# Every ring charges a node's capacitor through some device or resistor, and kT/C alone gives
# 2 kT/P of white phase noise, so no ring reads under it.
KTC_FLOOR_KT_PER_P = 2.0


# RING TOPOLOGY

def ring_nodes(ports, band):
    """Top-level node of every ring port, the band bits tied as the band register drives them."""
    bits = dict(zip([f"band{b}" for b in reversed(range(5))], tie(band, 5).split()))
    nodes = {}
    for port in ports:
        if port in bits:
            nodes[port] = bits[port]
        elif port == "vss":
            nodes[port] = "0"
        else:
            nodes[port] = port
    return nodes


def top_node(name, nodes):
    return nodes.get(name, f"xring.{name}")


def stage_devices(netlist_text, parameters, output="p0"):
    """Noise sources of the stage that drives output, found by how they connect.

    Each is a dict with its group, element line and the node its noise current enters (the
    resistor's pair for the resistor). Main inverters drive the stage's drive node,
    cross-coupling devices drive the output, and band switches sit on plates that a capacitor
    ties to it.
    """
    subckts = parse_netlist(netlist_text)
    if "ring" not in subckts:
        raise NetlistError("the netlist has no ring subcircuit")
    ports, _, body = subckts["ring"]
    lines = [line.split() for line in body]

    resistors = [words for words in lines if words[0][0].upper() == "R" and output in words[1:3]]
    if len(resistors) != 1:
        raise NetlistError(f"expected one stage resistor on {output}, found {len(resistors)}")
    resistor = resistors[0]
    drive = resistor[2] if resistor[1] == output else resistor[1]
    plates = {}
    for words in lines:
        if words[0][0].upper() == "C" and output in words[1:3]:
            plate = words[2] if words[1] == output else words[1]
            if plate not in ports:
                plates[plate] = spice_value(words[3], parameters)

    sources = [dict(group="resistor", name=resistor[0], line=resistor,
                    ohms=spice_value(resistor[3], parameters), pair=(drive, output))]
    for words in lines:
        if words[0][0].upper() != "N":
            continue
        drain, gate, source, bulk = words[1:5]
        if drain == drive:
            group, node = "main", drive
        elif drain == output:
            group, node = "cross", output
        elif drain in plates or source in plates:
            group, node = "switch", drain if drain in plates else source
        else:
            continue
        sources.append(dict(group=group, name=words[0], line=words, node=node,
                            farads=plates.get(node)))
    groups = {source["group"] for source in sources}
    if not {"main", "cross"} <= groups:
        raise NetlistError(f"stage of {output} lacks {sorted({'main', 'cross'} - groups)} devices")
    return ports, drive, sources


# KICK TRANSIENT

def kick_charge(sources):
    """Kick charge for the stage's size: KICK_C_A_FIN per fin of its main nmos."""
    fins = [int(word.split("=", 1)[1]) for source in sources if source["group"] == "main"
            for word in source["line"] if word.lower().startswith("nfin=") and "nmos" in source["line"][5]]
    if len(fins) != 1:
        raise NetlistError(f"expected one main nmos with nfin in the stage, found {len(fins)}")
    return KICK_C_A_FIN * fins[0]


def kick_sources(plan, charges):
    """A triangular current pulse of its node's charge at every planned kick, one PWL source a node."""
    sources = ""
    for index, node in enumerate(sorted({node for node, _ in plan})):
        peak = 2 * charges.get(node, 0.0) / KICK_S
        points = ["0 0"]
        for time in sorted(time for kicked, time in plan if kicked == node):
            points.append(f"{time - KICK_S / 2:.6e} 0 {time:.6e} {peak:.6e} {time + KICK_S / 2:.6e} 0")
        sources += f"IKICK{index} 0 {node} PWL({' '.join(points)})\n"
    return sources


def kick_deck(corner, band, vctrl_v, vring_v, ring_line, stop_s, plan, charges, saves, step):
    """Bias, regulator, ring, phase buffers and their loads, with a current pulse at every planned kick.

    vctrl is held by the loop filter alone, so vring is the regulator's. Every run of a set
    carries the same pulses, those of the nodes it does not kick at zero charge, so all runs
    share their breakpoints and time steps up to the first kick.
    """
    vectors = " ".join(f"v({name})" for name in saves)
    return f"""ring kicks at band {band}, vctrl {vctrl_v:.4f} V
{corner.includes()}.include kitcells.spice
{supplies()}{regulator_lines(vctrl_v, vring_v)}{ring_line}
Xphbuf {PHASES} {PH} vdd vdd 0 phbuf
{tuning_loads()}{kick_sources(plan, charges)}{ring_kick(vring_v)}.option method=trap klu
{spice.transient_tail(vectors, stop_s, step, "kicks.dat")}"""


def kick_run(corner, folder, name, make_deck, saves, steps=KICK_STEPS):
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    # the kit cells are cut from the kit's netlist once a folder (0.12 CPU-s a cut) and copied to each run
    shared = Path(folder) / "kitcells.spice"
    if not shared.is_file():
        spice.kit_cells(KIT, folder)
    shutil.copyfile(shared, path / "kitcells.spice")
    _, step = spice.run_stepped(make_deck, path, "kicks", steps)
    time, waves = spice.read_wrdata(path / "kicks.dat", saves)
    return time, waves, step


def kick_set(corner, folder, make_deck, saves, kicked, charges, stops):
    """The kick-free reference and one run a kicked node, all at the longest step that every run holds.

    make_deck(charges, saves, stop, step) gives a deck. A run at another step than the
    reference would read its own step error as a shift. Each kicked run stops after its own
    node's last kick, and the reference after the last of them.
    """
    failures = []
    for step in KICK_STEPS:
        try:
            runs = {"reference": kick_run(corner, folder, "reference",
                                          lambda s: make_deck({}, saves, max(stops.values()), s), saves, [step])}
            for name, node in kicked.items():
                runs[name] = kick_run(corner, folder, name,
                                      lambda s, n=node: make_deck({n: charges[n]}, ["ph0"], stops[n], s),
                                      ["ph0"], [step])
            return runs, step
        except spice.SimulationError as error:
            if "stalled" not in str(error):
                raise
            failures.append(str(error))
    raise spice.SimulationError("the kick runs stalled at every step: " + " | ".join(failures))


def rising_edges(time, waves, corner):
    return cubic_crossings(time, waves["ph0"], corner.vdd / 2)


def cubic_crossings(time, value, level):
    """Rising crossings refined on a cubic through the four samples around each one.

    ph0 rises in a few 2 ps steps, which fall differently in the reference and a kicked run.
    Read this way, h from -20 aC on p0 at tt lies within 5 % rms of h from +20 aC, against
    18 % with straight-line crossings.
    """
    time = measure._times("time", time, 4)
    value = measure._samples("value", value, time.size)
    coarse = measure.crossings(time, value, level, "rise")
    refined = []
    for estimate in coarse:
        index = int(np.clip(np.searchsorted(time, estimate) - 1, 1, time.size - 3))
        span = slice(index - 1, index + 3)
        origin = time[index]
        poly = np.polyfit(time[span] - origin, value[span] - level, 3)
        slope = np.polyder(poly)
        root = estimate - origin
        for _ in range(8):
            root -= np.polyval(poly, root) / np.polyval(slope, root)
        if not time[index] - origin <= root <= time[index + 1] - origin:
            root = estimate - origin
        refined.append(origin + root)
    return np.array(refined)


def settled_period(edges, settle_s=PROBE_SETTLE_S, tolerance=PERIOD_TOLERANCE, minimum=6):
    """Mean period of the edges after settle_s, which fails when its first and second halves differ by more than tolerance."""
    edges = measure._times("edges", edges, 2)
    settled = edges[edges >= settle_s]
    if settled.size < minimum + 1:
        raise measure.MeasurementError(f"{settled.size} edges after {settle_s:g} s, at least {minimum + 1} needed")
    middle = settled.size // 2
    first = (settled[middle] - settled[0]) / middle
    second = (settled[-1] - settled[middle]) / (settled.size - 1 - middle)
    if abs(second / first - 1) > tolerance:
        raise measure.MeasurementError(
            f"the period moves from {first * 1e12:.3f} to {second * 1e12:.3f} ps: the ring has not settled")
    return float((settled[-1] - settled[0]) / (settled.size - 1))


def kick_plan(first_edge_s, period_s, counts, spacing=KICK_SPACING):
    """Kick times a node, one every spacing periods, their phases spread evenly over the cycle.

    counts maps each node to its number of kicks.
    """
    plan = []
    for node, count in counts.items():
        for index in range(count):
            plan.append((node, first_edge_s + (index * spacing + (index + 0.5) / count) * period_s))
    return plan


def lobe_samples(tau, h, floor=LOBE_FLOOR):
    """Samples in each lobe of a sampled sensitivity, in phase order from the first lobe after phase 0.

    A lobe is a run of samples of one sign round the cycle whose peak reaches floor of the
    largest, and its samples are those that reach floor of its own peak, so that near-zero
    samples beside a lobe do not count for it. A sensitivity of one sign throughout is one lobe.
    """
    tau = measure._samples("tau", tau, 2)
    h = measure._samples("h", h, tau.size)
    if h.size != tau.size:
        raise measure.MeasurementError(f"{tau.size} phases against {h.size} values")
    values = h[np.argsort(tau)]
    peak = np.max(np.abs(values))
    if not peak > 0:
        raise measure.MeasurementError("the sensitivity is zero at every kick")
    sign = np.sign(values)
    starts = np.flatnonzero(sign != np.roll(sign, 1))
    if starts.size:
        values = np.roll(values, -starts[0])
    runs = np.split(values, np.flatnonzero(np.diff(np.sign(values)) != 0) + 1)
    return [int(np.sum(np.abs(run) >= floor * np.max(np.abs(run)))) for run in runs
            if np.max(np.abs(run)) >= floor * peak]


def largest_gap(tau):
    """Widest stretch of the cycle (0 to 1) between neighbouring kick phases."""
    ordered = np.sort(measure._samples("tau", tau, 1) % 1.0)
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1.0))))


def kick_coverage(sensitivity, minimum=MIN_LOBE_SAMPLES):
    """Fewest samples in a lobe and the widest gap between kick phases, over every kicked node.

    sensitivity maps a node's name to its (tau, h). A lobe with fewer than minimum samples
    fails, because linear interpolation over it would misread its area.
    """
    fewest, gap = None, 0.0
    for name, (tau, h) in sensitivity.items():
        counts = lobe_samples(tau, h)
        if min(counts) < minimum:
            raise measure.MeasurementError(
                f"a lobe of the {name} sensitivity has {min(counts)} kicks, at least {minimum} needed "
                f"(lobes of {counts} kicks)")
        fewest = min(counts) if fewest is None else min(fewest, min(counts))
        gap = max(gap, largest_gap(tau))
    return fewest, gap


def kick_response(reference_edges, kicked_edges, kick_times, charge, skip=KICK_SKIP, average=KICK_AVERAGE):
    """Phase of each kick in the cycle and its time shift per charge (s/C, positive = later).

    The shift is the mean edge delay against the reference over average edges, once skip
    edges have passed after the kick, less the same mean before it. Averaging two edges
    removes a slow period-2 ripple that the 2 ps step leaves after a kick.
    """
    reference = measure._times("reference edges", reference_edges, 2)
    kicked = measure._times("kicked edges", kicked_edges, 2)
    kicks = measure._times("kick times", kick_times, 1)
    if reference.size != kicked.size:
        raise measure.MeasurementError(f"{kicked.size} kicked edges against {reference.size} reference edges")
    if not charge or not np.isfinite(charge):
        raise measure.MeasurementError(f"kick charge must be finite and nonzero, got {charge}")
    periods = np.diff(reference)
    delay = kicked - reference
    if np.any(np.abs(delay) > np.min(periods) / 4):
        raise measure.MeasurementError("an edge moved by more than a quarter period: an edge is missing or extra")

    taus, shifts, ripple = [], [], []
    for index, time in enumerate(kicks):
        before = np.flatnonzero(kicked < time - KICK_S)
        if before.size < average:
            raise measure.MeasurementError(f"kick at {time:g} s has fewer than {average} edges before it")
        first = before[-1] + 1 + skip
        window = np.arange(first, first + average)
        following = kicks[index + 1] if index + 1 < kicks.size else np.inf
        if window[-1] >= kicked.size or kicked[window[-1]] >= following - KICK_S:
            raise measure.MeasurementError(f"kick at {time:g} s has no settled edge before the next kick or the end")
        shifts.append(np.mean(delay[window]) - np.mean(delay[before[-average:]]))
        ripple.append(np.ptp(delay[window]) / 2)
        period = periods[min(before[-1], periods.size - 1)]
        taus.append(((time - kicked[before[-1]]) / period) % 1.0)
    return np.array(taus), np.array(shifts) / charge, np.array(ripple)


def periodic(tau, values, grid):
    """Linear interpolation of a function of the cycle's phase (0 to 1) onto grid."""
    tau = np.asarray(tau, dtype=float)
    order = np.argsort(tau)
    return np.interp(grid, tau[order], np.asarray(values, dtype=float)[order], period=1.0)


# DEVICE NOISE

def noise_deck(corner, devices, biases):
    """Each device alone between dc sources, its drain current read by a 0 V probe and a CCVS.

    biases[j][d] maps the device's terminals (d, g, s, b) to volts at bias point j. The
    default sparse solver runs it, because KLU breaks .noise.
    """
    lines = ["ring device noise at the cycle's bias points", f".include {corner.header}"]
    for d, device in enumerate(devices):
        words = device["line"]
        lines += [
            f"VD{d} d{d}x 0 DC 0",
            f"VPROBE{d} d{d}x d{d} DC 0",
            f"VG{d} g{d} 0 DC 0 AC 1",
            f"VS{d} s{d} 0 DC 0",
            f"VB{d} b{d} 0 DC 0",
            f"N{d} d{d} g{d} s{d} b{d} " + " ".join(words[5:]),
            f"HOUT{d} out{d} 0 VPROBE{d} 1",
        ]
    lines.append(".control")
    for j, point in enumerate(biases):
        for d, volts in enumerate(point):
            for terminal, value in zip("DGSB", volts):
                lines.append(f"alter V{terminal}{d} dc = {value:.6f}")
        lines.append("op")
        for d in range(len(devices)):
            lines.append(f"let id_{d}_{j} = i(VPROBE{d})")
            lines.append(f"print id_{d}_{j}")
        for d in range(len(devices)):
            # each noise run adds a spectrum plot and an integrated plot, named in turn
            analysis = j * len(devices) + d
            lines.append(f"noise v(out{d}) VG{d} {NOISE_FREQS}")
            lines.append(f"wrdata noise_{d}_{j}.dat noise{2 * analysis + 1}.onoise_spectrum")
    lines += ["echo RUN DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_noise(freqs, spectrum):
    """A (A^2) and W (A^2/Hz) of A / f + W fitted in relative error, neither below zero."""
    freqs = measure._times("frequencies", freqs, 3)
    spectrum = measure._samples("spectrum", spectrum, freqs.size)
    if spectrum.size != freqs.size or np.any(spectrum <= 0):
        raise measure.MeasurementError("noise spectrum must be positive at every frequency")
    rows = np.column_stack([1 / freqs, np.ones_like(freqs)]) / spectrum[:, None]
    target = np.ones_like(freqs)
    solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
    if solution[0] < 0 or solution[1] < 0:
        column = 1 if solution[0] < 0 else 0
        only, *_ = np.linalg.lstsq(rows[:, [column]], target, rcond=None)
        solution = np.zeros(2)
        solution[column] = max(only[0], 0.0)
    fitted = solution[0] / freqs + solution[1]
    return float(solution[0]), float(solution[1]), float(np.max(np.abs(fitted / spectrum - 1)))


# PHASE NOISE

def white_coefficient(h, white):
    """mean over the cycle of h^2 S_w (1/Hz): S_theta = this / (2 pi f)^2 for white sources."""
    return float(np.mean(np.asarray(h) ** 2 * np.asarray(white)))


def flicker_coefficient(h, signed_root):
    """(mean of h sqrt(A))^2, sqrt(A) signed by the device current: S_theta = this / f / (2 pi f)^2."""
    return float(np.mean(np.asarray(h) * np.asarray(signed_root)) ** 2)


def excess_time_psd(white, flicker, f):
    """One-sided excess-time PSD (s^2/Hz) of the free-running ring."""
    f = np.asarray(f, dtype=float)
    return (white + flicker / f) / (2 * np.pi * f) ** 2


def phase_noise_dbc(white, flicker, f, f0=F_CARRIER_HZ):
    return 10 * np.log10((2 * np.pi * f0) ** 2 * excess_time_psd(white, flicker, f) / 2)


def integrated_jitter(white, flicker, low=JITTER_BAND_HZ[0], high=JITTER_BAND_HZ[1]):
    """rms excess time (s) of the free-running ring over low to high, in closed form."""
    if not 0 < low < high:
        raise measure.MeasurementError(f"band {low} to {high} Hz is empty")
    variance = (white / (4 * np.pi ** 2) * (1 / low - 1 / high)
                + flicker / (8 * np.pi ** 2) * (1 / low ** 2 - 1 / high ** 2))
    return float(np.sqrt(variance))


def period_jitter(white, period):
    """rms jitter of one period from the white part: S_theta = W / (2 pi f)^2 diffuses at W / 2."""
    return float(np.sqrt(white * period / 2))


# RING PHASE NOISE

def read_noise(path):
    """Frequencies and drain current noise (A^2/Hz) of one .noise run, its output in V/sqrt(Hz) of 1 V/A."""
    if not path.is_file():
        raise spice.SimulationError(f"missing noise file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise spice.SimulationError(f"{path}: expected frequency and spectrum columns, found {data.shape}")
    return data[:, 0], data[:, 1] ** 2


def device_noise(corner, devices, biases, folder):
    """White (A^2/Hz), signed root flicker and drain current of each device at each bias point, and the worst misfit of A / f + W."""
    log = spice.run(noise_deck(corner, devices, biases), folder, "noise")
    currents = spice.measures(log)
    white = np.zeros((len(devices), len(biases)))
    signed_root = np.zeros_like(white)
    drain = np.zeros_like(white)
    residual = 0.0
    for d in range(len(devices)):
        for j in range(len(biases)):
            key = f"id_{d}_{j}"
            if key not in currents:
                raise spice.SimulationError(f"noise run: no operating point {key}")
            freqs, spectrum = read_noise(folder / f"noise_{d}_{j}.dat")
            a, w, misfit = fit_noise(freqs, spectrum)
            white[d, j] = w
            drain[d, j] = currents[key]
            signed_root[d, j] = np.sign(currents[key]) * np.sqrt(a)
            residual = max(residual, misfit)
    return white, signed_root, residual, drain


def white_figure(white, power_w, kelvin):
    """White phase noise in units of kT/P: L(f) (f / f0)^2 P / kT, with L = f0^2 white / (2 f^2)."""
    return float(white / 2 * power_w / (BOLTZMANN * kelvin))


def inverter_ring_figure(nmos, pmos, vring_v, kelvin):
    """White phase noise of an ideal saturated-inverter ring at the same power, in units of kT/P.

    From "Phase noise and jitter in CMOS ring oscillators" (A. A. Abidi, IEEE JSSC, 2006), a
    ring of inverters whose nodes charge through a saturated device at full drive reaches
    2 kT/P ((gn + gp) V / (V - Vt) + 1) (f0 / f)^2. Each device's gamma V / (V - Vt) is taken
    as S V / (8 kT I), from its white drain noise S and current I at full drive, which is the
    same product for a square-law device. It is no bound for a ring whose nodes charge
    otherwise: through a resistor the same sum gives 2 / ln(2)^2 = 4.16 kT/P, and kT/C alone
    gives KTC_FLOOR_KT_PER_P. nmos and pmos are (S in A^2/Hz, I in A).
    """
    terms = [white * vring_v / (8 * BOLTZMANN * kelvin * abs(current)) for white, current in (nmos, pmos)]
    return float(2 * (sum(terms) + 1))


def full_drive_biases(devices, vring_v):
    """Main nmos and pmos of the stage at full drive, gate and drain across the whole of vring."""
    rows = []
    for device in devices:
        if "nmos" in device["line"][5]:
            rows.append([vring_v, vring_v, 0.0, 0.0])
        else:
            rows.append([0.0, 0.0, vring_v, vring_v])
    return [rows]


def inverter_figure_at(corner, main, supply_v, kelvin, folder):
    """The ideal saturated-inverter ring's figure from the stage's own main nmos and pmos at full drive."""
    kinds = ["nmos" if "nmos" in device["line"][5] else "pmos" for device in main]
    if sorted(kinds) != ["nmos", "pmos"]:
        raise NetlistError(f"the inverter figure needs the stage's main nmos and pmos, found {kinds}")
    drive_white, _, _, drive_currents = device_noise(corner, main, full_drive_biases(main, supply_v), folder)
    at_drive = {kind: (drive_white[k, 0], drive_currents[k, 0]) for k, kind in enumerate(kinds)}
    return inverter_ring_figure(at_drive["nmos"], at_drive["pmos"], supply_v, kelvin)


def shifted_mean(function, values, steps, stages=STAGES):
    """Mean over the ring's stages of function(values shifted by each stage's phase), on a grid of stages x steps."""
    return sum(function(np.roll(values, stage * steps)) for stage in range(stages))


def group_coefficients(sources, drive, white, signed_root, bias_tau, sensitivity, f0, kelvin, steps=12,
                       stages=STAGES):
    """White and flicker coefficients of the whole ring by device group.

    white and signed_root hold each device's noise (sources less the resistor, in order) at
    bias_tau, and sensitivity maps drive, output and vring to their (tau, h). Every stage's
    waveforms are stage 0's shifted by a multiple of T / stages, so each node's cycle means are
    stage 0's counted once a stage. vring is shared, so a device whose source or bulk sits on it is
    taken against vring's sensitivity at each stage's own shift: its noise current leaves
    vring as it enters the node.
    """
    grid = (np.arange(stages * steps) + 0.5) / (stages * steps)
    h_drive, h_output, h_vring = (periodic(*sensitivity[name], grid) for name in ("drive", "output", "vring"))
    devices = [source for source in sources if source["group"] != "resistor"]
    groups = {}
    for source in sources:
        group = groups.setdefault(source["group"], dict(white=0.0, flicker=0.0))
        if source["group"] == "resistor":
            group["white"] += stages * white_coefficient(h_output - h_drive, 4 * BOLTZMANN * kelvin / source["ohms"])
            continue
        d = devices.index(source)
        w = periodic(bias_tau, white[d], grid)
        root = periodic(bias_tau, signed_root[d], grid)
        h = h_drive if source["node"] == drive else h_output
        if source["group"] == "switch":
            # the switch's current reaches p0 through its capacitor, taken at the fundamental
            # with the on-resistance that its thermal noise implies
            conductance = np.mean(white[d]) / (4 * BOLTZMANN * kelvin)
            x = 2 * np.pi * f0 * source["farads"] / conductance if conductance > 0 else np.inf
            h = h * np.sqrt(x ** 2 / (1 + x ** 2)) if np.isfinite(x) else h
        if "vring" in source["line"][3:5]:
            group["white"] += shifted_mean(lambda shifted: white_coefficient(h - shifted, w), h_vring, steps, stages)
            group["flicker"] += shifted_mean(lambda shifted: flicker_coefficient(h - shifted, root), h_vring, steps, stages)
        else:
            group["white"] += stages * white_coefficient(h, w)
            group["flicker"] += stages * flicker_coefficient(h, root)
    return groups


def ring_phase_noise(corner, band, vctrl_v, vring_v, i_poly, folder, kicks_a_node=KICKS_A_NODE, extra_saves=()):
    """Free-running excess-time PSD of the ring at band, fed by its regulator from vctrl_v (model estimate).

    Returns white (1/Hz) and flicker (dimensionless) with S_theta(f) = (white + flicker / f) /
    (2 pi f)^2 in s^2/Hz one-sided, their parts by device group, and the figures they give.
    vring_v starts vring, and i_poly is the ring's fitted supply current against vring.
    extra_saves are further nodes that the probe run keeps, returned with its time axis as
    probe.

    The kicks run with the regulator in the deck, so a charge on a node that returns through
    vring moves the edges as it does in the IP. A kick on vring gives its own sensitivity,
    against which the pmos devices, whose sources sit on vring, are taken.
    """
    start_cpu = spice.cpu_seconds()
    folder = Path(folder)
    kelvin = corner.temp + 273.15
    parameters = dict(rfac=corner.rfac, cfac=corner.cfac, wload=corner.wload)
    ports, drive, sources = stage_devices(corner.netlist.read_text(), parameters)
    nodes = ring_nodes(ports, band)
    ring_line = "Xring " + " ".join(nodes[port] for port in ports) + " ring"
    drive_node = top_node(drive, nodes)
    output_node = top_node("p0", nodes)
    fixed = {"0": 0.0, "vdd": corner.vdd}
    devices = [source for source in sources if source["group"] != "resistor"]
    terminals = [[top_node(name, nodes) for name in device["line"][1:5]] for device in devices]
    probed = sorted({node for row in terminals for node in row if node not in fixed})
    saves = ["ph0"] + probed
    probe_saves = list(dict.fromkeys(["ph0"] + list(extra_saves)))

    charge = kick_charge(sources)
    charges = {drive_node: charge, output_node: charge, "vring": VRING_KICK_SCALE * charge}

    def make_deck(plan, kicked, names, stop, step):
        return kick_deck(corner, band, vctrl_v, vring_v, ring_line, stop, plan, kicked, names, step)

    # PERIOD
    time, waves, _ = kick_run(corner, folder, "probe", lambda step: make_deck([], {}, probe_saves, PROBE_S, step),
                              probe_saves)
    probe = (time, waves)
    edges = rising_edges(time, waves, corner)
    period = settled_period(edges)
    # the last edge of the probe is its best-known phase, so the plan counts back from it
    first_edge = edges[-1] - np.floor((edges[-1] - SETTLE_S) / period) * period
    counts = {drive_node: kicks_a_node, output_node: kicks_a_node, "vring": KICKS_ON_VRING}
    plan = kick_plan(first_edge, period, counts)
    stops = {node: max(t for n, t in plan if n == node) + (KICK_SPACING + 0.2) * period for node in counts}

    # KICKS
    kicked_nodes = {"drive": drive_node, "output": output_node, "vring": "vring"}
    runs, step = kick_set(corner, folder, lambda kicked, names, stop, step: make_deck(plan, kicked, names, stop, step),
                          saves, kicked_nodes, charges, stops)
    time, waves, _ = runs["reference"]
    reference = rising_edges(time, waves, corner)
    sensitivity = {}
    for name, node in kicked_nodes.items():
        kicked = rising_edges(*runs[name][:2], corner)
        sensitivity[name] = kick_response(reference[:kicked.size], kicked, [t for n, t in plan if n == node],
                                          charges[node])
    lobe_min, gap = kick_coverage({name: values[:2] for name, values in sensitivity.items()})
    f0 = (reference.size - 1) / (reference[-1] - reference[0])

    # BIAS POINTS
    # one cycle of the reference just before the first kick
    first_kick = min(t for _, t in plan)
    cycle_start = reference[reference < first_kick][-1]
    bias_tau = np.arange(BIAS_POINTS) / BIAS_POINTS
    sample_times = cycle_start + bias_tau * period
    volts = {node: np.interp(sample_times, time, waves[node]) for node in probed}
    vring_mean = float(np.mean(np.interp(np.linspace(cycle_start, cycle_start + period, 97), time, waves["vring"])))
    biases = [[[fixed[node] if node in fixed else volts[node][j] for node in row] for row in terminals]
              for j in range(BIAS_POINTS)]
    white, signed_root, residual, _ = device_noise(corner, devices, biases, folder / "noise")

    # IDEAL INVERTER RING
    main = [device for device in devices if device["group"] == "main"]
    power = vring_mean * float(np.polyval(i_poly, vring_mean))
    if not power > 0:
        raise measure.MeasurementError(f"the ring's fitted current gives {power:g} W at {vring_mean:.4f} V")
    inverter = inverter_figure_at(corner, main, vring_mean, kelvin, folder / "inverter")

    # PSD
    groups = group_coefficients(sources, drive, white, signed_root, bias_tau,
                                {name: values[:2] for name, values in sensitivity.items()}, f0, kelvin)
    total_white = sum(group["white"] for group in groups.values())
    total_flicker = sum(group["flicker"] for group in groups.values())

    return dict(
        band=band, vring_v=vring_mean, f0_hz=f0, step_s=step, period_s=period,
        white=total_white, flicker=total_flicker, groups=groups,
        phase_noise_1mhz_dbc=float(phase_noise_dbc(total_white, total_flicker, 1e6)),
        rj_free_running_ps=integrated_jitter(total_white, total_flicker) * 1e12,
        period_jitter_fs=period_jitter(total_white, 1 / f0) * 1e15,
        flicker_corner_hz=total_flicker / total_white if total_white > 0 else np.inf,
        power_w=power, white_kt_per_p=white_figure(total_white, power, kelvin), inverter_kt_per_p=inverter,
        lobe_samples_min=lobe_min, phase_gap=gap,
        sensitivity={node: dict(tau=s[0], h_s_per_c=s[1], ripple_s=s[2]) for node, s in sensitivity.items()},
        noise_fit_misfit=residual, probe=probe,
        cpu_s=spice.cpu_seconds() - start_cpu,
    )


# PLAIN INVERTER RING

def plain_ring_devices(netlist_text, output="p0"):
    """Ports, stage count and the two devices that drive output in a plain_ring subcircuit of inverters."""
    subckts = parse_netlist(netlist_text)
    if "plain_ring" not in subckts or "plain_load" not in subckts:
        raise NetlistError("the netlist needs a plain_ring and a plain_load subcircuit")
    ports, _, body = subckts["plain_ring"]
    lines = [line.split() for line in body]
    devices = [words for words in lines if words[0][0].upper() == "N"]
    if any(words[0][0].upper() == "R" for words in lines):
        raise NetlistError("a plain ring has no resistor")
    stages = sum(1 for words in devices if "nmos" in words[5])
    if stages % 2 == 0 or stages != len(devices) - stages:
        raise NetlistError(f"a plain ring needs an odd number of inverters, found {stages} nmos in {len(devices)} devices")
    main = [dict(group="main", name=words[0], line=words, node=output) for words in devices if words[1] == output]
    if sorted("nmos" in source["line"][5] for source in main) != [False, True]:
        raise NetlistError(f"expected one nmos and one pmos driving {output}, found {[s['name'] for s in main]}")
    return ports, stages, main


def plain_ring_deck(corner, ring_path, ports, plan, charges, saves, stop_s, step):
    """The plain ring on VDD, each node loaded by its next stage, ph0 being p0's."""
    nodes = ["0" if port == "vss" else port for port in ports]
    phases = [port for port in ports if port not in ("vdd", "vss")]
    loads = "".join(f"Xload{k} {node} {'ph0' if node == 'p0' else 'q' + node} vload 0 plain_load\n"
                    for k, node in enumerate(phases))
    start = " ".join(f"v({node})={corner.vdd if k % 2 else 0:g}" for k, node in enumerate(phases[:-1]))
    vectors = " ".join("i(VDD)" if name == "supply" else f"v({name})" for name in saves)
    return f"""plain inverter ring kicks
{corner.includes()}.include {ring_path}
VDD vdd 0 {corner.vdd:g}
VLOAD vload 0 {corner.vdd:g}
Xring {' '.join(nodes)} plain_ring
{loads}{kick_sources(plan, charges)}.ic {start}
.option method=trap klu
{spice.transient_tail(vectors, stop_s, step, "kicks.dat")}"""


def mean_supply_current(time, current, edges):
    """Mean of the current drawn from a source (ngspice's branch current, negative when drawn) over whole periods."""
    edges = measure._times("edges", edges, 2)
    current = measure._samples("supply current", current, np.size(time))
    inside = (time >= edges[0]) & (time <= edges[-1])
    if np.count_nonzero(inside) < 4:
        raise measure.MeasurementError("too few samples between the first and last edge for the supply current")
    charge = np.trapezoid(-current[inside], time[inside])
    return float(charge / (time[inside][-1] - time[inside][0]))


def plain_ring_phase_noise(corner, ring_path, folder, kicks_a_node=KICKS_A_NODE):
    """White phase noise of a plain inverter ring from kicks and device noise, beside the ideal inverter ring's figure.

    The ring's own estimator runs here as it does on the IP's ring: a probe for the period,
    the same kick plan, response and coverage, .noise of the stage's devices at BIAS_POINTS
    points of one cycle, and the same cycle sums. Only the deck differs, with the ring on
    VDD and no regulator, so no node but p0 is kicked. Power is VDD times the ring's mean
    supply current over the probe's settled cycles.
    """
    folder = Path(folder)
    ring_path = Path(ring_path).resolve()
    kelvin = corner.temp + 273.15
    ports, stages, main = plain_ring_devices(ring_path.read_text())
    fixed = {"0": 0.0, "vdd": corner.vdd}
    terminals = [["0" if name == "vss" else name for name in device["line"][1:5]] for device in main]
    probed = sorted({node for row in terminals for node in row if node not in fixed})
    saves = ["ph0"] + probed
    charges = {"p0": kick_charge(main)}

    def make_deck(plan, kicked, names, stop, step):
        return plain_ring_deck(corner, ring_path, ports, plan, kicked, names, stop, step)

    # PERIOD
    time, waves, _ = kick_run(corner, folder, "probe", lambda step: make_deck([], {}, ["ph0", "supply"], PROBE_S, step),
                              ["ph0", "supply"])
    edges = rising_edges(time, waves, corner)
    period = settled_period(edges)
    power = corner.vdd * mean_supply_current(time, waves["supply"], edges[edges >= PROBE_SETTLE_S])
    first_edge = edges[-1] - np.floor((edges[-1] - SETTLE_S) / period) * period
    plan = kick_plan(first_edge, period, {"p0": kicks_a_node})
    stops = {"p0": max(t for _, t in plan) + (KICK_SPACING + 0.2) * period}

    # KICKS
    runs, step = kick_set(corner, folder, lambda kicked, names, stop, step: make_deck(plan, kicked, names, stop, step),
                          saves, {"output": "p0"}, charges, stops)
    time, waves, _ = runs["reference"]
    reference = rising_edges(time, waves, corner)
    kicked = rising_edges(*runs["output"][:2], corner)
    tau, h, _ = kick_response(reference[:kicked.size], kicked, [t for _, t in plan], charges["p0"])
    lobe_min, gap = kick_coverage({"output": (tau, h)})
    f0 = (reference.size - 1) / (reference[-1] - reference[0])

    # BIAS POINTS
    cycle_start = reference[reference < min(t for _, t in plan)][-1]
    bias_tau = np.arange(BIAS_POINTS) / BIAS_POINTS
    sample_times = cycle_start + bias_tau * period
    volts = {node: np.interp(sample_times, time, waves[node]) for node in probed}
    biases = [[[fixed[node] if node in fixed else volts[node][j] for node in row] for row in terminals]
              for j in range(BIAS_POINTS)]
    white, signed_root, _, _ = device_noise(corner, main, biases, folder / "noise")

    # PSD
    flat = (tau, h)
    zero = (tau, np.zeros_like(h))
    groups = group_coefficients(main, "p0", white, signed_root, bias_tau,
                                {"drive": flat, "output": flat, "vring": zero}, f0, kelvin, stages=stages)
    total_white = sum(group["white"] for group in groups.values())
    inverter = inverter_figure_at(corner, main, corner.vdd, kelvin, folder / "inverter")
    figure = white_figure(total_white, power, kelvin)
    return dict(
        stages=stages, f0_hz=f0, step_s=step, power_w=power, white=total_white,
        white_kt_per_p=figure, inverter_kt_per_p=inverter, floor_kt_per_p=KTC_FLOOR_KT_PER_P,
        miss_db=float(10 * np.log10(figure / inverter)), lobe_samples_min=lobe_min, phase_gap=gap,
    )
