import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("equalizer_cal", ROOT / "benches" / "equalizer_cal.py")
cal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal)


def test_trim_threshold_follows_the_curve():
    assert cal.trim_threshold(0) == 0
    assert cal.trim_threshold(10) == pytest.approx(29.176e-3, abs=1e-6)
    assert cal.trim_threshold(-63) == pytest.approx(-140.13e-3, abs=1e-5)
    with pytest.raises(cal.CalibrationError):
        cal.trim_threshold(64)


def test_trim_code_is_nearest_and_clamped():
    assert cal.trim_code(29.2e-3) == 10
    assert cal.trim_code(-29.2e-3) == -10
    assert cal.trim_code(1.4e-3) == 0
    assert cal.trim_code(0.5) == 63
    assert cal.trim_code(-0.5) == -63
    with pytest.raises(cal.CalibrationError):
        cal.trim_code(float("nan"))


def test_step_reading_and_its_saturation():
    value, saturated = cal.step_reading(29.2e-3, -29.2e-3)
    assert value == pytest.approx(2 * cal.trim_threshold(10))
    assert not saturated
    value, saturated = cal.step_reading(0.3, -20e-3)
    assert saturated
    assert value == pytest.approx(cal.trim_threshold(63) - cal.trim_threshold(cal.trim_code(-20e-3)))


def test_ratio_known_answer_and_sign():
    assert cal.ratio(20e-3, 160e-3) == pytest.approx(0.875)
    assert cal.ratio(-20e-3, 160e-3) == pytest.approx(1.125)
    with pytest.raises(cal.CalibrationError):
        cal.ratio(20e-3, -160e-3)


def curve(code):
    return 0.30 * math.exp(0.03 * code)


@pytest.mark.parametrize("target", [curve(35.3), curve(35.7)])
def test_search_picks_the_nearer_neighbour(target):
    chosen, readings = cal.search(curve, target)
    assert chosen == (35 if target < curve(35.5) else 36)
    assert readings[35] <= target < readings[36]
    assert len(readings) in (6, 7)


def test_search_first_trial_is_the_reset_code():
    order = []
    cal.search(lambda code: order.append(code) or curve(code), curve(10))
    assert order[0] == 32


def test_search_reads_the_end_codes():
    chosen, readings = cal.search(curve, 0.1)
    assert chosen == 0 and 0 in readings
    chosen, readings = cal.search(curve, 100.0)
    assert chosen == 63 and 63 in readings


def test_final_log_gives_ratio_boost_and_dc_gain():
    log = (CASES / "equalizer_cal_final.log").read_text()
    assert cal.step(cal.read_steps(log), 31, 32) == (0.00941023, -0.00939503)
    ba, boost, least = cal.summary(cal.read_final(log))
    main, low = complex(0.751998, 3.52497e-05), complex(0.0703231, 0.00206373)
    assert ba == pytest.approx(1 - (low / main).real)
    assert ba == pytest.approx(0.9065, abs=1e-4)
    assert boost == pytest.approx(20 * math.log10(1.20819 / abs(low)))
    assert least == pytest.approx(0.0703231)


def test_garbled_or_missing_readings_fail():
    log = (CASES / "equalizer_cal_garbled.log").read_text()
    with pytest.raises(cal.CalibrationError):
        cal.step(cal.read_steps(log), 31, 32)
    with pytest.raises(cal.CalibrationError):
        cal.read_final(log)
    with pytest.raises(cal.CalibrationError):
        cal.read_steps("")


def test_latched_lock_fails():
    with pytest.raises(cal.CalibrationError, match="latched"):
        cal.read_steps((CASES / "equalizer_cal_latched.log").read_text())
