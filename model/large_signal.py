"""Large-signal gain of the equaliser's paths"""
import numpy as np

from model import peak_distortion

# PRBS7 period and the spacing of the instants at which the path signal is taken
PRBS7_PERIOD = 127
SIGNAL_STEP_UI = 1 / 32
# The small-signal slope is fitted over the central tenth of the swept range.
SLOPE_SHARE = 0.1


class LargeSignalError(ValueError):
    pass


def _check_curve(levels, outputs):
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.ndim != 1 or levels.shape != outputs.shape or levels.size < 5:
        raise LargeSignalError("a static curve needs equal-length levels and outputs, five points or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(outputs))):
        raise LargeSignalError("a static curve holds a value that is not finite")
    if np.any(np.diff(levels) <= 0):
        raise LargeSignalError("the levels of a static curve do not rise")
    if not levels[0] < 0 < levels[-1]:
        raise LargeSignalError("a static curve must span zero input")
    return levels, outputs


def small_signal_slope(levels, outputs):
    """Slope of a static curve at zero input, fitted over the central tenth of its range."""
    levels, outputs = _check_curve(levels, outputs)
    half = SLOPE_SHARE * min(-levels[0], levels[-1])
    near = np.abs(levels) <= half
    if np.count_nonzero(near) < 3:
        raise LargeSignalError("the static curve has under three points near zero input")
    slope = np.polyfit(levels[near], outputs[near], 1)[0]
    if slope == 0 or not np.isfinite(slope):
        raise LargeSignalError("the static curve has no slope at zero input")
    return float(slope)


def describing_gain(levels, outputs, signal):
    """Gain of a static curve relative to its small-signal slope, for a signal passing through it.

    signal holds the path's linear output at many instants. Each value maps back to the input
    level that gives it on the slope, the curve answers at that level, and the gain is the least
    squares ratio of those answers to the linear output. A linear curve gives 1."""
    levels, outputs = _check_curve(levels, outputs)
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size == 0 or not np.all(np.isfinite(signal)):
        raise LargeSignalError("the signal must be a non-empty 1-D array of finite values")
    slope = small_signal_slope(levels, outputs)
    inputs = signal / slope
    if inputs.min() < levels[0] or inputs.max() > levels[-1]:
        raise LargeSignalError(f"the signal reaches input levels {inputs.min():.3f} to {inputs.max():.3f} V, "
                               f"beyond the curve's {levels[0]:.3f} to {levels[-1]:.3f} V")
    zero = np.interp(0.0, levels, outputs)
    answers = np.interp(inputs, levels, outputs) - zero
    power = float(np.sum(signal * signal))
    if power == 0:
        raise LargeSignalError("the signal is zero everywhere")
    return float(np.sum(signal * answers) / power)


def prbs_signal(time, pulse, bits, ui):
    """Linear response of a pulse to a periodic bit pattern, at 32 instants a bit over one period."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < PRBS7_PERIOD:
        raise LargeSignalError(f"the pattern needs a whole period of {PRBS7_PERIOD} bits")
    symbols = 2.0 * bits[:PRBS7_PERIOD] - 1.0
    span = time[-1] - time[0]
    repeats = int(np.ceil(span / (PRBS7_PERIOD * ui))) + 1
    symbols = np.tile(symbols, repeats + 1)
    launches = ui * np.arange(symbols.size)
    settled = repeats * PRBS7_PERIOD * ui
    instants = settled + ui * SIGNAL_STEP_UI * np.arange(int(PRBS7_PERIOD / SIGNAL_STEP_UI))
    return peak_distortion.response(time, pulse, launches, symbols, instants)


def large_signal_pulses(pulses, main_gain, tap_gains):
    """Pulses with the main path scaled by main_gain and each code's tap path by its own gain.

    The tap path of a code is its pulse less the pulse at code 0, where the tap pair carries no
    current."""
    if 0 not in pulses:
        raise LargeSignalError("the pulses hold no tap code 0")
    missing = [code for code in pulses if code not in tap_gains]
    if missing:
        raise LargeSignalError(f"no tap path gain for codes {missing}")
    grid, main = pulses[0]
    corrected = {}
    for code, (time, pulse) in pulses.items():
        if time.shape != grid.shape or np.any(time != grid):
            raise LargeSignalError(f"the pulse at tap code {code} is on another time grid")
        corrected[code] = (grid, main_gain * main + tap_gains[code] * (pulse - main))
    return corrected


def interpolate_gains(measured, codes):
    """Tap path gain at every code from the measured codes, linear between them and held beyond."""
    if not measured:
        raise LargeSignalError("no measured tap path gain")
    known = sorted(measured)
    values = [measured[code] for code in known]
    if not all(np.isfinite(values)):
        raise LargeSignalError("a measured tap path gain is not finite")
    return {code: float(np.interp(code, known, values)) for code in codes}
