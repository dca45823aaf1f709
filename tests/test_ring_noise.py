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
        later = np.flatnonzero(reference > time)
        kicked[later] += shift
        # the first two edges after a kick have not settled, as vring recovers
        kicked[later[:2]] += [disturbance, disturbance / 2]
    return reference, kicked


def test_known_shifts_come_back_with_their_sign_and_phase():
    kicks = 1e-9 + PERIOD * np.array([1.25, 5.5, 9.75, 14.1])
    shifts = np.array([0.3e-12, -0.2e-12, 0.05e-12, -0.01e-12])
    reference, kicked = synthetic_edges(kicks, shifts)
    tau, h, ripple = ring_noise.kick_response(reference, kicked, kicks, 20e-18)
    assert h == pytest.approx(shifts / 20e-18, rel=1e-3)
    assert tau == pytest.approx([0.25, 0.5, 0.75, 0.1], abs=2e-3)
    assert ripple == pytest.approx(0.0, abs=1e-18)
    tau, negative, _ = ring_noise.kick_response(reference, kicked, kicks, -20e-18)
    assert negative == pytest.approx(-h)


def test_a_kick_without_a_settled_edge_fails():
    kicks = 1e-9 + PERIOD * np.array([1.25, 36.6])
    reference, kicked = synthetic_edges(kicks, [0.1e-12, 0.1e-12])
    with pytest.raises(measure.MeasurementError, match="no settled edge"):
        ring_noise.kick_response(reference, kicked, kicks, 20e-18)
    close = 1e-9 + PERIOD * np.array([1.25, 4.5])
    reference, kicked = synthetic_edges(close, [0.1e-12, 0.1e-12])
    with pytest.raises(measure.MeasurementError, match="no settled edge"):
        ring_noise.kick_response(reference, kicked, close, 20e-18)


def test_a_missing_or_garbled_edge_fails():
    kicks = 1e-9 + PERIOD * np.array([1.25, 5.5])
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


# SETTLED PERIOD

def creeping_edges(stop_s=6e-9, settled=333.3e-12, early=(335.5e-12, 332.9e-12, 333.6e-12, 333.2e-12)):
    periods = list(early)
    while sum(periods) < stop_s:
        periods.append(settled)
    return np.cumsum([20e-12] + periods)


def test_the_period_comes_from_the_settled_cycles():
    edges = creeping_edges()
    assert ring_noise.settled_period(edges) == pytest.approx(333.3e-12, rel=1e-5)
    # one early cycle, as a short probe reads it, is 0.7 % off
    assert abs((edges[1] - edges[0]) / 333.3e-12 - 1) > 5e-3


def test_a_ring_still_creeping_or_a_short_probe_fails():
    periods = 333.3e-12 * (1 + 3e-3 * np.arange(16) / 15)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        ring_noise.settled_period(np.cumsum(np.r_[2.9e-9, periods]))
    with pytest.raises(measure.MeasurementError, match="edges after"):
        ring_noise.settled_period(creeping_edges(stop_s=4e-9))
    garbled = creeping_edges()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        ring_noise.settled_period(garbled)


# KICK COVERAGE

def test_lobes_are_counted_round_the_cycle_in_any_order():
    tau = (np.arange(24) + 0.5) / 24
    h = np.where((tau > 0.3) & (tau < 0.55), 1.0, 0.0) - np.where((tau > 0.8) | (tau < 0.05), 2.0, 0.0) + 1e-3
    counts = ring_noise.lobe_samples(tau, h)
    assert sorted(counts) == [6, 6]
    shuffled = np.random.default_rng(3).permutation(24)
    assert sorted(ring_noise.lobe_samples(tau[shuffled], h[shuffled])) == [6, 6]
    assert ring_noise.lobe_samples(tau, np.full(24, -0.7)) == [24]
    with pytest.raises(measure.MeasurementError, match="zero"):
        ring_noise.lobe_samples(tau, np.zeros(24))


def test_a_lobe_with_three_kicks_fails_and_names_its_node():
    tau = (np.arange(24) + 0.5) / 24
    narrow = -np.where((tau > 0.85) & (tau < 0.97), 1.0, 0.0) + 0.05
    assert min(ring_noise.lobe_samples(tau, narrow)) == 3
    with pytest.raises(measure.MeasurementError, match="output"):
        ring_noise.kick_coverage({"drive": (tau, np.sin(2 * np.pi * tau)), "output": (tau, narrow)})
    fewest, gap = ring_noise.kick_coverage({"drive": (tau, np.sin(2 * np.pi * tau))})
    assert fewest == 10
    assert gap == pytest.approx(1 / 24)


def late_lobe(tau):
    """An impulse sensitivity (s/C) whose largest lobe, -1.7 ps/fC, sits at 0.91 of the cycle."""
    tau = np.asarray(tau) % 1.0
    def bump(centre, width):
        distance = (tau - centre + 0.5) % 1.0 - 0.5
        return np.exp(-(distance / width) ** 2)
    return (0.6 * bump(0.40, 0.05) - 1.7 * bump(0.91, 0.06) + 0.25 * bump(0.15, 0.05)) * 1e-3


def kicked_run(reference, plan_times, charge, sensitivity):
    """Edges after kicks that shift every later edge by charge x sensitivity at the kick's true phase."""
    kicked = reference.copy()
    for time in plan_times:
        last = np.flatnonzero(reference < time)[-1]
        tau = (time - reference[last]) / (reference[last + 1] - reference[last])
        shift = charge * sensitivity(tau)
        later = np.arange(last + 1, reference.size)
        kicked[later] += shift
        kicked[later[:2]] -= [0.4 * shift, 0.1 * shift]
    return kicked


def test_a_known_sensitivity_with_its_largest_lobe_late_in_the_cycle():
    charge = 160e-18
    probe = creeping_edges()
    period = ring_noise.settled_period(probe)
    first = probe[-1] - np.floor((probe[-1] - ring_noise.SETTLE_S) / period) * period
    plan = ring_noise.kick_plan(first, period, {"p0": ring_noise.KICKS_A_NODE})
    times = [time for _, time in plan]
    reference = creeping_edges(stop_s=max(times) + 6 * period)
    tau, h, _ = ring_noise.kick_response(reference, kicked_run(reference, times, charge, late_lobe), times, charge)

    assert min(ring_noise.lobe_samples(tau, h)) >= ring_noise.MIN_LOBE_SAMPLES
    grid = (np.arange(960) + 0.5) / 960
    read = ring_noise.periodic(tau, h, grid)
    assert np.min(read) == pytest.approx(-1.7e-3, rel=0.1)
    assert grid[np.argmin(read)] == pytest.approx(0.91, abs=0.02)
    assert np.mean(read ** 2) == pytest.approx(np.mean(late_lobe(grid) ** 2), rel=0.1)


def test_kicks_planned_from_one_early_cycle_miss_the_late_lobe():
    charge = 160e-18
    probe = creeping_edges(stop_s=1e-9)
    period = probe[-1] - probe[-2]
    plan = ring_noise.kick_plan(probe[-1] + period, period, {"p0": 12}, spacing=4)
    times = [time for _, time in plan]
    reference = creeping_edges(stop_s=max(times) + 6 * period)
    tau, h, _ = ring_noise.kick_response(reference, kicked_run(reference, times, charge, late_lobe), times, charge)
    with pytest.raises(measure.MeasurementError, match="at least 4"):
        ring_noise.kick_coverage({"output": (tau, h)})
    grid = (np.arange(960) + 0.5) / 960
    assert np.mean(ring_noise.periodic(tau, h, grid) ** 2) < 0.8 * np.mean(late_lobe(grid) ** 2)


# SENSITIVITY AGAINST VRING

def stage_sources():
    text = (CASES / "ring_noise_stage.sp").read_text()
    _, drive, sources = ring_noise.stage_devices(text, dict(rfac=1.0, cfac=1.0, wload=1.0))
    return drive, sources


def one_device_noise(sources, name, points=8):
    """White noise on the named device alone, nothing on the others."""
    devices = [source for source in sources if source["group"] != "resistor"]
    white = np.zeros((len(devices), points))
    white[[device["name"] for device in devices].index(name)] = 1e-22
    return white, np.zeros_like(white)


def test_a_pmos_on_vring_is_taken_against_the_vring_sensitivity():
    drive, sources = stage_sources()
    tau = (np.arange(16) + 0.5) / 16
    flat = (tau, np.full(16, -0.7e-3))
    bias_tau = np.arange(8) / 8
    sensitivity = {"drive": flat, "output": (tau, np.zeros(16)), "vring": flat}

    white, root = one_device_noise(sources, "Nmp")
    groups = ring_noise.group_coefficients(sources, drive, white, root, bias_tau, sensitivity, 3e9, 300)
    assert groups["main"]["white"] == pytest.approx(0.0, abs=1e-40)

    white, root = one_device_noise(sources, "Nmn")
    groups = ring_noise.group_coefficients(sources, drive, white, root, bias_tau, sensitivity, 3e9, 300)
    assert groups["main"]["white"] == pytest.approx(8 * 0.49e-6 * 1e-22, rel=1e-9)

    # a vring sensitivity of the opposite sign doubles the pmos's
    sensitivity["vring"] = (tau, np.full(16, 0.7e-3))
    white, root = one_device_noise(sources, "Nmp")
    groups = ring_noise.group_coefficients(sources, drive, white, root, bias_tau, sensitivity, 3e9, 300)
    assert groups["main"]["white"] == pytest.approx(8 * 1.96e-6 * 1e-22, rel=1e-9)


def test_vring_is_taken_at_each_stage_shift():
    drive, sources = stage_sources()
    tau = (np.arange(96) + 0.5) / 96
    bias_tau = np.arange(8) / 8
    white, root = one_device_noise(sources, "Nmp")
    sensitivity = {"drive": (tau, np.zeros(96)), "output": (tau, np.zeros(96)),
                   "vring": (tau, 1e-3 * np.where(tau < 0.125, 1.0, 0.0))}
    groups = ring_noise.group_coefficients(sources, drive, white, root, bias_tau, sensitivity, 3e9, 300)
    # each of the eight shifts meets the lobe once, so the sum is the lobe's mean square
    assert groups["main"]["white"] == pytest.approx(8 * 1e-6 / 8 * 1e-22, rel=0.05)


# IDEAL INVERTER RING

def test_the_inverter_figure_of_a_square_law_ring():
    kelvin, vring, vt, gamma, current = 300.0, 0.4, 0.2, 2 / 3, 0.5e-3
    gm = 2 * current / (vring - vt)
    white = 4 * ring_noise.BOLTZMANN * kelvin * gamma * gm
    figure = ring_noise.inverter_ring_figure((white, current), (white, -current), vring, kelvin)
    assert figure == pytest.approx(22 / 3, rel=1e-9)
    assert ring_noise.inverter_ring_figure((2 * white, current), (white, -current), vring, kelvin) == pytest.approx(
        2 * (2 * gamma * 2 + gamma * 2 + 1), rel=1e-9)
    assert ring_noise.inverter_ring_figure((white, current), (2 * white, -current), vring, kelvin) == pytest.approx(
        2 * (2 * gamma * 2 + gamma * 2 + 1), rel=1e-9)
    assert figure > ring_noise.KTC_FLOOR_KT_PER_P


def test_the_supply_current_is_the_mean_over_whole_periods():
    time = np.linspace(0, 1e-9, 2001)
    edges = np.array([0.1e-9, 0.35e-9, 0.6e-9, 0.85e-9])
    # a pulse of 1 mA for the first fifth of every 250 ps, drawn from the source (negative branch current)
    pulses = np.where(((time - 0.1e-9) % 0.25e-9) < 0.05e-9, -1e-3, 0.0)
    assert ring_noise.mean_supply_current(time, pulses, edges) == pytest.approx(0.2e-3, rel=0.01)
    assert ring_noise.mean_supply_current(time, -pulses, edges) == pytest.approx(-0.2e-3, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        ring_noise.mean_supply_current(time, pulses, edges[:1])
    garbled = pulses.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        ring_noise.mean_supply_current(time, garbled, edges)


def test_a_plain_ring_is_read_by_connection():
    ports, stages, main = ring_noise.plain_ring_devices((CASES / "plain_ring.sp").read_text())
    assert stages == 5
    assert ports == ["p0", "p1", "p2", "p3", "p4", "vdd", "vss"]
    assert sorted(device["name"] for device in main) == ["Nn0", "Np0"]
    assert ring_noise.kick_charge(main) == pytest.approx(6 * ring_noise.KICK_C_A_FIN)


def test_a_plain_ring_with_a_resistor_an_even_count_or_no_load_fails():
    text = (CASES / "plain_ring.sp").read_text()
    with pytest.raises(NetlistError, match="resistor"):
        ring_noise.plain_ring_devices(text.replace("C0 p0 vss", "Rs0 p0 vss"))
    even = "\n".join(line for line in text.splitlines() if not line.startswith(("Np4 ", "Nn4 ")))
    assert even.count("\nN") == text.count("\nN") - 2
    with pytest.raises(NetlistError, match="odd"):
        ring_noise.plain_ring_devices(even)
    with pytest.raises(NetlistError, match="plain_load"):
        ring_noise.plain_ring_devices(text.replace(".subckt plain_load", ".subckt other_load"))
    with pytest.raises(NetlistError, match="driving p0"):
        ring_noise.plain_ring_devices(text.replace("Nn0 p0 p4", "Nn0 p0x p4"))


def test_the_plain_ring_deck_loads_every_node_from_its_own_supply(tmp_path):
    corner = spice.Corner("tt", folder=tmp_path)
    ports, _, _ = ring_noise.plain_ring_devices((CASES / "plain_ring.sp").read_text())
    deck = ring_noise.plain_ring_deck(corner, CASES / "plain_ring.sp", ports, [("p0", 2.5e-9)], {"p0": 20e-18},
                                      ["ph0", "supply"], 4e-9, 2e-12)
    assert "Xring p0 p1 p2 p3 p4 vdd 0 plain_ring" in deck
    assert deck.count("vload 0 plain_load") == 5
    assert "Xload0 p0 ph0 vload 0 plain_load" in deck
    assert "wrdata kicks.dat v(ph0) i(VDD)" in deck
    assert "IKICK0 0 p0 PWL(" in deck


def test_the_estimator_on_a_plain_inverter_ring_reads_the_ideal_inverter_figure(tmp_path):
    # the ring's own estimator on a ring that the ideal inverter figure describes; about 12 CPU-s
    corner = spice.Corner("tt", folder=tmp_path)
    result = ring_noise.plain_ring_phase_noise(corner, CASES / "plain_ring.sp", tmp_path / "plain")
    assert 2.8e9 < result["f0_hz"] < 3.2e9
    assert result["lobe_samples_min"] >= ring_noise.MIN_LOBE_SAMPLES
    assert result["white_kt_per_p"] > result["floor_kt_per_p"]
    assert abs(result["miss_db"]) <= 1.5


def test_the_white_figure_of_a_known_phase_noise():
    kelvin, power = 300.0, 0.2e-3
    white = 2e-16
    level = ring_noise.phase_noise_dbc(white, 0.0, 1e6)
    expected = 10 ** (level / 10) * (1e6 / 3e9) ** 2 * power / (ring_noise.BOLTZMANN * kelvin)
    assert ring_noise.white_figure(white, power, kelvin) == pytest.approx(expected, rel=1e-9)
    assert ring_noise.white_figure(white, power, kelvin) == pytest.approx(1e-16 * power / (ring_noise.BOLTZMANN * kelvin))
