"""Peak-distortion analysis tests"""
import numpy as np
import pytest

from model import peak_distortion as pda

UI = 625e-12


def cursor_pulse(values, main_at):
    """Piecewise-linear pulse through the given cursor values, one UI apart."""
    time = np.arange(-3, len(values) + 3) * UI + main_at - UI * 1
    padded = np.concatenate([[0, 0, 0], values, [0, 0, 0]])
    return time, padded


def test_worst_eye_known_cursors_and_sign():
    time, pulse = cursor_pulse([0.1, 1.0, 0.3], 5e-9)
    assert pda.worst_eye(time, pulse, 5e-9, UI) == pytest.approx(2 * (1.0 - 0.4))
    time, pulse = cursor_pulse([-0.1, 1.0, -0.3], 5e-9)
    assert pda.worst_eye(time, pulse, 5e-9, UI) == pytest.approx(2 * (1.0 - 0.4))


def test_best_phase_lands_on_main_cursor():
    time = np.arange(0, 10e-9, 1e-12)
    pulse = np.exp(-(((time - 4e-9) / 200e-12) ** 2))
    phase, eye = pda.best_phase(time, pulse, UI, 1e-12)
    assert phase == pytest.approx(4e-9, abs=2e-12)
    assert eye == pytest.approx(2.0, rel=1e-3)


def test_best_phase_prefers_the_side_with_less_tail():
    time = np.arange(0, 10e-9, 1e-12)
    early = np.exp(-(((time - 4e-9) / 300e-12) ** 2)) + 0.3 * np.exp(-(((time - 4.625e-9) / 300e-12) ** 2))
    late = early[::-1]
    phase_early, _ = pda.best_phase(time, early, UI, 1e-12)
    phase_late, _ = pda.best_phase(time, late, UI, 1e-12)
    assert phase_early < 4.2e-9
    assert phase_late > time[-1] - 4.2e-9


def test_response_superposes_symbols():
    time = np.arange(0, 3e-9, 1e-12)
    pulse = np.where(time < UI, 1.0, 0.0)
    launches = np.array([0.0, UI, 2 * UI])
    out = pda.response(time, pulse, launches, [1, -1, 1], launches + UI / 2)
    assert out == pytest.approx([1.0, -1.0, 1.0])
    out = pda.response(time, 0.5 * pulse, launches, [1, 1, -1], launches + UI / 2)
    assert out == pytest.approx([0.5, 0.5, -0.5])


def long_pulse(values, main_at=5e-9, span=50):
    """Piecewise-linear pulse through the given cursors from the main one, zero up to span UI."""
    padded = np.zeros(span + 6)
    padded[3:3 + len(values)] = values
    time = main_at + (np.arange(span + 6) - 3) * UI
    return time, padded


def test_eye_height_of_three_cursors_both_signs():
    time, pulse = long_pulse([1.0, 0.3, 0.1])
    assert pda.eye_height(time, pulse, 5e-9, UI) == pytest.approx(2 * (1.0 - 0.4))
    time, pulse = long_pulse([1.0, -0.3, -0.1])
    assert pda.eye_height(time, pulse, 5e-9, UI) == pytest.approx(2 * (1.0 - 0.4))
    time, pulse = long_pulse([1.0, 0.1, 0.3])
    assert pda.eye_height(time, pulse, 5e-9, UI) == pytest.approx(1.2)


def test_eye_height_takes_a_cursor_far_in_the_tail():
    values = np.zeros(20)
    values[0], values[18] = 1.0, 0.05
    time, pulse = long_pulse(values)
    assert pda.eye_height(time, pulse, 5e-9, UI) == pytest.approx(2 * 0.95)
    assert pda.worst_eye(time, pulse, 5e-9, UI) == pytest.approx(2 * 0.95)


def test_eye_height_refuses_a_short_window():
    print("a window 30 UI past the main cursor is refused, 40 being needed")
    time, pulse = long_pulse([1.0, 0.3], span=30)
    with pytest.raises(ValueError, match="40"):
        pda.eye_height(time, pulse, 5e-9, UI)


def test_eye_height_refuses_garbled_pulses():
    time, pulse = long_pulse([1.0, 0.3])
    bad = pulse.copy()
    bad[4] = np.nan
    with pytest.raises(ValueError):
        pda.eye_height(time, bad, 5e-9, UI)
    with pytest.raises(ValueError):
        pda.eye_height(time[::-1], pulse, 5e-9, UI)
    with pytest.raises(ValueError):
        pda.eye_height(time, pulse[:-1], 5e-9, UI)


def test_eye_centre_matches_best_phase_and_prefers_less_tail():
    time = np.arange(0, 30e-9, 1e-12)
    early = np.exp(-(((time - 4e-9) / 300e-12) ** 2)) + 0.3 * np.exp(-(((time - 4.625e-9) / 300e-12) ** 2))
    late = np.exp(-(((time - 4.625e-9) / 300e-12) ** 2)) + 0.3 * np.exp(-(((time - 4e-9) / 300e-12) ** 2))
    phase_early, eye_early = pda.eye_centre(time, early, UI)
    phase_late, eye_late = pda.eye_centre(time, late, UI)
    assert phase_early < 4.2e-9
    assert phase_late > 4.425e-9
    assert eye_early == pytest.approx(pda.eye_height(time, early, phase_early, UI))
    reference = pda.best_phase(time, early, UI, 1e-12)
    assert phase_early == pytest.approx(reference[0], abs=1.5e-12)


def test_pattern_eye_of_alternating_bits():
    time, pulse = long_pulse([1.0, 0.3, 0.2])
    assert pda.pattern_eye(time, pulse, 5e-9, UI, [1, -1]) == pytest.approx(2 * 0.9)
    assert pda.pattern_eye(time, pulse, 5e-9, UI, [1, 1, -1, -1]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        pda.pattern_eye(time, pulse, 5e-9, UI, [1, 1])
    with pytest.raises(ValueError):
        pda.pattern_eye(time, pulse, 5e-9, UI, [1, 0])


def test_settled_level_and_baseline_wander():
    time, pulse = long_pulse([1.0, 0.3, -0.1])
    assert pda.settled_level(time, pulse, 5e-9, UI) == pytest.approx(1.2)
    wander = pda.baseline_wander(0.3, UI)
    assert wander == pytest.approx(0.3 * (1 - np.exp(-7 * UI / 10e-6)))
    assert wander == pytest.approx(0.3 * 7 * UI / 10e-6, rel=1e-3)
    assert pda.baseline_wander(-0.3, UI, run_bits=14) == pytest.approx(2 * wander, rel=1e-3)
    with pytest.raises(ValueError):
        pda.baseline_wander(0.3, UI, time_constant=0)


def two_path_pulses():
    time = np.arange(0, 40e-9, 1e-12)
    main = 0.3 * np.exp(-((time - 1.5e-9) / 0.4e-9) ** 2) + 0.02 * np.exp(-time / 8e-9) * (time > 1e-9)
    tap = -0.15 * np.exp(-((time - 1.5e-9 - UI) / 0.4e-9) ** 2)
    return time, main, tap


def test_path_eye_of_a_linear_output_is_the_sum_pulse_eye():
    time, main, tap = two_path_pulses()
    centre, eye = pda.eye_centre(time, main + tap, UI)
    path_centre, path_eye = pda.path_eye_centre(time, main, tap, UI, np.add)
    assert path_centre == pytest.approx(centre, abs=1e-12)
    assert path_eye == pytest.approx(eye, abs=1e-5)


def test_worst_level_follows_a_compressed_tap_path():
    print("tap path clipped at 20 mV: the worst one turns the tap cursor round (0.21 V) from the linear worst (0.23 V)")
    main = np.array([0.02, 0.25, 0.03, 0.01])
    tap = np.array([0.0, 0.0, -0.12, -0.01])

    def clipped(main_sum, tap_sum):
        return np.add(main_sum, np.clip(tap_sum, -0.02, 0.02))

    worst = pda.worst_level(main, tap, 1, 1, clipped)
    assert worst == pytest.approx(0.25 - 0.02 - 0.03 - 0.01 + 0.02, abs=1e-9)
    assert pda.worst_level(main, tap, 1, -1, clipped) == pytest.approx(-worst, abs=1e-9)
    assert pda.worst_level(main, tap, 1, 1, np.add) == pytest.approx(0.25 - 0.02 - 0.09 - 0.0, abs=1e-9)
