"""Python binding of the rx_logic harness"""
import ctypes
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD_DIR = ROOT / "build" / "harness"
LOGIC_LIBRARY = "librxlogic.so"
DETECTOR_LIBRARY = "libphase_detector.so"

CODE_NAMES = ("cal", "tap", "delay", "degen", "trim_d0", "trim_d1", "trim_e0", "trim_e1",
              "data_code", "edge_code", "band", "calstep", "calneg", "gain")
TRACE_COLUMNS = CODE_NAMES + ("status",)
REGISTERS = {
    "ID": 0x0, "CONTROL": 0x1, "STATUS": 0x2, "EQUALIZER": 0x3,
    "OFFSET_D0": 0x4, "OFFSET_D1": 0x5, "OFFSET_E0": 0x6, "OFFSET_E1": 0x7,
    "PHASE": 0x8, "LOOP": 0x9, "ACQUIRE_LIMIT": 0xA, "TAP_LIMIT": 0xB, "THRESHOLDS": 0xC,
    "PRBS_ERRORS": 0xD, "PRBS_WORDS": 0xE, "EYE": 0xF,
}
CONTROL_START, CONTROL_SOFT_RESET, CONTROL_MANUAL, CONTROL_LOOP_ENABLE, CONTROL_CAL = 1, 2, 4, 8, 16
CONTROL_CALSTEP, CONTROL_CALNEG, CONTROL_GAIN_KEEP, CONTROL_GAIN_LOAD = 1 << 5, 1 << 6, 1 << 7, 1 << 14
CONTROL_GAIN_SHIFT = 8
STATUS_GAIN_INVALID = 1 << 11
GAIN_RESET = 32
FAIL_NAMES = {0: "NONE", 1: "NO_SIGNAL", 2: "LOCK_TIMEOUT", 3: "TAP_UNREACHABLE", 4: "PRBS_ERRORS",
              5: "STEP_TIMEOUT", 6: "CLOCK_PATTERN", 7: "GAIN_RANGE"}
STEPS = {"IDLE": 0, "GAIN_CAL": 1, "OFFSET": 2, "SIGNAL": 3, "ACQUIRE": 4, "TAPS": 5, "REACQUIRE": 6,
         "EDGE_OFFSET": 7, "CHECK": 8, "DONE": 9, "FAILED": 10}
OUTCOMES = {0: "trained", 1: "failed", 2: "budget exhausted", 3: "no logic", 4: "not started", -1: "aborted"}
TRACE_WORDS = 262144

LaneCallback = ctypes.CFUNCTYPE(None, ctypes.POINTER(ctypes.c_int32), ctypes.POINTER(ctypes.c_uint32),
                                ctypes.POINTER(ctypes.c_uint32))


class HarnessError(RuntimeError):
    pass


class _Config(ctypes.Structure):
    _fields_ = [("delay", ctypes.c_uint32), ("degen", ctypes.c_uint32), ("band", ctypes.c_uint32),
                ("acquire_limit", ctypes.c_int32), ("tap_limit", ctypes.c_int32),
                ("eye_min", ctypes.c_int32), ("signal_min", ctypes.c_int32), ("loop_gains", ctypes.c_int32),
                ("poll_interval", ctypes.c_uint32), ("poll_budget", ctypes.c_uint32),
                ("gain_hold", ctypes.c_uint32), ("gain_code", ctypes.c_uint32)]


class _Result(ctypes.Structure):
    _fields_ = [("outcome", ctypes.c_int32), ("status", ctypes.c_uint32), ("fail_code", ctypes.c_uint32),
                ("tap", ctypes.c_uint32), ("trim", ctypes.c_int32 * 4), ("data_code", ctypes.c_uint32),
                ("eye", ctypes.c_uint32), ("eye_tap", ctypes.c_uint32), ("prbs_errors", ctypes.c_uint32),
                ("prbs_words", ctypes.c_uint32), ("words", ctypes.c_uint32), ("budget", ctypes.c_uint32),
                ("gain", ctypes.c_uint32)]


@dataclass
class TrainingConfig:
    """Static codes and register settings; None keeps the register's reset value, and a gain_code
    trains at that code without GAIN_CAL."""
    delay: int
    degen: int
    band: int
    acquire_limit: int = None
    tap_limit: int = None
    eye_min: int = None
    signal_min: int = None
    loop_gains: int = None
    poll_interval: int = 0
    poll_budget: int = 0
    gain_code: int = None

    def structure(self):
        if self.gain_code is not None and not 0 <= int(self.gain_code) <= 63:
            raise HarnessError(f"gain code {self.gain_code} outside 0..63")

        def kept(value):
            return -1 if value is None else int(value)
        return _Config(int(self.delay), int(self.degen), int(self.band), kept(self.acquire_limit),
                       kept(self.tap_limit), kept(self.eye_min), kept(self.signal_min), kept(self.loop_gains),
                       int(self.poll_interval), int(self.poll_budget), int(self.gain_code is not None),
                       0 if self.gain_code is None else int(self.gain_code))


@dataclass
class TrainingResult:
    outcome: str
    status: int
    fail_code: int
    tap: int
    trims: dict
    data_code: int
    eye: int
    eye_tap: int
    prbs_errors: int
    prbs_words: int
    words: int
    budget: int
    gain: int = GAIN_RESET
    trace: np.ndarray = field(default=None, repr=False)

    @property
    def done(self):
        return bool(self.status & 0x10) and not self.status & 0x20 and self.outcome == "trained"

    @property
    def fail_name(self):
        return FAIL_NAMES.get(self.fail_code, f"unknown fail code {self.fail_code}")

    @property
    def state(self):
        return self.status & 0xF

    @property
    def gain_invalid(self):
        return bool(self.status & STATUS_GAIN_INVALID)


def build(build_dir=BUILD_DIR, rtl_dir=None, log=print):
    """Build both libraries with harness/harness.mk; a failed build raises with its output.

    Benches at several corners can build at once, so each build runs in a folder of its own and the
    finished libraries are renamed into build_dir, which a process that has one loaded survives.
    """
    build_dir = Path(build_dir)
    stage = build_dir.parent / f".{build_dir.name}-{os.getpid()}"
    command = ["make", "--no-print-directory", "-f", str(ROOT / "harness" / "harness.mk"), "harness",
               f"HARNESS_BUILD={stage}"]
    if rtl_dir is not None:
        command.append(f"HARNESS_RTL={rtl_dir}")
    log("harness: " + " ".join(command))
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-40:])
            raise HarnessError(f"harness build failed (make exit {run.returncode}):\n{tail}")
        for line in run.stdout.splitlines():
            if line.startswith("harness:"):
                log(line)
        build_dir.mkdir(parents=True, exist_ok=True)
        for name in (LOGIC_LIBRARY, DETECTOR_LIBRARY):
            os.replace(stage / name, build_dir / name)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    log(f"harness: libraries in {build_dir}")
    return build_dir


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise HarnessError(f"harness library {path} is missing; build it with make harness")
    try:
        return ctypes.CDLL(str(path.resolve()))
    except OSError as error:
        raise HarnessError(f"harness library {path} does not load: {error}") from None


def _word_function(source):
    if callable(source):
        return source
    if hasattr(source, "word"):
        return source.word
    raise HarnessError(f"{source!r} is neither callable nor has word(codes)")


class RxLogic:
    """The Verilated rx_logic with the training code, one word clock a call."""

    def __init__(self, library=BUILD_DIR / LOGIC_LIBRARY):
        self.library = _load(library)
        lib = self.library
        lib.rx_set_callback.argtypes = [LaneCallback]
        lib.rx_tick.argtypes = [ctypes.c_uint32]
        lib.rx_write.argtypes = [ctypes.c_uint32, ctypes.c_uint32]
        lib.rx_read.argtypes = [ctypes.c_uint32]
        lib.rx_read.restype = ctypes.c_uint32
        lib.rx_codes.argtypes = [ctypes.POINTER(ctypes.c_int32)]
        lib.rx_train.argtypes = [ctypes.POINTER(_Config), ctypes.POINTER(_Result)]
        lib.rx_train.restype = ctypes.c_int
        lib.rx_aborted.restype = ctypes.c_int
        lib.rx_words.restype = ctypes.c_uint64
        lib.rx_trace_start.argtypes = [ctypes.c_uint32]
        lib.rx_trace_length.restype = ctypes.c_uint32
        lib.rx_trace_copy.argtypes = [ctypes.POINTER(ctypes.c_int32), ctypes.c_uint32]
        self._error = None
        self._source = None
        self._callback = LaneCallback(self._lane)
        lib.rx_set_callback(self._callback)

    # Keep the exception and stop the harness, because ctypes would only print it and go on.
    def _lane(self, codes, data_word, edge_word):
        try:
            if self._source is None:
                data, edge = 0, 0
            else:
                data, edge = self._source(codes[:len(CODE_NAMES)])
            data_word[0] = int(data) & 0xFFFF
            edge_word[0] = int(edge) & 0xFFFF
        except BaseException as error:
            if self._error is None:
                self._error = error
            self.library.rx_abort()

    def _check(self):
        if self._error is not None or self.library.rx_aborted():
            error, self._error = self._error, None
            if isinstance(error, KeyboardInterrupt):
                raise error
            if error is None:
                raise HarnessError("the harness run was aborted")
            raise HarnessError(f"lane callback raised {type(error).__name__}: {error}") from error

    def set_source(self, source):
        """source(codes) -> (data_word, edge_word), or an object with word(codes); None gives zeros."""
        self._source = None if source is None else _word_function(source)

    def reset(self, source=None):
        if source is not None:
            self.set_source(source)
        self._error = None
        self.library.rx_reset()
        self._check()

    def tick(self, words=1):
        self.library.rx_tick(int(words))
        self._check()

    def write(self, address, value):
        self.library.rx_write(int(address), int(value))
        self._check()

    def read(self, address):
        value = self.library.rx_read(int(address))
        self._check()
        return int(value)

    def codes(self):
        values = (ctypes.c_int32 * len(CODE_NAMES))()
        self.library.rx_codes(values)
        return dict(zip(CODE_NAMES, values))

    @property
    def words(self):
        return int(self.library.rx_words())

    def start_trace(self, words=TRACE_WORDS):
        """Record one row a word (TRACE_COLUMNS) from here on, up to the given count."""
        self.library.rx_trace_start(int(words))

    def trace(self):
        length = self.library.rx_trace_length()
        buffer = (ctypes.c_int32 * (length * len(TRACE_COLUMNS)))()
        self.library.rx_trace_copy(buffer, length)
        return np.ctypeslib.as_array(buffer).reshape(length, len(TRACE_COLUMNS)).copy()

    def train(self, source, config, trace=False, trace_words=TRACE_WORDS, reset=True):
        """Run the training code against the source, after a reset unless reset is False; trace holds one
        row a word."""
        if reset:
            self.reset(source)
        else:
            self.set_source(source)
        self.start_trace(trace_words if trace else 0)
        result = _Result()
        outcome = self.library.rx_train(ctypes.byref(config.structure()), ctypes.byref(result))
        self._check()
        return TrainingResult(
            outcome=OUTCOMES.get(outcome, f"unknown outcome {outcome}"),
            status=result.status, fail_code=result.fail_code, tap=result.tap,
            trims=dict(zip(("d0", "d1", "e0", "e1"), result.trim)), data_code=result.data_code,
            eye=result.eye, eye_tap=result.eye_tap, prbs_errors=result.prbs_errors,
            prbs_words=result.prbs_words, words=result.words, budget=result.budget, gain=result.gain,
            trace=self.trace() if trace else None)


class PhaseDetector:
    """The Verilated phase_detector alone."""

    def __init__(self, library=BUILD_DIR / DETECTOR_LIBRARY):
        self.library = _load(library)
        lib = self.library
        lib.pd_votes.argtypes = [ctypes.POINTER(ctypes.c_uint32), ctypes.POINTER(ctypes.c_uint32), ctypes.c_uint32,
                                 ctypes.POINTER(ctypes.c_uint64), ctypes.POINTER(ctypes.c_uint64)]

    def votes(self, data_words, edge_words):
        data = np.ascontiguousarray(data_words, dtype=np.uint32)
        edge = np.ascontiguousarray(edge_words, dtype=np.uint32)
        if data.ndim != 1 or data.shape != edge.shape:
            raise HarnessError("votes needs two equal lists of words")
        if np.any(data > 0xFFFF) or np.any(edge > 0xFFFF):
            raise HarnessError("votes needs 16-bit words")
        early, late = ctypes.c_uint64(), ctypes.c_uint64()
        self.library.pd_reset()
        pointer = ctypes.POINTER(ctypes.c_uint32)
        self.library.pd_votes(data.ctypes.data_as(pointer), edge.ctypes.data_as(pointer), data.size,
                              ctypes.byref(early), ctypes.byref(late))
        return int(early.value), int(late.value)


def votes(data_words, edge_words, library=BUILD_DIR / DETECTOR_LIBRARY):
    """(early, late) totals of the logic's phase detector over a run of words."""
    return PhaseDetector(library).votes(data_words, edge_words)
