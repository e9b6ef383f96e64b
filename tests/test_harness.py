"""rx_logic harness and its Python binding"""
import numpy as np
import pytest

from harness import logic
from lane import training
from model import analytic, samples

ALTERNATE = 0x5555


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("harness")
    print(f"building the harness into {folder}")
    return logic.build(folder)


@pytest.fixture(scope="module")
def rx(libraries):
    return logic.RxLogic(libraries / logic.LOGIC_LIBRARY)


@pytest.fixture(scope="module")
def lane():
    return analytic.analytic_lane()


def test_id_and_reset_codes(rx):
    rx.reset()
    assert rx.read(logic.REGISTERS["ID"]) == 0x7258
    codes = rx.codes()
    assert codes["cal"] == 0
    assert codes["edge_code"] == (codes["data_code"] + 16) % 64


def test_every_access_is_one_word(rx):
    rx.reset()
    start = rx.words
    rx.read(logic.REGISTERS["STATUS"])
    rx.write(logic.REGISTERS["LOOP"], 0x52)
    rx.tick(7)
    assert rx.words - start == 9


def test_written_codes_reach_the_outputs(rx):
    rx.reset()
    rx.write(logic.REGISTERS["CONTROL"], logic.CONTROL_MANUAL)
    rx.write(logic.REGISTERS["EQUALIZER"], 21 | (9 << 5) | (5 << 9))
    rx.write(logic.REGISTERS["OFFSET_D0"], 0x40 | 12)
    rx.write(logic.REGISTERS["OFFSET_E1"], 33)
    rx.tick(4)
    codes = rx.codes()
    assert (codes["tap"], codes["delay"], codes["degen"]) == (21, 9, 5)
    assert codes["trim_d0"] == -12 and codes["trim_e1"] == 33
    assert rx.read(logic.REGISTERS["EQUALIZER"]) & 0xFFF == 21 | (9 << 5) | (5 << 9)


def test_phase_write_ramps_one_code_a_word(rx):
    # walk the whole circle upward in three writes, so every Gray code is decoded once
    rx.reset()
    rx.write(logic.REGISTERS["CONTROL"], logic.CONTROL_MANUAL)
    start = rx.codes()["data_code"]
    seen = [start]
    for move in (31, 62, 64):
        rx.write(logic.REGISTERS["PHASE"], (2 << 6) | ((start + move) % 64))
        for _ in range(40):
            rx.tick(1)
            codes = rx.codes()
            assert codes["edge_code"] == (codes["data_code"] + 16) % 64
            seen.append(codes["data_code"])
    steps = np.diff(seen) % 64
    assert set(steps.tolist()) <= {0, 1}
    assert set(seen) == set(range(64))
    assert seen[-1] == start


def test_callback_sees_codes_each_word(rx):
    calls = []

    def source(codes):
        calls.append(list(codes))
        return 0, 0

    rx.reset(source)
    calls.clear()
    rx.tick(5)
    assert len(calls) == 5
    assert all(len(codes) == len(logic.CODE_NAMES) for codes in calls)


def test_callback_exception_stops_the_run(rx):
    calls = []

    def source(codes):
        calls.append(1)
        if len(calls) == 20:
            raise ValueError("lane failed")
        return 0, 0

    rx.reset(None)
    rx.set_source(source)
    with pytest.raises(logic.HarnessError, match="lane failed"):
        rx.tick(1000)
    assert len(calls) == 20


def test_callback_exception_stops_training(rx, lane):
    source = samples.SampleSource(lane, "prbs7", 0.0, 0.0, seed=5)
    calls = []

    def failing(codes):
        calls.append(1)
        if len(calls) == 300:
            raise RuntimeError("model broke")
        return source.word(codes)

    with pytest.raises(logic.HarnessError, match="model broke"):
        rx.train(failing, logic.TrainingConfig(delay=7, degen=0, band=2))
    assert len(calls) == 300
    # the harness runs again after a reset
    rx.reset(None)
    assert rx.read(logic.REGISTERS["ID"]) == 0x7258


def test_garbled_word_fails(rx):
    rx.reset(None)
    rx.set_source(lambda codes: ("ten", 0))
    with pytest.raises(logic.HarnessError, match="ten"):
        rx.tick(3)


def test_missing_library_fails(tmp_path):
    with pytest.raises(logic.HarnessError, match="missing"):
        logic.RxLogic(tmp_path / "librxlogic.so")
    with pytest.raises(logic.HarnessError, match="missing"):
        logic.votes([0], [0], tmp_path / "libphase_detector.so")


def test_build_failure_is_loud(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "rx_logic.sv").write_text("module rx_logic (input logic clk);\n  garbled\nendmodule\n")
    (rtl / "phase_detector.sv").write_text("module phase_detector;\nendmodule\n")
    with pytest.raises(logic.HarnessError, match="build failed"):
        logic.build(tmp_path / "build", rtl_dir=rtl, log=lambda text: None)


def test_no_input_ends_in_no_signal(rx, lane):
    print("training on a lane with no input")
    source = samples.SampleSource(lane, "none", 0.0, 0.0, seed=7)
    result = rx.train(source, logic.TrainingConfig(delay=7, degen=0, band=2), trace=True)
    assert result.outcome == "failed" and result.fail_name == "NO_SIGNAL"
    # GAIN_CAL takes about 3,100 words ahead of offset calibration and signal detect
    assert result.words < 4096 + 2000
    assert len(result.trace) == result.words
    assert result.trace[-1, logic.TRACE_COLUMNS.index("status")] == result.status


def test_second_training_without_reset_runs_again(rx, lane):
    print("two trainings on a lane with no input, the second without a reset")
    config = logic.TrainingConfig(delay=7, degen=0, band=2)
    first = rx.train(samples.SampleSource(lane, "none", 0.0, 0.0, seed=7), config)
    second = rx.train(samples.SampleSource(lane, "none", 0.0, 0.0, seed=8), config, trace=True, reset=False)
    assert first.fail_name == "NO_SIGNAL" and second.fail_name == "NO_SIGNAL"
    assert second.words > 200
    states = set((second.trace[:, logic.TRACE_COLUMNS.index("status")] & 0xF).tolist())
    assert {1, 2} <= states


def test_polling_budget_exhausted(rx, lane):
    source = samples.SampleSource(lane, "prbs7", 0.0, 0.0, seed=7)
    config = logic.TrainingConfig(delay=7, degen=0, band=2, poll_budget=300)
    result = rx.train(source, config)
    assert result.outcome == "budget exhausted"
    assert result.budget == 300 and 300 <= result.words < 330


def test_static_codes_written_by_training(rx, lane):
    source = samples.SampleSource(lane, "none", 0.0, 0.0, seed=7)
    rx.train(source, logic.TrainingConfig(delay=11, degen=3, band=1))
    codes = rx.codes()
    assert (codes["delay"], codes["degen"], codes["band"]) == (11, 3, 1)


def detector_votes(libraries, data, edge):
    return logic.votes(data, edge, libraries / logic.DETECTOR_LIBRARY)


def test_votes_all_late(libraries):
    # edge sample equal to the next data bit on every transition: late, 15 inside each word
    # and one across each word boundary
    words = 6
    early, late = detector_votes(libraries, [ALTERNATE] * words, [0xAAAA] * words)
    assert (early, late) == (0, 16 * words - 1)


def test_votes_all_early(libraries):
    words = 6
    early, late = detector_votes(libraries, [ALTERNATE] * words, [ALTERNATE] * words)
    assert (early, late) == (16 * words - 1, 0)


def test_votes_mixed_and_quiet(libraries):
    # one transition a word between bits 7 and 8, early in the first word and late in the second
    early, late = detector_votes(libraries, [0xFF00, 0xFF00], [0x0000, 0x0080])
    assert (early, late) == (1, 2)
    assert detector_votes(libraries, [0xFFFF] * 4, [0x1234] * 4) == (0, 0)


def test_votes_refuses_garbled_input(libraries):
    with pytest.raises(logic.HarnessError):
        detector_votes(libraries, [1, 2, 3], [1, 2])
    with pytest.raises(logic.HarnessError):
        detector_votes(libraries, [0x10000], [0])


def sweep_of(chain_error):
    """Gain sweep readings of an analytic die, 2 mV and 6 mV of offset at tap codes 0 and 31."""
    steps = analytic.cal_steps(analytic.TAP_RATIO, chain_error=chain_error)
    return {"steps": {0: steps[0], 31: steps[31]}, "offsets": {0: np.full(64, 2e-3), 31: np.full(64, 6e-3)}}


@pytest.mark.parametrize("chain_error, nearest", [(-0.06, 42), (0.05, 23)])
def test_gain_picked_on_the_sweep_lane(rx, chain_error, nearest):
    print(f"chain gain {chain_error:+.0%}: b/a at tap code 31 nearest 1 - 34/256 at gain code {nearest}")
    lane = training.gain_lane(sweep_of(chain_error))
    ratio = lane.dc_ratio(np.arange(64))
    assert int(np.argmin(np.abs(ratio - (1 - 34 / 256)))) == nearest
    assert abs(training.pick_gain(rx, lane) - nearest) <= 1


def test_gain_pick_fails_out_of_range(rx):
    with pytest.raises(training.TrainingError, match="GAIN_RANGE"):
        training.pick_gain(rx, training.gain_lane(sweep_of(-0.20)))
