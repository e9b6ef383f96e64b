"""Lane description for the model"""
from dataclasses import dataclass

import numpy as np

from model import large_signal, peak_distortion, transitions

UI = 625e-12
CLOCK = 2 * UI
TAP_CODES = 32
PHASE_CODES = 64
SLICERS = ("d0", "d1", "e0", "e1")
LATENCY_WORDS = 2
TRIM_STEP = 2e-3
NOISE_RMS = 5e-3
GAIN_CODES = 64
GAIN_RESET = 32
# Time constant of the chain's lock after a gain-code move (design review GR1)
LOCK_TIME = 200e-9
# Codes where the slicer's trim curve has fallen to half its slope near code 0 (design review GR2)
TRIM_KNEE = 160.0


class LaneError(ValueError):
    pass


def _finite_array(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LaneError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise LaneError(f"{name} must be one-dimensional")
    if length is not None and array.size != length:
        raise LaneError(f"{name} has {array.size} entries, not {length}")
    if not np.all(np.isfinite(array)):
        raise LaneError(f"{name} holds a value that is not finite")
    return array


def _finite_scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LaneError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise LaneError(f"{name} is not finite")
    return number


def _check_map(name, path):
    try:
        linear, actual = path
    except (TypeError, ValueError):
        raise LaneError(f"{name} is not a (linear, actual) pair") from None
    linear = _finite_array(f"{name} linear output", linear)
    actual = _finite_array(f"{name} large-signal output", actual, linear.size)
    if linear.size < 2 or np.any(np.diff(linear) <= 0):
        raise LaneError(f"{name} linear output does not rise")
    if np.any(np.diff(actual) < 0):
        raise LaneError(f"{name} large-signal output falls")
    return linear, actual


@dataclass
class LaneModel:
    """The lane as the model sees it, at one corner.

    pulses maps every tap code to (time_s, volts), the small-signal differential response at the
    slicer input to one +1 bit launched at time 0. The pulse at code 0 is the main path's alone,
    and the tap path of a code is its pulse less that one. paths, where given, holds each path's
    static curve as a map from its linear output to its large-signal output ({"main": map,
    "tap": {code: map}}, code 0 without one), and the lane's output is the sum of the two paths,
    each through its map. Without paths the lane is linear. transition_delays_s, where given,
    holds the delay of a transition after a run of 1, 2, 3, 4 and 5 or more equal bits, which
    the output takes to first order through the slope of its step response. The phase table gives the data
    clock's rising edge after the I clock's rising edge for each interpolator code, and need not
    rise with code. A code change reaches the samples latency_words words after it is made.

    cal_step_v, where given, maps tap codes (0 and 31 at least) to 64 output steps, one a gain code,
    which the cal path's positive step adds to the output offset with cal asserted; calneg flips it.
    The pulses hold at gain_reference, and another gain code scales the tap path by b/a at tap
    code 31 there over b/a at gain_reference, both from these steps. The chain's gain follows its
    code through a first-order lag of lock_time_s. trim_knee, where given, bends the trim's
    threshold to trim_step_v c / (1 + |c| / trim_knee).
    """

    pulses: dict
    eq_offset_v: np.ndarray
    slicer_offset_v: dict
    trim_step_v: float
    phase_table_s: np.ndarray
    noise_rms_v: float = NOISE_RMS
    latency_words: int = LATENCY_WORDS
    ui: float = UI
    description: str = ""
    paths: dict = None
    transition_delays_s: np.ndarray = None
    cal_step_v: dict = None
    gain_reference: int = GAIN_RESET
    lock_time_s: float = LOCK_TIME
    trim_knee: float = None

    def __post_init__(self):
        self.validate()

    @property
    def clock(self):
        return 2 * self.ui

    def validate(self):
        self.ui = _finite_scalar("ui", self.ui)
        if self.ui <= 0:
            raise LaneError("ui must be positive")

        # check the pulses, one a tap code
        if not isinstance(self.pulses, dict):
            raise LaneError("pulses must be a dict of tap code to (time, volts)")
        missing = [code for code in range(TAP_CODES) if code not in self.pulses]
        if missing:
            raise LaneError(f"pulses miss tap codes {missing}")
        extra = sorted(set(self.pulses) - set(range(TAP_CODES)), key=str)
        if extra:
            raise LaneError(f"pulses hold unknown tap codes {extra}")
        checked = {}
        for code in range(TAP_CODES):
            try:
                time, volts = self.pulses[code]
            except (TypeError, ValueError):
                raise LaneError(f"pulse at tap code {code} is not a (time, volts) pair") from None
            time = _finite_array(f"pulse time at tap code {code}", time)
            volts = _finite_array(f"pulse at tap code {code}", volts, time.size)
            if time.size < 2 or np.any(np.diff(time) <= 0):
                raise LaneError(f"pulse time at tap code {code} does not increase")
            checked[code] = (time, volts)
        self.pulses = checked

        # check the tables and scalars
        self.eq_offset_v = _finite_array("eq_offset_v", self.eq_offset_v, TAP_CODES)
        self.phase_table_s = _finite_array("phase_table_s", self.phase_table_s, PHASE_CODES)
        if not isinstance(self.slicer_offset_v, dict):
            raise LaneError("slicer_offset_v must be a dict of d0, d1, e0, e1")
        absent = [name for name in SLICERS if name not in self.slicer_offset_v]
        if absent:
            raise LaneError(f"slicer_offset_v misses {absent}")
        self.slicer_offset_v = {name: _finite_scalar(f"slicer offset {name}", self.slicer_offset_v[name])
                                for name in SLICERS}
        self.trim_step_v = _finite_scalar("trim_step_v", self.trim_step_v)
        if self.trim_step_v <= 0:
            raise LaneError("trim_step_v must be positive")
        self.noise_rms_v = _finite_scalar("noise_rms_v", self.noise_rms_v)
        if self.noise_rms_v < 0:
            raise LaneError("noise_rms_v must not be negative")
        latency = _finite_scalar("latency_words", self.latency_words)
        if latency != int(latency) or latency < 1:
            raise LaneError(f"latency_words must be a whole number of at least 1, not {self.latency_words}")
        self.latency_words = int(latency)

        # check the paths' maps, every tap code but 0
        grid = self.pulses[0][0]
        for code in range(TAP_CODES):
            if self.pulses[code][0].shape != grid.shape or np.any(self.pulses[code][0] != grid):
                raise LaneError(f"pulse at tap code {code} lies on another time grid than code 0's")
        if self.paths is not None:
            if not isinstance(self.paths, dict) or "main" not in self.paths or "tap" not in self.paths:
                raise LaneError("paths must be a dict with a main map and a dict of tap maps")
            taps = self.paths["tap"]
            missing = [code for code in range(1, TAP_CODES) if code not in taps]
            if missing:
                raise LaneError(f"paths miss tap maps at codes {missing}")
            self.paths = {"main": _check_map("main path map", self.paths["main"]),
                          "tap": {code: _check_map(f"tap path map at code {code}", taps[code])
                                  for code in range(1, TAP_CODES)}}

        if self.transition_delays_s is not None:
            self.transition_delays_s = _finite_array("transition_delays_s", self.transition_delays_s,
                                                     transitions.RUN_GROUPS)

        # check the cal path's steps and the gain code's terms
        reference = _finite_scalar("gain_reference", self.gain_reference)
        if reference != int(reference) or not 0 <= reference < GAIN_CODES:
            raise LaneError(f"gain_reference must be a gain code, 0 to {GAIN_CODES - 1}, not {self.gain_reference}")
        self.gain_reference = int(reference)
        self.lock_time_s = _finite_scalar("lock_time_s", self.lock_time_s)
        if self.lock_time_s <= 0:
            raise LaneError("lock_time_s must be positive")
        if self.trim_knee is not None:
            self.trim_knee = _finite_scalar("trim_knee", self.trim_knee)
            if self.trim_knee <= 0:
                raise LaneError("trim_knee must be positive")
        self._tap_gains = None
        if self.cal_step_v is not None:
            if not isinstance(self.cal_step_v, dict):
                raise LaneError("cal_step_v must be a dict of tap code to 64 steps")
            try:
                steps = {int(code): values for code, values in self.cal_step_v.items()}
            except (TypeError, ValueError):
                raise LaneError("cal_step_v must be keyed by tap code") from None
            missing = [code for code in (0, TAP_CODES - 1) if code not in steps]
            if missing:
                raise LaneError(f"cal_step_v misses tap codes {missing}")
            stray = sorted(set(steps) - set(range(TAP_CODES)))
            if stray:
                raise LaneError(f"cal_step_v holds unknown tap codes {stray}")
            self.cal_step_v = {code: _finite_array(f"cal step at tap code {code}", values, GAIN_CODES)
                               for code, values in steps.items()}
            if np.any(self.cal_step_v[0] <= 0):
                raise LaneError("the cal step at tap code 0 must be positive at every gain code")
            ratio = self.dc_ratio(np.arange(GAIN_CODES))
            if ratio[self.gain_reference] == 0:
                raise LaneError("b/a at tap code 31 is 0 at the reference gain code, so no code can scale it")
            self._tap_gains = ratio / ratio[self.gain_reference]
        self._step_slopes = {}

    @property
    def linear(self):
        return self.paths is None

    def step_slope(self, tap):
        """Slope of the step response of the small-signal pulse at a tap code, on its grid."""
        tap = int(tap)
        if tap not in self._step_slopes:
            time, volts = self.pulses[tap]
            self._step_slopes[tap] = transitions.step_slope(time, volts, self.ui)
        return self._step_slopes[tap]

    def pulse(self, tap):
        return self.pulses[int(tap)]

    def path_pulses(self, tap):
        """(time, main path pulse, tap path pulse) at a tap code."""
        time, main = self.pulses[0]
        return time, main, self.pulses[int(tap)][1] - main

    def output(self, tap, main, tap_path):
        """Lane output from the two paths' linear outputs at a tap code."""
        if self.paths is None:
            return np.add(main, tap_path)
        return large_signal.path_output(self.paths, tap, main, tap_path)

    def output_slopes(self, tap, main, tap_path):
        """Slopes of the output against each path's linear output, 1 on a linear lane."""
        main = np.asarray(main, dtype=float)
        tap_path = np.asarray(tap_path, dtype=float)
        if self.paths is None:
            return np.ones_like(main), np.ones_like(tap_path)
        main_slope = large_signal.map_slope(self.paths["main"], main)
        if int(tap) == 0:
            return main_slope, np.ones_like(tap_path)
        return main_slope, large_signal.map_slope(self.paths["tap"][int(tap)], tap_path)

    def response(self, tap, launches, symbols, instants):
        """Lane output at the given instants for symbols launched at the given times."""
        time, main, tap_path = self.path_pulses(tap)
        total = self.output(tap, peak_distortion.response(time, main, launches, symbols, instants),
                            peak_distortion.response(time, tap_path, launches, symbols, instants))
        if self.transition_delays_s is not None:
            total = total + transitions.correction(time, self.step_slope(tap), launches, symbols,
                                                   self.transition_delays_s, instants)
        return total

    def trim_volts(self, trim_steps):
        """Threshold shift of a trim code, on the trim's curve where the lane has one."""
        steps = np.asarray(trim_steps, dtype=float)
        if self.trim_knee is None:
            return steps * self.trim_step_v
        return steps * self.trim_step_v / (1 + np.abs(steps) / self.trim_knee)

    def threshold(self, slicer, trim_steps):
        """Slicer threshold: a positive trim raises it."""
        return self.slicer_offset_v[slicer] + self.trim_volts(trim_steps)

    def cal_step(self, tap, gain):
        """Output step of the cal path's positive step at a tap code and a gain code, which may lie
        between codes while the lock settles."""
        if self.cal_step_v is None:
            raise LaneError("the lane has no cal step, so calstep can't be modelled")
        tap = int(tap)
        if tap not in self.cal_step_v:
            raise LaneError(f"the lane's cal step was not taken at tap code {tap}")
        return float(np.interp(gain, np.arange(GAIN_CODES), self.cal_step_v[tap]))

    def dc_ratio(self, gain):
        """b/a at tap code 31 from the cal steps, 1 - m31 / m0, at a gain code."""
        if self.cal_step_v is None:
            raise LaneError("the lane has no cal step, so b/a can't be read from it")
        codes = np.arange(GAIN_CODES)
        return 1 - (np.interp(gain, codes, self.cal_step_v[TAP_CODES - 1]) / np.interp(gain, codes, self.cal_step_v[0]))

    def tap_gain(self, gain):
        """Tap path's gain at a gain code over its gain at gain_reference, 1 without cal steps."""
        gain = int(gain)
        if not 0 <= gain < GAIN_CODES:
            raise LaneError(f"gain code {gain} outside 0..{GAIN_CODES - 1}")
        if self._tap_gains is None:
            return 1.0
        return float(self._tap_gains[gain])


def from_characterisation(pulses, eq_offset_v, slicer_offset_v, trim_step_v, phase_table_s,
                          noise_rms_v=NOISE_RMS, ui=UI, description="characterised", latency_words=LATENCY_WORDS,
                          paths=None, transition_delays_s=None, cal_step_v=None, gain_reference=GAIN_RESET,
                          trim_knee=None):
    """LaneModel from the lane bench's block runs (dicts and arrays as the runs give them).

    pulses may be a dict of tap code to (time, volts) or to {"time": ..., "volts": ...}, and
    eq_offset_v a sequence of 32 or a dict of tap code to volts.
    """
    if not isinstance(pulses, dict):
        raise LaneError("pulses must be a dict keyed by tap code")
    converted = {}
    for code, entry in pulses.items():
        if isinstance(entry, dict):
            try:
                entry = (entry["time"], entry["volts"])
            except KeyError as missing:
                raise LaneError(f"pulse at tap code {code} has no {missing}") from None
        converted[int(code)] = entry
    if isinstance(eq_offset_v, dict):
        missing = [code for code in range(TAP_CODES) if code not in eq_offset_v]
        if missing:
            raise LaneError(f"eq_offset_v misses tap codes {missing}")
        eq_offset_v = [eq_offset_v[code] for code in range(TAP_CODES)]
    return LaneModel(pulses=converted, eq_offset_v=eq_offset_v, slicer_offset_v=dict(slicer_offset_v),
                     trim_step_v=trim_step_v, phase_table_s=phase_table_s, noise_rms_v=noise_rms_v,
                     latency_words=latency_words, ui=ui, description=description, paths=paths,
                     transition_delays_s=transition_delays_s, cal_step_v=cal_step_v, gain_reference=gain_reference,
                     trim_knee=trim_knee)


def even_phase_table(delay_s=0.0, clock=CLOCK):
    """Interpolator phases evenly spaced around the clock, after a fixed delay."""
    return np.mod(np.arange(PHASE_CODES) * clock / PHASE_CODES + delay_s, clock)
