"""Lane description tests"""
import dataclasses

import numpy as np
import pytest

from model import lane as lanemodel

UI = lanemodel.UI


def characterisation():
    time = np.arange(0, 30 * UI, 1e-12)
    pulses = {code: {"time": time, "volts": np.exp(-((time - 1e-9) / 200e-12) ** 2) * (1 + code / 31)}
              for code in range(32)}
    return dict(
        pulses=pulses,
        eq_offset_v={code: 1e-3 * code for code in range(32)},
        slicer_offset_v={"d0": 3e-3, "d1": -2e-3, "e0": 0.0, "e1": 1e-3},
        trim_step_v=2e-3,
        phase_table_s=lanemodel.even_phase_table(100e-12),
    )


def test_builds_from_characterisation_dicts():
    lane = lanemodel.from_characterisation(**characterisation())
    assert sorted(lane.pulses) == list(range(32))
    assert lane.eq_offset_v[31] == pytest.approx(31e-3)
    assert lane.pulse(31)[1].max() == pytest.approx(2.0)
    assert lane.noise_rms_v == pytest.approx(5e-3)


def test_threshold_rises_with_positive_trim():
    lane = lanemodel.from_characterisation(**characterisation())
    assert lane.threshold("d0", 5) == pytest.approx(3e-3 + 10e-3)
    assert lane.threshold("d1", -4) == pytest.approx(-2e-3 - 8e-3)


def test_even_phase_table_steps_and_wrap():
    table = lanemodel.even_phase_table(100e-12)
    assert len(table) == 64
    assert table[0] == pytest.approx(100e-12)
    assert table[1] - table[0] == pytest.approx(lanemodel.CLOCK / 64)
    steps = np.mod(np.diff(np.append(table, table[0])), lanemodel.CLOCK)
    assert np.allclose(steps, lanemodel.CLOCK / 64)


def test_accepts_a_phase_table_that_does_not_rise():
    data = characterisation()
    table = lanemodel.even_phase_table()
    table[16:32] = table[16:32][::-1]
    data["phase_table_s"] = table
    lane = lanemodel.from_characterisation(**data)
    assert np.any(np.diff(lane.phase_table_s) < 0)


def test_refuses_a_missing_tap_code():
    data = characterisation()
    del data["pulses"][17]
    with pytest.raises(lanemodel.LaneError, match="17"):
        lanemodel.from_characterisation(**data)


def test_refuses_a_missing_offset_code():
    data = characterisation()
    del data["eq_offset_v"][0]
    with pytest.raises(lanemodel.LaneError, match="eq_offset_v"):
        lanemodel.from_characterisation(**data)


def test_latency_defaults_to_two_words_and_takes_a_measured_one():
    assert lanemodel.from_characterisation(**characterisation()).latency_words == 2
    assert lanemodel.from_characterisation(**characterisation(), latency_words=3).latency_words == 3


@pytest.mark.parametrize("latency", [0, -1, 1.5, np.nan, "two"])
def test_refuses_a_latency_that_is_not_a_whole_word(latency):
    with pytest.raises(lanemodel.LaneError, match="latency_words"):
        lanemodel.from_characterisation(**characterisation(), latency_words=latency)


@pytest.mark.parametrize("length", [63, 65])
def test_refuses_a_phase_table_of_the_wrong_length(length):
    data = characterisation()
    data["phase_table_s"] = np.zeros(length)
    with pytest.raises(lanemodel.LaneError, match="phase_table_s"):
        lanemodel.from_characterisation(**data)


@pytest.mark.parametrize("where", ["pulse", "offset", "phase", "slicer", "trim"])
def test_refuses_a_value_that_is_not_finite(where):
    data = characterisation()
    if where == "pulse":
        data["pulses"][5]["volts"] = data["pulses"][5]["volts"].copy()
        data["pulses"][5]["volts"][10] = np.nan
    elif where == "offset":
        data["eq_offset_v"][3] = np.inf
    elif where == "phase":
        data["phase_table_s"] = data["phase_table_s"].copy()
        data["phase_table_s"][40] = np.nan
    elif where == "slicer":
        data["slicer_offset_v"]["e1"] = np.nan
    else:
        data["trim_step_v"] = np.inf
    with pytest.raises(lanemodel.LaneError):
        lanemodel.from_characterisation(**data)


def test_refuses_garbled_pulses():
    data = characterisation()
    data["pulses"][2] = {"time": data["pulses"][2]["time"][::-1], "volts": data["pulses"][2]["volts"]}
    with pytest.raises(lanemodel.LaneError, match="increase"):
        lanemodel.from_characterisation(**data)
    data = characterisation()
    data["pulses"][4] = {"time": data["pulses"][4]["time"]}
    with pytest.raises(lanemodel.LaneError, match="volts"):
        lanemodel.from_characterisation(**data)
    data = characterisation()
    data["slicer_offset_v"].pop("d1")
    with pytest.raises(lanemodel.LaneError, match="d1"):
        lanemodel.from_characterisation(**data)


def halving_paths():
    """Main path linear, every tap path's output held to half of its linear output."""
    span = np.array([-1.0, 1.0])
    return {"main": (span, span), "tap": {code: (span, 0.5 * span) for code in range(1, 32)}}


def test_output_sums_the_paths_through_their_maps():
    print("main 0.2 V and tap path -0.1 V: 0.1 V on a linear lane, 0.15 V with the tap path halved")
    linear = lanemodel.from_characterisation(**characterisation())
    assert linear.linear and float(linear.output(20, 0.2, -0.1)) == pytest.approx(0.1)
    lane = lanemodel.from_characterisation(**characterisation(), paths=halving_paths())
    assert not lane.linear
    assert float(lane.output(20, 0.2, -0.1)) == pytest.approx(0.15)
    assert float(lane.output(0, 0.2, -0.1)) == pytest.approx(0.1)
    main_slope, tap_slope = lane.output_slopes(20, np.array([0.2]), np.array([-0.1]))
    assert main_slope[0] == pytest.approx(1.0) and tap_slope[0] == pytest.approx(0.5)


def test_response_takes_the_tap_path_as_the_pulse_less_code_zero():
    print("one bit at code 31: main pulse of 1 V peak, tap path 1 V more, halved to 0.5 V: 1.5 V at the peak")
    lane = lanemodel.from_characterisation(**characterisation(), paths=halving_paths())
    peak = lane.response(31, [0.0], [1.0], [1e-9])
    assert peak[0] == pytest.approx(1.5)
    time, main, tap = lane.path_pulses(31)
    assert tap.max() == pytest.approx(1.0)


def test_paths_missing_a_code_or_falling_fail():
    paths = halving_paths()
    del paths["tap"][7]
    with pytest.raises(lanemodel.LaneError):
        lanemodel.from_characterisation(**characterisation(), paths=paths)
    paths = halving_paths()
    paths["tap"][3] = (np.array([-1.0, 1.0]), np.array([0.5, -0.5]))
    with pytest.raises(lanemodel.LaneError):
        lanemodel.from_characterisation(**characterisation(), paths=paths)
    with pytest.raises(lanemodel.LaneError):
        lanemodel.from_characterisation(**characterisation(), paths={"main": (np.array([-1.0, 1.0]),) * 2})


def stepped(**extra):
    """Cal steps of 60 mV at tap code 0 and 60 (1 - 0.01 g) mV at tap code 31, so b/a = 0.01 g."""
    codes = np.arange(64)
    return lanemodel.from_characterisation(**characterisation(),
                                           cal_step_v={0: np.full(64, 0.060), 31: 0.060 * (1 - 0.01 * codes)}, **extra)


def test_trim_curve_known_answers_in_both_signs():
    lane = lanemodel.from_characterisation(**dict(characterisation(), trim_step_v=3.1e-3), trim_knee=160.0)
    assert lane.trim_volts(63) == pytest.approx(3.1e-3 * 63 / (1 + 63 / 160))
    assert lane.trim_volts(63) == pytest.approx(140.13e-3, abs=0.01e-3)
    assert lane.trim_volts(-20) == pytest.approx(-55.11e-3, abs=0.01e-3)
    assert lane.trim_volts(0) == 0.0
    assert lane.threshold("d0", -63) == pytest.approx(3e-3 - 140.13e-3, abs=0.01e-3)
    linear = lanemodel.from_characterisation(**characterisation())
    assert linear.trim_volts(-63) == pytest.approx(-126e-3)


def test_cal_step_and_ratio_from_the_steps():
    lane = stepped()
    assert lane.cal_step(0, 10) == pytest.approx(0.060)
    assert lane.cal_step(31, 40) == pytest.approx(0.060 * 0.6)
    # halfway between codes 40 and 41 while the lock settles
    assert lane.cal_step(31, 40.5) == pytest.approx(0.060 * (1 - 0.405))
    assert lane.dc_ratio(20) == pytest.approx(0.20)
    assert lane.dc_ratio(60) == pytest.approx(0.60)


def test_tap_gain_is_the_ratio_over_the_reference_code():
    lane = stepped()
    assert lane.tap_gain(32) == pytest.approx(1.0)
    assert lane.tap_gain(16) == pytest.approx(0.5)
    assert lane.tap_gain(48) == pytest.approx(1.5)
    assert stepped(gain_reference=16).tap_gain(32) == pytest.approx(2.0)
    assert lanemodel.from_characterisation(**characterisation()).tap_gain(5) == 1.0
    with pytest.raises(lanemodel.LaneError):
        lane.tap_gain(64)


def test_cal_step_needs_its_tap_codes():
    lane = lanemodel.from_characterisation(**characterisation())
    with pytest.raises(lanemodel.LaneError, match="no cal step"):
        lane.cal_step(0, 32)
    with pytest.raises(lanemodel.LaneError, match="tap code 5"):
        stepped().cal_step(5, 32)


@pytest.mark.parametrize("steps, message", [
    ({0: np.full(64, 0.06)}, "misses tap codes"),
    ({0: np.full(64, 0.06), 31: np.full(63, 0.01)}, "63 entries"),
    ({0: np.full(64, 0.06), 31: np.full(64, np.nan)}, "not finite"),
    ({0: np.full(64, -0.06), 31: np.full(64, 0.01)}, "positive"),
    ({0: np.full(64, 0.06), 31: np.full(64, 0.01), 40: np.full(64, 0.01)}, "unknown tap codes"),
    ({"zero": np.full(64, 0.06)}, "keyed by tap code"),
])
def test_refuses_garbled_cal_steps(steps, message):
    with pytest.raises(lanemodel.LaneError, match=message):
        lanemodel.from_characterisation(**characterisation(), cal_step_v=steps)


def test_refuses_a_bad_gain_reference_or_lock_time():
    with pytest.raises(lanemodel.LaneError):
        stepped(gain_reference=64)
    with pytest.raises(lanemodel.LaneError):
        dataclasses.replace(stepped(), lock_time_s=0.0)
