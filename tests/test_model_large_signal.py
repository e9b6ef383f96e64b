"""Large-signal path map tests"""
import numpy as np
import pytest

from model import large_signal as ls

LEVELS = np.linspace(-0.45, 0.45, 91)


def test_a_linear_curve_maps_onto_itself():
    print("linear curve of slope 0.8 and an offset")
    path = ls.path_map(LEVELS, 0.8 * LEVELS + 0.05)
    assert ls.apply_map(path, [0.1, -0.3, 0.25]) == pytest.approx([0.1, -0.3, 0.25])
    assert ls.map_slope(path, [0.1, -0.3]) == pytest.approx([1.0, 1.0])


def test_a_compressing_curve_maps_its_linear_output_onto_the_curve():
    print("tanh curve of slope 0.8: the linear output of level 0.25 maps to 0.16 tanh(1.25)")
    outputs = 0.16 * np.tanh(LEVELS / 0.2)
    path = ls.path_map(LEVELS, outputs)
    slope = ls.small_signal_slope(LEVELS, outputs)
    assert slope == pytest.approx(0.8, rel=0.02)
    assert ls.apply_map(path, [slope * 0.25]) == pytest.approx([0.16 * np.tanh(1.25)], rel=1e-3)
    assert ls.map_slope(path, [slope * 0.25])[0] == pytest.approx(0.8 * (1 - np.tanh(1.25) ** 2) / slope, rel=0.05)


def test_a_falling_curve_is_turned_round():
    print("a subtracting path's curve falls with the level; its map still rises, and maps -x to -f")
    outputs = -0.16 * np.tanh(LEVELS / 0.2)
    linear, actual = ls.path_map(LEVELS, outputs)
    assert np.all(np.diff(linear) > 0) and np.all(np.diff(actual) >= 0)
    slope = ls.small_signal_slope(LEVELS, outputs)
    assert ls.apply_map((linear, actual), [slope * 0.25]) == pytest.approx([-0.16 * np.tanh(1.25)], rel=1e-3)


def test_a_curve_that_turns_back_or_is_garbled_fails():
    with pytest.raises(ls.LargeSignalError):
        ls.path_map(LEVELS, 0.8 * LEVELS - 4 * np.clip(LEVELS - 0.3, 0, None))
    with pytest.raises(ls.LargeSignalError):
        ls.path_map(LEVELS[::-1], 0.8 * LEVELS)
    with pytest.raises(ls.LargeSignalError):
        ls.path_map(LEVELS, np.where(LEVELS > 0.3, np.nan, LEVELS))
    with pytest.raises(ls.LargeSignalError):
        ls.path_map(LEVELS, np.zeros_like(LEVELS))
    with pytest.raises(ls.LargeSignalError):
        ls.path_map(LEVELS + 0.5, LEVELS)


def test_a_turn_back_counts_only_inside_the_reach():
    print("a curve that falls by 5 mV a step beyond 0.40 V: refused over the whole range and within 0.42 V, "
          "held flat within 0.36 V, on either side and for a falling path")
    outputs = 0.8 * LEVELS - 4 * np.clip(np.abs(LEVELS) - 0.4, 0, None) * np.sign(LEVELS)
    with pytest.raises(ls.LargeSignalError):
        ls.path_map(LEVELS, outputs)
    with pytest.raises(ls.LargeSignalError):
        ls.path_map(LEVELS, outputs, reach=0.42)
    linear, actual = ls.path_map(LEVELS, outputs, reach=0.36)
    assert np.all(np.diff(actual) >= 0)
    assert ls.apply_map((linear, actual), [0.8 * 0.3]) == pytest.approx([0.8 * 0.3])
    assert ls.apply_map((linear, actual), [0.8 * 0.45]) == pytest.approx([0.8 * 0.40], abs=1e-3)
    linear, actual = ls.path_map(LEVELS, -outputs, reach=0.36)
    assert ls.apply_map((linear, actual), [-0.8 * 0.3]) == pytest.approx([-0.8 * 0.3])
    assert ls.apply_map((linear, actual), [-0.8 * 0.45]) == pytest.approx([-0.8 * 0.40], abs=1e-3)
    with pytest.raises(ls.LargeSignalError):
        ls.path_map(LEVELS, -outputs, reach=0.42)
    print("a reach outside the curve's levels, or not positive, fails")
    for reach in (0.5, 0.0, -0.2):
        with pytest.raises(ls.LargeSignalError):
            ls.path_map(LEVELS, outputs, reach=reach)


def test_curves_between_measured_codes_and_from_code_zero():
    print("codes 10 and 20 measured: code 15 is their mean, code 5 half of code 10, code 25 refused")
    curves = ls.interpolate_curves({10: np.full(5, 1.0), 20: np.full(5, 3.0)}, [5, 10, 15, 20])
    assert curves[15] == pytest.approx(np.full(5, 2.0))
    assert curves[5] == pytest.approx(np.full(5, 0.5))
    assert curves[20] == pytest.approx(np.full(5, 3.0))
    with pytest.raises(ls.LargeSignalError):
        ls.interpolate_curves({10: np.ones(5), 20: np.ones(5)}, [25])
    with pytest.raises(ls.LargeSignalError):
        ls.interpolate_curves({10: np.ones(5), 20: np.ones(4)}, [15])
    with pytest.raises(ls.LargeSignalError):
        ls.interpolate_curves({}, [1])


def test_a_flat_end_with_ripple_is_smoothed_over():
    print("a clipped curve with 0.3 mV of ripple on its flat end still maps, holding its highest level")
    outputs = 0.8 * np.clip(LEVELS, -0.2, 0.2) + 0.3e-3 * np.sin(LEVELS * 400) * (np.abs(LEVELS) > 0.2)
    linear, actual = ls.path_map(LEVELS, outputs)
    assert np.all(np.diff(actual) >= 0)
    assert actual[-1] == pytest.approx(0.16, abs=0.4e-3)
