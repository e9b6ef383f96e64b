"""Lane measurements"""
import numpy as np

from model.transitions import RUN_GROUPS


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not header or data.size == 0:
        raise MeasureError(f"{path} holds no data")
    columns = {name.lower(): i for i, name in enumerate(header)}
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    wanted = {}
    for name in [scale] + list(names):
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path} has no column {name}")
        wanted[name] = data[:, columns[key]]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    if np.any(np.diff(wanted[scale]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return wanted


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Linear interpolation of a waveform at the given instants."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample instant outside the waveform")
    return np.interp(at, time, value)


def align(received, sent, max_offset):
    """Offset m with received[i] == sent[m + i] for the most i, and its error count."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    best = None
    for offset in range(0, max_offset + 1):
        if offset + len(received) > len(sent):
            break
        errors = int(np.count_nonzero(received != sent[offset:offset + len(received)]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise MeasureError("received stream longer than the bits sent")
    return best


def eye_height(values, bits):
    """Inner vertical opening: lowest one less highest zero."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits, dtype=int)
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye_width(time, value, edges, bits, ui, step):
    """Width of the span of offsets around the edges where the eye stays open, in UI."""
    offsets = np.arange(-ui / 2, ui / 2 + step / 2, step)
    heights = np.array([eye_height(sample(time, value, edges + offset), bits) for offset in offsets])
    centre = int(np.argmin(np.abs(offsets)))
    if heights[centre] <= 0:
        return 0.0
    low = centre
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = centre
    while high < len(offsets) - 1 and heights[high + 1] > 0:
        high += 1
    left = _zero_between(offsets[low - 1], heights[low - 1], offsets[low], heights[low]) if low > 0 else offsets[0]
    right = _zero_between(offsets[high], heights[high], offsets[high + 1], heights[high + 1]) if high < len(offsets) - 1 else offsets[-1]
    return float((right - left) / ui)


def _zero_between(t0, h0, t1, h1):
    return t0 + (0 - h0) * (t1 - t0) / (h1 - h0)


def mean_in(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def mean_over_periods(time, value, start, stop, period):
    """Time average over the most whole periods that end at stop and start no earlier than start.

    A periodic pattern then adds only its own mean, whatever part of its period the window cuts."""
    if period <= 0:
        raise MeasureError("period must be positive")
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("averaging window shorter than one period")
    return mean_in(time, value, stop - count * period, stop)


def peak_to_peak(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("window holds no samples")
    return float(value[inside].max() - value[inside].min())


def words_at(time, word_clk, buses, threshold, start, stop):
    """Bits of each bus (list of waveforms, bit 0 first) at word_clk rising edges in [start, stop]."""
    edges = crossings(time, word_clk, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise MeasureError("no word clock edge in the window")
    words = []
    for edge in edges:
        words.append([[int(sample(time, bit, [edge])[0] > threshold) for bit in bus] for bus in buses])
    return edges, words


def settled_levels(values, bits, run):
    """Values of bits that sit in the middle of runs of at least run equal bits."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits, dtype=int)
    half = run // 2
    keep = []
    for i in range(half, len(bits) - half):
        window = bits[i - half:i + half + 1]
        if np.all(window == bits[i]):
            keep.append(i)
    if not keep:
        raise MeasureError(f"no run of {run} equal bits")
    keep = np.array(keep)
    return values[keep][bits[keep] == 1], values[keep][bits[keep] == 0]


# crossing times against the model


def run_before(bits, index):
    """Length of the run of equal bits that ends just before bit index."""
    length = 1
    while index - 1 - length >= 0 and bits[index - 1 - length] == bits[index - 1]:
        length += 1
    return length


def crossing_offsets(time, transistor, model, bits, launches, delay, ui, groups=RUN_GROUPS, nearest=False):
    """Median zero-crossing time of the transistor output less the model's, by the run before each transition.

    transistor and model are sampled on time. The transition into bit k is looked for in the
    model within half a UI of launches[k] + delay (delay being the nominal crossing after a launch),
    and in the transistor output within half a UI of the model's crossing. Runs of groups bits or
    more are one group. Returns ({run: (median_s, count)}, worst run), the worst being the group
    median farthest from zero. A transition either output misses, or a group with no transition,
    fails, and so does a transistor output that crosses twice near one transition, unless nearest
    asks for the crossing nearest the model's (for a path whose output is small between bits)."""
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits, dtype=int)
    launches = np.asarray(launches, dtype=float)
    rising = {True: crossings(time, np.asarray(transistor), 0.0, True),
              False: crossings(time, np.asarray(transistor), 0.0, False)}
    modelled = {True: crossings(time, np.asarray(model), 0.0, True),
                False: crossings(time, np.asarray(model), 0.0, False)}
    found = {run: [] for run in range(1, groups + 1)}
    for index in range(1, len(bits)):
        nominal = launches[index] + delay
        if bits[index] == bits[index - 1] or nominal - ui / 2 < time[0] or nominal + ui > time[-1]:
            continue
        direction = bool(bits[index])
        near = modelled[direction][np.abs(modelled[direction] - nominal) < ui / 2]
        if near.size != 1:
            raise MeasureError(f"the model crosses {near.size} times at the transition into bit {index}")
        other = rising[direction][np.abs(rising[direction] - near[0]) < ui / 2]
        if nearest and other.size > 1:
            other = other[[int(np.argmin(np.abs(other - near[0])))]]
        if other.size != 1:
            raise MeasureError(f"the transistor output crosses {other.size} times at the transition into bit {index}")
        found[min(run_before(bits, index), groups)].append(other[0] - near[0])
    empty = [run for run, offsets in found.items() if not offsets]
    if empty:
        raise MeasureError(f"no transition after a run of {', '.join(map(str, empty))} bits inside the waveform")
    medians = {run: (float(np.median(offsets)), len(offsets)) for run, offsets in found.items()}
    worst = max(medians, key=lambda run: abs(medians[run][0]))
    return medians, worst


def instants_from_crossings(instants, crossing_times, ui):
    """Median of each sampling instant less the nearest crossing within half a UI."""
    instants = np.asarray(instants, dtype=float)
    crossing_times = np.sort(np.asarray(crossing_times, dtype=float))
    if instants.size == 0 or crossing_times.size == 0:
        raise MeasureError("no sampling instant or no crossing")
    index = np.clip(np.searchsorted(crossing_times, instants), 1, crossing_times.size - 1)
    nearest = np.where(np.abs(crossing_times[index - 1] - instants) < np.abs(crossing_times[index] - instants),
                       crossing_times[index - 1], crossing_times[index])
    near = np.abs(instants - nearest) < ui / 2
    if not np.any(near):
        raise MeasureError("no sampling instant lies within half a UI of a crossing")
    return float(np.median(instants[near] - nearest[near]))
