"""Sample source the logic sees"""
import math
from collections import deque

import numpy as np

from benches import transmitter
from model import lane as lanemodel
from model import transitions

WORD_BITS = 16
PATTERNS = ("prbs7", "none", "zeros", "ones", "1010")
# codes of the harness callback, in order
CODE_NAMES = ("cal", "tap", "delay", "degen", "trim_d0", "trim_d1", "trim_e0", "trim_e1",
              "data_code", "edge_code", "band", "calstep", "calneg", "gain")
CODE_RANGES = {
    "cal": (0, 1), "tap": (0, 31), "delay": (0, 15), "degen": (0, 7),
    "trim_d0": (-63, 63), "trim_d1": (-63, 63), "trim_e0": (-63, 63), "trim_e1": (-63, 63),
    "data_code": (0, 63), "edge_code": (0, 63), "band": (0, 3), "calstep": (0, 1), "calneg": (0, 1),
    "gain": (0, 63),
}
PHASE_POINTS = 256
# The cursor tables reach this far (UI) either side of one UI, for the drift within a word.
PHASE_MARGIN = 0.05
MAX_PPM = 2000.0
NOISE_BLOCK = 1024
# Longer patterns are summed word by word instead of from a table of every sample.
LEVEL_TABLE_PERIOD = 2048


def pattern_symbols(pattern):
    """One period of the sent symbols (+1, -1, or 0 for no input) for a pattern name or a bit list."""
    if isinstance(pattern, str):
        if pattern == "prbs7":
            return 2.0 * np.array(transmitter.prbs7(127)) - 1.0
        if pattern == "none":
            return np.zeros(1)
        if pattern == "zeros":
            return -np.ones(1)
        if pattern == "ones":
            return np.ones(1)
        if pattern == "1010":
            return np.array([1.0, -1.0])
        raise ValueError(f"unknown pattern {pattern!r}, not one of {', '.join(PATTERNS)}")
    bits = np.asarray(pattern)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("a bit pattern must be a non-empty list of 0 and 1")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bit pattern holds a value other than 0 and 1")
    return 2.0 * bits.astype(float) - 1.0


def check_codes(codes):
    """The callback's 11 codes as ints, refusing a short list or a code out of its range."""
    if len(codes) != len(CODE_NAMES):
        raise ValueError(f"{len(codes)} codes, not {len(CODE_NAMES)}")
    values = []
    for name, code in zip(CODE_NAMES, codes):
        value = int(code)
        if value != code:
            raise ValueError(f"{name} = {code!r} is not a whole number")
        low, high = CODE_RANGES[name]
        if not low <= value <= high:
            raise ValueError(f"{name} = {value} outside {low}..{high}")
        values.append(value)
    return values


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def edge_delay(phase_table, data_code, edge_code, ui):
    """Edge sample's delay after its data sample, folded round the nominal half UI."""
    clock = 2 * ui
    return wrap(phase_table[edge_code] - phase_table[data_code] - ui / 2, clock) + ui / 2


class SampleSource:
    """Data and edge words of the lane for the codes the logic drives.

    Bit k is launched at k UI. The I clock rises at start_phase_s + m CLOCK in the receiver's
    time t, and the transmitter runs ppm faster, so an instant t samples the bits at
    t (1 + ppm 1e-6). Data bit 2m of the clock's period m is sampled at the I edge plus the
    data code's phase, bit 2m+1 one UI later, and each edge sample follows its data sample by
    the edge code's phase less the data code's. The phase is unwrapped across the table's
    wrap, as the interpolator's clock turns without losing an edge. The word returned at call n
    holds data samples 16n to 16n+15.

    Codes passed at call n take effect on the word returned at call n + latency_words; the
    calls before that use the first call's codes. The chain's gain follows the gain code through
    the lane's first-order lock, which the cal path's step sees; the data path takes the code as
    driven.
    """

    def __init__(self, lane, pattern="prbs7", ppm=0.0, start_phase_s=0.0, seed=1, latency_words=None):
        if not isinstance(lane, lanemodel.LaneModel):
            raise TypeError("lane must be a LaneModel")
        if latency_words is None:
            latency_words = lane.latency_words
        if int(latency_words) != latency_words or latency_words < 1:
            raise ValueError("latency_words must be a whole number of at least 1")
        if not (np.isfinite(ppm) and np.isfinite(start_phase_s)):
            raise ValueError("ppm and start phase must be finite")
        if abs(ppm) > MAX_PPM:
            raise ValueError(f"ppm beyond +-{MAX_PPM:g}")
        self.lane = lane
        self.ui = lane.ui
        self.ppm = float(ppm)
        self.start_phase_s = float(start_phase_s)
        self.latency_words = int(latency_words)
        self.rng = np.random.default_rng(seed)
        self.symbols = pattern_symbols(pattern)
        self.phases_ui = []
        self._scale = 1.0 + self.ppm * 1e-6
        self._pending = deque()
        self._word = -1
        self._code = None
        self._phase = 0.0
        self._noise = np.empty((0, 2 * WORD_BITS))
        self._noise_index = 0
        self._last_codes = None
        self._level_cache = {}
        self._gain = None
        self._lock_share = 1.0 - math.exp(-WORD_BITS * self.ui / lane.lock_time_s)
        self._eq_offsets = [float(value) for value in lane.eq_offset_v]
        self._phase_table = [float(value) for value in lane.phase_table_s]
        self._build_tables()

        # set each sample's drift from its group's first, in table rows
        self._drift = np.arange(WORD_BITS) * self.ppm * 1e-6 * PHASE_POINTS

        # map the samples to their slicers, even bits on the rising clock
        slicers = ["d0", "d1"] * (WORD_BITS // 2) + ["e0", "e1"] * (WORD_BITS // 2)
        self._offsets = np.array([self.lane.slicer_offset_v[name] for name in slicers])
        self._trim_index = np.array([lanemodel.SLICERS.index(name) for name in slicers])

    def _build_tables(self):
        """Cursors of the main path and of every code's tap path on a grid of sampling phases.

        Row i of a table holds p(f + j UI) at the phase f = i/PHASE_POINTS - PHASE_MARGIN (UI)
        for j from the last cursor down to 0. Its dot product with the window of symbols ending
        at bit k is that path's linear output at phase f after bit k's launch.
        """
        ui = self.ui
        time, main, _ = self.lane.path_pulses(0)
        self.cursor_count = int(np.ceil(time[-1] / ui)) + 1
        margin_rows = int(np.ceil(PHASE_MARGIN * PHASE_POINTS))
        self._row_offset = margin_rows
        fractions = (np.arange(PHASE_POINTS + 2 * margin_rows + 2) - margin_rows) / PHASE_POINTS * ui
        lags = np.arange(self.cursor_count)[::-1] * ui
        instants = fractions[:, None] + lags[None, :]
        self.main_table = np.interp(instants, time, main, left=0.0, right=0.0)
        self.tap_tables = np.empty((lanemodel.TAP_CODES,) + instants.shape)
        for tap in range(lanemodel.TAP_CODES):
            _, _, tap_path = self.lane.path_pulses(tap)
            self.tap_tables[tap] = np.interp(instants, time, tap_path, left=0.0, right=0.0)

        # build the window of symbols ending at each bit of the period, and a word beyond it
        period = self.symbols.size
        ends = np.arange(period + WORD_BITS + 2)
        lags = np.arange(self.cursor_count)[::-1]
        self.windows = np.ascontiguousarray(self.symbols[(ends[:, None] - lags[None, :]) % period])
        self._main_levels = None

        # step slopes and the transitions' weights, where the lane delays its transitions
        self.slope_tables = None
        if self.lane.transition_delays_s is not None:
            self.slope_tables = np.empty_like(self.tap_tables)
            for tap in range(lanemodel.TAP_CODES):
                self.slope_tables[tap] = np.interp(instants, time, self.lane.step_slope(tap), left=0.0, right=0.0)
            weights = transitions.transition_weights(self.symbols, self.lane.transition_delays_s, cyclic=True)
            self.weight_windows = np.ascontiguousarray(weights[(ends[:, None] - lags[None, :]) % period])

    def _sampling_phase(self, data_code):
        table = self._phase_table
        if self._code is None:
            self._phase = float(table[data_code])
        elif data_code != self._code:
            self._phase += wrap(table[data_code] - table[self._code], self.lane.clock)
        self._code = data_code
        return self._phase

    def _levels(self, tap, gain):
        """Every sample of the pattern at every table phase, for one tap and gain code (built when first used).

        Returns (level, step), each of shape (phase rows, window ends): the lane's output at the
        row's phase after the window's last bit, and its change to the next row. A pattern longer
        than LEVEL_TABLE_PERIOD gets None.
        """
        if self.symbols.size > LEVEL_TABLE_PERIOD:
            return None
        if (tap, gain) not in self._level_cache:
            if self._main_levels is None:
                self._main_levels = self.main_table @ self.windows.T
            scale = self.lane.tap_gain(gain)
            output = self.lane.output(tap, self._main_levels, scale * (self.tap_tables[tap] @ self.windows.T))
            if self.slope_tables is not None:
                output = output - self.slope_tables[tap] @ self.weight_windows.T
            self._level_cache[(tap, gain)] = (np.ascontiguousarray(output[:-1]),
                                              np.ascontiguousarray(np.diff(output, axis=0)))
        return self._level_cache[(tap, gain)]

    def _group(self, tap, gain, position, out):
        """Sixteen samples one UI apart (receiver time) from a position in the bit stream, in bits."""
        launched = math.floor(position)
        grid = (position - launched) * PHASE_POINTS + self._row_offset
        row = int(grid)
        ends = launched % self.symbols.size
        levels = self._levels(tap, gain)
        if levels is None:
            window = self.windows[ends:ends + WORD_BITS]
            output = self.lane.output(tap, window @ self.main_table[row:row + 2].T,
                                      self.lane.tap_gain(gain) * (window @ self.tap_tables[tap, row:row + 2].T))
            if self.slope_tables is not None:
                output = output - self.weight_windows[ends:ends + WORD_BITS] @ self.slope_tables[tap, row:row + 2].T
            level, step = output[:, 0], output[:, 1] - output[:, 0]
        else:
            level, step = levels[0][row, ends:ends + WORD_BITS], levels[1][row, ends:ends + WORD_BITS]
        np.multiply(self._drift + (grid - row), step, out=out)
        np.add(out, level, out=out)

    def _next_noise(self):
        if self._noise_index == len(self._noise):
            self._noise = self.rng.standard_normal((NOISE_BLOCK, 2 * WORD_BITS)) * self.lane.noise_rms_v
            self._noise_index = 0
        self._noise_index += 1
        return self._noise[self._noise_index - 1]

    def voltages(self, codes):
        """Slicer input voltages of the next word's 16 data and 16 edge samples, noise included."""
        cal, tap = codes[0], codes[1]
        data_code, edge_code = codes[8], codes[9]
        calstep, calneg, gain = codes[11], codes[12], codes[13]
        self._word += 1

        # move the chain's gain a word toward its code
        if self._gain is None:
            self._gain = float(gain)
        self._gain += (gain - self._gain) * self._lock_share

        phase = self._sampling_phase(data_code)
        delay = edge_delay(self._phase_table, data_code, edge_code, self.ui)
        first = (self.start_phase_s + self._word * WORD_BITS * self.ui + phase) * self._scale / self.ui
        self.phases_ui.append(first - math.floor(first))
        noise = self._next_noise()
        if cal:
            level = self._eq_offsets[tap]
            if calstep:
                level += (-1.0 if calneg else 1.0) * self.lane.cal_step(tap, self._gain)
            return noise + level
        signal = np.empty(2 * WORD_BITS)
        self._group(tap, gain, first, signal[:WORD_BITS])
        self._group(tap, gain, first + delay * self._scale / self.ui, signal[WORD_BITS:])
        signal += noise
        signal += self._eq_offsets[tap]
        return signal

    def _thresholds(self, codes):
        trims = np.array(codes[4:8], dtype=float)[self._trim_index]
        return self._offsets + self.lane.trim_volts(trims)

    def word(self, codes):
        """(data_word, edge_word) for this word clock, given the codes the logic drives now."""
        codes = list(codes)
        if codes != self._last_codes:
            checked = check_codes(codes)
            self._last_codes = codes
            self._last_checked = (checked, self._thresholds(checked))
        self._pending.append(self._last_checked)
        if len(self._pending) > self.latency_words:
            effective, thresholds = self._pending.popleft()
        else:
            effective, thresholds = self._pending[0]
        decisions = self.voltages(effective) > thresholds
        data_word, edge_word = np.packbits(decisions, bitorder="little").view("<u2").tolist()
        return data_word, edge_word

    def sampling_phase_ui(self):
        """Phase of the last word's first data sample after its bit's launch, in UI (0 to 1)."""
        if not self.phases_ui:
            raise RuntimeError("no word sampled yet")
        return self.phases_ui[-1]
