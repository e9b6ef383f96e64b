"""Peak-distortion analysis of a lane pulse response"""
import numpy as np

# Every cursor over the pulse window is taken, and the window must reach this far past the
# main cursor to hold the channel's skin-effect tail.
MIN_POST_CURSORS = 40
# 100 nF coupling capacitors with 50 ohm at each end of a side
COUPLING_TIME_CONSTANT = 100e-9 * 100.0
PRBS7_LONGEST_RUN = 7


def _check_pulse(time, pulse, ui):
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.shape != pulse.shape or time.size < 2:
        raise ValueError("time and pulse must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))):
        raise ValueError("pulse holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("pulse time does not increase")
    if not ui > 0:
        raise ValueError("ui must be positive")
    return time, pulse


def cursors(time, pulse, phase, ui, pre=None, post=None):
    """Cursor values h(phase + j*ui) for j = -pre..post, zero outside the response.

    pre and post default to every cursor inside the pulse window. Returns (values, pre).
    """
    time, pulse = _check_pulse(time, pulse, ui)
    if pre is None:
        pre = max(int(np.floor((phase - time[0]) / ui + 1e-9)), 0)
    if post is None:
        post = max(int(np.floor((time[-1] - phase) / ui + 1e-9)), 0)
    instants = phase + ui * np.arange(-pre, post + 1)
    values = np.interp(instants, time, pulse, left=0.0, right=0.0)
    return values, pre


def window_cursors(time, pulse, phase, ui, min_post=MIN_POST_CURSORS):
    """Every cursor in the window, refusing a window shorter than min_post UI past the main cursor."""
    time, pulse = _check_pulse(time, pulse, ui)
    if not time[0] <= phase <= time[-1]:
        raise ValueError("the main cursor lies outside the pulse window")
    post = int(np.floor((time[-1] - phase) / ui + 1e-9))
    if post < min_post:
        raise ValueError(f"the pulse window ends {post} UI after the main cursor, under {min_post}")
    return cursors(time, pulse, phase, ui)


def worst_eye(time, pulse, phase, ui, pre=None, post=None):
    """Worst-case vertical opening (peak to peak) for symbols of +1 and -1."""
    values, main = cursors(time, pulse, phase, ui, pre, post)
    others = np.delete(values, main)
    return float(2.0 * (values[main] - np.abs(others).sum()))


def best_phase(time, pulse, ui, step, pre=None, post=None):
    """Sampling instant (absolute, as in time) with the largest worst-case eye."""
    time, pulse = _check_pulse(time, pulse, ui)
    peak = time[int(np.argmax(pulse))]
    phases = np.arange(peak - ui / 2, peak + ui / 2, step)
    eyes = np.array([worst_eye(time, pulse, phase, ui, pre, post) for phase in phases])
    best = int(np.argmax(eyes))
    return float(phases[best]), float(eyes[best])


def eye_height(time, pulse, phase, ui, min_post=MIN_POST_CURSORS):
    """Worst-case eye over the whole window, peak to peak."""
    values, main = window_cursors(time, pulse, phase, ui, min_post)
    return float(2.0 * (values[main] - (np.abs(values).sum() - abs(values[main]))))


def eye_centre(time, pulse, ui, step=1e-12, min_post=MIN_POST_CURSORS):
    """Sampling instant with the tallest worst-case eye over the whole window, and that eye."""
    time, pulse = _check_pulse(time, pulse, ui)
    peak = time[int(np.argmax(pulse))]
    phases = np.arange(peak - ui / 2, peak + ui / 2, step)
    # check the window once at the latest phase, then sum the cursors of all phases together
    window_cursors(time, pulse, phases[-1], ui, min_post)
    pre = int(np.floor((phases[0] - time[0]) / ui + 1e-9))
    post = int(np.floor((time[-1] - phases[-1]) / ui + 1e-9))
    offsets = ui * np.arange(-max(pre, 0), post + 1)
    values = np.interp(phases[:, None] + offsets[None, :], time, pulse, left=0.0, right=0.0)
    main = values[:, max(pre, 0)]
    eyes = 2.0 * (main - (np.abs(values).sum(axis=1) - np.abs(main)))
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


def settled_level(time, pulse, phase, ui):
    """Level after a long run of +1 symbols: the sum of every cursor."""
    values, _ = cursors(time, pulse, phase, ui)
    return float(values.sum())


def baseline_wander(level, ui, run_bits=PRBS7_LONGEST_RUN, time_constant=COUPLING_TIME_CONSTANT):
    """Droop of the coupling capacitors' high-pass over a run of equal bits.

    Peak-distortion analysis leaves the high-pass out, and this bounds its effect apart:
    a run of run_bits equal symbols at the settled level decays by this much.
    """
    if not (ui > 0 and time_constant > 0 and run_bits >= 1):
        raise ValueError("ui, time constant and run length must be positive")
    return float(abs(level) * (1.0 - np.exp(-run_bits * ui / time_constant)))


def pattern_eye(time, pulse, phase, ui, symbols):
    """Eye height at one phase for a periodic pattern of +-1 symbols, peak to peak.

    phase is the instant of the main cursor after a bit's launch. Every bit of one period is
    decided against the sum of all cursors in the window; a pattern with a single level has no eye.
    """
    symbols = np.asarray(symbols, dtype=float)
    if symbols.ndim != 1 or symbols.size == 0 or not np.all(np.abs(symbols) == 1):
        raise ValueError("symbols must be a non-empty list of +1 and -1")
    if np.all(symbols == symbols[0]):
        raise ValueError("a pattern of one symbol has no eye")
    values, main = cursors(time, pulse, phase, ui)
    lags = np.arange(values.size) - main
    period = symbols.size
    levels = symbols[(np.arange(period)[:, None] - lags[None, :]) % period] @ values
    return float(levels[symbols > 0].min() - levels[symbols < 0].max())


# two paths through their large-signal maps

# Near cursors searched one flip at a time for the worst pattern; the rest take the linear worst sign.
NEAR_CURSORS = 12


def path_cursors(time, main, tap, phase, ui):
    """Cursors of both paths at one phase over the whole window: (main, tap, index of the main cursor)."""
    main_values, index = cursors(time, main, phase, ui)
    tap_values, _ = cursors(time, tap, phase, ui, index, main_values.size - index - 1)
    return main_values, tap_values, index


def worst_level(main, tap, index, symbol, output, near=NEAR_CURSORS):
    """Worst output for a bit of the given symbol (+1 lowest, -1 highest) over the other symbols.

    output(main_sum, tap_sum) gives the lane's output from the two paths' linear sums. The other
    symbols start at the linear worst case, and the near cursors are then flipped one at a time
    while a flip makes the output worse, which finds the worst pattern where the paths' maps
    bend it away from the linear one. On a linear output the start is already the worst."""
    main = np.asarray(main, dtype=float)
    tap = np.asarray(tap, dtype=float)
    signs = -symbol * np.where(main + tap >= 0, 1.0, -1.0)
    signs[index] = symbol
    main_sum, tap_sum = float(signs @ main), float(signs @ tap)
    value = float(output(main_sum, tap_sum))
    weight = np.abs(main) + np.abs(tap)
    weight[index] = -1.0
    candidates = np.argsort(weight)[::-1][:min(near, main.size - 1)]
    for _ in range(candidates.size):
        trial_main = main_sum - 2 * signs[candidates] * main[candidates]
        trial_tap = tap_sum - 2 * signs[candidates] * tap[candidates]
        worse = symbol * (value - np.asarray(output(trial_main, trial_tap), dtype=float))
        best = int(np.argmax(worse))
        if worse[best] <= 1e-12:
            break
        flip = candidates[best]
        signs[flip] = -signs[flip]
        main_sum, tap_sum = float(trial_main[best]), float(trial_tap[best])
        value = value - symbol * float(worse[best])
    return value


def path_eye(time, main, tap, phase, ui, output):
    """Worst-case eye at one phase for two paths through their maps, peak to peak."""
    main_values, tap_values, index = path_cursors(time, main, tap, phase, ui)
    return worst_level(main_values, tap_values, index, 1, output) - worst_level(main_values, tap_values, index, -1,
                                                                                output)


def path_eye_centre(time, main, tap, ui, output, step=1e-12, min_post=MIN_POST_CURSORS):
    """Sampling instant with the tallest worst-case eye of two paths through their maps, and that eye."""
    time, main = _check_pulse(time, main, ui)
    _, tap = _check_pulse(time, tap, ui)
    peak = time[int(np.argmax(main + tap))]
    phases = np.arange(peak - ui / 2, peak + ui / 2, step)
    window_cursors(time, main + tap, phases[-1], ui, min_post)
    eyes = np.array([path_eye(time, main, tap, phase, ui, output) for phase in phases])
    best = int(np.argmax(eyes))
    return float(phases[best]), float(eyes[best])
