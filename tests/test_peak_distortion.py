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


def long_pulse(values, main_at=5e-9, span=30):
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
    time, pulse = long_pulse([1.0, 0.3], span=10)
    with pytest.raises(ValueError, match="20"):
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
