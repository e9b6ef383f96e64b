"""Lane measurement tests"""
from pathlib import Path

import numpy as np
import pytest

from lane import measure

CASES = Path(__file__).parent / "cases"
UI = 625e-12


def nrz(bits, amplitude, rise, step=1e-12):
    """Differential NRZ with linear edges of the given 0-100 % time."""
    time = np.arange(0, len(bits) * UI, step)
    levels = amplitude * (2 * np.asarray(bits) - 1)
    value = np.interp(time, np.arange(len(bits)) * UI + UI / 2, levels)
    ideal = levels[np.minimum((time // UI).astype(int), len(bits) - 1)]
    if rise == 0:
        return time, ideal
    ramp = np.clip((time % UI) / rise, 0, 1)
    previous = np.concatenate([[levels[0]], levels[:-1]])[np.minimum((time // UI).astype(int), len(bits) - 1)]
    return time, previous + (ideal - previous) * ramp


def test_read_wrdata_known_columns():
    data = measure.read_wrdata(CASES / "lane_wrdata_good.dat", ["v(b)"])
    assert data["v(b)"].tolist() == [1.0, 0.8, 0.6]
    assert data["time"][-1] == pytest.approx(2e-9)


def test_read_wrdata_fails_on_missing_garbled_or_absent_column(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", ["v(a)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "lane_wrdata_garbled.dat", ["v(a)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "lane_wrdata_good.dat", ["v(c)"])


def test_crossings_direction_and_time():
    time = np.linspace(0.2e-9, 3.8e-9, 3601)
    value = np.sin(2 * np.pi * time / 2e-9)
    rising = measure.crossings(time, value, 0.0, rising=True)
    falling = measure.crossings(time, value, 0.0, rising=False)
    assert rising == pytest.approx([2e-9], abs=2e-12)
    assert falling == pytest.approx([1e-9, 3e-9], abs=2e-12)


def test_eye_height_known_and_sign():
    values = [0.30, 0.25, -0.20, -0.35]
    assert measure.eye_height(values, [1, 1, 0, 0]) == pytest.approx(0.45)
    assert measure.eye_height(values, [0, 0, 1, 1]) == pytest.approx(-0.65)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(values, [1, 1, 1, 1])


def test_eye_height_picks_worst_in_either_order():
    assert measure.eye_height([0.2, 0.1, -0.3], [1, 1, 0]) == pytest.approx(0.4)
    assert measure.eye_height([0.1, 0.2, -0.3], [1, 1, 0]) == pytest.approx(0.4)
    assert measure.eye_height([0.2, -0.1, -0.3], [1, 0, 0]) == pytest.approx(0.3)
    assert measure.eye_height([0.2, -0.3, -0.1], [1, 0, 0]) == pytest.approx(0.3)


def jittered_nrz(bits, amplitude, jitter, rise=40e-12, step=1e-12):
    """NRZ whose transitions alternate between jitter early and jitter late."""
    time = np.arange(0, len(bits) * UI, step)
    value = np.full(time.shape, amplitude * (2 * bits[0] - 1))
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = k * UI + (jitter if k % 2 else -jitter)
        target = amplitude * (2 * bits[k] - 1)
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        after = time >= centre - rise / 2
        value[after] = -target + 2 * target * ramp[after]
    return time, value


BITS = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1]


def test_eye_width_known_jitter():
    for jitter, width in ((UI / 8, 0.75), (UI / 4, 0.5)):
        time, value = jittered_nrz(BITS, 0.1, jitter)
        centres = (np.arange(2, len(BITS) - 2) + 0.5) * UI
        assert measure.eye_width(time, value, centres, BITS[2:-2], UI, 1e-12) == pytest.approx(width, abs=0.01)


def test_eye_width_zero_when_centre_closed():
    time, value = jittered_nrz(BITS, 0.1, UI / 8)
    edges = np.arange(2, len(BITS) - 2) * UI
    assert measure.eye_width(time, value, edges, BITS[2:-2], UI, 1e-12) == 0.0


def test_align_finds_offset_and_counts_errors():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1]
    received = sent[3:9]
    assert measure.align(received, sent, 6) == (3, 0)
    flipped = list(received)
    flipped[2] ^= 1
    assert measure.align(flipped, sent, 6) == (3, 1)
    with pytest.raises(measure.MeasureError):
        measure.align(sent + [1], sent, 3)


def test_mean_and_peak_to_peak_known():
    time = np.linspace(0, 1e-9, 1001)
    value = 0.01 + 0.002 * np.sin(2 * np.pi * time / 0.5e-9)
    assert measure.mean_in(time, value, 0, 1e-9) == pytest.approx(0.01, abs=1e-5)
    assert measure.peak_to_peak(time, value, 0, 1e-9) == pytest.approx(0.004, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_in(time, value, 0.5e-9, 2e-9)


def test_mean_over_periods_drops_the_cut_period():
    # a square pattern of period 1 ns (0.3 high) on a 5 mV offset, read over 2.6 periods
    period = 1e-9
    time = np.linspace(0, 3e-9, 30001)
    value = 0.005 + np.where((time % period) < 0.3e-9, 0.2, -0.2)
    whole = 0.005 + 0.3 * 0.2 - 0.7 * 0.2
    assert measure.mean_over_periods(time, value, 0.4e-9, 3e-9, period) == pytest.approx(whole, abs=2e-4)
    # the plain mean over the same window is pulled off by the cut period
    assert abs(measure.mean_in(time, value, 0.4e-9, 3e-9) - whole) > 0.01
    # half the pattern's period cuts it again
    assert abs(measure.mean_over_periods(time, value, 0.4e-9, 3e-9, period / 2) - whole) > 0.01


def test_mean_over_periods_needs_a_whole_period():
    time = np.linspace(0, 3e-9, 3001)
    value = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.mean_over_periods(time, value, 1e-9, 1.5e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_over_periods(time, value, 0, 3e-9, 0)
    with pytest.raises(measure.MeasureError):
        measure.mean_over_periods(time, value, 0, 4e-9, 1e-9)


def test_words_at_reads_bus_at_rising_edges():
    time = np.linspace(0, 20e-9, 20001)
    clock = np.where((time % 10e-9) > 5e-9, 1.8, 0.0)
    bit0 = np.where(time < 8e-9, 1.8, 0.0)
    bit1 = np.where(time < 8e-9, 0.0, 1.8)
    edges, words = measure.words_at(time, clock, [[bit0, bit1]], 0.9, 0, 20e-9)
    assert edges == pytest.approx([5e-9, 15e-9], abs=2e-12)
    assert words == [[[1, 0]], [[0, 1]]]


def test_settled_levels_keeps_middle_of_runs():
    bits = [1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0]
    values = [0.0, 0.0, 0.4, 0.0, 0.0, 9, 9, 0.0, 0.0, -0.4, 0.0, 0.0]
    high, low = measure.settled_levels(values, bits, 5)
    assert high.tolist() == [0.4]
    assert low.tolist() == [-0.4]


def edge_waveform(time, bits, launches, delays, rise=60e-12):
    """Sum of tanh edges, each transition into bit k crossing zero delays[k] after its launch."""
    value = np.full(time.shape, 2.0 * bits[0] - 1.0)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            value += (2.0 * bits[index] - 1.0) * (1 + np.tanh((time - launches[index] - delays[index]) / rise))
    return value


def crossing_case(shift_per_run=3e-12, sign=1.0):
    ui = 625e-12
    bits = [int(b) for b in "0101100111000111100000111111001010011"]
    launches = ui * np.arange(len(bits))
    time = np.arange(0, launches[-1] + ui, 1e-12)
    delays_model = np.full(len(bits), 1.5e-9)
    delays_transistor = delays_model.copy()
    for index in range(1, len(bits)):
        delays_transistor[index] += sign * shift_per_run * min(measure.run_before(bits, index), 5)
    return (time, edge_waveform(time, bits, launches, delays_transistor), edge_waveform(time, bits, launches, delays_model),
            bits, launches, ui)


def test_crossing_offsets_group_by_the_run_before():
    print("each edge 3 ps later per bit of the run before it: medians 3, 6, 9, 12 and 15 ps, worst after five")
    time, transistor, model, bits, launches, ui = crossing_case()
    medians, worst = measure.crossing_offsets(time, transistor, model, bits, launches, 1.5e-9, ui)
    assert [medians[run][0] for run in range(1, 6)] == pytest.approx([3e-12, 6e-12, 9e-12, 12e-12, 15e-12],
                                                                      abs=0.2e-12)
    assert worst == 5
    print("an earlier transistor gives negative offsets, and swapping the two outputs turns the sign")
    time, transistor, model, bits, launches, ui = crossing_case(sign=-1.0)
    medians, _ = measure.crossing_offsets(time, transistor, model, bits, launches, 1.5e-9, ui)
    assert medians[5][0] == pytest.approx(-15e-12, abs=0.2e-12)
    swapped, _ = measure.crossing_offsets(time, model, transistor, bits, launches, 1.5e-9, ui)
    assert swapped[5][0] == pytest.approx(15e-12, abs=0.2e-12)


def test_crossing_offsets_worst_is_farthest_from_zero_in_either_order():
    ui = 625e-12
    bits = [0, 1, 1, 0, 0, 0, 0, 0, 1, 0, 0, 1, 1, 1, 0]
    launches = ui * np.arange(len(bits))
    time = np.arange(0, launches[-1] + ui, 1e-12)
    base = np.full(len(bits), 1.5e-9)
    for first, last in ((4e-12, -12e-12), (-4e-12, 12e-12)):
        shifted = base.copy()
        for index in range(1, len(bits)):
            shifted[index] += first if measure.run_before(bits, index) == 1 else last
        medians, worst = measure.crossing_offsets(time, edge_waveform(time, bits, launches, shifted),
                                                  edge_waveform(time, bits, launches, base), bits, launches, 1.5e-9,
                                                  ui, groups=2)
        assert worst == 2
        assert medians[worst][0] == pytest.approx(last, abs=0.2e-12)


def test_crossing_offsets_fail_on_a_missing_crossing_or_group():
    time, transistor, model, bits, launches, ui = crossing_case()
    with pytest.raises(measure.MeasureError):
        measure.crossing_offsets(time, np.full(time.shape, 0.5), model, bits, launches, 1.5e-9, ui)
    with pytest.raises(measure.MeasureError):
        measure.crossing_offsets(time, transistor, model, bits, launches, 1.5e-9, ui, groups=7)


def test_instants_from_crossings_known_offset():
    print("instants 20 ps after each crossing give +20 ps; 20 ps before gives -20 ps")
    crossing_times = 625e-12 * np.array([1, 2, 4, 5, 7]) + 0.3e-9
    assert measure.instants_from_crossings(crossing_times + 20e-12, crossing_times, 625e-12) == pytest.approx(20e-12)
    assert measure.instants_from_crossings(crossing_times - 20e-12, crossing_times, 625e-12) == pytest.approx(-20e-12)
    with pytest.raises(measure.MeasureError):
        measure.instants_from_crossings([], crossing_times, 625e-12)


def test_crossing_offsets_take_the_nearest_of_two_crossings_only_when_asked():
    print("a glitch 100 ps after each rising transistor crossing: refused, or the first crossing with nearest")
    time, transistor, model, bits, launches, ui = crossing_case()
    glitched = transistor - 4.0 * np.exp(-((time[:, None] - (measure.crossings(time, transistor, 0.0, True)
                                                              + 100e-12)[None, :]) / 15e-12) ** 2).sum(axis=1)
    with pytest.raises(measure.MeasureError):
        measure.crossing_offsets(time, glitched, model, bits, launches, 1.5e-9, ui)
    medians, _ = measure.crossing_offsets(time, glitched, model, bits, launches, 1.5e-9, ui, nearest=True)
    assert medians[3][0] == pytest.approx(9e-12, abs=0.5e-12)
