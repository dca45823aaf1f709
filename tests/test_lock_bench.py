import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lock  # noqa: E402

C1_F = 70e-12
C2_F = 1.5e-12


def filter_waves(charge_per_cycle):
    """Filter voltages for a pump that puts the given charge on C1 in each reference cycle."""
    refs = 1e-9 + lock.T_REF_S * np.arange(11)
    time = np.linspace(0, refs[-1] + lock.T_REF_S, 20001)
    cycles = np.clip(np.floor((time - refs[0]) / lock.T_REF_S) + 1, 0, None)
    charge = np.array([sum(charge_per_cycle[:int(n)]) for n in cycles])
    c1 = 0.4 + charge / C1_F
    return time, c1, np.full_like(time, 0.4), refs


def test_step_correction_is_one_for_the_full_step_charge():
    icp = 15e-6
    baseline = -0.3 * icp * lock.STEP_S
    per_cycle = [baseline] * 3 + [baseline + icp * lock.STEP_S] * 3 + [baseline] * 5
    time, c1, vctrl, refs = filter_waves(per_cycle)
    assert lock.step_correction(time, c1, vctrl, refs, C1_F, C2_F, icp) == pytest.approx(1.0, rel=1e-3)


def test_step_correction_sign_and_half_gain():
    icp = 15e-6
    per_cycle = [0.0] * 3 + [-0.5 * icp * lock.STEP_S] * 3 + [0.0] * 5
    time, c1, vctrl, refs = filter_waves(per_cycle)
    assert lock.step_correction(time, c1, vctrl, refs, C1_F, C2_F, icp) == pytest.approx(-0.5, rel=1e-3)


def test_step_correction_needs_the_cycles_around_the_step():
    time, c1, vctrl, refs = filter_waves([0.0] * 11)
    with pytest.raises(lock.BenchError):
        lock.step_correction(time, c1, vctrl, refs[:5], C1_F, C2_F, 15e-6)


def test_the_reading_deck_holds_the_divider_in_reset_and_the_main_deck_releases_it(tmp_path):
    corner = lock.spice.Corner("tt", folder=tmp_path)
    reading = lock.transistor_deck(corner, 13, 9, 0.4, 0.4, [], 12.5e-9, "reading", 4.5e-12, None)
    main = lock.transistor_deck(corner, 13, 9, 0.4, 0.4, [], 12.5e-9, "reading", 4.5e-12)
    assert "VRSTB rstbsrc 0 0\n" in reading
    assert "VRSTB rstbsrc 0 PWL(0 0 4.0000e-09 0 4.0200e-09 {vdd})\n" in main
    differ = [pair for pair in zip(reading.splitlines(), main.splitlines()) if pair[0] != pair[1]]
    assert len(differ) == 1 and len(reading.splitlines()) == len(main.splitlines())
