"""Large-signal path gain tests"""
import numpy as np
import pytest

from model import large_signal as ls

UI = 625e-12
LEVELS = np.linspace(-0.45, 0.45, 91)


def test_a_linear_curve_has_unit_gain():
    print("linear curve of slope 0.8 and an offset")
    outputs = 0.8 * LEVELS + 0.01
    assert ls.small_signal_slope(LEVELS, outputs) == pytest.approx(0.8)
    assert ls.describing_gain(LEVELS, outputs, np.array([0.1, -0.3, 0.25])) == pytest.approx(1.0)


def test_a_clipped_curve_has_its_known_gain():
    print("clip at 0.2 V, signal at 0.1 and 0.3 V equally: gain 0.14 / 0.2 = 0.7")
    outputs = np.clip(LEVELS, -0.2, 0.2)
    assert ls.describing_gain(LEVELS, outputs, np.array([0.1, 0.3, -0.1, -0.3])) == pytest.approx(0.7)


def test_a_subtracting_path_keeps_a_positive_gain():
    print("tap path of slope -2 clipped the same way")
    outputs = -2 * np.clip(LEVELS, -0.2, 0.2)
    signal = -2 * np.array([0.1, 0.3, -0.1, -0.3])
    assert ls.describing_gain(LEVELS, outputs, signal) == pytest.approx(0.7)


def test_a_signal_beyond_the_curve_or_a_garbled_curve_fails():
    outputs = 0.8 * LEVELS
    with pytest.raises(ls.LargeSignalError):
        ls.describing_gain(LEVELS, outputs, np.array([0.5]))
    with pytest.raises(ls.LargeSignalError):
        ls.describing_gain(LEVELS[::-1], outputs, np.array([0.1]))
    with pytest.raises(ls.LargeSignalError):
        ls.describing_gain(LEVELS, np.where(LEVELS > 0.3, np.nan, outputs), np.array([0.1]))
    with pytest.raises(ls.LargeSignalError):
        ls.describing_gain(LEVELS, np.zeros_like(LEVELS), np.array([0.1]))
    with pytest.raises(ls.LargeSignalError):
        ls.describing_gain(LEVELS + 0.5, outputs, np.array([0.6]))
    with pytest.raises(ls.LargeSignalError):
        ls.describing_gain(LEVELS, outputs, np.array([]))


def test_prbs_signal_of_a_one_bit_pulse_is_the_pattern():
    print("a rectangular pulse one bit long gives the symbols themselves, 64 ones and 63 zeros")
    time = np.arange(0, 10 * UI, UI / 100)
    pulse = np.where(time < UI - 1e-15, 1.0, 0.0)
    bits = [1] * 64 + [0] * 63
    signal = ls.prbs_signal(time, pulse, bits, UI)
    assert set(np.round(signal, 9)) == {-1.0, 1.0}
    assert signal.mean() == pytest.approx(1 / 127)
    with pytest.raises(ls.LargeSignalError):
        ls.prbs_signal(time, pulse, bits[:100], UI)


def test_large_signal_pulses_scale_each_path():
    grid = np.linspace(0, 1e-9, 11)
    main, tap = np.sin(grid * 3e9), np.cos(grid * 3e9)
    pulses = {0: (grid, main), 5: (grid, main - 0.4 * tap)}
    corrected = ls.large_signal_pulses(pulses, 0.5, {0: 1.0, 5: 2.0})
    assert corrected[0][1] == pytest.approx(0.5 * main)
    assert corrected[5][1] == pytest.approx(0.5 * main - 0.8 * tap)
    with pytest.raises(ls.LargeSignalError):
        ls.large_signal_pulses(pulses, 0.5, {0: 1.0})
    with pytest.raises(ls.LargeSignalError):
        ls.large_signal_pulses({0: (grid, main), 5: (grid * 2, main)}, 0.5, {0: 1.0, 5: 2.0})
    with pytest.raises(ls.LargeSignalError):
        ls.large_signal_pulses({5: (grid, main)}, 0.5, {5: 2.0})


def test_gains_between_and_beyond_the_measured_codes():
    gains = ls.interpolate_gains({2: 0.6, 10: 0.8}, range(12))
    assert gains[0] == pytest.approx(0.6)
    assert gains[6] == pytest.approx(0.7)
    assert gains[11] == pytest.approx(0.8)
    with pytest.raises(ls.LargeSignalError):
        ls.interpolate_gains({}, range(4))
    with pytest.raises(ls.LargeSignalError):
        ls.interpolate_gains({2: float("nan")}, range(4))
