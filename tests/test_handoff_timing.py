"""Tests of the hand-off bench's timing arithmetic"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from handoff_timing import (bit_errors, crossings, handoff_slack, interleave,  # noqa: E402
                            lane_words, match_words, prbs7, read_raw, window_from_sweep)


def write_raw(path, names, table, points=None, drop=0):
    """Write a small binary raw file the way ngspice lays it out."""
    rows = table.shape[0] if points is None else points
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = table.astype("<f8").tobytes()
    if drop:
        body = body[:-8 * drop]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_round_trip(tmp_path):
    print("raw file: values come back under their names")
    table = np.array([[0.0, 0.1, 1.7], [1e-12, 0.2, 1.6], [2e-12, 0.3, 1.5]])
    write_raw(tmp_path / "a.raw", ["time", "v(outp)", "v(xdut.middle)"], table)
    waves = read_raw(tmp_path / "a.raw")
    assert np.allclose(waves["time"], table[:, 0])
    assert np.allclose(waves["outp"], table[:, 1])
    assert np.allclose(waves["xdut.middle"], table[:, 2])


def test_raw_truncated_fails(tmp_path):
    print("raw file: a truncated body fails")
    table = np.zeros((4, 2))
    write_raw(tmp_path / "b.raw", ["time", "v(a)"], table, drop=1)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "b.raw")


def test_raw_garbled_fails(tmp_path):
    print("raw file: text with no binary section fails")
    (tmp_path / "c.raw").write_text("Title: x\nValues:\n 0 0.0\n")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "c.raw")
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "missing.raw")


def test_crossings_direction():
    print("crossings: rising and falling edges land at the right times")
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where((time > 1e-9) & (time < 3e-9), 1.8, 0.0)
    rising = crossings(time, wave, 0.9, +1)
    falling = crossings(time, wave, 0.9, -1)
    both = crossings(time, wave, 0.9)
    assert rising.size == 1 and abs(rising[0] - 1e-9) < 1.5e-12
    assert falling.size == 1 and abs(falling[0] - 3e-9) < 1.5e-12
    assert both.size == 2


def test_crossings_interpolate():
    print("crossings: a ramp crosses half way between samples")
    time = np.array([0.0, 10.0, 20.0])
    wave = np.array([0.0, 0.0, 1.8])
    assert crossings(time, wave, 0.9, +1)[0] == pytest.approx(15.0)
    assert crossings(time, wave, 0.45, +1)[0] == pytest.approx(12.5)


def test_prbs7():
    print("prbs7: period 127 with 64 ones, and a zero seed fails")
    bits = prbs7(254, 0x7F)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert prbs7(8, 0x7F) != prbs7(8, 0x15)
    with pytest.raises(ValueError):
        prbs7(8, 0)


def test_slack_known():
    print("slack: setup and hold of a known case")
    setup, hold, checked = handoff_slack([1000.0], [700.0, 1300.0], 100.0, -20.0)
    assert checked == 1
    assert setup == pytest.approx(200.0)
    assert hold == pytest.approx(320.0)


def test_slack_picks_worst_either_order():
    print("slack: the worst edge wins whichever comes first")
    early = handoff_slack([1000.0, 2000.0], [600.0, 1900.0], 50.0, 0.0)
    late = handoff_slack([1000.0, 2000.0], [900.0, 1600.0], 50.0, 0.0)
    assert early[0] == pytest.approx(50.0)
    assert late[0] == pytest.approx(50.0)
    early_hold = handoff_slack([1000.0, 2000.0], [1100.0, 2400.0], 0.0, 30.0)
    late_hold = handoff_slack([1000.0, 2000.0], [1400.0, 2100.0], 0.0, 30.0)
    assert early_hold[1] == pytest.approx(70.0)
    assert late_hold[1] == pytest.approx(70.0)


def test_slack_start_and_missing():
    print("slack: edges before start are skipped, no clock edge fails")
    setup, _, checked = handoff_slack([1000.0, 2000.0], [990.0, 1500.0], 0.0, 0.0, start=1500.0)
    assert checked == 1 and setup == pytest.approx(500.0)
    with pytest.raises(ValueError):
        handoff_slack([], [1.0], 0.0, 0.0)
    setup, hold, _ = handoff_slack([1000.0], [], 0.0, 0.0)
    assert setup is None and hold is None


def test_window_known():
    print("window: setup and hold at the passing points next to the boundaries")
    offsets = [-200, -150, -100, -50, 0, 50, 100]
    outcomes = ["new", "new", "new", "bad", "bad", "old", "old"]
    setup, hold = window_from_sweep(offsets, outcomes)
    assert setup == pytest.approx(100.0)
    assert hold == pytest.approx(50.0)
    shuffled = [3, 0, 6, 2, 5, 1, 4]
    setup2, hold2 = window_from_sweep([offsets[i] for i in shuffled],
                                      [outcomes[i] for i in shuffled])
    assert (setup2, hold2) == (setup, hold)


def test_window_bad_sweeps_fail():
    print("window: a sweep that does not bracket, or overlaps, fails")
    with pytest.raises(ValueError):
        window_from_sweep([-100, 0, 100], ["bad", "bad", "old"])
    with pytest.raises(ValueError):
        window_from_sweep([-100, 0, 100], ["new", "new", "new"])
    with pytest.raises(ValueError):
        window_from_sweep([-100, 0, 100, 200], ["new", "old", "new", "old"])


def test_match_words():
    print("words: dout0 is the oldest bit, and a wrong word is counted")
    bits = prbs7(64, 0x33)
    words = [bits[5 + 8 * i:13 + 8 * i] for i in range(4)]
    assert match_words(words, bits, range(0, 50)) == (5, 0)
    reversed_words = [list(reversed(word)) for word in words]
    assert match_words(reversed_words, bits, [5])[1] > 0
    damaged = [list(word) for word in words]
    damaged[2][3] ^= 1
    assert match_words(damaged, bits, [5]) == (5, 1)
    with pytest.raises(ValueError):
        match_words([], bits, [0])


def test_match_words_any_width():
    print("words: 16-bit words step 16 bits, and unequal widths fail")
    bits = prbs7(96, 0x15)
    words = [bits[3 + 16 * i:19 + 16 * i] for i in range(3)]
    assert match_words(words, bits, range(0, 40)) == (3, 0)
    assert match_words(words, bits, [4])[1] == 3
    with pytest.raises(ValueError):
        match_words([bits[0:16], bits[16:24]], bits, [0])


def test_bit_errors():
    print("words: wrong bits are counted, and words past the sent bits fail")
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1]
    assert bit_errors([[1, 1, 0, 1], [0, 0, 1, 1]], bits, 1) == 0
    assert bit_errors([[1, 1, 0, 1], [0, 1, 1, 0]], bits, 1) == 2
    assert bit_errors([[1, 1, 0, 1], [0, 0, 1, 1]], bits, 0) == 5
    with pytest.raises(ValueError):
        bit_errors([[1, 1, 0, 1], [0, 0, 1, 1]], bits, 3)
    with pytest.raises(ValueError):
        bit_errors([[0]], bits, -1)
    with pytest.raises(ValueError):
        bit_errors([], bits, 0)


def test_lane_words_mapping():
    print("words: data bit 2i is d0 dout_i and 2i + 1 is d1 dout_i, edge likewise from e0 and e1")
    streams = {"d0": [[1, 1, 1, 1, 0, 0, 0, 0]], "d1": [[0, 0, 0, 0, 0, 0, 0, 1]],
               "e0": [[0, 1, 0, 1, 0, 1, 0, 1]], "e1": [[1, 1, 0, 0, 1, 1, 0, 0]]}
    data, edge = lane_words(streams)
    assert data == [[1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1]]
    assert edge == [[0, 1, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0]]
    swapped = dict(streams, d0=streams["d1"], d1=streams["d0"])
    assert lane_words(swapped)[0] != data


def test_lane_words_bad_input_fails():
    print("words: unequal word counts, short words or a missing stream fail")
    word = [0] * 8
    with pytest.raises(ValueError):
        lane_words({"d0": [word, word], "d1": [word], "e0": [word], "e1": [word]})
    with pytest.raises(ValueError):
        lane_words({"d0": [word[:7]], "d1": [word[:7]], "e0": [word], "e1": [word]})
    with pytest.raises(KeyError):
        lane_words({"d0": [word], "d1": [word], "e0": [word]})
    with pytest.raises(ValueError):
        interleave([1, 0], [1])
    assert interleave([1, 2], [3, 4]) == [1, 3, 2, 4]
