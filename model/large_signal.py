"""Large-signal curves of the equaliser's paths"""
import numpy as np

# The small-signal slope is fitted over the central tenth of the swept range.
SLOPE_SHARE = 0.1
# Ripple of a measured curve that is smoothed over rather than refused (volts)
RIPPLE = 1e-3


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


def path_map(levels, outputs, reach=None):
    """A path's static curve as a map from its linear output to its large-signal output.

    The linear output of an input level is the curve's small-signal slope times the level, so a
    path's small-signal response, passed through the map, takes the curve's compression. The map
    passes through zero. Returns (linear, actual), both rising with the level for a path of
    positive gain and falling for one of negative gain, which is turned round so linear rises.

    With reach, a curve that turns back is refused only between -reach and +reach, the levels
    the input takes in use; beyond them the map is held flat where the curve falls."""
    levels, outputs = _check_curve(levels, outputs)
    if reach is not None and not 0 < reach <= min(-levels[0], levels[-1]):
        raise LargeSignalError(f"the reach {reach} V is not inside the static curve's levels")
    slope = small_signal_slope(levels, outputs)
    linear = slope * levels
    actual = outputs - np.interp(0.0, levels, outputs)
    inside = np.ones(levels.size, dtype=bool) if reach is None else np.abs(levels) <= reach
    if slope < 0:
        linear, actual, inside = linear[::-1], actual[::-1], inside[::-1]

    # Take out the ramps' own ripple where a path has flattened, and refuse a curve that turns back.
    steps = np.diff(actual)
    if np.any((steps < -RIPPLE) & inside[1:] & inside[:-1]):
        raise LargeSignalError("a static curve turns back, so its map is not monotonic")

    # Hold the curve flat outward from zero, so a fall beyond the reach never reaches inside it.
    centre = int(np.argmin(np.abs(linear)))
    upper = np.maximum.accumulate(actual[centre:])
    lower = np.minimum.accumulate(actual[:centre + 1][::-1])[::-1]
    return linear, np.concatenate([lower[:-1], upper])


def apply_map(path, values):
    """Large-signal output of a path for its linear output; beyond the curve it holds the end values."""
    linear, actual = path
    return np.interp(values, linear, actual)


def path_output(paths, tap, main, tap_path):
    """Sum of the main path and a code's tap path, each linear output through its map.

    paths holds {"main": map, "tap": {code: map}}; code 0 has no tap current and no map."""
    total = apply_map(paths["main"], main)
    if int(tap) == 0:
        return total + tap_path
    return total + apply_map(paths["tap"][int(tap)], tap_path)


def map_slope(path, values):
    """Slope of a path's map at its linear output, one-sided at the ends."""
    linear, actual = path
    slopes = np.diff(actual) / np.diff(linear)
    index = np.clip(np.searchsorted(linear, values) - 1, 0, slopes.size - 1)
    return slopes[index]


def identity_map(span):
    """The map of a linear path over +-span."""
    return np.array([-span, span], dtype=float), np.array([-span, span], dtype=float)


def interpolate_curves(measured, codes):
    """Static curve of the tap path at every code, linear in code between the measured codes.

    measured maps each measured code to its outputs on one grid of levels; code 0 carries no tap
    current and its curve is zero. Codes above the highest measured one are refused."""
    known = dict(measured)
    if not known:
        raise LargeSignalError("no measured tap path curve")
    sizes = {np.asarray(outputs).shape for outputs in known.values()}
    if len(sizes) != 1:
        raise LargeSignalError("the measured curves lie on different grids")
    known.setdefault(0, np.zeros(sizes.pop()))
    order = sorted(known)
    table = np.array([np.asarray(known[code], dtype=float) for code in order])
    if not np.all(np.isfinite(table)):
        raise LargeSignalError("a measured tap path curve is not finite")
    curves = {}
    for code in codes:
        if not order[0] <= code <= order[-1]:
            raise LargeSignalError(f"tap code {code} lies outside the measured codes {order[0]} to {order[-1]}")
        upper = int(np.searchsorted(order, code))
        if order[upper] == code:
            curves[code] = table[upper].copy()
            continue
        low, high = order[upper - 1], order[upper]
        weight = (code - low) / (high - low)
        curves[code] = (1 - weight) * table[upper - 1] + weight * table[upper]
    return curves
