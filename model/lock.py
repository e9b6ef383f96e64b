"""CDR lock time and dither"""
import math

import numpy as np

from model.samples import WORD_BITS, wrap

WORD_TIME = 10e-9
# The run goes on 20 us past the lock row's 20 us limit, so a lock within the limit has held 20 us at least.
LOCK_LIMIT = 20e-6
RUN_TIME = LOCK_LIMIT + 20e-6
SETTLE_TIME = 10e-6
LOCK_WINDOW_UI = 0.125


def sampling_phases(data_codes, phase_table_s, ui, ppm=0.0, start_phase_s=0.0, latency_words=2):
    """Sampling phase (UI, 0 to 1) of each word's first data sample, from the data codes the logic drove.

    This follows the sample source's own rule: a code reaches the samples latency_words later,
    the phase is unwrapped across the table's wrap, and the transmitter, ppm fast, is sampled
    at t (1 + ppm 1e-6).
    """
    table = np.asarray(phase_table_s, dtype=float)
    if table.shape != (64,) or not np.all(np.isfinite(table)):
        raise ValueError("the phase table must hold 64 finite entries")
    codes = np.asarray(data_codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("the code trace is empty")
    if not np.all((codes >= 0) & (codes < 64) & (codes == np.round(codes))):
        raise ValueError("a data code lies outside 0..63")
    codes = codes.astype(int)
    if latency_words:
        codes = np.concatenate([np.full(latency_words, codes[0]), codes])[:codes.size]
    steps = wrap(np.diff(table[codes]), 2 * ui)
    phase = table[codes[0]] + np.concatenate([[0.0], np.cumsum(steps)])
    words = np.arange(codes.size)
    position = (start_phase_s + words * WORD_BITS * ui + phase) * (1.0 + ppm * 1e-6) / ui
    return position - np.floor(position)


def _trace(phases_ui, word_time, run_time):
    phases = np.asarray(phases_ui, dtype=float)
    if phases.ndim != 1 or phases.size == 0:
        raise ValueError("the phase trace is empty")
    if not np.all(np.isfinite(phases)):
        raise ValueError("the phase trace holds a value that is not finite")
    words = int(round(run_time / word_time))
    if phases.size < words:
        raise ValueError(f"the trace holds {phases.size} words, short of the {words}-word run")
    return phases[:words]


def settled_point(phases_ui, word_time=WORD_TIME, run_time=RUN_TIME, settle_time=SETTLE_TIME):
    """Mean sampling phase over the last settle_time of the run, taken round the circle of 1 UI."""
    phases = _trace(phases_ui, word_time, run_time)
    tail = phases[-int(round(settle_time / word_time)):]
    angle = np.angle(np.mean(np.exp(2j * np.pi * tail)))
    return float(np.mod(angle / (2 * np.pi), 1.0))


def deviations(phases_ui, settled_ui):
    """Phase less the settled point, folded into [-0.5, 0.5) UI."""
    return wrap(np.asarray(phases_ui, dtype=float) - settled_ui, 1.0)


def lock_time(phases_ui, word_time=WORD_TIME, run_time=RUN_TIME, settle_time=SETTLE_TIME,
              window_ui=LOCK_WINDOW_UI):
    """Time after which the phase stays within the window round the settled point to the run's end.

    A trace that leaves the window during the last settle_time, over which the settled point is
    taken, never locked, and the run length is returned.
    """
    phases = _trace(phases_ui, word_time, run_time)
    error = np.abs(deviations(phases, settled_point(phases, word_time, run_time, settle_time)))
    outside = np.flatnonzero(error > window_ui)
    if outside.size == 0:
        return 0.0
    locked_from = int(outside[-1]) + 1
    if locked_from > phases.size - int(round(settle_time / word_time)):
        return float(phases.size * word_time)
    return float(locked_from * word_time)


def dither(phases_ui, word_time=WORD_TIME, run_time=RUN_TIME, settle_time=SETTLE_TIME):
    """Peak and rms deviation (UI) from the settled point over the last settle_time, and the deviations."""
    phases = _trace(phases_ui, word_time, run_time)
    settled = settled_point(phases, word_time, run_time, settle_time)
    tail = deviations(phases[-int(round(settle_time / word_time)):], settled)
    return float(np.max(np.abs(tail))), float(np.sqrt(np.mean(tail ** 2))), tail


def centre_offset(settled_ui, centre_s, ui):
    """Settled point less the eye centre (an instant after the bit's launch), folded into [-0.5, 0.5) UI."""
    if not (math.isfinite(settled_ui) and math.isfinite(centre_s) and ui > 0):
        raise ValueError("settled point, centre and ui must be finite")
    return float(wrap(settled_ui - centre_s / ui, 1.0))
