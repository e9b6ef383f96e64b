"""Bench transmitter.

The transmitter is a pair of PWL voltage sources, one for each side. Each source is the
open-circuit voltage of its side, so the deck that uses them must put 50 ohm in series
with each source before the channel (100 ohm differential source impedance):

    Vtxp txp_src 0 <text_p>
    Vtxn txn_src 0 <text_n>
    Rtxp txp_src txp 50
    Rtxn txn_src txn 50
    Xchannel txp txn rxp rxn channel

A bit of 1 drives txp_src to common_mode + 0.4 V and txn_src to common_mode - 0.4 V, and a
bit of 0 the reverse. That is 1.6 Vppd open circuit, 800 mVppd into a matched 100 ohm load.
Both sources sit at common_mode (zero differential) until the start time, so the operating
point and the AC coupling capacitors see no data. The edge into bit k begins at
start + k * UI and crosses its midpoint half an edge duration later (see edge_duration).
"""

import numpy as np

UI = 625e-12
START = 1e-9
SWING_OPEN_CIRCUIT = 1.6
RISE_20_80 = 80e-12
EDGE_SEGMENTS = 8


def prbs7(n, seed=0x7F):
    """Return n bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit seed.

    Each bit is state[6] xor state[5], and it is shifted into state[0], so the sequence
    obeys b[i] = b[i-7] xor b[i-6]. The seed 0x7F gives 0000001000001100...
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError("seed must be an integer")
    if not 0 < seed < 128:
        raise ValueError("seed must be a non-zero 7-bit state")
    if n < 0:
        raise ValueError("n must not be negative")
    state = int(seed)
    bits = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def _raised_cosine(segments):
    phase = np.linspace(0.0, 1.0, segments + 1)
    return phase, 0.5 * (1.0 - np.cos(np.pi * phase))


def _crossing(times, values, level):
    index = int(np.argmax(values >= level))
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_duration(rise_20_80=RISE_20_80, segments=EDGE_SEGMENTS):
    """Return the 0 to 100% duration of the shaped edge whose PWL has the given 20-80% time."""
    phase, level = _raised_cosine(segments)
    unit = _crossing(phase, level, 0.8) - _crossing(phase, level, 0.2)
    return rise_20_80 / unit


def edge_profile(rise_20_80=RISE_20_80, segments=EDGE_SEGMENTS):
    """Return (times, fractions) of one raised-cosine edge, from 0 to 1, starting at t = 0.

    The edge is a raised cosine sampled in equal time steps, which keeps the spectrum
    cleaner than a linear ramp. Its duration is set so that the piecewise-linear edge has
    exactly the requested 20-80% time.
    """
    if segments < 2:
        raise ValueError("an edge needs at least two segments")
    phase, level = _raised_cosine(segments)
    return phase * edge_duration(rise_20_80, segments), level


def differential_waveform(bits, start=START, ui=UI, swing=SWING_OPEN_CIRCUIT,
                          rise_20_80=RISE_20_80, segments=EDGE_SEGMENTS):
    """Return PWL (times, open-circuit differential volts) for a bit list."""
    edge_times, edge_levels = edge_profile(rise_20_80, segments)
    if edge_times[-1] >= ui:
        raise ValueError("edge longer than one UI")
    if start <= 0:
        raise ValueError("start must be after t = 0")
    times = [0.0]
    values = [0.0]
    level = 0.0
    for k, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"bit {k} is {bit!r}, not 0 or 1")
        target = swing / 2 if bit else -swing / 2
        if target == level:
            continue
        begin = start + k * ui
        for t, fraction in zip(edge_times, edge_levels):
            times.append(begin + t)
            values.append(level + (target - level) * fraction)
        level = target
    return np.array(times), np.array(values)


def pwl_text(times, values, width=6):
    """Return an ngspice pwl(...) source value, a few points a line."""
    pairs = [f"{t:.9g} {v:.6g}" for t, v in zip(times, values)]
    lines = ["pwl("]
    for index in range(0, len(pairs), width):
        lines.append("+ " + " ".join(pairs[index:index + width]))
    lines.append("+ )")
    return "\n".join(lines)


def pwl_sides(bits, common_mode, start=START, ui=UI, swing=SWING_OPEN_CIRCUIT,
              rise_20_80=RISE_20_80, segments=EDGE_SEGMENTS):
    """Return (text_p, text_n), the pwl(...) values of the two open-circuit sources."""
    times, differential = differential_waveform(bits, start, ui, swing, rise_20_80, segments)
    text_p = pwl_text(times, common_mode + differential / 2)
    text_n = pwl_text(times, common_mode - differential / 2)
    return text_p, text_n
