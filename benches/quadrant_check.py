"""Clock count, pulse and word checks of the quadrant run"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lane.measure import crossings  # noqa: E402

WORD_PERIODS = 8
WORD_BITS = 16


class CheckError(RuntimeError):
    pass


def window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < stop)]


def shortest_pulses(time, value, vdd, start, stop):
    """Shortest high and low pulse at half the supply between start and stop.

    A pulse counts only when both of its edges lie inside the window."""
    rises = window(crossings(time, value, vdd / 2, True), start, stop)
    falls = window(crossings(time, value, vdd / 2, False), start, stop)
    if len(rises) < 2 or len(falls) < 2:
        raise CheckError("too few clock edges for pulse widths")
    highs = [fall - rises[rises < fall][-1] for fall in falls if np.any(rises < fall)]
    lows = [rise - falls[falls < rise][-1] for rise in rises if np.any(falls < rise)]
    return min(highs), min(lows)


def runts(time, value, vdd, start, stop, low=0.3, high=0.7):
    """Pulses that cross one of the two thresholds and turn back before the other.

    A clean edge passes 30 % and 70 % of the supply in turn, so any other order of crossings is a runt."""
    keep = (time >= start) & (time < stop)
    time, value = time[keep], value[keep]
    events = [(t, "up_low") for t in crossings(time, value, low * vdd, True)]
    events += [(t, "up_high") for t in crossings(time, value, high * vdd, True)]
    events += [(t, "down_high") for t in crossings(time, value, high * vdd, False)]
    events += [(t, "down_low") for t in crossings(time, value, low * vdd, False)]
    events.sort()
    count = 0
    for (_, first), (_, second) in zip(events[:-1], events[1:]):
        if (first, second) in (("up_low", "down_low"), ("down_high", "up_high")):
            count += 1
    return count


def edges_per_word(word_edges, clock_edges):
    """Clock edges in each interval between successive word clock edges."""
    word_edges = np.asarray(word_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if len(word_edges) < 2:
        raise CheckError("fewer than two word clock edges")
    return np.array([np.count_nonzero((clock_edges >= a) & (clock_edges < b))
                     for a, b in zip(word_edges[:-1], word_edges[1:])])


def divider_latency_error(word_edges, clock_edges):
    """Each word period less the span of the eight clock periods that it counted.

    The span runs from the last clock edge before one word clock edge to the last before the next, so a
    steady divider gives zero whatever the interpolator's phase does."""
    word_edges = np.asarray(word_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    errors = []
    for a, b in zip(word_edges[:-1], word_edges[1:]):
        before_a, before_b = clock_edges[clock_edges < a], clock_edges[clock_edges < b]
        if len(before_a) == 0:
            raise CheckError("no clock edge before a word clock edge")
        errors.append((b - a) - (before_b[-1] - before_a[-1]))
    return np.array(errors)


def word_phases(word_edges, clock_edges, reference, period):
    """Phase of the last clock edge in each word against the reference edge train, unwrapped."""
    phases = []
    for a, b in zip(word_edges[:-1], word_edges[1:]):
        inside = window(clock_edges, a, b)
        if len(inside) == 0:
            raise CheckError("a word holds no clock edge")
        phases.append((inside[-1] - reference) % period)
    return np.unwrap(np.array(phases) * 2 * np.pi / period) * period / (2 * np.pi)


def phase_steps(phases, codes):
    """Phase change of every word whose code differs from the word before, signed by the code's direction.

    A correct run gives positive steps both ways."""
    phases = np.asarray(phases, dtype=float)
    codes = np.asarray(codes)
    if len(phases) != len(codes):
        raise CheckError(f"{len(phases)} word phases for {len(codes)} scheduled codes")
    steps = []
    for index in range(1, len(codes)):
        move = (int(codes[index]) - int(codes[index - 1]) + 32) % 64 - 32
        if move == 0:
            continue
        if abs(move) != 1:
            raise CheckError(f"code moves by {move} at word {index}")
        steps.append(move * (phases[index] - phases[index - 1]))
    if not steps:
        raise CheckError("the schedule holds no code step")
    return np.array(steps)


def serial_words(d0_words, d1_words):
    """Sixteen serial bits a word from the even and odd deserializers, oldest first."""
    words = []
    for d0, d1 in zip(d0_words, d1_words):
        if len(d0) != WORD_BITS // 2 or len(d1) != WORD_BITS // 2:
            raise CheckError("a deserializer word is not 8 bits")
        bits = []
        for even, odd in zip(d0, d1):
            bits += [int(even), int(odd)]
        words.append(bits)
    return words


def first_place(word, sent):
    """Index of the first place in sent that holds word whole, or None."""
    sent = np.asarray(sent, dtype=int)
    word = np.asarray(word, dtype=int)
    for start in range(0, len(sent) - len(word) + 1):
        if np.array_equal(sent[start:start + len(word)], word):
            return start
    return None


def word_shifts(words, sent, reach=WORD_BITS // 2):
    """Shift of each word from its place 16 bits after the word before, taking the first word as placed.

    A word that matches nowhere within reach bits either way gives None. The nearest match wins, so a
    pattern that repeats further away cannot hide a slip."""
    if not words:
        raise CheckError("no word to align")
    sent = np.asarray(sent, dtype=int)
    base = first_place(words[0], sent)
    if base is None:
        raise CheckError("the first word matches no place in the pattern")
    shifts = []
    for index, word in enumerate(words):
        word = np.asarray(word, dtype=int)
        expected = base + index * WORD_BITS
        found = None
        for distance in range(reach + 1):
            for shift in sorted({distance, -distance}):
                start = expected + shift
                if 0 <= start <= len(sent) - len(word) and np.array_equal(sent[start:start + len(word)], word):
                    found = shift
                    break
            if found is not None:
                break
        shifts.append(found)
    return base, shifts


def change_margin(change_times, word_edges):
    """Least time between a code change of the logic's inputs and a word clock edge."""
    change_times = np.asarray(change_times, dtype=float)
    word_edges = np.asarray(word_edges, dtype=float)
    if len(change_times) == 0 or len(word_edges) == 0:
        raise CheckError("no code change or no word clock edge")
    return float(np.min(np.abs(change_times[:, None] - word_edges[None, :])))
