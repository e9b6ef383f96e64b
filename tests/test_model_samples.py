"""Sample source tests"""
import dataclasses
import time as clock

import numpy as np
import pytest

from benches import transmitter
from model import analytic, lock
from model import peak_distortion as pda
from model import lane as lanemodel
from model import samples

UI = lanemodel.UI
AMPLITUDE = 0.1
BITS = transmitter.prbs7(127)


def ideal_lane(noise=0.0, eq_offset=None, slicer_offset=None, table=None, latency=2):
    """Trapezoid pulse: flat over the bit, so mid-bit samples see no ISI and edge samples
    between equal bits see the full level."""
    time = np.arange(0, 25 * UI, 0.5e-12)
    pulse = np.interp(time, [0, 0.2 * UI, UI, 1.2 * UI], [0, AMPLITUDE, AMPLITUDE, 0])
    return lanemodel.LaneModel(
        pulses={code: (time, pulse) for code in range(32)},
        eq_offset_v=np.zeros(32) if eq_offset is None else eq_offset,
        slicer_offset_v=slicer_offset or {name: 0.0 for name in lanemodel.SLICERS},
        trim_step_v=2e-3,
        phase_table_s=lanemodel.even_phase_table(UI / 2) if table is None else table,
        noise_rms_v=noise,
        latency_words=latency,
    )


def codes(cal=0, tap=16, trims=(0, 0, 0, 0), data=0, edge=None, calstep=0, calneg=0, gain=32):
    return [cal, tap, 7, 0, *trims, data, (data + 16) % 64 if edge is None else edge, 2, calstep, calneg, gain]


def bits_of(word):
    return [(word >> i) & 1 for i in range(16)]


def test_returns_the_sent_bits_in_order():
    source = samples.SampleSource(ideal_lane(), BITS)
    for call in range(20):
        data_word, edge_word = source.word(codes())
        sent = [BITS[(16 * call + i) % 127] for i in range(16)]
        assert bits_of(data_word) == sent, call
        following = sent[1:] + [BITS[(16 * call + 16) % 127]]
        for i, bit in enumerate(bits_of(edge_word)):
            if sent[i] == following[i]:
                assert bit == sent[i], (call, i)


def test_polarity_follows_the_symbol():
    source = samples.SampleSource(ideal_lane(), "ones")
    assert source.word(codes()) == (0xFFFF, 0xFFFF)
    source = samples.SampleSource(ideal_lane(), "zeros")
    assert source.word(codes()) == (0x0000, 0x0000)
    source = samples.SampleSource(ideal_lane(), "1010")
    assert source.word(codes())[0] == 0x5555


def test_codes_take_effect_two_words_later():
    source = samples.SampleSource(ideal_lane(), "ones")
    results = []
    for call in range(10):
        raised = call >= 4
        results.append(source.word(codes(trims=(60, 0, 0, 0) if raised else (0, 0, 0, 0)))[0])
    assert results[:6] == [0xFFFF] * 6
    assert results[6:] == [0xAAAA] * 4


def test_latency_is_a_parameter():
    source = samples.SampleSource(ideal_lane(), "ones", latency_words=3)
    results = [source.word(codes(cal=int(call >= 2)))[0] for call in range(8)]
    assert results == [0xFFFF] * 5 + [0x0000] * 3


def test_latency_follows_the_lane_unless_given():
    source = samples.SampleSource(ideal_lane(latency=3), "ones")
    assert source.latency_words == 3
    results = [source.word(codes(cal=int(call >= 2)))[0] for call in range(8)]
    assert results == [0xFFFF] * 5 + [0x0000] * 3
    assert samples.SampleSource(ideal_lane(latency=3), "ones", latency_words=1).latency_words == 1


def test_positive_trim_raises_the_threshold():
    offsets = np.full(32, 0.010)
    source = samples.SampleSource(ideal_lane(eq_offset=offsets), "none")
    assert source.word(codes(cal=1)) == (0xFFFF, 0xFFFF)
    source = samples.SampleSource(ideal_lane(eq_offset=offsets), "none")
    assert source.word(codes(cal=1, trims=(6, 6, 6, 6))) == (0x0000, 0x0000)
    source = samples.SampleSource(ideal_lane(eq_offset=-offsets), "none")
    assert source.word(codes(cal=1, trims=(-6, 4, -6, 4))) == (0x5555, 0x5555)


def test_slicer_offsets_are_per_slicer():
    offsets = {"d0": 0.02, "d1": -0.02, "e0": -0.02, "e1": 0.02}
    source = samples.SampleSource(ideal_lane(slicer_offset=offsets), "none")
    assert source.word(codes()) == (0xAAAA, 0x5555)


def test_cal_gives_the_offset_at_the_tap_code():
    offsets = np.where(np.arange(32) < 16, 0.01, -0.01)
    source = samples.SampleSource(ideal_lane(eq_offset=offsets), "ones")
    assert source.word(codes(cal=1, tap=3)) == (0xFFFF, 0xFFFF)
    source = samples.SampleSource(ideal_lane(eq_offset=offsets), "ones")
    assert source.word(codes(cal=1, tap=20)) == (0x0000, 0x0000)
    source = samples.SampleSource(ideal_lane(eq_offset=offsets), "ones")
    assert source.word(codes(cal=0, tap=20)) == (0xFFFF, 0xFFFF)


def test_noise_is_seeded_with_its_rms():
    def ones_fraction(trim, seed=5):
        source = samples.SampleSource(ideal_lane(noise=5e-3), "none", seed=seed)
        words = [source.word(codes(cal=1, trims=(trim,) * 4)) for _ in range(400)]
        return sum(bin(data).count("1") + bin(edge).count("1") for data, edge in words) / (400 * 32)

    assert ones_fraction(0) == pytest.approx(0.5, abs=0.02)
    # 2.5 trim steps would be one sigma; 3 steps is 1.2 sigma
    assert ones_fraction(3) == pytest.approx(0.1151, abs=0.012)
    assert ones_fraction(-3) == pytest.approx(1 - 0.1151, abs=0.012)
    first = samples.SampleSource(ideal_lane(noise=5e-3), "none", seed=9)
    again = samples.SampleSource(ideal_lane(noise=5e-3), "none", seed=9)
    other = samples.SampleSource(ideal_lane(noise=5e-3), "none", seed=10)
    a = [first.word(codes(cal=1)) for _ in range(5)]
    assert a == [again.word(codes(cal=1)) for _ in range(5)]
    assert a != [other.word(codes(cal=1)) for _ in range(5)]


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_frequency_offset_moves_the_phase_each_bit(ppm):
    source = samples.SampleSource(ideal_lane(), BITS, ppm=ppm)
    words = 300
    for _ in range(words):
        source.word(codes())
    phases = np.unwrap(np.array(source.phases_ui) * 2 * np.pi) / (2 * np.pi)
    assert phases[-1] - phases[0] == pytest.approx(ppm * 1e-6 * 16 * (words - 1), rel=1e-6)
    assert np.diff(phases) == pytest.approx(np.full(words - 1, ppm * 1e-6 * 16), rel=1e-6)


def test_phase_code_moves_the_sampling_phase_through_the_wrap():
    source = samples.SampleSource(ideal_lane(), BITS)
    for step in range(80):
        source.word(codes(data=(56 + step) % 64))
    steps = np.diff(np.unwrap(np.array(source.phases_ui) * 2 * np.pi)) / (2 * np.pi)
    assert steps[2:] == pytest.approx(np.full(len(steps) - 2, 1 / 32), abs=1e-9)
    assert steps[:2] == pytest.approx([0.0, 0.0], abs=1e-12)


def test_phase_readout_matches_the_lock_trace():
    rng = np.random.default_rng(4)
    trace = np.mod(np.cumsum(rng.integers(-1, 2, 500)) + 40, 64)
    for latency in (1, 2, 4):
        lane = ideal_lane(latency=latency)
        source = samples.SampleSource(lane, BITS, ppm=-150.0, start_phase_s=0.3 * UI)
        for code in trace:
            source.word(codes(data=int(code)))
        replayed = lock.sampling_phases(trace, lane.phase_table_s, UI, ppm=-150.0, start_phase_s=0.3 * UI,
                                        latency_words=lane.latency_words)
        assert np.allclose(replayed, source.phases_ui, atol=1e-9)


def test_runs_on_a_phase_table_that_does_not_rise():
    table = lanemodel.even_phase_table(UI / 2)
    table[16:32] = np.mod(table[16:32] + lanemodel.CLOCK / 2, lanemodel.CLOCK)
    source = samples.SampleSource(ideal_lane(table=table), BITS)
    for code in range(64):
        source.word(codes(data=code))
    assert len(source.phases_ui) == 64


def test_refuses_garbled_codes_and_patterns():
    source = samples.SampleSource(ideal_lane(), BITS)
    with pytest.raises(ValueError, match="codes"):
        source.word(codes()[:10])
    with pytest.raises(ValueError, match="tap"):
        source.word(codes(tap=32))
    with pytest.raises(ValueError, match="trim_d1"):
        source.word(codes(trims=(0, 64, 0, 0)))
    with pytest.raises(ValueError, match="data_code"):
        source.word(codes(data=-1))
    with pytest.raises(ValueError, match="pattern"):
        samples.SampleSource(ideal_lane(), "prbs9")
    with pytest.raises(ValueError):
        samples.SampleSource(ideal_lane(), [0, 1, 2])
    with pytest.raises(ValueError):
        samples.SampleSource(ideal_lane(), BITS, latency_words=0)
    with pytest.raises(TypeError):
        samples.SampleSource({"pulses": {}}, BITS)


def test_analytic_lane_decides_prbs7_at_the_eye_centre():
    lane = analytic.analytic_lane(noise_rms_v=0.0)
    source = samples.SampleSource(lane, "prbs7")
    # put data sample n of code 0 on the main cursor of bit n at tap 12
    centre, _ = pda.eye_centre(*lane.pulses[12], UI)
    source.start_phase_s = centre - lane.phase_table_s[0]
    received = []
    for _ in range(40):
        received += bits_of(source.word(codes(tap=12))[0])
    assert received == [BITS[k % 127] for k in range(len(received))]


def test_cost_per_word():
    lane = analytic.analytic_lane()
    source = samples.SampleSource(lane, "prbs7", ppm=200.0, seed=2)
    words = 5000
    began = clock.perf_counter()
    for word in range(words):
        data = (word // 8) % 64
        source.word(codes(tap=16, data=data))
    cost = (clock.perf_counter() - began) / words
    print(f"sample source: {cost * 1e6:.1f} us a word over {words} words")
    assert len(source.phases_ui) == words


def test_a_long_pattern_gives_the_same_samples():
    rng = np.random.default_rng(3)
    long_bits = list(rng.integers(0, 2, samples.LEVEL_TABLE_PERIOD + 1))
    lane = analytic.analytic_lane(noise_rms_v=0.0)
    summed = samples.SampleSource(lane, long_bits, ppm=100.0)
    tabled = samples.SampleSource(lane, long_bits[:samples.LEVEL_TABLE_PERIOD], ppm=100.0)
    for word in range(100):
        code = samples.check_codes(codes(tap=10, data=(word // 3) % 64))
        first, second = summed.voltages(code), tabled.voltages(code)
        # compare once the windows no longer reach back past the first bit
        if word >= 6:
            assert np.allclose(first, second, atol=1e-12), word


def test_samples_take_each_path_through_its_map():
    print("a tap path of half the main pulse, one UI later, held to half: samples are those of main - tap/4")
    time = np.arange(0, 25 * UI, 0.5e-12)
    main = np.interp(time, [0, 0.2 * UI, UI, 1.2 * UI], [0, AMPLITUDE, AMPLITUDE, 0])
    tap = -0.5 * np.interp(time - UI, [0, 0.2 * UI, UI, 1.2 * UI], [0, AMPLITUDE, AMPLITUDE, 0])
    span = np.array([-1.0, 1.0])
    common = dict(eq_offset_v=np.zeros(32), slicer_offset_v={name: 0.0 for name in lanemodel.SLICERS},
                  trim_step_v=2e-3, phase_table_s=lanemodel.even_phase_table(UI / 2), noise_rms_v=0.0)
    mapped = lanemodel.LaneModel(pulses={code: (time, main + (tap if code else 0 * tap)) for code in range(32)},
                                 paths={"main": (span, span), "tap": {code: (span, 0.5 * span) for code in range(1, 32)}},
                                 **common)
    reference = lanemodel.LaneModel(pulses={code: (time, main + (0.5 * tap if code else 0 * tap)) for code in range(32)},
                                    **common)
    for pattern in ("prbs7", list(transmitter.prbs7(3000))):
        got = samples.SampleSource(mapped, pattern, 0.0, 0.0, seed=3)
        want = samples.SampleSource(reference, pattern, 0.0, 0.0, seed=3)
        for _ in range(4):
            assert got.voltages(codes(tap=12)) == pytest.approx(want.voltages(codes(tap=12)), abs=1e-12)


def test_samples_with_delayed_transitions_follow_the_lane_response():
    print("a lane that delays its transitions by 5 to 25 ps by run: samples equal its response on repeated PRBS7")
    base = ideal_lane()
    time, pulse = base.pulses[0]
    smooth = np.interp(time, [0, 0.4 * UI, UI, 1.4 * UI], [0, AMPLITUDE, AMPLITUDE, 0])
    lane = lanemodel.LaneModel(pulses={code: (time, smooth) for code in range(32)}, eq_offset_v=np.zeros(32),
                               slicer_offset_v={name: 0.0 for name in lanemodel.SLICERS}, trim_step_v=2e-3,
                               phase_table_s=lanemodel.even_phase_table(UI / 2), noise_rms_v=0.0,
                               transition_delays_s=np.array([5e-12, 10e-12, 15e-12, 20e-12, 25e-12]))
    source = samples.SampleSource(lane, "prbs7", 0.0, 0.0, seed=3)
    symbols = np.tile(2.0 * np.array(BITS) - 1.0, 6)
    launches = UI * np.arange(symbols.size)
    for word in range(40):
        values = source.voltages(codes(tap=5, data=8))
        if word < 30:
            continue
        first = word * 16 * UI + lane.phase_table_s[8]
        data = first + UI * np.arange(16)
        edge = data + (lane.phase_table_s[24] - lane.phase_table_s[8])
        want = lane.response(5, launches, symbols, np.concatenate([data, edge]))
        assert values == pytest.approx(want, abs=2e-4)
    undelayed = samples.SampleSource(ideal_lane(), "prbs7", 0.0, 0.0, seed=3)
    assert source.slope_tables is not None and undelayed.slope_tables is None


def stepped_lane(step_v=0.010, noise=0.0, pulses=None):
    """The ideal lane with a cal step of step_v at tap code 0 and step_v (1 - 0.01 g) at tap code 31."""
    lane = ideal_lane(noise=noise)
    codes = np.arange(64)
    return dataclasses.replace(lane, pulses=pulses or lane.pulses,
                               cal_step_v={0: np.full(64, step_v), 31: step_v * (1 - 0.01 * codes)})


def test_cal_step_adds_the_step_with_its_sign():
    source = samples.SampleSource(stepped_lane(), "ones")
    assert source.word(codes(cal=1, tap=0, calstep=1)) == (0xFFFF, 0xFFFF)
    source = samples.SampleSource(stepped_lane(), "ones")
    assert source.word(codes(cal=1, tap=0, calstep=1, calneg=1)) == (0x0000, 0x0000)
    # 10 mV against trims of 4 and 6 steps of 2 mV
    source = samples.SampleSource(stepped_lane(), "ones")
    assert source.word(codes(cal=1, tap=0, calstep=1, trims=(4, 6, 4, 6))) == (0x5555, 0x5555)
    source = samples.SampleSource(stepped_lane(), "ones")
    assert source.word(codes(cal=1, tap=0, calstep=1, calneg=1, trims=(-4, -6, -4, -6))) == (0xAAAA, 0xAAAA)


def test_cal_step_levels_at_tap_31():
    source = samples.SampleSource(stepped_lane(), "none")
    levels = source.voltages(samples.check_codes(codes(cal=1, tap=31, calstep=1, gain=40)))
    assert levels == pytest.approx(np.full(32, 0.010 * 0.6))
    levels = source.voltages(samples.check_codes(codes(cal=1, tap=31, calstep=1, calneg=1, gain=40)))
    assert levels == pytest.approx(np.full(32, -0.010 * 0.6))
    levels = source.voltages(samples.check_codes(codes(cal=1, tap=31, gain=40)))
    assert levels == pytest.approx(np.zeros(32))


def test_gain_follows_its_code_through_the_lock():
    print("gain code 0 to 50: after 20 words (200 ns, one time constant) the chain is at 50 (1 - 1/e)")
    source = samples.SampleSource(stepped_lane(), "none")
    source.voltages(samples.check_codes(codes(cal=1, tap=31, calstep=1, gain=0)))
    for _ in range(19):
        source.voltages(samples.check_codes(codes(cal=1, tap=31, calstep=1, gain=50)))
    level = source.voltages(samples.check_codes(codes(cal=1, tap=31, calstep=1, gain=50)))[0]
    settled = 50 * (1 - np.exp(-1))
    assert level == pytest.approx(0.010 * (1 - 0.01 * settled), rel=1e-9)
    for _ in range(400):
        level = source.voltages(samples.check_codes(codes(cal=1, tap=31, calstep=1, gain=50)))[0]
    assert level == pytest.approx(0.010 * 0.5, rel=1e-6)


def test_gain_code_scales_the_tap_path():
    time = np.arange(0, 25 * UI, 0.5e-12)
    main = np.interp(time, [0, 0.2 * UI, UI, 1.2 * UI], [0, AMPLITUDE, AMPLITUDE, 0])
    tap = -0.3 * np.interp(time - UI, [0, 0.2 * UI, UI, 1.2 * UI], [0, AMPLITUDE, AMPLITUDE, 0])
    lane = stepped_lane(pulses={code: (time, main + (tap if code else 0 * tap)) for code in range(32)})
    levels = {}
    for gain in (16, 32, 48):
        source = samples.SampleSource(lane, BITS)
        levels[gain] = source.voltages(samples.check_codes(codes(tap=20, gain=gain)))
    # the tap path's gain is b/a over b/a at code 32: 0.5, 1 and 1.5
    assert np.any(np.abs(levels[48] - levels[32]) > 0.01)
    assert levels[48] - levels[32] == pytest.approx(levels[32] - levels[16], abs=1e-12)


def test_codes_refuse_a_gain_code_out_of_range():
    with pytest.raises(ValueError, match="gain"):
        samples.check_codes(codes(gain=64))
    with pytest.raises(ValueError, match="14"):
        samples.check_codes(codes()[:11])
