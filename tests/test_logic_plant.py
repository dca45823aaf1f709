import json
import math
import re
from pathlib import Path

import pytest

from ringphase import codes
from tb_loader import tb_module

ROOT = Path(__file__).resolve().parents[1]


plant_model = tb_module("plant")


PARAMS = plant_model.load(ROOT / "tests" / "cases" / "plant_tt.json")


def test_load_refuses_short_band_list(tmp_path):
    broken = dict(PARAMS, band_f_mid_hz=PARAMS["band_f_mid_hz"][:31])
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        plant_model.load(path)


def test_ring_passes_its_three_points_and_continues_linearly():
    ring = plant_model.Ring(PARAMS)
    low, high = PARAMS["window_v"]
    band = 5
    assert ring.frequency_hz(band, low) == pytest.approx(PARAMS["band_f_low_hz"][band])
    assert ring.frequency_hz(band, 0.40) == pytest.approx(PARAMS["band_f_mid_hz"][band])
    assert ring.frequency_hz(band, high) == pytest.approx(PARAMS["band_f_high_hz"][band])
    inside = ring.kv_hz_per_v(band, high - 1e-3)
    outside = (ring.frequency_hz(band, high + 0.1) - ring.frequency_hz(band, high)) / 0.1
    assert outside == pytest.approx(inside, rel=1e-2)
    assert ring.frequency_hz(6, 0.40) < ring.frequency_hz(5, 0.40)


def test_preset_slews_then_settles_with_its_time_constant():
    slow_preset = dict(PARAMS, preset_tau_s=1.0e-6, preset_slew_v_per_s=0.14e6,
                       preset_levels_v={"00": 0.40, "01": 0.353, "10": 0.402, "11": 0.45})
    plant = plant_model.Plant(slow_preset)
    plant.set_codes(16, 12, 7, "00", True, False)
    plant.advance(1.0e-6)
    assert plant.vctrl == pytest.approx(0.14, abs=1e-4)
    # the ramp ends 0.14 V short of the level, and one time constant follows
    ramp_end_s = (0.40 - 0.14) / 0.14e6
    plant.advance(ramp_end_s)
    assert plant.vctrl == pytest.approx(0.40 - 0.14 * math.exp(-1), abs=1e-4)
    plant.advance(20e-6)
    plant.set_codes(16, 12, 7, "01", True, False)
    plant.advance(1.0e-6)
    assert plant.vctrl == pytest.approx(0.353 + (0.40 - 0.353) * math.exp(-1), abs=1e-4)


def test_pump_charge_and_sign():
    plant = plant_model.Plant(dict(PARAMS, pump_efficiency=1.0))
    plant.v1 = plant.vctrl = plant.vring = 0.40
    plant.set_codes(16, 10, 0, "00", False, False)
    charge = plant.c1 * plant.v1 + plant.c2 * plant.vctrl
    plant.reference_edge()
    assert plant.pump_a() == pytest.approx(10 * 0.8e-6)
    plant.advance(1e-9)
    assert plant.c1 * plant.v1 + plant.c2 * plant.vctrl - charge == pytest.approx(8e-15, rel=1e-6)
    assert plant.vctrl > plant.v1 > 0.40
    plant.feedback_edge()
    assert plant.pump_a() == 0.0
    plant.feedback_edge()
    assert plant.pump_a() == pytest.approx(-8e-6)
    plant.reference_edge()
    assert plant.pump_a() == 0.0


def test_pump_is_off_while_preset_is_on():
    plant = plant_model.Plant(PARAMS)
    plant.set_codes(16, 12, 7, "00", True, False)
    plant.reference_edge()
    assert plant.pump_a() == 0.0


def test_divider_edge_after_n_ring_cycles():
    plant = plant_model.Plant(PARAMS, pinned_ring_hz=3.0e9)
    plant.set_codes(16, 12, 7, "00", True, False)
    assert plant.time_to_fb_s() == math.inf
    plant.set_codes(16, 12, 7, "00", True, True)
    assert plant.time_to_fb_s() == pytest.approx(4e-9)
    plant.advance(1e-9)
    assert plant.time_to_fb_s() == pytest.approx(3e-9)


def test_pump_delivers_its_efficiency_of_the_dc_current():
    plant = plant_model.Plant(dict(PARAMS, pump_efficiency=0.5))
    plant.set_codes(16, 10, 0, "00", False, False)
    plant.reference_edge()
    assert plant.pump_a() == pytest.approx(0.5 * 10 * 0.8e-6)


def test_plant_holds_the_model_trim_law():
    assert plant_model.KV_TARGET == codes.UNIT_KV_TARGET


def test_ideal_trim_follows_the_law():
    # the plant's unit is 0.8 uA + 0.12 uA x trim, so 1.35 uA lies nearest trim 5 and 1.33 uA trim 4
    assert plant_model.ideal_trim(plant_model.KV_TARGET / 1.35e-6) == 5
    assert plant_model.ideal_trim(plant_model.KV_TARGET / 1.33e-6) == 4
    assert plant_model.ideal_trim(plant_model.KV_TARGET / 0.8e-6) == 0
    assert plant_model.ideal_trim(plant_model.KV_TARGET / 3.0e-6) == 18
    assert plant_model.ideal_trim(plant_model.KV_TARGET / 9.0e-6) == 31



def rtl_limits():
    text = (ROOT / "rtl" / "pump_trim.sv").read_text()
    return [int(value) for value in re.findall(r"return 14'd(\d+);", text)]


def test_rtl_trim_limits_match_the_law():
    assert rtl_limits() == codes.trim_limits()


def test_rtl_trim_chain_picks_the_nearest_unit():
    # the logic counts delta x N, and Kv = delta x f_ref x N / 128 / 0.1 V
    limits = rtl_limits()
    for product in range(150, 900):
        code = sum(product < limit for limit in limits)
        kv = product * PARAMS["f_ref_hz"] / codes.KV_COUNT_CYCLES / codes.KV_SPAN_V
        ideal = plant_model.ideal_trim(kv)

        def miss(trim):
            return abs(plant_model.unit_a(PARAMS, trim) * kv - plant_model.KV_TARGET)

        # where two codes lie equally near, either is right
        assert code == ideal or miss(code) <= miss(ideal) * (1 + 1e-9), product


def write_plant(folder, params):
    path = folder / "plant.json"
    path.write_text(json.dumps(params))
    return path


def test_load_refuses_a_partial_window(tmp_path):
    broken = {key: value for key, value in PARAMS.items() if key != "vhi_fall_v"}
    with pytest.raises(ValueError):
        plant_model.load(write_plant(tmp_path, broken))


def test_load_refuses_trip_points_out_of_order(tmp_path):
    swapped = dict(PARAMS, vhi_rise_v=PARAMS["vhi_fall_v"], vhi_fall_v=PARAMS["vhi_rise_v"])
    with pytest.raises(ValueError):
        plant_model.load(write_plant(tmp_path, swapped))
    crossed = dict(PARAMS, vlo_rise_v=0.52)
    with pytest.raises(ValueError):
        plant_model.load(write_plant(tmp_path, crossed))


def sweep(window, values):
    """vlo and vhi after each vctrl in turn."""
    states = []
    for v in values:
        window.update(v)
        states.append((window.vlo, window.vhi))
    return states


def test_window_trips_with_hysteresis_at_the_plant_file_points():
    window = plant_model.Window(PARAMS)
    down = sweep(window, [0.400, 0.3095, 0.294, 0.292, 0.300, 0.308, 0.3095])
    assert down == [(False, False), (False, False), (False, False), (True, False),
                    (True, False), (True, False), (False, False)]
    up = sweep(window, [0.400, 0.5055, 0.5065, 0.495, 0.490, 0.4895, 0.5055])
    assert up == [(False, False), (False, False), (False, True), (False, True),
                  (False, True), (False, False), (False, False)]


def test_plant_drives_the_window_from_vctrl():
    plant = plant_model.Plant(PARAMS)
    plant.set_codes(16, 12, 7, "00", True, False)
    plant.advance(1e-9)
    assert plant.vlo() and not plant.vhi()  # vctrl starts at 0 V
    plant.advance(5e-6)
    assert plant.vctrl == pytest.approx(0.3997, abs=1e-3)
    assert not plant.vlo() and not plant.vhi()
    plant.window_offset_v = 0.13
    plant.advance(1e-9)
    assert plant.vhi() and not plant.vlo()


def test_plant_without_window_holds_vlo_and_vhi_low(tmp_path):
    bare = {key: value for key, value in PARAMS.items() if key not in plant_model.WINDOW_KEYS}
    params = plant_model.load(write_plant(tmp_path, bare))
    assert not plant_model.has_window(params)
    plant = plant_model.Plant(params)
    plant.advance(1e-9)
    assert not plant.vlo() and not plant.vhi()


def test_scale_multiplies_every_band():
    plant = plant_model.Plant(PARAMS)
    plant.vring = 0.40
    before = plant.ring_hz()
    plant.scale = 0.7
    assert plant.ring_hz() == pytest.approx(0.7 * before)
    assert before == pytest.approx(PARAMS["band_f_mid_hz"][16])
