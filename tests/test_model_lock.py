"""Lock time and dither tests"""
import numpy as np
import pytest

from model import lock
from model.lane import CLOCK, UI, even_phase_table

WORDS = 4000


def settling_trace(settle_word, settled=0.3, before=0.8, spread=0.05, seed=1):
    rng = np.random.default_rng(seed)
    phases = settled + rng.uniform(-spread, spread, WORDS)
    phases[:settle_word] = before
    return np.mod(phases, 1.0)


def test_lock_time_of_a_trace_that_settles_at_a_known_word():
    assert lock.lock_time(settling_trace(700)) == pytest.approx(700 * 10e-9)
    assert lock.lock_time(settling_trace(1234)) == pytest.approx(1234 * 10e-9)
    assert lock.lock_time(settling_trace(0)) == 0.0


def test_lock_time_takes_the_last_excursion_in_either_direction():
    phases = np.full(WORDS, 0.4)
    phases[1000] = 0.4 + 0.13
    phases[1200] = 0.4 - 0.13
    phases[1500] = 0.4 + 0.12
    assert lock.lock_time(phases) == pytest.approx(1201 * 10e-9)
    phases[1000], phases[1200] = phases[1200], phases[1000]
    assert lock.lock_time(phases) == pytest.approx(1201 * 10e-9)


def test_phase_is_taken_modulo_one_ui():
    phases = np.mod(settling_trace(900, settled=0.99, before=0.5), 1.0)
    assert np.any(phases < 0.1) and np.any(phases > 0.9)
    assert lock.settled_point(phases) == pytest.approx(0.99, abs=0.005)
    assert lock.lock_time(phases) == pytest.approx(900 * 10e-9)


def test_a_start_that_never_locks_returns_the_run_length():
    drifting = np.mod(0.01 * np.arange(WORDS), 1.0)
    assert lock.lock_time(drifting) == pytest.approx(40e-6)
    late = settling_trace(3500)
    assert lock.lock_time(late) == pytest.approx(40e-6)
    in_time = settling_trace(2999)
    assert lock.lock_time(in_time) == pytest.approx(2999 * 10e-9)


def test_a_loop_that_slips_every_15_us_misses_the_limit():
    print("slips at 4.5, 19.5 and 34.5 us: the last falls in the settling window, so the run length, 40 us; "
          "a 30 us run read 19.8 us")
    phases = np.full(WORDS, 0.4)
    for slip in (450, 1950, 3450):
        phases[slip:slip + 30] = 0.9
    assert lock.RUN_TIME >= 2 * lock.LOCK_LIMIT
    assert lock.lock_time(phases) == pytest.approx(40e-6)
    assert lock.lock_time(phases[:3000], run_time=30e-6) == pytest.approx(1980 * 10e-9)


def test_dither_peak_and_rms():
    phases = 0.6 + 0.02 * np.where(np.arange(WORDS) % 2, 1.0, -1.0)
    peak, rms, tail = lock.dither(phases)
    assert peak == pytest.approx(0.02)
    assert rms == pytest.approx(0.02)
    assert len(tail) == 1000
    phases[3500] = 0.6 - 0.05
    peak, _, _ = lock.dither(phases)
    assert peak == pytest.approx(0.05, abs=1e-4)
    phases[3500] = 0.6 + 0.07
    peak, _, _ = lock.dither(phases)
    assert peak == pytest.approx(0.07, abs=1e-4)


def test_centre_offset_is_folded():
    assert lock.centre_offset(0.1, 3.05 * UI, UI) == pytest.approx(0.05)
    assert lock.centre_offset(0.95, 2.05 * UI, UI) == pytest.approx(-0.1)
    assert lock.centre_offset(0.05, 2.95 * UI, UI) == pytest.approx(0.1)


def test_sampling_phases_from_codes():
    table = even_phase_table(0.0)
    phases = lock.sampling_phases([0, 0, 0, 1, 2, 3], table, UI, latency_words=0)
    assert phases == pytest.approx([0, 0, 0, 1 / 32, 2 / 32, 3 / 32], abs=1e-12)
    delayed = lock.sampling_phases([0, 0, 0, 1, 2, 3], table, UI, latency_words=2)
    assert delayed == pytest.approx([0, 0, 0, 0, 0, 1 / 32], abs=1e-12)
    wrapped = lock.sampling_phases([62, 63, 0, 1], table, UI, latency_words=0)
    steps = np.diff(np.unwrap(np.asarray(wrapped) * 2 * np.pi)) / (2 * np.pi)
    assert steps == pytest.approx([1 / 32] * 3, abs=1e-12)
    assert CLOCK == 2 * UI


def test_refuses_garbled_traces():
    with pytest.raises(ValueError, match="short"):
        lock.lock_time(np.zeros(WORDS - 1))
    bad = np.zeros(WORDS)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        lock.lock_time(bad)
    with pytest.raises(ValueError):
        lock.lock_time([])
    with pytest.raises(ValueError):
        lock.sampling_phases([0, 64], even_phase_table(), UI)
    with pytest.raises(ValueError):
        lock.sampling_phases([0, 1], even_phase_table()[:63], UI)
    with pytest.raises(ValueError):
        lock.centre_offset(float("nan"), 1e-9, UI)
