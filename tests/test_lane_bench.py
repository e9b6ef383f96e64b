"""Lane bench helper tests"""
import numpy as np
import pytest

from lane import bench, codes, measure

CLOCK = bench.CLOCK


def test_interpolate_phases_linear_with_wrap():
    measured = [0, 8, 16, 24, 32, 40, 48, 56]
    phases = [(100e-12 + code * CLOCK / 64) % CLOCK for code in measured]
    table = bench.interpolate_phases(measured, phases)
    expected = np.mod(100e-12 + np.arange(64) * CLOCK / 64, CLOCK)
    assert table == pytest.approx(expected, abs=1e-15)


def test_interpolate_phases_refuses_backward_steps():
    measured = [0, 8, 16, 24, 32, 40, 48, 56]
    phases = [(code * CLOCK / 64) % CLOCK for code in measured]
    phases[3], phases[4] = phases[4], phases[3]
    with pytest.raises(measure.MeasureError):
        bench.interpolate_phases(measured, phases)


def test_choose_tap_picks_taller_eye_in_either_order():
    grid = np.arange(0, 10e-9, 1e-12)
    clean = np.exp(-(((grid - 2e-9) / 150e-12) ** 2))
    tailed = clean + 0.4 * np.exp(-(((grid - 2e-9 - bench.UI) / 150e-12) ** 2))
    for responses in ({3: tailed, 9: clean}, {9: clean, 3: tailed}):
        tap, phase, eye = bench.choose_tap(grid, responses)
        assert tap == 9
        assert phase == pytest.approx(2e-9, abs=3e-12)
        assert eye == pytest.approx(2.0, rel=1e-3)


def test_nearest_code_even_or_odd_bit():
    table = np.mod(100e-12 + np.arange(64) * CLOCK / 64, CLOCK)
    # 2 ns is 750 ps into a period; 125 ps also samples the same grid of bits, one UI on
    code = bench.nearest_code(table, 2e-9)
    assert code in (int(round((750e-12 - 100e-12) / (CLOCK / 64))), int(round((125e-12 - 100e-12) / (CLOCK / 64))))
    assert bench.nearest_code(table, 100e-12) == 0
    assert bench.nearest_code(table, 100e-12 + 5 * CLOCK / 64) == 5


def test_gray_and_trim_words():
    assert [codes.gray(v) for v in (0, 1, 2, 31, 32, 63)] == [0, 1, 3, 16, 48, 32]
    for value in range(64):
        assert bin(codes.gray(value) ^ codes.gray((value + 1) % 64)).count("1") == 1
    assert codes.trim_word(5) == [0, 0, 0, 0, 1, 0, 1]
    assert codes.trim_word(-5) == [1, 0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        codes.trim_word(64)


def test_lane_pins_place_bits_msb_first():
    codeset = {"tap": 19, "delay": 7, "degen": 0, "band": 2, "phase": 5,
               "trim": {"d0": -3, "d1": 0, "e0": 1, "e1": 0}}
    pins = {pin: level for group in bench.lane_pins(codeset).values() for pin, level in group}
    assert [pins[f"tap{i}"] for i in range(4, -1, -1)] == [1, 0, 0, 1, 1]
    assert [pins[f"delay{i}"] for i in range(3, -1, -1)] == [0, 1, 1, 1]
    assert [pins[f"band{i}"] for i in (1, 0)] == [1, 0]
    gray5, gray21 = codes.gray(5), codes.gray(21)
    assert [pins[f"dcode{i}"] for i in range(5, -1, -1)] == [(gray5 >> i) & 1 for i in range(5, -1, -1)]
    assert [pins[f"ecode{i}"] for i in range(5, -1, -1)] == [(gray21 >> i) & 1 for i in range(5, -1, -1)]
    assert pins["d0trim6"] == 1 and pins["d0trim1"] == 1 and pins["d0trim0"] == 1
    assert pins["cal"] == 0


def test_best_shift_finds_latency():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0]
    index = np.arange(6, 18)
    values = np.array([0.1 if bits[i - 3] else -0.1 for i in index])
    assert bench.best_shift(values, bits, index) == (3, 0)
