"""Transition delay tests"""
import numpy as np
import pytest

from model import transitions as tr

UI = 625e-12


def trapezoid():
    time = np.arange(0, 20e-9, 1e-12)
    return time, np.interp(time, [0, 100e-12, UI, UI + 100e-12], [0, 1, 1, 0])


def test_runs_before_each_symbol():
    print("runs of 3 ones, 1 zero, 1 one, 2 zeros, then 6 ones: the run before each bit, capped at 5")
    symbols = [1, 1, 1, -1, 1, -1, -1, 1, 1, 1, 1, 1, 1, -1]
    assert list(tr.runs_before(symbols)) == [0, 1, 2, 3, 1, 1, 1, 2, 1, 2, 3, 4, 5, 5]
    assert tr.runs_before(symbols, cyclic=True)[0] == 1
    assert tr.runs_before([1, 1, 1, 1, 1, 1, 1, -1], cyclic=True)[7] == 5


def test_transition_weights_take_each_runs_delay():
    symbols = [1, 1, 1, -1, 1, -1, -1, 1]
    weights = tr.transition_weights(symbols, [1.0, 2.0, 3.0, 4.0, 5.0])
    assert list(weights) == [0, 0, 0, -6.0, 2.0, -2.0, 0, 4.0]
    with pytest.raises(ValueError):
        tr.transition_weights(symbols, [1.0, 2.0])


def test_a_delayed_step_crosses_later_by_its_delay():
    print("a step from -1 to +1 after five bits, delayed 20 ps: its crossing moves 20 ps, not 10 or 40")
    time, pulse = trapezoid()
    slope = tr.step_slope(time, pulse, UI)
    assert slope.max() * 100e-12 == pytest.approx(1.0, rel=0.02)
    launches = UI * np.arange(12)
    symbols = np.array([-1.0] * 6 + [1.0] * 6)
    instants = np.arange(2e-9, 6e-9, 0.1e-12)
    base = sum(s * np.interp(instants - t, time, pulse, left=0.0, right=0.0) for t, s in zip(launches, symbols))
    moved = base + tr.correction(time, slope, launches, symbols, [0, 0, 0, 0, 20e-12], instants)

    def crossing(values):
        return instants[np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))[0]]

    assert crossing(moved) - crossing(base) == pytest.approx(20e-12, abs=0.5e-12)
    early = base + tr.correction(time, slope, launches, symbols, [0, 0, 0, 0, -20e-12], instants)
    assert crossing(early) - crossing(base) == pytest.approx(-20e-12, abs=0.5e-12)


def test_step_slope_needs_an_even_grid():
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    with pytest.raises(ValueError):
        tr.step_slope(time, np.zeros(4), UI)
