"""Lane bench helper tests"""
import subprocess

import numpy as np
import pytest

from lane import bench, codes, measure, spice

CLOCK = bench.CLOCK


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


def test_pulse_points_reproduce_pulse_corners():
    line = "Vck ck_src 0 PULSE(1.1 1.5 1.0000e-09 1.0000e-10 2.0000e-10 5.0000e-10 2.0000e-09)"
    name, node, times, values = spice.pulse_points(line, 4.5e-9)
    assert (name, node) == ("Vck", "ck_src")
    expected = [0.0, 1e-9, 1.1e-9, 1.6e-9, 1.8e-9, 3e-9, 3.1e-9, 3.6e-9, 3.8e-9, 5e-9]
    assert times == pytest.approx(expected, abs=1e-18)
    assert values == [1.1] + [1.1, 1.5, 1.5, 1.1] * 2 + [1.1]


def test_pulse_points_refuse_other_sources():
    with pytest.raises(ValueError):
        spice.pulse_points("Vck ck_src 0 PWL(0 0 1n 1)", 4e-9)
    with pytest.raises(ValueError):
        spice.pulse_points("Vck ck_src 0 PULSE(1.1 1.5 1n)", 4e-9)


def pwl_numbers(lines):
    body = " ".join(line.lstrip("+") for line in lines)
    body = body[body.index("pwl(time,") + len("pwl(time,"):body.rindex(")")]
    numbers = [float(word) for word in body.split(",")]
    return numbers[0::2], numbers[1::2]


def test_lane_sources_keep_the_transmitter_and_clock_waveforms():
    import transmitter

    bits = transmitter.prbs7(40, bench.SEED)
    lines = bench.lane_sources(1.8, bits)
    assert not [line for line in lines if line.startswith("V")]
    sources = {}
    for line in lines:
        if line.startswith("B"):
            current = sources.setdefault(line.split()[0], [])
        if line.startswith(("B", "+")):
            current.append(line)
    assert sorted(sources) == ["Bcki_n", "Bcki_p", "Bckq_n", "Bckq_p", "Btxn", "Btxp"]

    times, differential = transmitter.differential_waveform(bits, start=bench.START)
    sent_times, sent_values = pwl_numbers(sources["Btxp"])
    assert sent_times[:-1] == pytest.approx(list(times), rel=1e-8)
    assert sent_values[:-1] == pytest.approx(list(differential / 2), abs=1e-6)
    assert sent_values[-1] == sent_values[-2]
    assert sent_times[-1] > bench.START + len(bits) * bench.UI
    negative_times, negative_values = pwl_numbers(sources["Btxn"])
    assert negative_values == pytest.approx([-value for value in sent_values], abs=1e-6)

    clock_times, clock_values = pwl_numbers(sources["Bckq_p"])
    ramp = 80e-12 / 0.6
    first = bench.START + bench.CLOCK / 4 - ramp / 2
    assert clock_times[1:5] == pytest.approx([first, first + ramp, first + bench.CLOCK / 2, first + bench.CLOCK / 2 + ramp],
                                             abs=1e-13)
    assert clock_values[:5] == [1.1, 1.1, 1.5, 1.5, 1.1]
    assert clock_times[-1] >= bench.START + len(bits) * bench.UI


def test_time_pwl_follows_its_points_and_holds_the_last(tmp_path):
    times = [0.0, 1e-9, 1.2e-9, 2e-9]
    values = [0.0, 0.0, 0.8, 0.6]
    deck = ["* time pwl"] + bench.time_pwl("Bsource", "out", times, values, width=3)
    deck += ["Rload out 0 1k", ".control", "tran 10p 3n 0 20p", "wrdata pwl.dat v(out)", ".endc", ".end"]
    (tmp_path / "pwl.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "pwl.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    data = measure.read_wrdata(tmp_path / "pwl.dat", ["v(out)"])
    at = np.array([0.5e-9, 1.1e-9, 1.6e-9, 2.5e-9, 3e-9])
    assert measure.sample(data["time"], data["v(out)"], at) == pytest.approx([0.0, 0.4, 0.7, 0.6, 0.6], abs=2e-3)


def test_lane_bits_hold_sixteen_words_at_any_word_phase():
    compare_from = bench.START + (bench.STARTUP_BITS + bench.LATENCY_BITS) * bench.UI
    stop = bench.START + bench.LANE_BITS * bench.UI
    period = bench.WORD_BITS * bench.UI
    for phase in np.linspace(0, period, 257):
        edges = phase + period * np.arange(40)
        inside = edges[(edges >= compare_from) & (edges <= stop - 0.2e-9)]
        assert len(inside) >= bench.COMPARED_WORDS
    assert bench.COMPARED_WORDS * bench.WORD_BITS >= 254


def test_sampling_instants_take_both_clocks_and_the_aperture():
    time = np.arange(0, 5e-9, 1e-12)
    clock = np.where(np.mod(time, CLOCK) < CLOCK / 2, 1.8, 0.0)
    clock_bar = 1.8 - clock
    instants = bench.sampling_instants(time, clock, clock_bar, 1.8, (0.1e-9, 4.9e-9), 50e-12)
    expected = np.arange(1, 8) * CLOCK / 2 + 50e-12
    assert instants == pytest.approx(expected, abs=1.5e-12)
    # a later aperture moves every instant later
    later = bench.sampling_instants(time, clock, clock_bar, 1.8, (0.1e-9, 4.9e-9), 80e-12)
    assert later - instants == pytest.approx(np.full(7, 30e-12), abs=1e-15)


def test_sampling_instants_refuse_a_window_without_edges():
    time = np.arange(0, 1e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        bench.sampling_instants(time, flat, flat, 1.8, (0.1e-9, 0.9e-9), 50e-12)


def test_lane_deck_starts_every_node_but_the_channel(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\n.ends\n")
    env = {"corner": "tt", "header": str(tmp_path / "header.spice"), "netlist": str(cells)}
    codeset = {"tap": 9, "delay": 7, "degen": 0, "band": 2, "phase": 7,
               "trim": {"d0": -3, "d1": 1, "e0": 0, "e1": 0}}
    start = {"pad_p": 1.24, "xlane.xeq.target": 0.7, "xchannel.xladder_p.n1": 0.0, "xchannel": 0.5}
    deck = bench.lane_deck(env, 1.8, codeset, [1, 0, 1, 1], 6e-9, start).splitlines()
    nodesets = [line for line in deck if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(pad_p)=1.24", ".nodeset v(xlane.xeq.target)=0.7", ".nodeset v(xchannel)=0.5"]
    assert f".option {bench.LANE_OPTIONS}" in deck
    assert bench.LANE_OPTIONS.split()[0] == "klu"
    assert "tran 10p 6.0000e-09 0 3.0e-11" in deck
