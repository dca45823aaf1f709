import numpy as np

from . import loop_model, spice
from .blocks import polynomial
from .codes import T_REF_S, TRIM_BITS, tie
from .pump import edge_source, head, stage

# Time errors are excess times at the ring's output in seconds, and every PSD is one-sided. A ring
# whose frequency runs delta_f above f0 puts its edges early, so its excess time is
# theta(t) = -(1 / f0) x integral of delta_f dt, and |Theta(f)|^2 = |Delta_f(f)|^2 / (2 pi f f0)^2.

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 125e6
POINTS_PER_DECADE = 100
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 200e9
NOISE_POINTS_PER_DECADE = 20
EDGE_AT_S = 500e-12  # after one aligned edge pair has reset the detector
SOURCES = ("ring", "reg", "r1", "pump", "refbuf", "phbuf", "div")


class JitterError(ValueError):
    pass


# GRID AND INTEGRAL

def band_grid(low=BAND_LOW_HZ, high=BAND_HIGH_HZ, per_decade=POINTS_PER_DECADE):
    decades = np.log10(high / low)
    return np.logspace(np.log10(low), np.log10(high), int(np.ceil(decades * per_decade)) + 1)


def integrate(f_hz, psd):
    """Integral of a PSD over f, as the trapezoid rule on ln f of psd x f."""
    f_hz = np.asarray(f_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f_hz.ndim != 1 or f_hz.size < 2 or f_hz.shape != psd.shape:
        raise JitterError(f"frequency and PSD must be matching 1-D arrays, got {f_hz.shape} and {psd.shape}")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0) or np.any(np.diff(f_hz) <= 0) or f_hz[0] <= 0:
        raise JitterError("a PSD must be finite and not negative on a rising, positive frequency grid")
    return float(np.trapezoid(psd * f_hz, np.log(f_hz)))


def rms(f_hz, psd):
    return np.sqrt(integrate(f_hz, psd))


# TRANSFERS TO THE OUTPUT'S EXCESS TIME

def error_gain(p, f_hz):
    """|1 / (1 + G)|^2: what the loop leaves of a disturbance that enters after the detector."""
    return np.abs(1 / (1 + loop_model.open_loop_gain(p, f_hz))) ** 2


def tracking_gain(p, f_hz):
    """|H|^2 with H = G / (1 + G): the ring's edges follow the reference's time error."""
    return np.abs(loop_model.closed_loop_gain(p, f_hz)) ** 2


def carrier_hz(p):
    return p.n * p.f_ref_hz


def vring_gain(p, f_hz):
    """s^2 per V^2: vring noise frequency-modulates the ring by Kv_ring and integrates to time."""
    f_hz = np.asarray(f_hz, dtype=float)
    kv_ring = p.kv_hz_per_v / p.reg_gain
    return (kv_ring / carrier_hz(p)) ** 2 / (2 * np.pi * f_hz) ** 2 * error_gain(p, f_hz)


def vctrl_gain(p, f_hz):
    """s^2 per V^2 for noise at vctrl, which reaches vring through the regulator."""
    f_hz = np.asarray(f_hz, dtype=float)
    s = 2j * np.pi * f_hz
    follow = np.abs(loop_model.regulator_transfer(p, s)) ** 2
    return follow * vring_gain(p, f_hz)


def r1_divider(p, f_hz):
    """vctrl per volt in series with R1, with the pump an open current source: Z_C2 / (Z_C2 + R1 + Z_C1)."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    z_c1, z_c2 = 1 / (s * p.c1_f), 1 / (s * p.c2_f)
    return z_c2 / (z_c2 + p.r1_ohm + z_c1)


def r1_psd(p, f_hz, temp_c):
    """R1's thermal noise seen at vctrl, V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * p.r1_ohm * np.abs(r1_divider(p, f_hz)) ** 2


def pump_gain(p, f_hz):
    """s^2 per A^2: pump current noise i stands for a detector time error i x T_ref / Icp, then H."""
    return (p.t_ref_s / p.icp_a) ** 2 * tracking_gain(p, f_hz)


def output_psds(p, f_hz, ring_s2, vring_v2, pump_a2, refbuf_s2, temp_c, phbuf_out_s2, phbuf_loop_s2, div_s2):
    """Excess-time PSD at a phase other than ph0 (s^2/Hz) from each source, each through its own transfer.

    The phase's own buffer adds its edge noise outside the loop (phbuf_out_s2, at the ring's
    edge rate), and ph0's buffer, which is alike, reaches every phase through the divider as
    the reference does (phbuf_loop_s2, sampled at the reference rate). The two are independent,
    so they add in power. The divider's edge noise reaches the detector as the reference
    buffer's does.
    """
    return {
        "ring": np.asarray(ring_s2) * error_gain(p, f_hz),
        "reg": np.asarray(vring_v2) * vring_gain(p, f_hz),
        "r1": r1_psd(p, f_hz, temp_c) * vctrl_gain(p, f_hz),
        "pump": np.asarray(pump_a2) * pump_gain(p, f_hz),
        "refbuf": np.asarray(refbuf_s2) * tracking_gain(p, f_hz),
        "phbuf": np.asarray(phbuf_out_s2) + np.asarray(phbuf_loop_s2) * tracking_gain(p, f_hz),
        "div": np.asarray(div_s2) * tracking_gain(p, f_hz),
    }


def jitter_by_source(f_hz, psds):
    """rms time (s) of each source alone and of them all together."""
    missing = [name for name in SOURCES if name not in psds]
    if missing:
        raise JitterError(f"no PSD for {', '.join(missing)}")
    shares = {name: rms(f_hz, psds[name]) for name in SOURCES}
    shares["total"] = rms(f_hz, sum(psds[name] for name in SOURCES))
    return shares


def phase_noise_dbc(f0_hz, time_psd):
    """L(f) in dBc/Hz from an excess-time PSD: half the phase PSD (2 pi f0)^2 S_t."""
    return 10 * np.log10((2 * np.pi * f0_hz) ** 2 * np.asarray(time_psd, dtype=float) / 2)


# SPECTRA

class Spectrum:
    """A PSD on a rising frequency grid, read between its points on log-log scales."""

    def __init__(self, f_hz, psd, name="spectrum"):
        f_hz = np.asarray(f_hz, dtype=float)
        psd = np.asarray(psd, dtype=float)
        if f_hz.ndim != 1 or f_hz.size < 2 or f_hz.shape != psd.shape:
            raise JitterError(f"{name}: frequency and PSD must be matching 1-D arrays")
        if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(psd))) or f_hz[0] <= 0 or np.any(psd <= 0):
            raise JitterError(f"{name}: frequencies and PSD must be finite and positive")
        if np.any(np.diff(f_hz) <= 0):
            raise JitterError(f"{name}: frequencies do not rise")
        self.f_hz, self.psd, self.name = f_hz, psd, name

    @property
    def top_hz(self):
        return float(self.f_hz[-1])

    def __call__(self, f_hz):
        f_hz = np.asarray(f_hz, dtype=float)
        # a little slack at each end takes the rounding of a printed frequency
        low, high = self.f_hz[0] * (1 - 1e-6), self.f_hz[-1] * (1 + 1e-6)
        if np.any(f_hz < low) or np.any(f_hz > high):
            raise JitterError(f"{self.name}: asked for {f_hz.min():g} to {f_hz.max():g} Hz, "
                              f"has {self.f_hz[0]:g} to {self.f_hz[-1]:g} Hz")
        return np.exp(np.interp(np.log(f_hz), np.log(self.f_hz), np.log(self.psd)))


def read_noise(path, name):
    """onoise_spectrum as ngspice's wrdata writes it (frequency, V/sqrt(Hz)), as a PSD in V^2/Hz."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"{name}: cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise JitterError(f"{name}: {path} holds {data.shape}, expected two columns of frequency and noise")
    return Spectrum(data[:, 0], data[:, 1] ** 2, name)


def folded(spectrum, f_hz, f_ref_hz, weights):
    """Baseband PSD of a noise multiplied by a periodic window: sum over k of |c_k|^2 S(|f - k f_ref|).

    weights(k) gives |c_k|^2 for the harmonics k >= 0 (the window is real, so c_-k = c_k*).
    The sum stops at the spectrum's top.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    if np.any(f_hz > f_ref_hz / 2):
        raise JitterError("folding is defined up to half the reference frequency")
    total = weights(0) * spectrum(f_hz)
    for k in range(1, int((spectrum.top_hz - f_hz.max()) // f_ref_hz) + 1):
        above = k * f_ref_hz + f_hz
        below = k * f_ref_hz - f_hz
        weight = weights(k)
        if weight == 0:
            continue
        total = total + weight * spectrum(below)
        total = total + weight * np.where(above <= spectrum.top_hz, spectrum(np.minimum(above, spectrum.top_hz)), 0.0)
    return total


def gated(spectrum, f_hz, f_ref_hz, duty, on=True):
    """A noise present only for duty x T_ref each period (on) or for the rest of it (off).

    A rectangular window of duty d has |c_k|^2 = d^2 sinc^2(k d) for k != 0, and c_0 = d or 1 - d.
    """
    if not 0 < duty < 1:
        raise JitterError(f"duty {duty:g} must lie between 0 and 1")

    def weights(k):
        if k == 0:
            return duty ** 2 if on else (1 - duty) ** 2
        return (duty * np.sinc(k * duty)) ** 2
    return folded(spectrum, f_hz, f_ref_hz, weights)


# NOISE DECKS

def noise_control(output, source, data, vector="onoise_spectrum"):
    # ngspice numbers its plots across analyses, so the spectra are the plot before the totals
    return (f"noise v({output}) {source} dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}\n"
            f"setplot previous\nwrdata {data} {vector}\n")


def bias_lines(used):
    """Bias block fed from the 20 uA reference; the unused outputs and the reference's 200 k are silent."""
    outputs = ["ibcp", "ibreg", "ibpre"]
    text = "Iref vdd ibias 20u\nRpar vdd ibias 200k noisy=0\nXbias ibias ibcp ibreg ibpre vdd 0 bias\n"
    for net in outputs:
        if net != used:
            text += f"R{net} vdd {net} 10k noisy=0\n"
    return text


def regulator_noise_deck(corner, i_poly, vctrl_v):
    """Regulator at the lock point, the ring standing as its fitted supply current, vctrl held."""
    # a B-source current is noiseless and carries the ring's own current slope, which the
    # regulator bench uses for the vring pole too; the decoupling capacitor is in the regulator
    return (f"regulator noise at the lock point\n{corner.includes()}Vdd vdd 0 {corner.vdd:g}\n"
            f"{bias_lines('ibreg')}VCTRL vctrl 0 DC {vctrl_v:.5f} AC 1\n"
            "Xreg vctrl vring ibreg vdd 0 reg\n"
            f"BLOAD vring 0 I = max(0, {polynomial(i_poly)})\n"
            "Cw_vring vring 0 {0.15f*wload*cfac}\n"
            ".control\nop\nprint v(vring)\n"
            + noise_control("vring", "VCTRL", "reg_noise.dat") + "echo RUN DONE\n.endc\n.end\n")


def pump_noise_deck(corner, n, trim, vctrl_v, on):
    """Pump with UP and DN both held on (the reset pulse) or both off, vctrl held at the lock point.

    The current into the holding source is the pump's short-circuit output current; a
    current-controlled source turns it into a voltage for .noise at 1 V per ampere.
    """
    vdd = corner.vdd
    up, upb = (vdd, 0.0) if on else (0.0, vdd)
    state = "on" if on else "off"
    return (f"pump noise, UP and DN {state}\n{corner.includes()}Vdd vdd 0 {vdd:g}\n"
            f"{bias_lines('ibcp')}"
            f"Vup up 0 {up:g}\nVupb upb 0 {upb:g}\nVdn dn 0 {up:g}\nVdnb dnb 0 {upb:g}\n"
            f"Vc vctrl 0 DC {vctrl_v:.5f} AC 1\nVset vset 0 {vctrl_v:.5f}\n"
            f"Xcp up upb dn dnb vctrl ibcp {tie(n, 4)} {tie(trim, TRIM_BITS)} vset 0 vdd 0 cp\n"
            "Hsense sense 0 Vc 1\n"
            ".control\nop\nprint i(Vc)\n"
            + noise_control("sense", "Vc", f"pump_{state}.dat") + "echo RUN DONE\n.endc\n.end\n")


def refbuf_lines(corner, source):
    """Reference buffer from a 50 ohm source into the detector's two input stages, its next stages."""
    # the whole detector's flip-flops leave the operating point at the threshold unsolved,
    # and only its first input stage loads refo
    return (f"{corner.includes()}Vdd vdd 0 {corner.vdd:g}\n{source}\nRref src ref 50 noisy=0\n"
            "Xrefbuf ref refo vdd 0 refbuf\nXdrive1 refo refn vdd 0 pfd_drive\nXdrive2 refn refc vdd 0 pfd_drive\n"
            "Cw_refo refo 0 {0.15f*wload*cfac}\nCw_refn refn 0 {0.15f*wload*cfac}\n")


def refbuf_noise_deck(corner):
    """Input swept to the point where the output crosses VDD / 2, then the noise there, referred to the input.

    The buffer's static gain at its threshold is in the hundreds, so a second sweep at 20 uV
    steps brings the output within a few millivolts of VDD / 2. A 2 uV step stalls that sweep
    at ff and -40 C.
    """
    half = corner.vdd / 2
    return (f"reference buffer noise at its threshold\n{refbuf_lines(corner, 'Vsrc src 0 DC 0 AC 1')}"
            f".control\ndc Vsrc 0 {corner.vdd:g} 0.2m\n"
            f"meas dc coarse when v(refo)={half:g} rise=1\n"
            "let low = coarse - 2m\nlet high = coarse + 2m\ndc Vsrc $&low $&high 20u\n"
            f"meas dc threshold when v(refo)={half:g} rise=1\n"
            "alter Vsrc dc = $&threshold\nop\nprint v(refo)\n"
            + noise_control("refo", "Vsrc", "refbuf_noise.dat", "inoise_spectrum")
            + "echo RUN DONE\n.endc\n.end\n")


def edges_deck(corner, n, trim, vctrl_v, step=1e-12):
    """Detector and pump at the lock point with aligned reference and feedback edges.

    Gives the reference buffer's input slew at its threshold, its output slew at VDD / 2
    into the detector, and the time UP and DN are both on (the reset pulse).
    """
    vdd = corner.vdd
    rises, falls = [100e-12, EDGE_AT_S], [300e-12]
    return (head(corner, "reference slew and reset pulse")
            + edge_source("Vrefsrc", "refsrc", vdd, rises, falls)
            + edge_source("Vfbsrc", "fbsrc", vdd, rises, falls)
            + stage(corner, "j", n, trim, ref="refsrc", fb="fbsrc")
            + f"Vc_j jvctrl 0 {vctrl_v:.5f}\n"
            + f".control\ntran {step:g} 900p 0 {step:g}\n"
            "wrdata edges.dat v(jref) v(jrefo) v(jup) v(jdn)\necho RUN DONE\n.endc\n.end\n")


def rising_slew(time, wave, level, after_s):
    """dV/dt where the wave first rises through level after after_s, from the samples either side."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:] & (time[1:] > after_s))
    if index.size == 0:
        raise JitterError(f"no rising crossing of {level:g} V after {after_s:g} s")
    i = index[0]
    slew = (wave[i + 1] - wave[i]) / (time[i + 1] - time[i])
    if not slew > 0:
        raise JitterError(f"slew {slew:g} V/s at the crossing")
    return float(slew)


def overlap_s(time, up, dn, level, after_s):
    """Width of the last stretch after after_s with UP and DN both above level."""
    time, up, dn = (np.asarray(a, dtype=float) for a in (time, up, dn))
    both = (up > level) & (dn > level) & (time > after_s)
    if not both.any():
        raise JitterError("UP and DN are never on together after the edges")
    index = np.flatnonzero(both)
    runs = np.split(index, np.flatnonzero(np.diff(index) > 1) + 1)
    last = runs[-1]
    start, stop = last[0], last[-1]
    if start == 0 or stop == time.size - 1:
        raise JitterError("the reset pulse runs off the end of the record")

    def cross(i, j):
        # where (the lower of UP and DN) crosses level between samples i and j
        a = min(up[i], dn[i]) - level
        b = min(up[j], dn[j]) - level
        return time[i] + (time[j] - time[i]) * a / (a - b)
    return float(cross(stop, stop + 1) - cross(start - 1, start))


# MEASUREMENT AT A CORNER

def measure_sources(corner, p, trim, vctrl_v, i_poly, folder):
    """Device noise of the regulator, pump and reference buffer at the lock point of p, and the edges they act on."""
    folder.mkdir(parents=True, exist_ok=True)
    log = spice.run(regulator_noise_deck(corner, i_poly, vctrl_v), folder, "reg_noise")
    vring_v = spice.measures(log).get("v(vring)")
    if vring_v is None or not 0 < vring_v < corner.vdd:
        raise JitterError(f"regulator noise: vring sits at {vring_v} V, outside 0 to VDD")
    vring = read_noise(folder / "reg_noise.dat", "regulator noise at vring")

    spice.run(pump_noise_deck(corner, p.n, trim, vctrl_v, True), folder, "pump_on")
    spice.run(pump_noise_deck(corner, p.n, trim, vctrl_v, False), folder, "pump_off")
    pump_on = read_noise(folder / "pump_on.dat", "pump noise, UP and DN on")
    pump_off = read_noise(folder / "pump_off.dat", "pump noise, UP and DN off")

    values = spice.measures(spice.run(refbuf_noise_deck(corner), folder, "refbuf_noise"))
    threshold, refo = values.get("threshold"), values.get("v(refo)")
    if threshold is None or not 0 < threshold < corner.vdd:
        raise JitterError("the reference buffer's threshold was not found")
    if refo is None or abs(refo - corner.vdd / 2) > 0.05 * corner.vdd:
        raise JitterError(f"reference buffer noise: refo sits at {refo} V, not at its threshold")
    refbuf = read_noise(folder / "refbuf_noise.dat", "reference buffer noise at its input")

    spice.run(edges_deck(corner, p.n, trim, vctrl_v), folder, "edges")
    time, waves = spice.read_wrdata(folder / "edges.dat", ["ref", "refo", "up", "dn"])
    slews = [rising_slew(time, waves["ref"], threshold, EDGE_AT_S), rising_slew(time, waves["refo"], corner.vdd / 2, EDGE_AT_S)]
    reset = overlap_s(time, waves["up"], waves["dn"], corner.vdd / 2, EDGE_AT_S)
    return dict(vring=vring, pump_on=pump_on, pump_off=pump_off, refbuf=refbuf,
                refbuf_in_slew_v_per_s=slews[0], refbuf_out_slew_v_per_s=slews[1],
                refbuf_threshold_v=threshold, reset_pulse_s=reset, vdd_v=corner.vdd)


def refbuf_time_psd(spectrum, f_hz, in_slew, out_slew, vdd, f_ref_hz):
    """Time noise of the reference edge, s^2/Hz at the detector.

    Input-referred noise over the input slew is the output noise over the output slew with
    the gain that the edge itself sees (out_slew / in_slew), not the static gain at the
    threshold, which an edge is too short to build. The buffer samples its noise once a
    reference period over about the time its output takes to swing VDD, so the harmonics
    fold in weighted by that window.
    """
    window = vdd / out_slew
    return folded(spectrum, f_hz, f_ref_hz, lambda k: np.sinc(k * f_ref_hz * window) ** 2) / in_slew ** 2


def input_psds(f_hz, measured, f_ref_hz=1 / T_REF_S):
    """The loop's own sources where they enter: V^2/Hz at vring, A^2/Hz into vctrl, s^2/Hz at the detector."""
    duty = measured["reset_pulse_s"] * f_ref_hz
    pump = (gated(measured["pump_on"], f_hz, f_ref_hz, duty, on=True)
            + gated(measured["pump_off"], f_hz, f_ref_hz, duty, on=False))
    refbuf = refbuf_time_psd(measured["refbuf"], f_hz, measured["refbuf_in_slew_v_per_s"],
                             measured["refbuf_out_slew_v_per_s"], measured["vdd_v"], f_ref_hz)
    return dict(vring_v2=measured["vring"](f_hz), pump_a2=pump, refbuf_s2=refbuf)
