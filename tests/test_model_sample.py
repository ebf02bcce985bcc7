"""Model on the sample parameters typed from the tt schematic runs"""
import json
from pathlib import Path

import pytest

import model

SAMPLE = Path(__file__).parent / "cases" / "model_params_tt.json"


@pytest.fixture(scope="module")
def result():
    print("evaluating the model on the tt sample")
    return model.evaluate(json.loads(SAMPLE.read_text()))


def test_sample_states_its_sources():
    print("the sample file names its sources and assumptions")
    note = json.loads(SAMPLE.read_text())["note"]
    assert "assum" in note and "tt" in note


def test_chosen_code_and_loop_rows(result):
    print(f"code {result['icp_code']}, {result['bw_low_mhz']:.2f} to {result['bw_high_mhz']:.2f} MHz, "
          f"{result['pm_deg']:.1f} deg")
    assert result["gain_count_diff"] == 31
    assert result["icp_code"] == 2
    assert result["icp_ua"] == pytest.approx(235)
    assert 1.5 < result["bw_low_mhz"] < result["bw_high_mhz"] < 4.0
    assert result["bw_mhz"] in (result["bw_low_mhz"], result["bw_high_mhz"])
    assert 50 < result["pm_deg"] < 70
    assert result["bw_fixed_code4_mhz"] > result["bw_mhz"]
    assert result["pm_fixed_code4_deg"] < result["pm_deg"]


def test_jitter_rows(result):
    print("sample jitter is the root sum of its five sources")
    parts = sum(result[f"jitter_{name}_ps"] ** 2 for name in ("pump", "filter", "bias", "osc", "ref")) ** 0.5
    assert result["jitter_ps"] == pytest.approx(parts, rel=1e-3)
    assert 0.1 < result["jitter_ps"] < 3


def test_time_rows(result):
    print(f"relock {result['relock_us']:.2f} us, drift {result['drift_relock_us']:.2f} us, "
          f"cold start {result['cold_start_us']:.1f} us")
    assert 0.388 < result["relock_us"] < result["drift_relock_us"] < 5
    assert result["cold_start_us"] > (3523 + 0.5 + 256) * 8e-3 - 1e-6


def test_tracking_rows(result):
    print(f"taps {result['temp_tap_min']} to {result['temp_tap_max']}, TRK {result['temp_trk_min']} to "
          f"{result['temp_trk_max']}, one step {result['track_step_ps']:.3f} ps")
    assert 0 <= result["temp_tap_min"] <= result["temp_tap_max"] <= 15
    assert 0 <= result["temp_trk_min"] < 64 < result["temp_trk_max"] <= 127
    assert result["temp_trk_limit"] == int(result["temp_trk_min"] == 0 or result["temp_trk_max"] == 127)
    assert result["temp_tap_cal_min"] <= result["temp_tap_min"] <= result["temp_tap_max"] <= result["temp_tap_cal_max"]
    assert result["temp_centred"] == 1 and result["temp_centre_us"] > 0
    assert 0.65 < result["temp_vctrl_min_v"] <= result["temp_vctrl_max_v"] < 1.1
    assert 0 < result["temp_tracking_ps"] < result["track_step_ps"] < result["track_step_bypass_ps"]
