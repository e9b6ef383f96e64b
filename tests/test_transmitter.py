"""Bench transmitter tests."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import transmitter  # noqa: E402


def parse_pwl(text):
    body = text.replace("+", " ").strip()
    assert body.startswith("pwl(") and body.endswith(")")
    numbers = [float(field) for field in body[4:-1].split()]
    assert len(numbers) % 2 == 0
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def edge_20_80(times, values, low, high):
    span = high - low
    rising = high > low
    level_20 = low + 0.2 * span
    level_80 = low + 0.8 * span
    sense = 1 if rising else -1
    t20 = np.interp(sense * level_20, sense * values, times)
    t80 = np.interp(sense * level_80, sense * values, times)
    return t80 - t20


def test_prbs7_period_is_127():
    bits = transmitter.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    for shift in range(1, 127):
        assert bits[shift:shift + 127] != bits[:127]


def test_prbs7_known_first_bits():
    first = "".join(map(str, transmitter.prbs7(40, 0x7F)))
    assert first == "0000001000001100001010001111001000101100"
    assert "".join(map(str, transmitter.prbs7(8, 0x01))) == "00000110"


def test_prbs7_recurrence():
    bits = transmitter.prbs7(300, 0x35)
    for i in range(7, 300):
        assert bits[i] == bits[i - 7] ^ bits[i - 6]


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        transmitter.prbs7(10, seed)


def test_levels_and_sign():
    common_mode = 1.1
    text_p, text_n = transmitter.pwl_sides([1] * 4 + [0] * 4, common_mode)
    times_p, p = parse_pwl(text_p)
    times_n, n = parse_pwl(text_n)
    assert np.array_equal(times_p, times_n)
    ui, start = transmitter.UI, transmitter.START

    # sample mid-bit in the last one and the last zero
    one = start + 3.5 * ui
    zero = start + 7.5 * ui
    assert np.interp(one, times_p, p) == pytest.approx(common_mode + 0.4, abs=1e-6)
    assert np.interp(one, times_n, n) == pytest.approx(common_mode - 0.4, abs=1e-6)
    assert np.interp(zero, times_p, p) == pytest.approx(common_mode - 0.4, abs=1e-6)
    assert np.interp(zero, times_n, n) == pytest.approx(common_mode + 0.4, abs=1e-6)

    # open-circuit swing is 1.6 Vppd, so 0.8 Vppd into a matched load
    differential = p - n
    assert differential.max() - differential.min() == pytest.approx(1.6, abs=1e-6)


def test_edge_is_80ps_20_to_80():
    text_p, text_n = transmitter.pwl_sides([0, 0, 1, 1, 0, 0], 0.9)
    times, p = parse_pwl(text_p)
    _, n = parse_pwl(text_n)
    differential = p - n
    ui, start = transmitter.UI, transmitter.START

    # rising edge into bit 2, falling edge into bit 4
    rise_window = (times >= start + 2 * ui) & (times <= start + 3 * ui)
    fall_window = (times >= start + 4 * ui) & (times <= start + 5 * ui)
    rise = edge_20_80(times[rise_window], differential[rise_window], -0.8, 0.8)
    fall = edge_20_80(times[fall_window], differential[fall_window], 0.8, -0.8)
    print(f"rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps")
    assert rise == pytest.approx(80e-12, abs=5e-12)
    assert fall == pytest.approx(80e-12, abs=5e-12)


def test_edge_midpoint_follows_bit_boundary():
    times, differential = transmitter.differential_waveform([0, 1])
    crossing = np.interp(0.0, differential[3:], times[3:])
    expected = transmitter.START + transmitter.UI + transmitter.edge_duration() / 2
    assert crossing == pytest.approx(expected, abs=1e-12)


def test_zero_differential_before_start():
    start = 2e-9
    text_p, text_n = transmitter.pwl_sides(transmitter.prbs7(50), 1.25, start=start)
    times, p = parse_pwl(text_p)
    _, n = parse_pwl(text_n)
    before = times <= start
    assert before.sum() >= 2
    assert np.all(p[before] == pytest.approx(1.25))
    assert np.all(n[before] == pytest.approx(1.25))
    assert np.all(np.diff(times) > 0)


def test_rejects_bad_bits_and_long_edges():
    with pytest.raises(ValueError):
        transmitter.pwl_sides([0, 1, 2], 1.0)
    with pytest.raises(ValueError):
        transmitter.pwl_sides([0, 1], 1.0, rise_20_80=300e-12)
