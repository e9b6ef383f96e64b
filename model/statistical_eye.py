"""Statistical eye, bathtub and timing margin"""
import numpy as np
from scipy.special import ndtr, ndtri

NOISE_RMS = 5e-3
JITTER_RMS = 10e-12
TARGET_BER = 1e-12
VOLTAGE_BIN = 0.25e-3
TIME_STEP = 1e-12
JITTER_SPAN = 8.0


def isi_distribution(others, bin_v=VOLTAGE_BIN):
    """Probability of each ISI level from cursors that carry independent, equally likely +-1 symbols.

    Returns (levels_v, probability) on a grid of bin_v centred on zero.
    """
    others = np.asarray(others, dtype=float)
    if not np.all(np.isfinite(others)):
        raise ValueError("a cursor is not finite")
    if not bin_v > 0:
        raise ValueError("bin_v must be positive")
    shifts = np.rint(np.abs(others) / bin_v).astype(int)
    shifts = shifts[shifts > 0]
    reach = int(shifts.sum())
    probability = np.zeros(2 * reach + 1)
    probability[reach] = 1.0
    # shift by slices, which never wrap because the array spans the whole reach
    spread = np.empty_like(probability)
    for shift in shifts:
        spread[:shift] = 0.0
        spread[shift:] = probability[:-shift]
        spread[:-shift] += probability[shift:]
        probability, spread = 0.5 * spread, probability
    return (np.arange(2 * reach + 1) - reach) * bin_v, probability


def _below(level, noise_rms):
    """P(level + noise < 0)."""
    if noise_rms > 0:
        return ndtr(-level / noise_rms)
    return np.where(level < 0, 1.0, np.where(level == 0, 0.5, 0.0))


def error_rate(main, others, threshold=0.0, noise_rms=NOISE_RMS, bin_v=VOLTAGE_BIN):
    """Bit error rate of one sampling instant: main cursor, ISI from the others, Gaussian noise."""
    levels, probability = isi_distribution(others, bin_v)
    ones_wrong = np.sum(probability * _below(main + levels - threshold, noise_rms))
    zeros_wrong = np.sum(probability * _below(threshold + main - levels, noise_rms))
    return float(0.5 * (ones_wrong + zeros_wrong))


def jitter_weights(jitter_rms, step):
    """Probability of each whole time step of Gaussian jitter, exact for a rate that is flat within a step."""
    if jitter_rms <= 0:
        return np.array([1.0])
    half = int(np.ceil(JITTER_SPAN * jitter_rms / step))
    edges = (np.arange(-half, half + 2) - 0.5) * step / jitter_rms
    weights = np.diff(ndtr(edges))
    return weights / weights.sum()


def bathtub(time, pulse, ui, centre, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, threshold=0.0,
            span_ui=1.0, step=TIME_STEP, bin_v=VOLTAGE_BIN):
    """Error rate against sampling instant, noise and random jitter together.

    centre is the instant (as in time) of the bit's main cursor. Returns (offsets_ui, rate) for
    instants centre + offset * ui, offset over +-span_ui.
    """
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.shape != pulse.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time and pulse must be equal-length, with time increasing")
    if not (np.all(np.isfinite(pulse)) and ui > 0 and step > 0 and noise_rms >= 0 and jitter_rms >= 0):
        raise ValueError("bathtub inputs must be finite and positive")

    # find the rate without jitter, over the span widened by the jitter kernel
    weights, offsets, pre, instants = _bathtub_instants(time, ui, centre, span_ui, step, jitter_rms)
    cursors = np.interp(instants, time, pulse, left=0.0, right=0.0)
    raw = np.array([error_rate(row[pre], np.delete(row, pre), threshold, noise_rms, bin_v) for row in cursors])
    return _jittered(raw, weights, offsets, ui)


def _bathtub_instants(time, ui, centre, span_ui, step, jitter_rms):
    """Jitter weights, the offsets from centre widened by their kernel, the main cursor's column, and
    the instant of every cursor at every offset."""
    weights = jitter_weights(jitter_rms, step)
    half = len(weights) // 2
    count = int(round(span_ui * ui / step))
    offsets = np.arange(-count - half, count + half + 1) * step
    pre = int(np.ceil((centre + offsets[-1] - time[0]) / ui))
    post = int(np.ceil((time[-1] - centre - offsets[0]) / ui))
    cursor_offsets = ui * np.arange(-pre, post + 1)
    return weights, offsets, pre, centre + offsets[:, None] + cursor_offsets[None, :]


def _jittered(raw, weights, offsets, ui):
    """Rate averaged over the random jitter, on the offsets (UI) the kernel leaves whole."""
    half = len(weights) // 2
    rate = np.convolve(raw, weights[::-1], mode="valid")
    return offsets[half:len(offsets) - half] / ui, rate


# Near cursors enumerated exactly in the two-path bathtub, and the grid of far-term slope ratios
PATH_NEAR_CURSORS = 8
RATIO_STEP = 0.125


def _delay_terms(signs, step_slopes, delays):
    """First-order change of each pattern's output when its transitions take their runs' delays.

    signs holds the patterns over contiguous bits, the later bit first; step_slopes the step
    response's slope at each of those bits' cursors. The earliest bit has no transition of its own."""
    terms = np.zeros(signs.shape[0])
    columns = signs.shape[1]
    for column in range(columns - 1):
        change = signs[:, column] - signs[:, column + 1]
        runs = np.ones(signs.shape[0], dtype=int)
        holding = np.ones(signs.shape[0], dtype=bool)
        for back in range(column + 2, min(columns, column + 1 + len(delays))):
            holding &= signs[:, back] == signs[:, column + 1]
            runs += holding
        terms -= change * np.asarray(delays)[runs - 1] * step_slopes[column]
    return terms


def path_error_rate(main, tap, index, output, slopes, threshold=0.0, noise_rms=NOISE_RMS, bin_v=VOLTAGE_BIN,
                    near=PATH_NEAR_CURSORS, step_slopes=None, delays=None):
    """Bit error rate of one sampling instant for two paths through their large-signal maps.

    The bit's own cursor and the near-1 largest others are enumerated over every pattern and pass
    through output(main_sum, tap_sum). The far cursors are small, so each pattern takes them to
    first order: slopes(main_sum, tap_sum) gives the output's slopes (a, b) against each path's
    sum, and the far term a (M + (b/a) T) takes the distribution of M + r T, M and T the far
    cursors' sums over independent symbols, with r the ratio b/a on a grid of RATIO_STEP.

    With delays (a transition's delay after runs of 1 to 5 or more equal bits) and step_slopes
    (the step response's slope at each cursor), the near cursors are instead the bits from two
    after the decided one to those before it, and each pattern's transitions among them move its
    output by their delays to first order."""
    main = np.asarray(main, dtype=float)
    tap = np.asarray(tap, dtype=float)
    if delays is None:
        weight = np.abs(main) + np.abs(tap)
        weight[index] = np.inf
        order = np.argsort(weight)[::-1]
        chosen, far = order[1:min(near, main.size)], order[min(near, main.size):]
    else:
        window = np.arange(max(index - 2, 0), min(index - 2 + near, main.size))
        chosen = window[window != index]
        far = np.setdiff1d(np.arange(main.size), window)
    patterns = 1.0 - 2.0 * ((np.arange(2 ** chosen.size)[:, None] >> np.arange(chosen.size)[None, :]) & 1)
    total = 0.0
    for symbol in (1.0, -1.0):
        main_sum = symbol * main[index] + patterns @ main[chosen]
        tap_sum = symbol * tap[index] + patterns @ tap[chosen]
        level = np.asarray(output(main_sum, tap_sum), dtype=float)
        if delays is not None:
            signs = np.empty((patterns.shape[0], window.size))
            signs[:, window != index] = patterns
            signs[:, window == index] = symbol
            level = level + _delay_terms(signs, np.asarray(step_slopes)[window], delays)
        main_slope, tap_slope = (np.asarray(value, dtype=float) for value in slopes(main_sum, tap_sum))
        if np.any(main_slope <= 0):
            raise ValueError("the main path's map does not rise at a pattern's level")
        ratio = np.round(tap_slope / main_slope / RATIO_STEP) * RATIO_STEP
        for value in np.unique(ratio):
            levels, probability = isi_distribution(main[far] + value * tap[far], bin_v)
            # leave out patterns whose nearest decision lies over 9 noise sigma from the threshold
            clear = symbol * (level - threshold) - main_slope * levels[-1] > 9 * noise_rms
            group = (ratio == value) & ~clear
            if not np.any(group):
                continue
            decided = level[group, None] + main_slope[group, None] * levels[None, :] - threshold
            wrong = _below(symbol * decided, noise_rms) @ probability
            total += 0.5 * float(np.sum(wrong)) / patterns.shape[0]
    return total


def path_bathtub(time, main, tap, ui, centre, output, slopes, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS,
                 threshold=0.0, span_ui=1.0, step=TIME_STEP, bin_v=VOLTAGE_BIN, step_slope=None, delays=None):
    """Error rate against sampling instant for two paths through their maps, noise and jitter together.

    As bathtub, with the main and tap path pulses on one time grid and the output and its slopes
    from the paths' linear sums. delays and step_slope (on the same grid) delay each transition by
    its run's delay, as in path_error_rate."""
    time = np.asarray(time, dtype=float)
    main = np.asarray(main, dtype=float)
    tap = np.asarray(tap, dtype=float)
    if time.shape != main.shape or time.shape != tap.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time and both pulses must be equal-length, with time increasing")
    if not (np.all(np.isfinite(main)) and np.all(np.isfinite(tap)) and ui > 0 and step > 0 and noise_rms >= 0
            and jitter_rms >= 0):
        raise ValueError("bathtub inputs must be finite and positive")

    # find the rate without jitter, over the span widened by the jitter kernel
    weights, offsets, pre, instants = _bathtub_instants(time, ui, centre, span_ui, step, jitter_rms)
    main_cursors = np.interp(instants, time, main, left=0.0, right=0.0)
    tap_cursors = np.interp(instants, time, tap, left=0.0, right=0.0)
    if delays is None:
        raw = np.array([path_error_rate(main_row, tap_row, pre, output, slopes, threshold, noise_rms, bin_v)
                        for main_row, tap_row in zip(main_cursors, tap_cursors)])
    else:
        slope_cursors = np.interp(instants, time, step_slope, left=0.0, right=0.0)
        raw = np.array([path_error_rate(main_row, tap_row, pre, output, slopes, threshold, noise_rms, bin_v,
                                        step_slopes=slope_row, delays=delays)
                        for main_row, tap_row, slope_row in zip(main_cursors, tap_cursors, slope_cursors)])

    return _jittered(raw, weights, offsets, ui)


def dithered(offsets_ui, rate, dither_ui):
    """Rate averaged over a dither of the sampling point (deviations in UI, one a word)."""
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    rate = np.asarray(rate, dtype=float)
    dither_ui = np.asarray(dither_ui, dtype=float).ravel()
    if dither_ui.size == 0 or not np.all(np.isfinite(dither_ui)):
        raise ValueError("dither must hold finite deviations")
    step = offsets_ui[1] - offsets_ui[0]
    bins = np.rint(dither_ui / step).astype(int)
    low, high = bins.min(), bins.max()
    histogram = np.bincount(bins - low, minlength=high - low + 1) / bins.size
    front, back = max(-low, 0), max(high, 0)
    padded = np.concatenate([np.full(front, rate[0]), rate, np.full(back, rate[-1])])

    # take the rate at x + d for each deviation d, weighted
    total = np.zeros_like(rate)
    for index, weight in enumerate(histogram):
        if weight:
            start = front + low + index
            total += weight * padded[start:start + rate.size]
    return total


def _edges(offsets_ui, rate, at_ui, target):
    """Crossings of the target on each side of at_ui, interpolated in log rate."""
    index = int(np.argmin(np.abs(offsets_ui - at_ui)))
    if rate[index] > target:
        return None
    log_rate = np.log10(np.maximum(rate, 1e-300))
    log_target = np.log10(target)

    def crossing(direction):
        position = index
        while 0 <= position + direction < len(rate) and rate[position + direction] <= target:
            position += direction
        outside = position + direction
        if not 0 <= outside < len(rate):
            raise ValueError("the bathtub does not close inside its span")
        fraction = (log_target - log_rate[position]) / (log_rate[outside] - log_rate[position])
        return offsets_ui[position] + fraction * (offsets_ui[outside] - offsets_ui[position])

    return crossing(-1), crossing(+1)


def eye_width(offsets_ui, rate, target=TARGET_BER):
    """Width in UI of the opening at the target rate around the lowest rate; 0 if none."""
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    rate = np.asarray(rate, dtype=float)
    edges = _edges(offsets_ui, rate, offsets_ui[int(np.argmin(rate))], target)
    return 0.0 if edges is None else float(edges[1] - edges[0])


def timing_margin(offsets_ui, rate, sampling_ui=0.0, dither_ui=None, target=TARGET_BER):
    """Timing margin in UI at a sampling point: twice its distance to the nearer edge at the target.

    With a dither (deviations of the sampling point, UI) the rate is first averaged over it.
    A sampling point whose rate is over the target has no margin (0).
    """
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    rate = np.asarray(rate, dtype=float)
    if offsets_ui.shape != rate.shape or offsets_ui.size < 3:
        raise ValueError("offsets and rate must be equal-length arrays")
    if not (np.all(np.isfinite(rate)) and np.all(rate >= 0)):
        raise ValueError("rate must be finite and non-negative")
    if not offsets_ui[0] < sampling_ui < offsets_ui[-1]:
        raise ValueError("the sampling point lies outside the bathtub")
    if dither_ui is not None:
        rate = dithered(offsets_ui, rate, dither_ui)
    edges = _edges(offsets_ui, rate, sampling_ui, target)
    if edges is None:
        return 0.0
    return float(2 * min(sampling_ui - edges[0], edges[1] - sampling_ui))


def crossing_slope(time, pulse, ui, centre, step=TIME_STEP):
    """Slope (V/s) of a lone rising edge at its zero crossing, for the noise term of the budget.

    The edge is a long run of -1 followed by a long run of +1, with the first +1 bit's main
    cursor at centre; its crossing is searched in the UI before the centre.
    """
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.shape != pulse.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time and pulse must be equal-length, with time increasing")
    instants = centre + np.arange(-ui, step / 2, step)
    lags = ui * np.arange(-int(np.ceil((time[-1] - time[0]) / ui)) - 2, int(np.ceil((time[-1] - time[0]) / ui)) + 2)
    symbols = np.where(lags >= 0, 1.0, -1.0)
    # bit k launched k UI after the first +1 bit, whose main cursor is at centre
    values = np.interp(instants[:, None] - lags[None, :], time, pulse, left=0.0, right=0.0) @ symbols
    rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if rising.size == 0:
        raise ValueError("the edge does not cross zero in the UI before the centre")
    index = int(rising[-1])
    return float((values[index + 1] - values[index]) / step)


def q_factor(rate=TARGET_BER):
    """Gaussian tail multiple for a rate (7.03 at 1e-12)."""
    return float(-ndtri(rate))


def margin_budget(eye_width_ui, slope_v_per_s, dither_peak_ui, step_s, supply_s, ui,
                  noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, rate=TARGET_BER):
    """Timing margin as the architecture's sum of terms, in UI.

    The noise term is what the voltage noise at the crossing slope adds to the random jitter's
    term when the two are added in power. The dither term is peak to peak.
    """
    if not (slope_v_per_s > 0 and ui > 0):
        raise ValueError("slope and ui must be positive")
    q = q_factor(rate)
    noise_jitter = noise_rms / slope_v_per_s
    terms = {
        "eye_width_ui": eye_width_ui,
        "random_jitter_ui": -2 * q * jitter_rms / ui,
        "noise_ui": -2 * q * (np.hypot(jitter_rms, noise_jitter) - jitter_rms) / ui,
        "dither_ui": -2 * dither_peak_ui,
        "half_step_ui": -0.5 * step_s / ui,
        "supply_ui": -supply_s / ui,
    }
    terms = {name: float(value) for name, value in terms.items()}
    terms["margin_ui"] = float(sum(terms.values()))
    return terms
