import numpy as np
import pytest

from ringphase import loop_model, measure, ripple

PERIOD_S = 1 / 3.0e9
RIPPLE_HZ = 100e6
OMEGA = 2 * np.pi * RIPPLE_HZ


def edges(amplitude_s, phase_deg, count=31, drift_s=0.0, noise_s=0.0, seed=1, ripple_hz=RIPPLE_HZ):
    k = np.arange(count)
    ideal = 1e-9 + k * PERIOD_S
    rng = np.random.default_rng(seed)
    return (ideal + amplitude_s * np.cos(2 * np.pi * ripple_hz * ideal + np.radians(phase_deg))
            + drift_s * k + noise_s * rng.standard_normal(count))


def loop(**changes):
    values = dict(n=12, icp_a=13e-6, r1_ohm=3e3, c1_f=70e-12, c2_f=1.5e-12, kv_hz_per_v=8.4e9,
                  reg_pole_hz=420e6, reg_gain=1.03)
    values.update(changes)
    return loop_model.LoopParameters(**values)


# TONE FIT

def test_amplitude_phase_and_peak_to_peak_of_a_known_tone():
    phasor, pp, rms = ripple.fit_edges(edges(1.5e-12, 40), RIPPLE_HZ)
    assert abs(phasor) == pytest.approx(1.5e-12, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(40, abs=0.5)
    assert pp == pytest.approx(3.0e-12, rel=0.02)
    assert rms < 1e-15


def test_a_smaller_tone_at_another_phase_reads_as_itself():
    phasor, pp, _ = ripple.fit_edges(edges(0.4e-12, -120), RIPPLE_HZ)
    assert abs(phasor) == pytest.approx(0.4e-12, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-120, abs=0.5)
    assert pp == pytest.approx(0.8e-12, rel=0.02)


def test_a_frequency_offset_goes_into_the_line():
    phasor, pp, _ = ripple.fit_edges(edges(1.0e-12, 75, drift_s=0.2e-12), RIPPLE_HZ)
    assert abs(phasor) == pytest.approx(1.0e-12, rel=1e-3)
    assert pp == pytest.approx(2.0e-12, rel=0.02)


def test_noise_leaves_the_amplitude_within_five_percent():
    phasor, _, rms = ripple.fit_edges(edges(1.0e-12, 10, count=61, noise_s=0.05e-12, seed=7), RIPPLE_HZ)
    assert abs(phasor) == pytest.approx(1.0e-12, rel=0.05)
    assert rms == pytest.approx(0.05e-12, rel=0.3)


def test_a_sampled_voltage_tone():
    times = np.arange(0, 10e-9, 1e-12)
    values = 0.39 + 2e-4 * np.sin(OMEGA * times) + 1e3 * times * 1e-6
    phasor, rms = ripple.fit_samples(times, values, RIPPLE_HZ)
    assert abs(phasor) == pytest.approx(2e-4, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-90, abs=0.5)
    assert rms < 1e-9


def test_buffer_delay_follows_the_ring_edge_before_it():
    ring_edges = 1e-9 + np.arange(31) * PERIOD_S
    delay = 20e-12 + 0.3e-12 * np.cos(OMEGA * ring_edges)
    times, delays = ripple.buffer_delays(ring_edges, ring_edges + delay)
    assert np.allclose(delays, delay)
    phasor, _ = ripple.fit_samples(times, delays, RIPPLE_HZ)
    assert abs(phasor) == pytest.approx(0.3e-12, rel=0.01)


# BAD INPUT

def test_too_few_edges_fail():
    with pytest.raises(measure.MeasurementError, match="at least"):
        ripple.fit_edges(edges(1e-12, 0, count=ripple.MIN_EDGES - 1), RIPPLE_HZ)


def test_a_window_shorter_than_a_ripple_period_fails():
    short = 1e-9 + np.arange(50) * 100e-12
    with pytest.raises(measure.MeasurementError, match="ripple periods"):
        ripple.fit_edges(short, RIPPLE_HZ)


def test_a_missing_edge_fails():
    times = np.delete(edges(1e-12, 0), 12)
    with pytest.raises(measure.MeasurementError, match="missing or extra"):
        ripple.fit_edges(times, RIPPLE_HZ)


@pytest.mark.parametrize("bad", ["nan", "reversed", "matrix"])
def test_garbled_edges_fail(bad):
    times = edges(1e-12, 0)
    if bad == "nan":
        times[5] = np.nan
    elif bad == "reversed":
        times = times[::-1]
    else:
        times = times.reshape(1, -1)
    with pytest.raises(measure.MeasurementError):
        ripple.fit_edges(times, RIPPLE_HZ)


def test_samples_of_unequal_length_fail():
    with pytest.raises(measure.MeasurementError):
        ripple.fit_samples(np.arange(0, 10e-9, 1e-10), np.zeros(5), RIPPLE_HZ)


# TRANSFER

def test_error_transfer_is_near_one_above_the_loop_and_small_inside_it():
    parameters = loop()
    above = abs(ripple.error_transfer(parameters, 100e6))
    inside = abs(ripple.error_transfer(parameters, 100e3))
    assert 0.9 < above < 1.1
    assert inside < 0.01
    g = loop_model.open_loop_gain(parameters, 100e6)
    assert above == pytest.approx(abs(1 / (1 + g)))


def test_only_the_ring_part_passes_through_the_loop():
    parameters = loop()
    ring_part, buffer_part = 1e-12 + 0j, 0.2e-12 + 0j
    closed = ripple.closed_loop_phasor(ring_part, buffer_part, parameters, 100e3)
    assert abs(closed - buffer_part) < 0.01e-12


def test_lock_vctrl_inverts_the_regulator():
    vctrl = np.array([0.35, 0.40, 0.45])
    vring = 1.03 * vctrl - 0.012 + 0.2 * (vctrl - 0.4) ** 2
    assert ripple.lock_vctrl(vctrl, vring, 1.03 * 0.42 - 0.012 + 0.2 * 0.02 ** 2) == pytest.approx(0.42, abs=2e-4)


def test_lock_vctrl_outside_the_fit_fails():
    assert ripple.lock_vctrl([0.35, 0.40, 0.45], [0.35, 0.40, 0.45], 0.455) == pytest.approx(0.455)
    with pytest.raises(measure.MeasurementError, match="outside"):
        ripple.lock_vctrl([0.35, 0.40, 0.45], [0.35, 0.40, 0.45], 0.5)
    with pytest.raises(measure.MeasurementError, match="outside"):
        ripple.lock_vctrl([0.35, 0.40, 0.45], [0.35, 0.40, 0.45], 0.3)


# DECK

class FakeCorner:
    process = "tt"
    vdd = 0.7

    def includes(self):
        return ".include header\n"


def test_the_deck_puts_ripple_on_vdd_and_starts_vctrl_on_the_filter():
    deck = ripple.ripple_deck(FakeCorner(), 9, 0.3937, 14e-9, 2e-12, RIPPLE_HZ)
    assert "VDD vdd 0 SIN({vdd} 0.01 1e+08 0 0 0)" in deck
    assert "VDD vdd 0 {vdd}\n" not in deck
    assert ".ic v(vctrl)=0.39370 v(xlpf.zero)=0.39370" in deck
    assert "Xlpf vctrl vdd 0 lpf" in deck and "Xreg vctrl vring ibreg vdd 0 reg" in deck
    assert "Xring vring 0 vdd 0 0 vdd " in deck
    sources = [line.split() for line in deck.splitlines() if line[:1].upper() in ("V", "I", "E", "G", "B")]
    assert sources and all("vctrl" not in words[1:3] and "vring" not in words[1:3] for words in sources)


# WHOLE MEASUREMENT

def waves(ring_s, buffer_s, buffer_deg, f0=3.0e9, vdd=0.7, vring=0.39, ripple_hz=RIPPLE_HZ, stop_s=14.3e-9):
    """p0 and ph0 as sine-edged clocks whose rising crossings carry the given modulation."""
    omega = 2 * np.pi * ripple_hz
    time = np.arange(0, stop_s, 0.25e-12)
    ring_shift = ring_s * np.cos(omega * time)
    buffer_shift = 25e-12 + buffer_s * np.cos(omega * time + np.radians(buffer_deg))
    p0 = vring / 2 * (1 + np.sin(2 * np.pi * f0 * (time - ring_shift)))
    delayed_ring_shift = ring_s * np.cos(omega * (time - 25e-12))
    ph0 = vdd / 2 * (1 + np.sin(2 * np.pi * f0 * (time - delayed_ring_shift - buffer_shift)))
    return time, dict(ph0=ph0, p0=p0, vring=np.full_like(time, vring) + 1e-5 * np.sin(omega * time))


def test_figures_of_a_known_ring_and_buffer_modulation():
    parameters = loop()
    transfer = ripple.error_transfer(parameters, RIPPLE_HZ)
    time, data = waves(1.0e-12, 0.3e-12, 60)
    figures = ripple.ripple_figures(time, data, 0.7, parameters, 4e-9, 14e-9, RIPPLE_HZ)
    delay = np.exp(-1j * OMEGA * 25e-12)
    expected = 1.0e-12 * delay * transfer + 0.3e-12 * np.exp(1j * np.radians(60))
    assert figures["ring_amplitude_ps"] == pytest.approx(1.0, rel=0.01)
    assert figures["buffer_amplitude_ps"] == pytest.approx(0.3, rel=0.01)
    assert figures["open_loop_amplitude_ps"] == pytest.approx(abs(delay + 0.3 * np.exp(1j * np.radians(60))), rel=0.01)
    assert figures["ripple_pj_pp_ps"] == pytest.approx(2 * abs(expected) * 1e12, rel=0.01)
    assert figures["split_error_ps"] < 0.01
    assert figures["ring_frequency_hz"] == pytest.approx(3.0e9, rel=1e-4)
    assert figures["edges"] == 30


def test_figures_with_the_buffer_against_the_ring():
    parameters = loop()
    time, data = waves(0.5e-12, 0.8e-12, 180)
    figures = ripple.ripple_figures(time, data, 0.7, parameters, 4e-9, 14e-9, RIPPLE_HZ)
    expected = 0.5e-12 * np.exp(-1j * OMEGA * 25e-12) * ripple.error_transfer(parameters, RIPPLE_HZ) - 0.8e-12
    assert figures["open_loop_amplitude_ps"] == pytest.approx(0.3, rel=0.03)
    assert figures["ripple_pj_pp_ps"] == pytest.approx(2 * abs(expected) * 1e12, rel=0.03)


def test_a_ring_off_the_lock_point_fails():
    time, data = waves(1.0e-12, 0.3e-12, 0, f0=2.7e9)
    with pytest.raises(measure.MeasurementError, match="lock point"):
        ripple.ripple_figures(time, data, 0.7, loop(), 4e-9, 14e-9, RIPPLE_HZ)


def test_a_stopped_ring_fails():
    time, data = waves(1.0e-12, 0.3e-12, 0)
    data["ph0"] = np.full_like(time, 0.7)
    with pytest.raises(measure.MeasurementError):
        ripple.ripple_figures(time, data, 0.7, loop(), 4e-9, 14e-9, RIPPLE_HZ)


def test_a_process_without_time_steps_fails_before_any_run(tmp_path):
    corner = FakeCorner()
    corner.process = "sf"
    with pytest.raises(ripple.spice.SimulationError, match="no ripple time steps"):
        ripple.ripple_jitter(corner, 9, 0.39, loop(), tmp_path / "run", RIPPLE_HZ)
    assert not (tmp_path / "run").exists()


# RIPPLE FREQUENCY

def test_the_window_holds_twenty_edges_at_any_ripple_frequency():
    assert ripple.window_periods(100e6, 3.0e9) == 1
    assert ripple.window_periods(200e6, 3.0e9) == 2
    for ripple_hz in (50e6, 100e6, 150e6, 200e6, 350e6, 1e9):
        periods = ripple.window_periods(ripple_hz, 3.0e9)
        slow = 3.0e9 * (1 - ripple.LOCK_TOLERANCE)
        assert periods / ripple_hz * slow >= ripple.MIN_EDGES
    with pytest.raises(measure.MeasurementError):
        ripple.window_periods(0.0, 3.0e9)


@pytest.mark.parametrize("ripple_hz, amplitude_s, phase_deg", [(100e6, 1.2e-12, 35), (200e6, 0.6e-12, -110)])
def test_a_known_tone_at_each_ripple_frequency(ripple_hz, amplitude_s, phase_deg):
    count = int(ripple.window_periods(ripple_hz, 3.0e9) / ripple_hz / PERIOD_S)
    phasor, pp, _ = ripple.fit_edges(edges(amplitude_s, phase_deg, count=count, ripple_hz=ripple_hz), ripple_hz)
    assert abs(phasor) == pytest.approx(amplitude_s, rel=0.01)
    assert np.degrees(np.angle(phasor)) == pytest.approx(phase_deg, abs=1)
    assert pp == pytest.approx(2 * amplitude_s, rel=0.03)


def test_a_tone_fitted_at_the_wrong_frequency_does_not_read_as_itself():
    count = int(2 / 200e6 / PERIOD_S)
    phasor, _, residual = ripple.fit_edges(edges(1e-12, 0, count=count, ripple_hz=200e6), 100e6)
    assert abs(abs(phasor) - 1e-12) > 0.2e-12 or residual > 0.2e-12


class RunRecord:
    """Stands in for ngspice: keeps the deck and returns waves modulated at the deck's own frequency."""

    def __init__(self, ring_s, buffer_s, buffer_deg):
        self.ring_s, self.buffer_s, self.buffer_deg = ring_s, buffer_s, buffer_deg
        self.decks = []

    def run_stepped(self, make_deck, folder, name, steps):
        self.decks.append(make_deck(steps[0]))
        return "", steps[0]

    def read_wrdata(self, path, names):
        deck = self.decks[-1]
        source = next(line for line in deck.splitlines() if line.startswith("VDD vdd 0 SIN("))
        ripple_hz = float(source.split()[5])
        stop_s = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
        return waves(self.ring_s, self.buffer_s, self.buffer_deg, ripple_hz=ripple_hz, stop_s=stop_s)


@pytest.mark.parametrize("ripple_hz", [100e6, 200e6])
def test_the_deck_and_the_fit_share_the_ripple_frequency(ripple_hz, tmp_path, monkeypatch):
    record = RunRecord(0.8e-12, 0.3e-12, -60)
    monkeypatch.setattr(ripple.spice, "run_stepped", record.run_stepped)
    monkeypatch.setattr(ripple.spice, "read_wrdata", record.read_wrdata)
    monkeypatch.setattr(ripple.spice, "kit_cells", lambda names, folder: None)
    parameters = loop()
    figures = ripple.ripple_jitter(FakeCorner(), 9, 0.39, parameters, tmp_path / "run", ripple_hz, settle_s=2e-9)
    assert f"SIN({{vdd}} 0.01 {ripple_hz:g} 0 0 0)" in record.decks[0]
    omega = 2 * np.pi * ripple_hz
    expected = (0.8e-12 * np.exp(-1j * omega * 25e-12) * ripple.error_transfer(parameters, ripple_hz)
                + 0.3e-12 * np.exp(-1j * np.radians(60)))
    assert figures["ring_amplitude_ps"] == pytest.approx(0.8, rel=0.01)
    assert figures["buffer_amplitude_ps"] == pytest.approx(0.3, rel=0.02)
    assert figures["ripple_pj_pp_ps"] == pytest.approx(2 * abs(expected) * 1e12, rel=0.02)
    assert figures["error_transfer"] == pytest.approx(abs(ripple.error_transfer(parameters, ripple_hz)))
    assert figures["edges"] >= ripple.MIN_EDGES
    assert figures["ripple_periods"] == pytest.approx(ripple.window_periods(ripple_hz, 3.0e9))
