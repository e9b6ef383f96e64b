"""Tests of the lane training helpers"""
from types import SimpleNamespace

import pytest

from lane import training


def test_word_value_puts_the_first_bit_lowest():
    assert training.word_value([1] + [0] * 15) == 0x0001
    assert training.word_value([0] * 15 + [1]) == 0x8000
    assert training.word_value([1, 1] + [0] * 14) == 3


def test_word_value_refuses_a_short_word():
    with pytest.raises(training.TrainingError):
        training.word_value([1] * 15)


def test_transistor_words_keeps_whole_words_in_order():
    received = [1] + [0] * 15 + [0] * 15 + [1] + [1, 0, 1]
    edges = [0] * 16 + [1] + [0] * 15 + [0, 0, 0]
    data, edge = training.transistor_words(received, edges)
    assert data == [0x0001, 0x8000]
    assert edge == [0x0000, 0x0001]


def test_transistor_words_refuses_too_few_bits():
    with pytest.raises(training.TrainingError):
        training.transistor_words([1] * 10, [1] * 10)
    with pytest.raises(training.TrainingError):
        training.transistor_words([1] * 32, [1] * 20)


def test_balance_sign_and_size():
    assert training.balance(3, 1) == pytest.approx(0.5)
    assert training.balance(1, 3) == pytest.approx(-0.5)
    assert training.balance(0, 0) is None


def test_trained_codes_from_a_done_training():
    result = SimpleNamespace(done=True, outcome="trained", fail_name="NONE", tap=12, data_code=40,
                             trims={"d0": -3, "d1": 2, "e0": 0, "e1": 5}, gain=37)
    codes = training.trained_codes(result, {"delay": 7, "degen": 0, "band": 2})
    assert codes["tap"] == 12 and codes["phase"] == 40 and codes["trim"]["d0"] == -3
    assert codes["delay"] == 7 and codes["band"] == 2 and codes["gain"] == 37
    assert "edge 56" in training.describe(codes) and "gain 37" in training.describe(codes)


def test_trained_codes_refuses_a_failed_training():
    result = SimpleNamespace(done=False, outcome="failed", fail_name="TAP_UNREACHABLE")
    with pytest.raises(training.TrainingError):
        training.trained_codes(result, {"delay": 7, "degen": 0, "band": 2})
