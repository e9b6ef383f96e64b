"""Equalizer post-script checks"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "equalizer_sweep_known.txt"

spec = importlib.util.spec_from_file_location("equalizer_post", ROOT / "benches" / "equalizer_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def build_sweep(steps=None, end=True):
    lines = ["# delay_code tap_delay_ui ba_ratio"]
    for code in range(16):
        lines.append(f"delay {code} {0.5 + 0.05 * code:.4f} {0.8 + 0.01 * code:.4f}")
    for delay_code in post.DELAY_CODES.values():
        boost = 1.0
        for tap in range(32):
            if tap:
                boost += (steps or {}).get(tap, 0.25)
            lines.append(f"boost {delay_code} {tap} {boost:.4f}")
    for delay_code in post.DELAY_CODES.values():
        lines += [f"common {delay_code} 0.0100 0.0020 0.0030", f"offset {delay_code} 0.4000 1.1000"]
    if end:
        lines.append("# end")
    return "\n".join(lines) + "\n"


def run_main(monkeypatch, tmp_path, text, process="tt"):
    if text is not None:
        (tmp_path / post.SWEEP_FILE).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    return post.main()


def test_known_case_per_process():
    print("checking the stored sweep for each process")
    delays, ratios, boosts = post.parse_sweep(CASE.read_text())
    tt = post.figures(delays, ratios, boosts, post.DELAY_CODES["tt"])
    ff = post.figures(delays, ratios, boosts, post.DELAY_CODES["ff"])
    assert tt["tap_delay_ui"] == pytest.approx(0.70 + 0.04 * 5)
    assert ff["tap_delay_ui"] == pytest.approx(0.70 + 0.04 * 10)
    assert tt["ba_ratio_max"] == pytest.approx(0.905)
    assert tt["boost_min_db"] == pytest.approx(0.5)
    assert tt["boost_max_db"] == pytest.approx(0.5 + 0.4 * 31 + 0.7 + 1.5)
    assert ff["boost_max_db"] == pytest.approx(0.5 + 0.4 * 31 + 1.2 + 1.5)
    assert tt["boost_step_max_db"] == pytest.approx(1.9)


def test_known_case_matching():
    print("checking the stored sweep's common-mode conversion and offset move for each process")
    matching = {}
    post.parse_sweep(CASE.read_text(), matching)
    ss = post.matching_figures(matching, post.DELAY_CODES["ss"])
    tt = post.matching_figures(matching, post.DELAY_CODES["tt"])
    ff = post.matching_figures(matching, post.DELAY_CODES["ff"])
    # worst of the three places: an output at ss, the tap 31 output at tt, sigp and sign at ff
    assert ss["cm_to_diff_db"] == pytest.approx(-30.0, abs=0.01)
    assert ss["cm_to_diff_input_db"] == pytest.approx(-40.0, abs=0.01)
    assert tt["cm_to_diff_db"] == pytest.approx(-47.96, abs=0.01)
    assert tt["cm_to_diff_output_db"] == pytest.approx(-47.96, abs=0.01)
    assert ff["cm_to_diff_db"] == pytest.approx(-26.02, abs=0.01)
    assert ss["offset_move_mv"] == pytest.approx(2.0)
    assert tt["offset_move_mv"] == pytest.approx(1.5)
    assert tt["offset_tap0_mv"] == pytest.approx(-0.6)
    assert tt["offset_tap31_mv"] == pytest.approx(0.9)
    assert ff["offset_move_mv"] == 0.0


@pytest.mark.parametrize("values, worst", [
    ((0.001, 0.01, 0.002), -40.0),
    ((0.01, 0.002, 0.001), -40.0),
    ((0.002, 0.001, 0.01), -40.0),
])
def test_worst_conversion_in_any_order(values, worst):
    print(f"checking the worst conversion of {values}")
    result = post.matching_figures({"common": {5: values}, "offset": {5: (0.0, 0.0)}}, 5)
    assert result["cm_to_diff_db"] == pytest.approx(worst)


@pytest.mark.parametrize("low, high", [(0.3, 2.3), (2.3, 0.3), (-1.0, 1.0)])
def test_offset_move_in_either_direction(low, high):
    print(f"checking the offset move from {low} to {high} mV")
    result = post.matching_figures({"common": {5: (0.01, 0.01, 0.01)}, "offset": {5: (low, high)}}, 5)
    assert result["offset_move_mv"] == pytest.approx(2.0)


def test_zero_conversion_reported_at_the_floor():
    print("checking that an exactly symmetric conversion is reported at the floor")
    result = post.matching_figures({"common": {5: (0.0, 0.0, 0.0)}, "offset": {5: (0.0, 0.0)}}, 5)
    assert result["cm_to_diff_db"] == post.CONVERSION_FLOOR_DB


def test_matching_lines_missing_or_garbled_fail():
    print("checking that missing, short and negative matching lines fail")
    text = build_sweep()
    for prefix in ("common 5 ", "offset 5 "):
        matching = {}
        without = "\n".join(line for line in text.splitlines() if not line.startswith(prefix))
        post.parse_sweep(without, matching)
        with pytest.raises(post.SweepError):
            post.matching_figures(matching, 5)
    for good, broken in (("common 5 0.0100 0.0020 0.0030", "common 5 0.0100 0.0020"),
                         ("offset 5 0.4000 1.1000", "offset 5 0.4000"),
                         ("common 5 0.0100 0.0020 0.0030", "common 5 -0.0100 0.0020 0.0030")):
        garbled = text.replace(good, broken)
        assert garbled != text
        with pytest.raises(post.SweepError):
            post.parse_sweep(garbled, {})


def test_least_and_greatest_codes_not_swapped():
    print("checking that code 0 gives the least boost and code 31 the greatest")
    result = post.figures(*post.parse_sweep(build_sweep()), 5)
    assert result["boost_min_db"] == pytest.approx(1.0)
    assert result["boost_max_db"] == pytest.approx(1.0 + 31 * 0.25)


@pytest.mark.parametrize("steps, expected", [
    ({5: 2.0, 20: -3.0}, 3.0),
    ({5: -3.0, 20: 2.0}, 3.0),
    ({5: 3.0, 20: -2.0}, 3.0),
])
def test_largest_step_in_either_order(steps, expected):
    print(f"checking the largest step with steps {steps}")
    result = post.figures(*post.parse_sweep(build_sweep(steps)), post.DELAY_CODES["ss"])
    assert result["boost_step_max_db"] == pytest.approx(expected)


def test_missing_end_marker_fails():
    print("checking that a sweep cut short fails")
    with pytest.raises(post.SweepError):
        post.parse_sweep(build_sweep(end=False))


def test_garbled_line_fails():
    print("checking that a value left blank by a failed measure fails")
    text = build_sweep().replace("boost 5 3 1.7500", "boost 5 3")
    with pytest.raises(post.SweepError):
        post.parse_sweep(text)


def test_not_finite_fails():
    print("checking that a nan value fails")
    text = build_sweep().replace("delay 3 0.6500", "delay 3 nan")
    with pytest.raises(post.SweepError):
        post.parse_sweep(text)


def test_missing_codes_fail():
    print("checking that missing delay and tap codes fail")
    text = build_sweep()
    without_delay = "\n".join(line for line in text.splitlines() if not line.startswith("delay 5 "))
    with pytest.raises(post.SweepError):
        post.figures(*post.parse_sweep(without_delay), 5)
    without_tap = "\n".join(line for line in text.splitlines() if not line.startswith("boost 5 30 "))
    with pytest.raises(post.SweepError):
        post.figures(*post.parse_sweep(without_tap), 5)


def paired_sweep(delays):
    """Sweep in the deck's order: tap t on one copy and 31 - t on the other, delay lines for a few codes."""
    lines = ["# delay_code tap_delay_ui ba_ratio"]
    for delay_code, (delay, ratio) in delays.items():
        for tap in range(16):
            lines.append(f"boost {delay_code} {tap} {0.5 + 0.1 * tap:.4f}")
            lines.append(f"boost {delay_code} {31 - tap} {20.0 - 0.2 * tap:.4f}")
            if tap == 0:
                lines.append(f"delay {delay_code} {delay:.4f} {ratio:.4f}")
    lines.append("# end")
    return "\n".join(lines) + "\n"


def test_paired_order_and_process_delay_codes_only():
    print("checking a sweep in the deck's order with the three process delay codes only")
    text = paired_sweep({2: (1.02, 0.93), 5: (0.98, 0.91), 10: (1.06, 0.89)})
    delays, ratios, boosts = post.parse_sweep(text)
    result = post.figures(delays, ratios, boosts, 5)
    assert result["tap_delay_ui"] == pytest.approx(0.98)
    assert result["ba_ratio_max"] == pytest.approx(0.91)
    assert result["boost_min_db"] == pytest.approx(0.5)
    assert result["boost_max_db"] == pytest.approx(20.0)
    # codes 15 and 16 come from different copies, 17.0 - 2.0 apart
    assert result["boost_step_max_db"] == pytest.approx(17.0 - 2.0)
    assert post.figures(delays, ratios, boosts, 10)["tap_delay_ui"] == pytest.approx(1.06)


def test_paired_sweep_without_its_delay_code_fails():
    print("checking that a sweep lacking the process's delay code fails")
    delays, ratios, boosts = post.parse_sweep(paired_sweep({2: (1.02, 0.93), 10: (1.06, 0.89)}))
    with pytest.raises(post.SweepError):
        post.figures(delays, ratios, boosts, 5)


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    print("checking the printed figures")
    assert run_main(monkeypatch, tmp_path, build_sweep(), "ss") == 0
    output = capsys.readouterr().out
    assert "tap_delay_ui = 0.5500" in output
    assert "boost_max_db = 8.7500" in output
    assert "cm_to_diff_db = -40.0000" in output
    assert "offset_move_mv = 0.7000" in output


def test_main_fails_without_sweep(monkeypatch, tmp_path):
    print("checking that a missing sweep file fails")
    assert run_main(monkeypatch, tmp_path, None) == 1


def test_main_fails_on_unknown_process(monkeypatch, tmp_path):
    print("checking that an unknown process fails")
    assert run_main(monkeypatch, tmp_path, build_sweep(), "sf") == 1
    assert run_main(monkeypatch, tmp_path, build_sweep(), "") == 1


def deck_order_sweep(ends, curve=True):
    """Sweep in the deck's present order: codes 0 and 31 and the tap delay at each delay code in ends,
    and the whole curve at the typical delay code."""
    lines = ["# delay_code tap_delay_ui ba_ratio"]
    for delay_code, (low, high, delay) in ends.items():
        taps = range(16) if curve and delay_code == post.CURVE_CODE else [0]
        for tap in taps:
            if tap == 0:
                lines += [f"boost {delay_code} 0 {low:.4f}", f"boost {delay_code} 31 {high:.4f}",
                          f"delay {delay_code} {delay:.4f} 0.9000"]
            else:
                lines += [f"boost {delay_code} {tap} {low + 0.3 * tap:.4f}",
                          f"boost {delay_code} {31 - tap} {high - 0.2 * tap:.4f}"]
    lines.append("# end")
    return "\n".join(lines) + "\n"


def test_deck_order_takes_ends_at_the_process_code_and_steps_at_the_typical_code():
    print("checking that the least and greatest boost and the delay come from each process's code")
    ends = {1: (0.4, 16.0, 1.01), 5: (0.5, 18.0, 0.99), 10: (0.7, 21.0, 0.97)}
    delays, ratios, boosts = post.parse_sweep(deck_order_sweep(ends))
    for process, code in (("ss", 1), ("tt", 5), ("ff", 10)):
        result = post.figures(delays, ratios, boosts, post.DELAY_CODES[process])
        low, high, delay = ends[code]
        assert result["boost_min_db"] == pytest.approx(low)
        assert result["boost_max_db"] == pytest.approx(high)
        assert result["tap_delay_ui"] == pytest.approx(delay)
        # codes 15 and 16 of the tt curve: 0.5 + 4.5 and 18.0 - 3.0, 10.0 apart
        assert result["boost_step_max_db"] == pytest.approx(10.0)


def test_deck_order_without_the_typical_curve_fails():
    print("checking that a sweep without the whole curve at the typical delay code fails")
    ends = {1: (0.4, 16.0, 1.01), 5: (0.5, 18.0, 0.99), 10: (0.7, 21.0, 0.97)}
    with pytest.raises(post.SweepError):
        post.figures(*post.parse_sweep(deck_order_sweep(ends, curve=False)), post.DELAY_CODES["ss"])


def test_deck_order_without_the_greatest_code_fails():
    print("checking that a sweep lacking code 31 at the process's delay code fails")
    ends = {1: (0.4, 16.0, 1.01), 5: (0.5, 18.0, 0.99), 10: (0.7, 21.0, 0.97)}
    text = "\n".join(line for line in deck_order_sweep(ends).splitlines() if line != "boost 1 31 16.0000")
    with pytest.raises(post.SweepError):
        post.figures(*post.parse_sweep(text), post.DELAY_CODES["ss"])
