from pathlib import Path

import numpy as np
import pytest

from ringphase import jitter, spice
from ringphase.loop_model import LoopParameters

ROOT = jitter.spice.ROOT


def locked(**changes):
    """N = 12 at 3.0 GHz with the as-built filter, about 5 MHz of bandwidth."""
    values = dict(n=12, icp_a=13e-6, r1_ohm=3.0e3, c1_f=70e-12, c2_f=1.5e-12, kv_hz_per_v=8.4e9,
                  reg_pole_hz=420e6, reg_gain=1.0)
    values.update(changes)
    return LoopParameters(**values)


def open_loop(**changes):
    """The same loop with almost no pump current, so 1 / (1 + G) is 1 and H is 0."""
    return locked(icp_a=1e-18, **changes)


def white(level, top=200e9):
    f = np.logspace(3, np.log10(top), 500)
    return jitter.Spectrum(f, np.full_like(f, level))


# TRANSFERS

def test_vring_gain_is_kv_over_f0_over_2_pi_f_squared():
    # 6 GHz/V of vring at 3 GHz, 1 MHz: (2 / (2 pi 1e6))^2 = 1.0132e-13 s^2/V^2
    p = open_loop(kv_hz_per_v=6e9)
    assert jitter.vring_gain(p, 1e6) == pytest.approx(1.0132e-13, abs=0, rel=1e-3)


def test_vring_gain_divides_out_the_regulator_gain():
    p = open_loop(kv_hz_per_v=6e9, reg_gain=2.0)
    assert jitter.vring_gain(p, 1e6) == pytest.approx(1.0132e-13 / 4, abs=0, rel=1e-3)


def test_vctrl_gain_takes_the_regulator_pole():
    p = open_loop(reg_gain=1.5)
    ratio = jitter.vctrl_gain(p, p.reg_pole_hz) / jitter.vring_gain(p, p.reg_pole_hz)
    assert ratio == pytest.approx(1.5 ** 2 / 2, abs=0, rel=1e-6)


def test_r1_divider_at_1_mhz():
    # Z_C1 = -j 2273.6, Z_C2 = -j 106103: |Z_C2 / (3000 + Z_C1 + Z_C2)| = 106103 / 108418.5
    p = locked()
    assert abs(jitter.r1_divider(p, 1e6)) == pytest.approx(0.978643, abs=0, rel=1e-4)
    assert abs(jitter.r1_divider(p, 1e3)) == pytest.approx(70 / 71.5, abs=0, rel=1e-4)


def test_r1_psd_is_4ktr_through_the_divider():
    # 4 k 298.15 K x 3 k = 4.9397e-17 V^2/Hz
    p = locked()
    assert jitter.r1_psd(p, 1e6, 25.0) == pytest.approx(4.9397e-17 * 0.978643 ** 2, abs=0, rel=1e-3)


def test_pump_gain_at_1_khz_is_tref_over_icp_squared():
    # H is 1 deep inside the loop: (4 ns / 13 uA)^2 = 9.467e-8 s^2/A^2
    p = locked()
    assert jitter.pump_gain(p, 1e3) == pytest.approx(9.467e-8, abs=0, rel=0.01)


def test_phase_noise_from_time_psd():
    # 1e-30 s^2/Hz at 3 GHz: (2 pi 3e9)^2 x 1e-30 / 2 = 1.7765e-10, -97.50 dBc/Hz
    assert jitter.phase_noise_dbc(3e9, 1e-30) == pytest.approx(-97.50, abs=0.01)


def test_reference_passes_and_ring_is_rejected_at_1_khz():
    p = locked()
    out = jitter.output_psds(p, np.array([1e3]), ring_s2=1.0, vring_v2=0.0, pump_a2=0.0, refbuf_s2=1.0,
                             temp_c=25.0, phbuf_out_s2=0.0, phbuf_loop_s2=0.0, div_s2=0.0)
    assert out["refbuf"][0] == pytest.approx(1.0, abs=0, rel=0.01)
    assert out["ring"][0] < 1e-6


def test_ring_passes_and_reference_is_rejected_at_1_ghz():
    p = locked()
    out = jitter.output_psds(p, np.array([1e9]), ring_s2=1.0, vring_v2=0.0, pump_a2=0.0, refbuf_s2=1.0,
                             temp_c=25.0, phbuf_out_s2=0.0, phbuf_loop_s2=0.0, div_s2=0.0)
    assert out["ring"][0] == pytest.approx(1.0, abs=0, rel=0.01)
    assert out["refbuf"][0] < 1e-3


def test_loop_sources_are_high_passed_and_reference_sources_low_passed():
    p = locked()
    f = np.array([1e4, 1e8])
    out = jitter.output_psds(p, f, ring_s2=1.0, vring_v2=1.0, pump_a2=1.0, refbuf_s2=1.0, temp_c=25.0,
                             phbuf_out_s2=1.0, phbuf_loop_s2=0.0, div_s2=1.0)
    assert out["ring"][0] < out["ring"][1]
    assert out["pump"][0] > out["pump"][1]
    assert out["refbuf"][0] > out["refbuf"][1]
    assert out["div"][0] > out["div"][1]
    assert out["phbuf"] == pytest.approx([1.0, 1.0])


def test_a_phase_takes_its_own_buffer_outside_the_loop_and_ph0_s_through_it():
    p = locked()
    f = np.array([1e4, 1e9])
    own = jitter.output_psds(p, f, ring_s2=0.0, vring_v2=0.0, pump_a2=0.0, refbuf_s2=0.0, temp_c=25.0,
                             phbuf_out_s2=2.0, phbuf_loop_s2=0.0, div_s2=0.0)["phbuf"]
    assert own == pytest.approx([2.0, 2.0])
    # ph0's buffer adds to the phase's own in power in band; a loop taking it with the sign
    # of ph0 itself (1 - H) would leave nothing at 10 kHz
    both = jitter.output_psds(p, f, ring_s2=0.0, vring_v2=0.0, pump_a2=0.0, refbuf_s2=0.0, temp_c=25.0,
                              phbuf_out_s2=2.0, phbuf_loop_s2=3.0, div_s2=0.0)["phbuf"]
    assert both[0] == pytest.approx(5.0, rel=0.01)
    assert both[1] == pytest.approx(2.0, rel=0.01)
    swapped = jitter.output_psds(p, f, ring_s2=0.0, vring_v2=0.0, pump_a2=0.0, refbuf_s2=0.0, temp_c=25.0,
                                 phbuf_out_s2=3.0, phbuf_loop_s2=2.0, div_s2=0.0)["phbuf"]
    assert swapped[1] == pytest.approx(3.0, rel=0.01)


# INTEGRAL

def test_integral_of_a_flat_psd():
    f = jitter.band_grid()
    expected = 1e-30 * (125e6 - 10e3)
    assert jitter.integrate(f, np.full_like(f, 1e-30)) == pytest.approx(expected, abs=0, rel=0.01)


def test_integral_of_a_1_over_f_squared_psd():
    f = jitter.band_grid()
    expected = 1e-20 * (1 / 10e3 - 1 / 125e6)
    assert jitter.integrate(f, 1e-20 / f ** 2) == pytest.approx(expected, abs=0, rel=0.01)
    assert jitter.rms(f, 1e-20 / f ** 2) == pytest.approx(np.sqrt(expected), abs=0, rel=0.005)


def test_grid_spans_the_band():
    f = jitter.band_grid()
    assert f[0] == pytest.approx(10e3) and f[-1] == pytest.approx(125e6)


def test_integral_refuses_a_negative_psd():
    f = jitter.band_grid()
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f, -np.ones_like(f))


def test_shares_add_in_quadrature():
    f = jitter.band_grid()
    psds = {name: np.full_like(f, (k + 1) * 1e-32) for k, name in enumerate(jitter.SOURCES)}
    shares = jitter.jitter_by_source(f, psds)
    assert shares["total"] == pytest.approx(np.sqrt(sum(shares[name] ** 2 for name in jitter.SOURCES)), abs=0, rel=1e-9)
    assert shares["pump"] > shares["ring"]


def test_missing_source_fails():
    f = jitter.band_grid()
    with pytest.raises(jitter.JitterError, match="refbuf"):
        jitter.jitter_by_source(f, {name: np.ones_like(f) for name in jitter.SOURCES if name != "refbuf"})


# FOLDING

def test_gated_white_noise_keeps_the_duty_share():
    duty = 0.014
    f = jitter.band_grid()
    psd = jitter.gated(white(1e-22), f, 250e6, duty, on=True)
    assert psd == pytest.approx(np.full_like(f, duty * 1e-22), abs=0, rel=0.02)


def test_gated_flicker_keeps_the_square_of_the_duty():
    duty = 0.014
    f = np.logspace(3, np.log10(200e9), 800)
    flicker = jitter.Spectrum(f, 1e-18 / f)
    assert jitter.gated(flicker, np.array([1e4]), 250e6, duty)[0] == pytest.approx(duty ** 2 * 1e-22, abs=0, rel=0.01)


def test_off_state_takes_the_rest_of_the_period():
    duty = 0.25
    psd = jitter.gated(white(1e-22), np.array([1e5]), 250e6, duty, on=False)[0]
    assert psd == pytest.approx((1 - duty) * 1e-22, abs=0, rel=0.02)


def test_refbuf_folds_the_noise_of_its_edge_window():
    # per edge, white noise over a window w gives S / (2 w); spread over f_ref / 2 that is S / (f_ref w)
    in_slew, out_slew, vdd = 3.5e10, 7e10, 0.7
    window = vdd / out_slew
    psd = jitter.refbuf_time_psd(white(2e-16, top=2e12), np.array([1e5, 1e7]), in_slew, out_slew, vdd, 250e6)
    assert psd == pytest.approx(2e-16 / (250e6 * window) / in_slew ** 2 * np.ones(2), abs=0, rel=0.02)


def test_folding_refuses_frequencies_above_half_the_reference():
    with pytest.raises(jitter.JitterError):
        jitter.gated(white(1e-22), np.array([200e6]), 250e6, 0.1)


# SPECTRA AND FILES

def test_spectrum_interpolates_on_log_scales():
    spectrum = jitter.Spectrum([1e3, 1e5], [1e-10, 1e-14])
    assert spectrum(1e4) == pytest.approx(1e-12, abs=0, rel=1e-9)


def test_spectrum_outside_its_range_fails():
    spectrum = jitter.Spectrum([1e3, 1e5], [1e-10, 1e-14])
    with pytest.raises(jitter.JitterError):
        spectrum(1e6)


def test_read_noise_squares_the_density(tmp_path):
    path = tmp_path / "n.dat"
    path.write_text(" 1.0e3 2.0e-9\n 1.0e4 1.0e-9\n")
    spectrum = jitter.read_noise(path, "test")
    assert spectrum(1e3) == pytest.approx(4e-18, abs=0, rel=1e-9)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(jitter.JitterError, match="cannot read"):
        jitter.read_noise(tmp_path / "none.dat", "test")


@pytest.mark.parametrize("text", ["1e3 2e-9\nnot a number\n", "1e3\n1e4\n", "1e3 2e-9\n", "1e3 0\n1e4 1e-9\n",
                                  "1e4 1e-9\n1e3 2e-9\n"])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "n.dat"
    path.write_text(text)
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(path, "test")


def test_measure_sources_fails_when_a_run_writes_no_spectrum(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter.spice, "run", lambda deck, folder, name: "v(vring) = 0.4\nRUN DONE\n")
    corner = spice.Corner("tt", folder=tmp_path)
    with pytest.raises(jitter.JitterError, match="regulator noise"):
        jitter.measure_sources(corner, locked(), 8, 0.4, [0, 4.5e-4, -1e-4], tmp_path / "jitter")


def test_measure_sources_fails_when_vring_is_off_its_rail(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter.spice, "run", lambda deck, folder, name: "v(vring) = -2.4\nRUN DONE\n")
    corner = spice.Corner("tt", folder=tmp_path)
    with pytest.raises(jitter.JitterError, match="outside"):
        jitter.measure_sources(corner, locked(), 8, 0.4, [0, 4.5e-4, -1e-4], tmp_path / "jitter")


# EDGES

def test_overlap_of_up_and_dn():
    t = np.arange(0, 1000e-12, 1e-12)
    up = np.where((t > 500e-12) & (t < 580e-12), 0.7, 0.0)
    dn = np.where((t > 520e-12) & (t < 580e-12), 0.7, 0.0)
    assert jitter.overlap_s(t, up, dn, 0.35, 450e-12) == pytest.approx(60e-12, abs=1.5e-12)
    assert jitter.overlap_s(t, dn, up, 0.35, 450e-12) == pytest.approx(60e-12, abs=1.5e-12)


def test_overlap_missing_fails():
    t = np.arange(0, 1000e-12, 1e-12)
    up = np.where(t > 500e-12, 0.7, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.overlap_s(t, up, np.zeros_like(t), 0.35, 450e-12)


def test_rising_slew_of_a_ramp():
    t = np.arange(0, 200e-12, 1e-12)
    wave = np.clip((t - 100e-12) * 2e10, 0, 0.7)
    assert jitter.rising_slew(t, wave, 0.35, 50e-12) == pytest.approx(2e10, abs=0, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.rising_slew(t, 0.7 - wave, 0.35, 50e-12)


# FILTER AGAINST .NOISE

def test_r1_equation_matches_noise_of_the_filter_as_built(tmp_path):
    """The pump stands as a current source, so vctrl sees R1 through Z_C2 / (Z_C2 + R1 + Z_C1)."""
    cell = (ROOT / "cells" / "lpf.sp").read_text()
    deck = ("filter noise\n.param rfac=1 cfac=1 wload=1\n.temp 25\n" + cell
            + "\nIin 0 vctrl DC 0 AC 1\nRdc vctrl 0 1e15 noisy=0\nXlpf vctrl vdd 0 lpf\nVdd vdd 0 0.7\n"
            ".control\nnoise v(vctrl) Iin dec 10 1e4 1e9\nsetplot previous\nwrdata lpf.dat onoise_spectrum\n"
            "echo RUN DONE\n.endc\n.end\n")
    spice.run(deck, tmp_path, "lpf")
    spectrum = jitter.read_noise(tmp_path / "lpf.dat", "filter noise")
    f = spectrum.f_hz
    assert spectrum.psd == pytest.approx(jitter.r1_psd(locked(), f, 25.0), abs=0, rel=0.02)


# PLOT DATA

def bench_modules():
    import importlib
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    return importlib.import_module("noise"), importlib.import_module("plot_noise")


def write_data(tmp_path):
    noise_bench, _ = bench_modules()
    corner = spice.Corner("tt", folder=tmp_path / "build" / "signoff" / "noise" / "tt")
    f = jitter.band_grid()
    psds = {name: np.full_like(f, (k + 1) * 1e-33) for k, name in enumerate(jitter.SOURCES)}
    shares = jitter.jitter_by_source(f, psds)
    path = tmp_path / "jitter_tt.dat"
    noise_bench.write_jitter_data(path, corner, f, psds, 1e-20 / f ** 2, shares)
    return path, f, psds


def test_plot_reads_back_what_the_bench_writes(tmp_path):
    _, plot_noise = bench_modules()
    path, f, psds = write_data(tmp_path)
    facts, f_read, columns = plot_noise.read_data(path)
    assert f_read == pytest.approx(f, abs=0, rel=1e-5)
    assert columns["pump"] == pytest.approx(psds["pump"], abs=0, rel=1e-5)
    assert columns["total"] == pytest.approx(sum(psds.values()), abs=0, rel=1e-5)
    assert "run" in facts and "commit" in facts


def test_plot_is_small(tmp_path):
    _, plot_noise = bench_modules()
    path, _, _ = write_data(tmp_path)
    out = tmp_path / "noise.png"
    plot_noise.plot(path, out)
    image = plot_noise.plt.imread(out)
    assert image.shape[:2] == (500, 800)
    assert out.stat().st_size < 100e3


def test_plot_names_the_run_from_the_build_folder_on():
    _, plot_noise = bench_modules()
    folder = "/somewhere/clone/build/signoff/ringphase/spec/noise/tt"
    assert plot_noise.run_in_tree(folder) == Path("build/signoff/ringphase/spec/noise/tt")
    with pytest.raises(plot_noise.PlotError):
        plot_noise.run_in_tree("/somewhere/clone/runs/noise/tt")


@pytest.mark.parametrize("cut", ["# commit", "# rj_ps", "# f_hz"])
def test_plot_data_without_a_header_line_fails(tmp_path, cut):
    _, plot_noise = bench_modules()
    path, _, _ = write_data(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(cut)) + "\n")
    with pytest.raises(plot_noise.PlotError):
        plot_noise.read_data(path)


def test_plot_data_missing_or_garbled_fails(tmp_path):
    _, plot_noise = bench_modules()
    with pytest.raises(plot_noise.PlotError):
        plot_noise.read_data(tmp_path / "none.dat")
    path, _, _ = write_data(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + ["1e8 oops"]) + "\n")
    with pytest.raises(plot_noise.PlotError):
        plot_noise.read_data(path)
