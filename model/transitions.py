"""Delays of transitions after runs of equal bits"""
import numpy as np

from model import peak_distortion

# Runs of this many equal bits or more share one delay.
RUN_GROUPS = 5


def runs_before(symbols, cyclic=False):
    """Length of the run of equal symbols that ends just before each symbol (0 for the first of a
    sequence that does not repeat), capped at RUN_GROUPS."""
    symbols = np.asarray(symbols)
    count = symbols.size
    runs = np.zeros(count, dtype=int)
    for index in range(count):
        if index == 0 and not cyclic:
            continue
        length, back = 1, index - 2
        while length < RUN_GROUPS and (back >= 0 or cyclic) and symbols[back % count] == symbols[(index - 1) % count]:
            length += 1
            back -= 1
        runs[index] = length
    return runs


def transition_weights(symbols, delays, cyclic=False):
    """Change of symbol into each bit times the delay of its run's group, zero where the symbol holds."""
    symbols = np.asarray(symbols, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (RUN_GROUPS,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"transition delays must be {RUN_GROUPS} finite values")
    change = symbols - np.roll(symbols, 1)
    if not cyclic:
        change[0] = 0.0
    runs = runs_before(symbols, cyclic)
    return np.where(change != 0, change * delays[np.maximum(runs, 1) - 1], 0.0)


def step_slope(time, pulse, ui):
    """Slope of the step response, sum over m of p'(t - m ui), on the pulse's grid.

    The grid must hold a whole number of steps to a UI."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    step = time[1] - time[0]
    per_ui = int(round(ui / step))
    if abs(per_ui * step - ui) > 1e-6 * ui or np.any(np.abs(np.diff(time) - step) > 1e-6 * step):
        raise ValueError("the pulse grid must be even, with a whole number of points to a UI")
    response = pulse.copy()
    for start in range(per_ui, pulse.size, per_ui):
        response[start:] += pulse[:pulse.size - start]
    return np.gradient(response, step)


def correction(time, slope, launches, symbols, delays, instants):
    """Change of the output when each transition is delayed by its run's delay, to first order."""
    return -peak_distortion.response(time, slope, launches, transition_weights(symbols, delays), instants)
