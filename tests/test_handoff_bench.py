"""Tests of the hand-off bench's stimulus, words and flop window reading"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import handoff  # noqa: E402
from handoff_timing import crossings, handoff_slack  # noqa: E402
import handoff_window  # noqa: E402
from handoff_window import classify  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.8


def pwl_points(line):
    values = [float(item) for item in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_stream_edges_land_after_sampling_edge():
    print("stimulus: each bit appears its delay after its own sampling edge")
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    time, value = pwl_points(handoff.stream_source("e1", 0.75, bits, 300e-12, VDD))
    edges = crossings(time, value, VDD / 2)
    expected = [handoff.FIRST_EDGE + (index + 0.75) * handoff.PERIOD + 300e-12
                for index in (0, 2, 3, 4, 7)]
    assert np.allclose(edges, expected, atol=1e-15)
    rising = crossings(time, value, VDD / 2, +1)
    assert np.allclose(rising, [expected[0], expected[2], expected[4]], atol=1e-15)


def test_read_header(tmp_path):
    print("header: the corner file is read with its vdd, and a missing or odd one fails")
    (tmp_path / "ss_cold.spice").write_text("* ss_cold\n.temp -40\n.param vdd=1.71\n")
    text, vdd = handoff.read_header(tmp_path, "ss_cold")
    assert ".temp -40" in text and vdd == pytest.approx(1.71)
    with pytest.raises(FileNotFoundError):
        handoff.read_header(tmp_path, "tt")
    (tmp_path / "tt.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(ValueError):
        handoff.read_header(tmp_path, "tt")
    (tmp_path / "ff_hot.spice").write_text(".param vdd=1.89\n.param vdd=1.8\n")
    with pytest.raises(ValueError):
        handoff.read_header(tmp_path, "ff_hot")


def test_stream_bits_split_serial():
    print("stimulus: d0 and e0 carry the even serial bits, d1 and e1 the odd ones")
    data, edge, streams = handoff.stream_bits(20)
    assert len(data) == 40 and len(edge) == 40
    assert streams["d0"] == data[0::2] and streams["d1"] == data[1::2]
    assert streams["e0"] == edge[0::2] and streams["e1"] == edge[1::2]
    assert data != edge
    assert all(len(bits) == 20 for bits in streams.values())


def deck_retimers():
    """(instance, D, clock, Q) of every retimer instance in the bench deck."""
    found = []
    for line in (ROOT / "benches" / "handoff.sp").read_text().splitlines():
        parts = line.split()
        if parts and parts[0].lower().startswith("x") and parts[-1] == "retimer":
            found.append((parts[0].lower(), parts[1], parts[2], parts[3]))
    return found


def test_deck_follows_chaining():
    print("deck: retimer instances match the chaining the script checks")
    expected = [link for stream in handoff.STREAMS for link in handoff.retimer_chain(stream)]
    assert sorted(deck_retimers()) == sorted(expected)
    assert handoff.retimer_chain("d0") == [("xretime_d0a", "d0", "outn", "middle_d0"),
                                           ("xretime_d0b", "middle_d0", "outn", "retimed_d0")]
    assert handoff.retimer_chain("d1")[0][2] == "outp" and handoff.retimer_chain("d1")[1][2] == "outn"
    assert handoff.retimer_chain("e0")[0][2] == "outp" and handoff.retimer_chain("e0")[1][2] == "outn"
    assert handoff.retimer_chain("e1") == [("xretime_e1a", "e1", "outn", "retimed_e1")]


def test_flop_list_covers_every_handoff():
    print("flops: each stream has its retimer hand-offs and the shift register's first bit")
    flops = handoff.flop_list()
    labels = {flop[0] for flop in flops}
    for stream in ("d0", "d1", "e0"):
        assert f"{stream} retimer to retimer" in labels
    assert "e1 retimer to retimer" not in labels
    checked = {(clock, data) for _, clock, data, _ in flops}
    assert ("xretime_d1b.clk_local", "middle_d1") in checked
    assert ("xretime_e1a.clk_local", "e1") in checked
    assert ("xdeserialize_e1.clk_local", "retimed_e1") in checked
    assert len(flops) == 4 * (1 + 7 + 8 + 8) + 7 + 4 + 2
    assert {cell for *_, cell in flops} <= set(handoff_window.FLOPS)


def test_deck_saves_every_checked_net():
    print("deck: every clock and D net the script checks is saved")
    saved = set()
    for line in (ROOT / "benches" / "handoff.sp").read_text().splitlines():
        if line.lower().startswith(".save"):
            saved.update(item[2:-1].lower() for item in line.split()[1:] if item.startswith("v("))
    for _, clock_net, data_net, _ in handoff.flop_list():
        assert clock_net in saved and data_net in saved


def designed_words(edge_indices, data, edge):
    """Deserializer words at the designed latency, built straight from the serial bits."""
    words = {stream: [] for stream in ("d0", "d1", "e0", "e1")}
    for index in edge_indices:
        sample = index - 14
        words["d0"].append([data[2 * (sample + i)] for i in range(8)])
        words["d1"].append([data[2 * (sample + i) + 1] for i in range(8)])
        words["e0"].append([edge[2 * (sample + i)] for i in range(8)])
        words["e1"].append([edge[2 * (sample + i) + 1] for i in range(8)])
    return words


def test_check_words_known_answer():
    print("words: streams at the designed latency give no error")
    data, edge, _ = handoff.stream_bits(64)
    indices = [18, 26, 34, 42]
    result = handoff.check_words(indices, designed_words(indices, data, edge), data, edge)
    assert result["data"][:3] == (0, 0, 8)
    assert result["edge"][:3] == (0, 0, 8)
    assert result["data"][3] == (8, 0)


def test_check_words_catches_swaps_and_slips():
    print("words: swapped streams and a one-bit slip are counted")
    data, edge, _ = handoff.stream_bits(64)
    indices = [18, 26, 34, 42]
    good = designed_words(indices, data, edge)

    swapped = dict(good, d0=good["d1"], d1=good["d0"])
    wrong_words, wrong_bits, _, _ = handoff.check_words(indices, swapped, data, edge)["data"]
    assert wrong_words == 4 and wrong_bits > 8

    swapped = dict(good, e0=good["e1"], e1=good["e0"])
    result = handoff.check_words(indices, swapped, data, edge)
    assert result["edge"][0] == 4 and result["data"][0] == 0

    swapped = dict(good, d0=good["e0"], e0=good["d0"])
    result = handoff.check_words(indices, swapped, data, edge)
    assert result["data"][0] > 0 and result["edge"][0] > 0

    # d1 one period late, as from a missing or extra retimer
    late = designed_words([index + 1 for index in indices], data, edge)
    result = handoff.check_words(indices, dict(good, d1=late["d1"]), data, edge)
    assert result["data"][0] == 4 and result["edge"][0] == 0

    # every data word one serial bit late
    slipped = dict(good, d0=good["d1"], d1=late["d0"])
    result = handoff.check_words(indices, slipped, data, edge)
    assert result["data"][0] == 4
    assert result["data"][3] == (9, 0)

    # one bit wrong in one word
    damaged = {stream: [row[:] for row in rows] for stream, rows in good.items()}
    damaged["e1"][2][5] ^= 1
    result = handoff.check_words(indices, damaged, data, edge)
    assert result["edge"][:2] == (1, 1) and result["data"][:2] == (0, 0)


def test_check_words_bad_input_fails():
    print("words: too few words, a missing word_clk edge or a short stream fails")
    data, edge, _ = handoff.stream_bits(64)
    with pytest.raises(ValueError):
        handoff.check_words([18, 26, 34], designed_words([18, 26, 34], data, edge), data, edge)
    with pytest.raises(ValueError):
        handoff.check_words([18, 26, 42, 50], designed_words([18, 26, 42, 50], data, edge),
                            data, edge)
    words = designed_words([18, 26, 34, 42], data, edge)
    words["e1"] = words["e1"][:3]
    with pytest.raises(ValueError):
        handoff.check_words([18, 26, 34, 42], words, data, edge)
    with pytest.raises(ValueError):
        handoff.check_words([10, 18, 26, 34], designed_words([14, 22, 30, 38], data, edge),
                            data, edge)


def word_waves(levels_by_stream, edge_times, time):
    waves = {"time": time}
    clock = np.zeros_like(time)
    for edge in edge_times:
        clock[time >= edge] = VDD
        clock[time >= edge + 2e-9] = 0.0
    waves["word_clk"] = clock
    for stream in handoff.STREAMS:
        for bit in range(8):
            waves[f"word_{stream}_{bit}"] = np.full_like(time, levels_by_stream[stream][bit])
    return waves


def test_read_words_order_and_unclean():
    print("words: dout0 comes first, and a mid-rail output is counted")
    time = np.linspace(0, 40e-9, 40001)
    pattern = [1, 0, 0, 0, 1, 1, 0, 1]
    levels = {stream: [VDD * bit for bit in pattern] for stream in handoff.STREAMS}
    waves = word_waves(levels, [10e-9, 20e-9], time)
    edges, words, unclean = handoff.read_words(waves, VDD, 0.0)
    assert len(edges) == 2 and unclean == 0
    assert words["d0"][0] == pattern and words["e1"][1] == pattern
    levels["d1"][3] = 0.5 * VDD
    _, _, unclean = handoff.read_words(word_waves(levels, [10e-9], time), VDD, 0.0)
    assert unclean == 1


def flop_waves(out_edge, rising, glitch=0.0):
    time = np.linspace(0, 3e-9, 3001)
    clock = np.where(((time > 0.5e-9) & (time < 1.1e-9)) | (time > 1.75e-9), VDD, 0.0)
    old, new = (0.0, VDD) if rising else (VDD, 0.0)
    out = np.full_like(time, old)
    if out_edge is not None:
        out[time >= 1.75e-9 + out_edge] = new
    if glitch:
        out[(time > 1.9e-9) & (time < 2.0e-9)] = old + (glitch if rising else -glitch)
    return time, clock, out


def test_classify_outcomes():
    print("window: new, old and bad outcomes from known waveforms")
    for rising in (True, False):
        time, clock, out = flop_waves(300e-12, rising)
        outcome, delay = classify(time, clock, out, VDD, rising, None)
        assert outcome == "new" and delay == pytest.approx(300e-12, abs=2e-12)
        assert classify(time, clock, out, VDD, rising, 280e-12)[0] == "new"
        assert classify(time, clock, out, VDD, rising, 250e-12)[0] == "bad"
        time, clock, out = flop_waves(None, rising)
        assert classify(time, clock, out, VDD, rising, 300e-12)[0] == "old"
        time, clock, out = flop_waves(None, rising, glitch=0.5)
        assert classify(time, clock, out, VDD, rising, 300e-12)[0] == "bad"


def test_classify_missing_edge_fails():
    print("window: a clock with one edge fails")
    time = np.linspace(0, 3e-9, 3001)
    clock = np.where(time > 0.5e-9, VDD, 0.0)
    with pytest.raises(ValueError):
        classify(time, clock, np.zeros_like(time), VDD, True, None)


def test_window_deck_per_flop():
    print("window: each flop's deck places the D edge at its offset and drives out")
    for cell in handoff_window.FLOPS:
        deck = handoff_window.single_deck("* header", ["cells.sp"], cell, True, 100e-12)
        flop = [line for line in deck.splitlines() if line.startswith("Xflop ")]
        assert len(flop) == 1 and cell in flop[0]
        assert "out" in deck.split("Xflop ")[1].split()
        data = [line for line in deck.splitlines() if line.startswith("Vdata")][0]
        times = [float(value) for value in data.split("pwl(")[1].rstrip(")").split()[0::2]]
        test_edge = handoff_window.FIRST_EDGE + handoff_window.PERIOD
        assert times[1] + 30e-12 == pytest.approx(test_edge + 100e-12 - 60e-12)
    load = handoff_window.single_deck("* header", [], "clock_divider_load_flop", False, 0.0)
    assert "Xdriver_p out qb" in load and "pwl(0 {vdd}" in load


def square_wave(time, period, first, width, delay=0.0):
    """0 to VDD pulses of width from first + delay, one a period, with 20 ps ramps."""
    phase = np.mod(time - first - delay, period)
    rise = np.clip(phase / 20e-12, 0.0, 1.0)
    fall = np.clip((phase - width) / 20e-12, 0.0, 1.0)
    return VDD * (rise - fall)


def test_same_edge_slack_from_waves():
    print("slack: a same-edge hand-off read from waveforms gives its known setup and hold")
    period = 1.25e-9
    time = np.arange(0.0, 12e-9, 1e-12)
    clock = square_wave(time, period, 1e-9, period / 2)
    # D toggles 170 ps after each rising clock edge, as from a flop on the same clock
    data = square_wave(time, 2 * period, 1e-9, period, delay=170e-12)
    capture = crossings(time, clock, VDD / 2, +1)
    changes = crossings(time, data, VDD / 2)
    setup, hold, checked = handoff_slack(capture, changes, 71e-12, 16e-12, 2e-9)
    assert checked >= 7
    assert hold == pytest.approx(170e-12 - 16e-12, abs=1.5e-12)
    assert setup == pytest.approx(period - 170e-12 - 71e-12, abs=1.5e-12)

    # the falling clock edge would read 779 ps of hold, so a swapped edge is caught
    falling = crossings(time, clock, VDD / 2, -1)
    wrong = handoff_slack(falling, changes, 71e-12, 16e-12, 2e-9)[1]
    assert abs(wrong - hold) > 200e-12


def test_worst_by_handoff_either_order():
    print("slack: each hand-off keeps its worst setup and its worst hold, in either order")
    first = ("d0 shift register", 900e-12, 160e-12)
    second = ("d0 shift register", 700e-12, 210e-12)
    other = ("divider ring", 800e-12, 150e-12)
    for slacks in ([first, second, other], [other, second, first]):
        worst = handoff.worst_by_handoff(slacks)
        assert worst["d0 shift register"] == (700e-12, 160e-12)
        assert worst["divider ring"] == (800e-12, 150e-12)

    # a flop with no data edge on one side leaves the other flops' figure
    worst = handoff.worst_by_handoff([("ring", None, 170e-12), ("ring", 500e-12, None)])
    assert worst["ring"] == (500e-12, 170e-12)


def test_worst_by_handoff_missing_side_fails():
    print("slack: a hand-off with no hold or no setup figure fails")
    with pytest.raises(RuntimeError):
        handoff.worst_by_handoff([("ring", 500e-12, None)])
    with pytest.raises(RuntimeError):
        handoff.worst_by_handoff([("ring", None, 170e-12), ("ring", None, 160e-12)])


def test_missing_net_fails():
    print("slack: a clock or D net missing from the transient fails by name")
    with pytest.raises(RuntimeError, match="xdivider.stage0"):
        handoff.wave({"time": np.zeros(3)}, "xdivider.stage0")
