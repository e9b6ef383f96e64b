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
