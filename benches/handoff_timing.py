"""Waveform reading and timing arithmetic for the hand-off bench"""

import numpy as np


def read_raw(path):
    """Return {name: array} from an ngspice binary raw file with one real plot."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex plot, expected a transient")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if count != len(names) or points < 2:
        raise ValueError(f"{path}: header lists {len(names)} of {count} variables, {points} points")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise ValueError(f"{path}: truncated, {body.size} of {count * points} values")
    table = body[: count * points].reshape(points, count)
    result = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        result[name] = table[:, index].copy()
    return result


def crossings(time, value, level, direction=0):
    """Times where value crosses level; direction +1 rising, -1 falling, 0 both."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    v0 = value[change]
    v1 = value[change + 1]
    t0 = time[change]
    t1 = time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def prbs7(count, seed):
    """PRBS7 (x^7 + x^6 + 1) bits from a non-zero 7-bit seed."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return bits


def handoff_slack(clock_edges, data_edges, setup, hold, start=0.0):
    """Worst setup and hold slack of one flop.

    clock_edges are the capturing edges at the flop's clock pin and data_edges
    every crossing of its D pin. setup and hold are the flop's window, so that
    D must be quiet from setup before the edge to hold after it. Edges before
    start are left out. Returns (setup_slack, hold_slack, edges_checked); a
    slack is None when no data edge lies on that side of any checked edge.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    clock_edges = clock_edges[clock_edges >= start]
    if clock_edges.size == 0:
        raise ValueError("no clock edge to check")
    worst_setup = None
    worst_hold = None
    for edge in clock_edges:
        position = np.searchsorted(data_edges, edge)
        if position > 0:
            slack = (edge - data_edges[position - 1]) - setup
            worst_setup = slack if worst_setup is None else min(worst_setup, slack)
        if position < data_edges.size:
            slack = (data_edges[position] - edge) - hold
            worst_hold = slack if worst_hold is None else min(worst_hold, slack)
    return worst_setup, worst_hold, int(clock_edges.size)


def window_from_sweep(offsets, outcomes):
    """Setup and hold times of a flop from a sweep of the data edge.

    offsets are D edge minus clock edge, and outcomes say for each offset
    whether the flop took the new value cleanly ("new"), kept the old value
    cleanly ("old") or neither ("bad"). Returns (setup, hold) with the
    passing point next to each boundary, so both err on the safe side.
    """
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, dtype=float)[order]
    outcomes = [outcomes[i] for i in order]
    if outcomes[0] != "new" or outcomes[-1] != "old":
        raise ValueError("sweep does not bracket the window: "
                         f"first {outcomes[0]}, last {outcomes[-1]}")
    last_new = 0
    while last_new + 1 < len(outcomes) and outcomes[last_new + 1] == "new":
        last_new += 1
    first_old = len(outcomes) - 1
    while first_old - 1 >= 0 and outcomes[first_old - 1] == "old":
        first_old -= 1
    news = [i for i, outcome in enumerate(outcomes) if outcome == "new"]
    olds = [i for i, outcome in enumerate(outcomes) if outcome == "old"]
    if max(news) > min(olds):
        raise ValueError("sweep outcomes overlap: new after old")
    return -offsets[last_new], offsets[first_old]


def match_words(words, bits, first_guess_range):
    """Find the bit offset that explains every word, bit 0 of a word being the oldest.

    words is a list of equal-width bit lists, one per word_clk edge, and bits
    the sent bits. Returns (offset, errors) where offset is the index of bit 0
    of the first word and errors counts the words that differ at that offset.
    """
    if not words:
        raise ValueError("no words to check")
    width = len(words[0])
    if width == 0 or any(len(word) != width for word in words):
        raise ValueError("words of unequal width")
    best = None
    for offset in first_guess_range:
        errors = 0
        for index, word in enumerate(words):
            start = offset + width * index
            if start < 0 or start + width > len(bits):
                errors = len(words) + 1
                break
            if list(word) != list(bits[start:start + width]):
                errors += 1
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best


def bit_errors(words, bits, offset):
    """Wrong bits in consecutive words whose first bit 0 is bits[offset]; words past the end fail."""
    if not words:
        raise ValueError("no words to check")
    wrong = 0
    start = offset
    for word in words:
        if start < 0 or start + len(word) > len(bits):
            raise ValueError(f"word at bit {start} runs past the {len(bits)} bits sent")
        wrong += sum(int(a != b) for a, b in zip(word, bits[start:start + len(word)]))
        start += len(word)
    return wrong


def interleave(even, odd):
    """One list from two of equal length, even[0] first."""
    if len(even) != len(odd):
        raise ValueError(f"interleave of {len(even)} and {len(odd)} items")
    return [item for pair in zip(even, odd) for item in pair]


def lane_words(stream_words):
    """16-bit data and edge words from the four deserializers' 8-bit words.

    data[2i] is d0 dout_i and data[2i + 1] is d1 dout_i, edge[2i] is e0 dout_i
    and edge[2i + 1] is e1 dout_i, so bit 0 is the oldest in both.
    """
    counts = {len(stream_words[stream]) for stream in ("d0", "d1", "e0", "e1")}
    if len(counts) != 1:
        raise ValueError(f"streams hold different word counts {sorted(counts)}")
    data = [interleave(even, odd) for even, odd in zip(stream_words["d0"], stream_words["d1"])]
    edge = [interleave(early, late) for early, late in zip(stream_words["e0"], stream_words["e1"])]
    for word in data + edge:
        if len(word) != 16:
            raise ValueError(f"deserializer word of {len(word) // 2} bits, expected 8")
    return data, edge
