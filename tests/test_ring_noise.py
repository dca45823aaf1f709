from pathlib import Path

import numpy as np
import pytest

from ringphase import measure, ring_noise, spice
from ringphase.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
PERIOD = 333e-12


# PSD FORMULAS

def test_constant_sensitivity_with_white_noise_gives_h_squared_s():
    h, s = 2e10, 1e-23
    white = ring_noise.white_coefficient(np.full(16, h), np.full(16, s))
    f = np.array([1e4, 1e6])
    assert ring_noise.excess_time_psd(white, 0.0, f) == pytest.approx(h ** 2 * s / (2 * np.pi * f) ** 2, rel=1e-12)


def test_alternating_sensitivity_cancels_flicker_but_not_white():
    h = np.tile([3e10, -3e10], 8)
    root = np.full(16, 2e-9)
    assert ring_noise.flicker_coefficient(h, root) == pytest.approx(0.0, abs=1e-30)
    assert ring_noise.white_coefficient(h, root ** 2) == pytest.approx(9e20 * 4e-18)
    assert ring_noise.flicker_coefficient(np.abs(h), root) == pytest.approx((3e10 * 2e-9) ** 2)


def test_twice_the_sensitivity_is_four_times_the_psd():
    tau = np.arange(16) / 16
    h = 1e10 * np.sin(2 * np.pi * tau) + 4e9
    white, root = 1e-23 * (1 + tau), 1e-9 * (2 - tau)
    one = ring_noise.excess_time_psd(ring_noise.white_coefficient(h, white),
                                     ring_noise.flicker_coefficient(h, root), 1e6)
    two = ring_noise.excess_time_psd(ring_noise.white_coefficient(2 * h, white),
                                     ring_noise.flicker_coefficient(2 * h, root), 1e6)
    assert two == pytest.approx(4 * one, rel=1e-12)


def test_phase_noise_of_a_known_psd():
    # S_theta = 1e-30 s^2/Hz at 1 MHz from white alone
    white = 1e-30 * (2 * np.pi * 1e6) ** 2
    expected = 10 * np.log10((2 * np.pi * 3e9) ** 2 * 1e-30 / 2)
    assert ring_noise.phase_noise_dbc(white, 0.0, 1e6) == pytest.approx(expected, abs=1e-9)


def test_integrated_jitter_matches_a_numerical_integral():
    white, flicker = 2e-15, 8e-11
    f = np.logspace(4, np.log10(125e6), 20001)
    psd = ring_noise.excess_time_psd(white, flicker, f)
    numeric = np.sqrt(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(f)))
    assert ring_noise.integrated_jitter(white, flicker) == pytest.approx(numeric, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        ring_noise.integrated_jitter(white, flicker, 1e6, 1e4)


def test_period_jitter_of_a_wiener_phase():
    # S_theta = W / (2 pi f)^2 one-sided is a random walk of variance W / 2 a second
    assert ring_noise.period_jitter(4e-15, 1e-9) == pytest.approx(np.sqrt(2e-24))


def test_periodic_interpolation_wraps_round_the_cycle():
    values = ring_noise.periodic([0.9, 0.1, 0.5], [2.0, 4.0, 0.0], np.array([0.0, 0.3, 0.95]))
    assert values == pytest.approx([3.0, 2.0, 2.5])


# KICK RESPONSE

def synthetic_edges(kicks, shifts, count=40, disturbance=0.05e-12):
    reference = 1e-9 + PERIOD * np.arange(count) + 1e-15 * np.arange(count) ** 2
    kicked = reference.copy()
    for time, shift in zip(kicks, shifts):
        later = reference > time
        kicked[later] += shift
        kicked[np.flatnonzero(later)[0]] += disturbance  # the first edge after a kick has not settled
    return reference, kicked


def test_known_shifts_come_back_with_their_sign_and_phase():
    kicks = 1e-9 + PERIOD * np.array([1.25, 4.5, 7.75, 10.1])
    shifts = np.array([0.3e-12, -0.2e-12, 0.05e-12, -0.01e-12])
    reference, kicked = synthetic_edges(kicks, shifts)
    tau, h, ripple = ring_noise.kick_response(reference, kicked, kicks, 20e-18)
    assert h == pytest.approx(shifts / 20e-18, rel=1e-3)
    assert tau == pytest.approx([0.25, 0.5, 0.75, 0.1], abs=1e-3)
    assert ripple == pytest.approx(0.0, abs=1e-18)
    tau, negative, _ = ring_noise.kick_response(reference, kicked, kicks, -20e-18)
    assert negative == pytest.approx(-h)


def test_a_kick_without_a_settled_edge_fails():
    kicks = 1e-9 + PERIOD * np.array([1.25, 38.6])
    reference, kicked = synthetic_edges(kicks, [0.1e-12, 0.1e-12])
    with pytest.raises(measure.MeasurementError, match="no settled edge"):
        ring_noise.kick_response(reference, kicked, kicks, 20e-18)
    close = 1e-9 + PERIOD * np.array([1.25, 2.5])
    reference, kicked = synthetic_edges(close, [0.1e-12, 0.1e-12])
    with pytest.raises(measure.MeasurementError, match="no settled edge"):
        ring_noise.kick_response(reference, kicked, close, 20e-18)


def test_a_missing_or_garbled_edge_fails():
    kicks = 1e-9 + PERIOD * np.array([1.25, 4.5])
    reference, kicked = synthetic_edges(kicks, [0.1e-12, 0.1e-12])
    with pytest.raises(measure.MeasurementError):
        ring_noise.kick_response(reference, np.delete(kicked, 20), kicks, 20e-18)
    with pytest.raises(measure.MeasurementError):
        ring_noise.kick_response(reference, np.concatenate([kicked[:20], kicked[21:], [kicked[-1] + PERIOD]]),
                                 kicks, 20e-18)
    garbled = kicked.copy()
    garbled[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        ring_noise.kick_response(reference, garbled, kicks, 20e-18)
    with pytest.raises(measure.MeasurementError):
        ring_noise.kick_response(reference, kicked, kicks, 0.0)


# NOISE FIT

def test_flicker_and_white_come_back_from_a_spectrum():
    freqs = np.logspace(4, 10, 7)
    a, w, misfit = ring_noise.fit_noise(freqs, 1.2e-18 / freqs + 1e-23)
    assert a == pytest.approx(1.2e-18, rel=1e-6)
    assert w == pytest.approx(1e-23, rel=1e-6)
    assert misfit < 1e-9


def test_white_only_spectrum_fits_without_negative_flicker():
    freqs = np.logspace(4, 10, 7)
    spectrum = 1e-23 * (1 + 0.01 * (-1) ** np.arange(7))
    a, w, _ = ring_noise.fit_noise(freqs, spectrum)
    assert a >= 0
    assert w == pytest.approx(1e-23, rel=0.02)


def test_a_garbled_spectrum_fails():
    freqs = np.logspace(4, 10, 7)
    with pytest.raises(measure.MeasurementError):
        ring_noise.fit_noise(freqs, np.r_[1e-23 * np.ones(6), np.nan])
    with pytest.raises(measure.MeasurementError):
        ring_noise.fit_noise(freqs, np.r_[1e-23 * np.ones(6), -1e-23])
    with pytest.raises(measure.MeasurementError):
        ring_noise.fit_noise(freqs[::-1], 1e-23 * np.ones(7))


def test_a_garbled_or_missing_noise_file_fails(tmp_path):
    with pytest.raises((spice.SimulationError, ValueError)):
        ring_noise.read_noise(CASES / "ring_noise_garbled.dat")
    with pytest.raises(spice.SimulationError):
        ring_noise.read_noise(tmp_path / "none.dat")


def test_noise_file_is_read_as_the_square_of_its_density(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("1e4 2e-12\n1e5 1e-12\n1e6 1e-12\n")
    freqs, spectrum = ring_noise.read_noise(path)
    assert spectrum == pytest.approx([4e-24, 1e-24, 1e-24])


# STAGE DEVICES

def test_stage_devices_are_found_by_connection():
    text = (CASES / "ring_noise_stage.sp").read_text()
    ports, drive, sources = ring_noise.stage_devices(text, dict(rfac=1.2, cfac=0.8, wload=1.0))
    assert drive == "drv"
    groups = {source["name"]: source["group"] for source in sources}
    assert groups == {"Rst": "resistor", "Nmp": "main", "Nmn": "main", "Nxp": "cross", "Nxn": "cross",
                      "Nsa": "switch", "Nsb": "switch"}
    by_name = {source["name"]: source for source in sources}
    assert by_name["Rst"]["ohms"] == pytest.approx(2400)
    assert by_name["Nsb"]["node"] == "pb"
    assert by_name["Nsb"]["farads"] == pytest.approx(0.8e-15)
    nodes = ring_noise.ring_nodes(ports, band=2)
    assert nodes["band1"] == "vdd" and nodes["band0"] == "0" and nodes["vss"] == "0"
    assert ring_noise.top_node("drv", nodes) == "xring.drv"


def test_a_stage_without_its_resistor_fails():
    text = (CASES / "ring_noise_stage.sp").read_text().replace("Rst drv p0", "Rst drv nowhere")
    with pytest.raises(NetlistError):
        ring_noise.stage_devices(text, dict(rfac=1.0, cfac=1.0, wload=1.0))
    with pytest.raises(NetlistError):
        ring_noise.stage_devices(".subckt other a b\n.ends\n", dict(rfac=1.0, cfac=1.0, wload=1.0))


def test_noise_deck_keeps_the_default_solver_and_probes_every_device(tmp_path):
    corner = spice.Corner("tt", folder=tmp_path)
    text = (CASES / "ring_noise_stage.sp").read_text()
    _, _, sources = ring_noise.stage_devices(text, dict(rfac=1.0, cfac=1.0, wload=1.0))
    devices = [source for source in sources if source["group"] != "resistor"]
    biases = [[[0.1, 0.2, 0.0, 0.0]] * len(devices)] * 2
    deck = ring_noise.noise_deck(corner, devices, biases)
    assert "klu" not in deck.lower()
    assert deck.count("HOUT") == len(devices)
    assert "wrdata noise_5_1.dat noise23.onoise_spectrum" in deck


# EDGES

def test_cubic_crossings_read_a_coarse_edge_closely():
    time = np.arange(0, 200e-12, 2e-12)
    shape = np.tanh((time - 101.3e-12) / 4e-12)
    value = 0.35 + 0.35 * shape + 0.05 * shape ** 2  # a bent edge, where a straight line errs
    linear = measure.crossings(time, value, 0.35, "rise")
    cubic = ring_noise.cubic_crossings(time, value, 0.35)
    assert cubic == pytest.approx([101.3e-12], abs=0.015e-12)
    assert abs(linear[0] - 101.3e-12) > 3 * abs(cubic[0] - 101.3e-12)
    assert ring_noise.cubic_crossings(time, 0.7 - value, 0.35).size == 0


def test_a_wire_capacitor_to_ground_is_not_a_band_plate():
    text = (CASES / "ring_noise_stage.sp").read_text().replace(".ends", "Cw p0 vss 0.15f\n.ends")
    _, _, sources = ring_noise.stage_devices(text, dict(rfac=1.0, cfac=1.0, wload=1.0))
    assert sorted(source["name"] for source in sources if source["group"] == "switch") == ["Nsa", "Nsb"]


def test_kick_charge_follows_the_main_nmos():
    text = (CASES / "ring_noise_stage.sp").read_text()
    _, _, sources = ring_noise.stage_devices(text, dict(rfac=1.0, cfac=1.0, wload=1.0))
    assert ring_noise.kick_charge(sources) == pytest.approx(3 * ring_noise.KICK_C_A_FIN)
    eightfold = text.replace("Nmn drv p3x vss vss nmos_slvt l=20n nfin=3", "Nmn drv p3x vss vss nmos_slvt l=20n nfin=24")
    _, _, sources = ring_noise.stage_devices(eightfold, dict(rfac=1.0, cfac=1.0, wload=1.0))
    assert ring_noise.kick_charge(sources) == pytest.approx(24 * ring_noise.KICK_C_A_FIN)
    without = [source for source in sources if not (source["group"] == "main" and "nmos" in source["line"][5])]
    with pytest.raises(NetlistError):
        ring_noise.kick_charge(without)
