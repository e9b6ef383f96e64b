"""Analytic lane tests"""
from pathlib import Path

import numpy as np
import pytest

from benches import transmitter
from model import analytic, peak_distortion as pda

UI = analytic.UI

# boost at 800 MHz by tap code, equalizer bench at tt, delay code 7 (equalizer_sweep.txt)
MEASURED_BOOST_DB = [
    0.6709, 2.0295, 3.1249, 4.0899, 5.0247, 5.8730, 6.7010, 7.4832, 8.2884, 9.0275, 9.7660,
    10.4785, 11.2102, 11.9079, 12.6156, 13.3086, 14.0571, 14.7550, 15.4726, 16.1852, 16.9373,
    17.6756, 18.4459, 19.2229, 20.0732, 20.9072, 21.7942, 22.7083, 23.7126, 24.7445, 25.8765,
    27.0859,
]


@pytest.fixture(scope="module")
def nominal():
    return analytic.analytic_lane()


def test_terminated_transfer_known_two_ports():
    frequency = np.array([1e9])
    through = analytic.series_matrix(np.array([0.0 + 0j]))
    assert analytic.terminated_transfer(through)[0] == pytest.approx(0.5)
    series = analytic.series_matrix(np.array([100.0 + 0j]))
    assert analytic.terminated_transfer(series)[0] == pytest.approx(50 / 200)
    quarter_wave = analytic.line_matrix(frequency, 0.25e-9, 50.0)
    assert analytic.terminated_transfer(quarter_wave)[0] == pytest.approx(-0.5j, abs=1e-12)


def test_channel_dc_gain_is_the_ladder_resistance():
    expected = 2 * 50 / (50 + 16 * analytic.RDC + 50)
    assert 10 ** (analytic.sdd21_db([0.0])[0] / 20) == pytest.approx(expected, rel=1e-6)


def test_sdd21_at_800_mhz_matches_the_channel_deck():
    loss = analytic.sdd21_db([800e6])[0]
    print(f"analytic SDD21 at 800 MHz: {loss:.2f} dB")
    assert loss == pytest.approx(-14.0, abs=0.3)
    assert analytic.sdd21_db([400e6])[0] > loss > analytic.sdd21_db([1.6e9])[0]


def test_ladder_matches_the_channel_deck_ac_sweep():
    # ngspice's SDD21 of the channel deck at 10 to 50 MHz, kept as a test case of the channel check
    data = np.loadtxt(Path(__file__).parent / "cases" / "channel_ac_good.txt", skiprows=1)
    frequency, deck = data[:, 0], data[:, 1] + 1j * data[:, 2]
    model = 2 * analytic.channel_transfer(frequency)
    assert np.abs(model) == pytest.approx(np.abs(deck), rel=1e-4)
    # the model leaves out the coupling capacitors, whose lead is 1.6 mrad at 10 MHz
    lead = 1 / (2 * np.pi * frequency * 100e-9 * 100)
    assert np.angle(model) + lead == pytest.approx(np.angle(deck), abs=3e-4)


def test_longer_route_loses_more():
    assert analytic.sdd21_db([800e6], analytic.LONG_ROUTE_SECTIONS)[0] < -30.0


def test_tap_table_gives_the_measured_boost():
    reference = analytic.boost_db(0.0)
    for code, measured in enumerate(MEASURED_BOOST_DB):
        boost = analytic.boost_db(analytic.TAP_RATIO[code]) - reference
        assert boost == pytest.approx(measured - MEASURED_BOOST_DB[0], abs=0.02), code
    assert np.all(np.diff(analytic.TAP_RATIO) > 0)


def test_equaliser_is_main_less_delayed_tap():
    frequency = np.array([0.0, 1 / (2 * analytic.TAP_DELAY)])
    transfer = analytic.equaliser_transfer(frequency, 0.5, gain=1.0, pole=1e15)
    assert transfer[0] == pytest.approx(0.5)
    assert transfer[1] == pytest.approx(1.5)


def test_pulse_settles_to_the_dc_level(nominal):
    time, pulse = nominal.pulses[0]
    level = pda.settled_level(time, pulse, 2e-9, UI)
    half_sdd21 = 50 / (100 + 16 * analytic.RDC)
    assert level == pytest.approx(transmitter.SWING_OPEN_CIRCUIT / 2 * half_sdd21 * analytic.MAIN_GAIN, rel=0.01)
    time, pulse = nominal.pulses[31]
    level = pda.settled_level(time, pulse, 2e-9, UI)
    assert level == pytest.approx(0.8 * half_sdd21 * analytic.MAIN_GAIN * (1 - analytic.TAP_RATIO[31]), rel=0.02)


def test_pulse_arrives_after_the_route_delay():
    time, pulse = analytic.channel_pulse()
    peak = pulse.max()
    assert np.all(np.abs(pulse[time < 0.8e-9]) < 0.01 * peak)
    assert 1.2e-9 < time[np.argmax(pulse)] < 2.5e-9


def test_eye_at_middle_and_best_codes(nominal):
    eyes = {}
    for code in (8, 12, 16, 24):
        time, pulse = nominal.pulses[code]
        eyes[code] = pda.eye_centre(time, pulse, UI)[1]
        print(f"tap {code}: peak-distortion eye {eyes[code] * 1e3:.1f} mV")
    assert eyes[16] > 0.12
    assert eyes[12] > eyes[8] and eyes[12] > eyes[24]


def test_longer_route_opens_no_eye_at_any_code():
    lane = analytic.analytic_lane(sections=analytic.LONG_ROUTE_SECTIONS)
    tallest = max(pda.eye_centre(*lane.pulses[code], UI)[1] for code in range(32))
    print(f"longer route: tallest peak-distortion eye {tallest * 1e3:.1f} mV")
    assert tallest < 0.020


def tallest_prbs7_eye(time, pulse):
    symbols = 2 * np.array(transmitter.prbs7(127)) - 1
    peak = time[np.argmax(pulse)]
    return max(pda.pattern_eye(time, pulse, peak + shift, UI, symbols) for shift in np.arange(-UI / 2, UI / 2, 5e-12))


def test_prbs7_eye_nominal_and_longer_route(nominal):
    middle = tallest_prbs7_eye(*nominal.pulses[16])
    print(f"nominal route, tap 16: PRBS7 eye {middle * 1e3:.1f} mV")
    assert middle > 0.15
    lane = analytic.analytic_lane(sections=analytic.LONG_ROUTE_SECTIONS)
    eyes = [tallest_prbs7_eye(*lane.pulses[code]) for code in range(0, 32)]
    print(f"longer route: tallest PRBS7 eye {max(eyes) * 1e3:.1f} mV at tap {int(np.argmax(eyes))}")
    assert max(eyes) < 0.020


def test_offsets_and_phase_table():
    lane = analytic.analytic_lane(eq_offset_v=0.020, slicer_offset_v={"d1": 4e-3})
    assert lane.eq_offset_v[0] == pytest.approx(0.020)
    assert lane.eq_offset_v[31] == pytest.approx(0.020 * (1 + analytic.TAP_RATIO[31]))
    assert lane.slicer_offset_v == {"d0": 0.0, "d1": 4e-3, "e0": 0.0, "e1": 0.0}
    assert lane.phase_table_s[0] == pytest.approx(analytic.PHASE_DELAY)
    assert np.allclose(np.diff(lane.phase_table_s)[:40], analytic.CLOCK / 64)


def test_refuses_a_bad_tap_table_or_route():
    with pytest.raises(ValueError):
        analytic.analytic_lane(tap_ratio=np.zeros(31))
    with pytest.raises(ValueError):
        analytic.analytic_lane(sections=0)
