"""Tests of the quadrant run's clock, pulse and word checks"""
import numpy as np
import pytest

import quadrant_check as check
import quadrants
from handoff_timing import prbs7
from lane import codes, measure

VDD = 1.8
PERIOD = 1.25e-9
WORD = 8 * PERIOD
STEP = 2e-12


def square(edges_up, edges_down, stop, ramp=40e-12, step=STEP, low=0.0, high=VDD):
    """A clock through the given mid-level crossings, with linear edges."""
    points = sorted([(t, True) for t in edges_up] + [(t, False) for t in edges_down])
    times, values = [0.0], [low]
    for t, up in points:
        times += [t - ramp / 2, t + ramp / 2]
        values += [low, high] if up else [high, low]
    times.append(stop)
    values.append(values[-1])
    grid = np.arange(0, stop, step)
    return grid, np.interp(grid, times, values)


def clock(stop, high=600e-12, first=1e-9):
    ups = np.arange(first, stop - PERIOD, PERIOD)
    return ups, ups + high


def test_shortest_pulses_pick_the_least_of_each_side():
    print("pulses: one short high pulse, then one short low pulse")
    ups, downs = clock(20e-9)
    downs[5] -= 100e-12
    time, value = square(ups, downs, 20e-9)
    high, low = check.shortest_pulses(time, value, VDD, 0, 20e-9)
    assert high == pytest.approx(500e-12, abs=1e-12)
    assert low == pytest.approx(650e-12, abs=1e-12)
    ups, downs = clock(20e-9)
    ups[7] -= 120e-12
    time, value = square(ups, downs, 20e-9)
    high, low = check.shortest_pulses(time, value, VDD, 0, 20e-9)
    assert high == pytest.approx(600e-12, abs=1e-12)
    assert low == pytest.approx(530e-12, abs=1e-12)


def test_shortest_pulses_need_edges():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(check.CheckError):
        check.shortest_pulses(time, np.zeros_like(time), VDD, 0, 5e-9)


def test_runts_count_turned_back_pulses():
    print("runts: a clean clock has none, a half-height bump and a half-depth dip one each")
    ups, downs = clock(20e-9)
    time, value = square(ups, downs, 20e-9)
    assert check.runts(time, value, VDD, 0, 20e-9) == 0
    bump = np.exp(-((time - ups[3] - 900e-12) / 60e-12) ** 2) * 0.5 * VDD
    assert check.runts(time, value + bump, VDD, 0, 20e-9) == 1
    dip = np.exp(-((time - ups[5] - 300e-12) / 60e-12) ** 2) * 0.5 * VDD
    assert check.runts(time, value - dip, VDD, 0, 20e-9) == 1


def test_edges_per_word_sees_a_cut_and_an_added_edge():
    print("edges a word: 8 each, then 7 where one is cut and 9 where one is added")
    clock_edges = np.arange(0, 80e-9, PERIOD) + 0.3e-9
    word_edges = clock_edges[::8][1:] + 0.4e-9
    assert set(check.edges_per_word(word_edges, clock_edges)) == {8}
    cut = np.delete(clock_edges, 30)
    assert sorted(check.edges_per_word(word_edges, cut)) == [7] + [8] * (len(word_edges) - 2)
    added = np.sort(np.append(clock_edges, clock_edges[30] + 0.3e-9))
    assert sorted(check.edges_per_word(word_edges, added)) == [8] * (len(word_edges) - 2) + [9]
    with pytest.raises(check.CheckError):
        check.edges_per_word(word_edges[:1], clock_edges)


def test_divider_latency_error_follows_the_divider_not_the_phase():
    print("latency: zero while the word clock follows its eighth clock edge, 20 ps where it does not")
    shifts = np.repeat(np.arange(10) * 20e-12, 8)
    clock_edges = np.arange(80) * PERIOD + 0.3e-9 + shifts
    word_edges = clock_edges[7::8] + 0.4e-9
    assert np.max(np.abs(check.divider_latency_error(word_edges, clock_edges))) < 1e-15
    late = word_edges.copy()
    late[4] += 20e-12
    errors = check.divider_latency_error(late, clock_edges)
    assert errors[3] == pytest.approx(20e-12) and errors[4] == pytest.approx(-20e-12)


def test_phase_steps_are_positive_both_ways_and_signed():
    print("phase steps: +20 ps a code up and down, and a wrong sign shows")
    sequence = [62, 63, 0, 1, 0, 63, 62]
    offsets = quadrants.code_offsets(sequence)
    assert list(offsets) == [0, 1, 2, 3, 2, 1, 0]
    clock_edges = np.concatenate([np.arange(8) * PERIOD + word * WORD + 0.5e-9 + offsets[word] * 20e-12
                                  for word in range(len(sequence))] + [[len(sequence) * WORD + 0.5e-9]])
    word_edges = np.arange(len(sequence) + 1) * WORD + 0.2e-9
    phases = check.word_phases(word_edges, clock_edges, 0.0, PERIOD)
    steps = check.phase_steps(phases, sequence)
    assert np.allclose(steps, 20e-12)
    reversed_steps = check.phase_steps(phases[::-1], sequence)
    assert np.allclose(reversed_steps, -20e-12)
    with pytest.raises(check.CheckError):
        check.phase_steps(phases, [0, 2, 3, 4, 5, 6, 7])
    with pytest.raises(check.CheckError):
        check.phase_steps(phases[:-1], sequence)


def test_word_phases_unwrap_a_whole_turn():
    print("phase: 64 steps of a 64th of a period climb one period")
    sequence = quadrants.climb(0)[:66]
    offsets = quadrants.code_offsets(sequence)
    clock_edges = np.concatenate([np.arange(8) * PERIOD + word * WORD + 0.5e-9 + offsets[word] * PERIOD / 64
                                  for word in range(len(sequence))])
    word_edges = np.arange(len(sequence)) * WORD + 0.2e-9
    phases = check.word_phases(word_edges, clock_edges, 0.0, PERIOD)
    assert phases[64] - phases[0] == pytest.approx(PERIOD, abs=1e-15)


def test_serial_words_put_the_even_bit_first():
    assert check.serial_words([[1, 0, 0, 0, 0, 0, 0, 0]], [[0, 1, 1, 1, 1, 1, 1, 1]]) == [
        [1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1]]
    with pytest.raises(check.CheckError):
        check.serial_words([[1, 0, 0]], [[0, 1, 1]])


def cut_words(bits, start, count):
    return [list(bits[start + 16 * index:start + 16 * (index + 1)]) for index in range(count)]


def test_word_shifts_hold_across_the_pattern_period():
    print("words: 20 words over two PRBS7 periods stay on their boundary")
    bits = prbs7(400, 0x5A)
    base, shifts = check.word_shifts(cut_words(bits, 19, 20), bits)
    assert base == 19
    assert shifts == [0] * 20


def test_word_shifts_see_a_repeated_and_a_lost_bit():
    print("words: a repeated bit shifts later words by -1, a lost bit by +1")
    bits = prbs7(300, 0x5A)
    repeated = list(bits[:100]) + [bits[99]] + list(bits[100:])
    _, shifts = check.word_shifts(cut_words(repeated, 19, 12), bits)
    assert shifts[:5] == [0] * 5 and set(shifts[6:]) == {-1}
    lost = list(bits[:100]) + list(bits[101:])
    _, shifts = check.word_shifts(cut_words(lost, 19, 12), bits)
    assert shifts[:5] == [0] * 5 and set(shifts[6:]) == {1}


def test_word_shifts_fail_on_garbled_words():
    bits = prbs7(200, 0x5A)
    words = cut_words(bits, 3, 4)
    words[2] = [1 - bit for bit in words[2]]
    _, shifts = check.word_shifts(words, bits)
    assert shifts[2] is None
    with pytest.raises(check.CheckError):
        check.word_shifts([[0] * 16], bits)
    with pytest.raises(check.CheckError):
        check.word_shifts([], bits)


def test_change_margin():
    assert check.change_margin([5e-9, 15.2e-9], [0.0, 10e-9, 20e-9]) == pytest.approx(4.8e-9)
    with pytest.raises(check.CheckError):
        check.change_margin([], [1e-9])


def test_schedules_step_once_a_word_through_every_boundary():
    print("schedules: one step a word, every quadrant boundary crossed both ways")
    for sequence in [quadrants.climb(0)] + [quadrants.neighbourhood(s) for s in quadrants.BOUNDARY_STARTS]:
        moves = np.diff(quadrants.code_offsets(sequence))
        assert set(moves) <= {-1, 0, 1}
        for a, b in zip(sequence[:-1], sequence[1:]):
            assert bin(codes.gray(a) ^ codes.gray(b)).count("1") == (a != b)
    climb = quadrants.climb(0)
    pairs = set(zip(climb[:-1], climb[1:]))
    for low in (15, 31, 47, 63):
        assert (low, (low + 1) % 64) in pairs and ((low + 1) % 64, low) in pairs
    assert quadrants.neighbourhood(62) == [62, 63, 0, 1, 2, 1, 0, 63, 62, 62]


def test_data_changes_halfway_between_decisions():
    instants = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    times, levels = quadrants.data_waveform([0, 1, 1, 0], instants)
    edge = quadrants.DATA_EDGE / 2
    assert times[1:] == pytest.approx([1.5e-9 - edge, 1.5e-9 + edge, 3.5e-9 - edge, 3.5e-9 + edge])
    assert levels[0] < 0 < levels[2]


def test_sampling_instants_follow_the_code():
    print("instants: one code later moves the decisions a 64th of a period later")
    first = 12e-9
    sequence = [0, 1, 2, 2]
    instants = quadrants.sampling_instants(0.4e-9, 1.0e-9, 50e-9, first, sequence)
    start = quadrants.START + 0.4e-9 + quadrants.APERTURE
    even = instants[::2]
    late = first + WORD + quadrants.CODE_EFFECT
    index = int(np.ceil((late - start) / PERIOD))
    assert even[index] - even[index - 1] == pytest.approx(PERIOD + PERIOD / 64)
    assert even[3] - even[2] == pytest.approx(PERIOD)


def good_figures():
    return {"edges_per_word_min": 8, "edges_per_word_max": 8, "latency_change_ps": 1.5,
            "step_min_ps": 15.0, "step_max_ps": 25.0, "phase_return_ps": 0.2, "runts": 0, "word_slips": 0,
            "change_margin_ns": 4.9, "code_changes": 8, "code_changes_expected": 8,
            "word_period_shift_ps": 19.5, "clock_period_shift_ps": -19.0}


@pytest.mark.parametrize("key, value", [
    ("edges_per_word_min", 7), ("edges_per_word_max", 9), ("latency_change_ps", 1250.0),
    ("step_min_ps", 4.0), ("step_max_ps", 40.0), ("phase_return_ps", -20.0), ("runts", 1), ("word_slips", 2),
    ("change_margin_ns", 0.5), ("code_changes", 7), ("word_period_shift_ps", -40.0),
    ("clock_period_shift_ps", 625.0),
])
def test_judge_fails_each_bad_figure(key, value):
    assert quadrants.judge(good_figures()) == []
    figures = good_figures()
    figures[key] = value
    assert len(quadrants.judge(figures)) == 1


def steps_trace(time, changes, levels, ramp=80e-12):
    """Level k from changes[k - 1] on, with linear ramps."""
    points_t, points_v = [0.0], [levels[0]]
    for at, before, after in zip(changes, levels[:-1], levels[1:]):
        points_t += [at, at + ramp]
        points_v += [before, after]
    points_t.append(time[-1] + 1e-9)
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def synthetic_run(sequence, cut=None, slip_word=None):
    """Waveforms of a run that behaves as designed, with an optional cut clock edge or a slipped word."""
    first = 12e-9
    stop = first + (len(sequence) + 1) * WORD + 2e-9
    offsets = quadrants.code_offsets(sequence)
    ups = []
    edge = quadrants.START + 0.45e-9
    while edge < stop - PERIOD:
        index = int(np.floor((edge - first - quadrants.CODE_EFFECT) / WORD))
        ups.append(edge + offsets[min(max(index, 0), len(offsets) - 1)] * 20e-12)
        edge += PERIOD
    ups = np.array(ups)
    if cut is not None:
        ups = np.delete(ups, cut)
    downs = ups + 0.6e-9
    time, dclk = square(ups, downs, stop)
    _, dclkb = square(downs, ups[1:], stop)
    data = {"time": time, "v(dclk)": dclk, "v(dclkb)": dclkb, "v(xdiv.clk_local)": dclk.copy(),
            "v(xpi.clk_reg)": dclkb.copy(), "v(load)": np.zeros_like(time)}
    count = np.searchsorted(ups, first - 0.5e-9)
    word_ups = ups[count::8] + 0.5e-9
    word_downs = word_ups + WORD / 2
    _, data["v(word_clk)"] = square(word_ups, word_downs[word_downs < stop - 0.1e-9], stop)
    changes = quadrants.change_times(first, len(sequence))
    for bit in range(6):
        levels = [VDD * ((codes.gray(code) >> bit) & 1) for code in sequence]
        data[f"v(code{bit})"] = steps_trace(time, [change + 0.6e-9 for change in changes], levels)
    bits = prbs7(2000, 0x5A)
    words = np.zeros((len(word_ups), 16), dtype=int)
    for index in range(len(word_ups)):
        start = 19 + 16 * (index - quadrants.FIRST_WORD) + (1 if slip_word is not None and index >= slip_word else 0)
        words[index] = bits[max(start, 0):max(start, 0) + 16]
    for stream, parity in (("d0", 0), ("d1", 1)):
        for bit in range(8):
            value = np.zeros_like(time)
            for index, at in enumerate(word_ups):
                value[time >= at - 4 * PERIOD] = VDD * words[index][2 * bit + parity]
            data[f"v({stream}w{bit})"] = value
    return data, changes, bits


def test_boundary_figures_pass_a_clean_run():
    print("figures: a synthetic clean crossing of 62 to 2 passes")
    sequence = quadrants.neighbourhood(62)
    data, changes, bits = synthetic_run(sequence)
    figures = quadrants.boundary_figures(data, VDD, sequence, changes, bits)
    assert quadrants.judge(figures) == []
    assert figures["step_min_ps"] == pytest.approx(20, abs=0.5)
    assert figures["dclk_high_min_ps"] == pytest.approx(600, abs=1)
    assert figures["dclk_low_min_ps"] == pytest.approx(650 - 20, abs=1)
    assert figures["words"] == len(sequence) + 1 - quadrants.FIRST_WORD


def test_boundary_figures_fail_a_cut_edge_and_a_slipped_word():
    sequence = quadrants.neighbourhood(14)
    data, changes, bits = synthetic_run(sequence, cut=40)
    problems = quadrants.judge(quadrants.boundary_figures(data, VDD, sequence, changes, bits))
    assert any(problem.startswith("word_period_shift_ps 12") for problem in problems)
    assert any("clock_period_shift_ps 1250" in problem for problem in problems)
    data, changes, bits = synthetic_run(sequence, slip_word=6)
    figures = quadrants.boundary_figures(data, VDD, sequence, changes, bits)
    assert figures["word_slips"] == len(sequence) + 1 - 6


def test_missing_or_short_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        quadrants.read_run(tmp_path)
    (tmp_path / quadrants.DATA).write_text("time v(dclk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(measure.MeasureError):
        quadrants.read_run(tmp_path)
    sequence = quadrants.neighbourhood(14)
    data, changes, bits = synthetic_run(sequence)
    keep = data["time"] < 60e-9
    short = {name: trace[keep] for name, trace in data.items()}
    with pytest.raises(quadrants.BenchError):
        quadrants.boundary_figures(short, VDD, sequence, changes, bits)
