"""Channel check tests."""

import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import channel_check  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UI = 625e-12


def ramp_response(t, tau, rise):
    t = np.maximum(t, 0.0)
    return (t - tau * (1 - np.exp(-t / tau))) / rise


def rc_pulse(t, tau, start, rise, width):
    return (ramp_response(t - start, tau, rise) - ramp_response(t - start - rise, tau, rise)
            - ramp_response(t - start - width, tau, rise)
            + ramp_response(t - start - width - rise, tau, rise))


def trapezoid(start, rise, width):
    return (np.array([0.0, start, start + rise, start + width, start + width + rise]),
            np.array([0.0, 0.0, 1.0, 1.0, 0.0]))


def rc_case(cutoff=500e6, gain=1.0):
    frequency = np.arange(1, 2001) * 10e6
    transfer = gain / (1 + 1j * frequency / cutoff)
    start, rise = 1e-9, 100e-12
    times, values = trapezoid(start, rise, UI)
    fft_time, fft_pulse = channel_check.pulse_from_ac(frequency, transfer, times, values, gain)
    exact_time = np.arange(0, 10e-9, 1e-12)
    exact = rc_pulse(exact_time, 1 / (2 * np.pi * cutoff), start, rise, UI)
    return exact_time, exact, fft_time, fft_pulse


def test_fft_pulse_matches_rc_closed_form():
    exact_time, exact, fft_time, fft_pulse = rc_case()
    result = channel_check.compare_pulses(exact_time, exact, fft_time, fft_pulse, UI)
    print(result)
    # where the fall begins, y = 1 - (tau / rise) exp(-UI / tau) (exp(rise / tau) - 1) = 0.835
    assert np.interp(1e-9 + UI, exact_time, exact) == pytest.approx(0.835, abs=0.002)
    assert result["peak_error"] < 0.005
    assert result["cursor_error"] < 0.005
    assert abs(result["peak_time_error"]) < 5e-12


def test_fft_pulse_catches_double_gain():
    exact_time, exact, fft_time, fft_pulse = rc_case(gain=2.0)
    result = channel_check.compare_pulses(exact_time, exact, fft_time, fft_pulse, UI)
    assert result["peak_error"] == pytest.approx(1.0, abs=0.01)


def test_fft_pulse_catches_wrong_sign_and_shift():
    exact_time, exact, fft_time, fft_pulse = rc_case()
    result = channel_check.compare_pulses(exact_time, exact, fft_time, -fft_pulse, UI)
    assert result["cursor_error"] > 1.9
    result = channel_check.compare_pulses(exact_time, exact, fft_time - UI, fft_pulse, UI)
    assert result["cursor_error"] > 0.3


def bumped(time, pulse, peak_time, cursor, size):
    return pulse + size * np.exp(-(((time - peak_time - cursor * UI) / 50e-12) ** 2))


@pytest.mark.parametrize("small, large", [(1, 3), (3, 1)])
def test_compare_reports_worst_cursor(small, large):
    time = np.arange(0, 12e-9, 1e-12)
    reference = np.exp(-(((time - 3e-9) / 300e-12) ** 2))
    test = bumped(time, reference, 3e-9, small, 0.02)
    test = bumped(time, test, 3e-9, large, 0.05)
    result = channel_check.compare_pulses(time, reference, time, test, UI)
    assert result["worst_cursor"] == large
    assert result["cursor_error"] == pytest.approx(0.05, abs=1e-3)


def test_compare_rejects_short_waveform():
    time = np.arange(0, 3e-9, 1e-12)
    reference = np.exp(-(((time - 2e-9) / 300e-12) ** 2))
    with pytest.raises(ValueError):
        channel_check.compare_pulses(time, reference, time, reference, UI)


def test_pulse_from_ac_rejects_uneven_grid():
    frequency = np.array([10e6, 20e6, 35e6, 40e6])
    with pytest.raises(ValueError):
        channel_check.pulse_from_ac(frequency, np.ones(4), *trapezoid(1e-9, 1e-10, UI), 1.0)


@pytest.mark.parametrize("delay", [0.4e-9, 1.3e-9])
def test_group_delay_of_pure_delay(delay):
    frequency = np.arange(1, 501) * 10e6
    transfer = 0.2 * np.exp(-2j * np.pi * frequency * delay)
    assert channel_check.group_delay(frequency, transfer, 800e6) == pytest.approx(delay, rel=1e-6)


def test_read_ac_good_case():
    frequency, sdd21 = channel_check.read_ac(os.path.join(CASES, "channel_ac_good.txt"))
    assert len(frequency) == 5
    assert frequency[0] == pytest.approx(10e6)
    assert sdd21[0] == pytest.approx(0.907507434 - 0.171168334j)
    assert channel_check.sdd21_db(frequency, sdd21, 10e6) == pytest.approx(-0.691, abs=0.001)
    with pytest.raises(ValueError):
        channel_check.sdd21_db(frequency, sdd21, 800e6)


def test_read_ac_garbled_case():
    with pytest.raises(ValueError):
        channel_check.read_ac(os.path.join(CASES, "channel_ac_garbled.txt"))


def test_read_tran_truncated_case():
    with pytest.raises(ValueError):
        channel_check.read_tran(os.path.join(CASES, "channel_tran_truncated.txt"))


def test_read_wrong_header_and_missing_file(tmp_path):
    with pytest.raises(ValueError):
        channel_check.read_tran(os.path.join(CASES, "channel_ac_good.txt"))
    with pytest.raises(FileNotFoundError):
        channel_check.read_ac(str(tmp_path / "absent.txt"))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        channel_check.read_ac(str(empty))


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


@needs_ngspice
def test_failed_simulation_raises(tmp_path):
    deck = "broken deck\nR1 a 0 {undefined_parameter}\n.end\n"
    with pytest.raises((RuntimeError, FileNotFoundError)):
        path = channel_check.run_ngspice(deck, "broken", str(tmp_path), "out.txt")
        channel_check.read_tran(path)


@needs_ngspice
def test_channel_meets_loss_and_pulse_check(tmp_path, capsys):
    plot = tmp_path / "loss.png"
    status = channel_check.main([str(tmp_path / "run"), "--plot", str(plot)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    line = next(row for row in output.splitlines() if row.startswith("sdd21_800mhz_db"))
    assert abs(float(line.split("=")[1]) + 14.0) <= 0.3
    assert 0 < plot.stat().st_size < 60_000


@needs_ngspice
def test_channel_check_fails_on_loss_miss(tmp_path, monkeypatch):
    with open(channel_check.CHANNEL_DECK) as handle:
        deck = handle.read()
    assert "rskin=0.336" in deck
    lossy = tmp_path / "lossy_channel.sp"
    lossy.write_text(deck.replace("rskin=0.336", "rskin=0.4"))
    monkeypatch.setattr(channel_check, "CHANNEL_DECK", str(lossy))
    status = channel_check.main([str(tmp_path / "run"), "--plot", str(tmp_path / "loss.png")])
    assert status == 1
