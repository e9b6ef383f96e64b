"""Peak-distortion analysis of a lane pulse response"""
import numpy as np


def cursors(time, pulse, phase, ui, pre=2, post=12):
    """Cursor values h(phase + j*ui) for j = -pre..post, zero outside the response."""
    instants = phase + ui * np.arange(-pre, post + 1)
    values = np.interp(instants, time, pulse, left=0.0, right=0.0)
    return values, pre


def worst_eye(time, pulse, phase, ui, pre=2, post=12):
    """Worst-case vertical opening (peak to peak) for symbols of +1 and -1."""
    values, main = cursors(time, pulse, phase, ui, pre, post)
    others = np.delete(values, main)
    return float(2.0 * (values[main] - np.abs(others).sum()))


def best_phase(time, pulse, ui, step, pre=2, post=12):
    """Sampling instant (absolute, as in time) with the largest worst-case eye."""
    peak = time[int(np.argmax(pulse))]
    phases = np.arange(peak - ui / 2, peak + ui / 2, step)
    eyes = np.array([worst_eye(time, pulse, phase, ui, pre, post) for phase in phases])
    best = int(np.argmax(eyes))
    return float(phases[best]), float(eyes[best])


def response(time, pulse, launches, symbols, instants):
    """Superposed response sum_k s_k h(t - t_k) at the given instants."""
    instants = np.asarray(instants, dtype=float)
    total = np.zeros_like(instants)
    span = time[-1]
    for launch, symbol in zip(launches, symbols):
        delay = instants - launch
        inside = (delay >= time[0]) & (delay <= span)
        if np.any(inside):
            total[inside] += symbol * np.interp(delay[inside], time, pulse)
    return total
