"""Gain calibration mismatch report tests"""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch_gain as report  # noqa: E402

CASE = Path(__file__).parent / "cases" / "mismatch_gain_values.csv"


def test_known_dies():
    print("three dies at tt: b/a 0.90, 0.72, 0.99; the last is outside, and ss_cold sits 0.1 lower")
    dies = report.read_values(CASE)
    tt = report.summary(dies["tt"], 3)
    assert tt["ba_min"] == pytest.approx(0.72) and tt["ba_max"] == pytest.approx(0.99)
    assert tt["inside"] == 2 and tt["worst_die"] == 3 and tt["worst_ba"] == pytest.approx(0.99)
    assert tt["ba_mean"] == pytest.approx((0.90 + 0.72 + 0.99) / 3)
    assert tt["ba_sigma"] == pytest.approx(0.1374773, rel=1e-5)
    assert tt["boost_min_db"] == pytest.approx(14.5) and tt["boost_min_die"] == 2 and tt["boost_under"] == 0
    assert tt["dc_gain_min"] == pytest.approx(-0.01) and tt["dc_gain_negative"] == 1
    cold = report.summary(dies["ss_cold"], 3)
    print("at ss_cold die 2 (0.62) is the worst, below the window")
    assert cold["worst_die"] == 2 and cold["inside"] == 2


@pytest.mark.parametrize("ratios, worst", [((0.69, 0.995), 2), ((0.995, 0.69), 1), ((0.66, 0.985), 1),
                                           ((0.985, 0.66), 2)])
def test_worst_in_both_orders(ratios, worst):
    dies = {die: {"b/a": ratio, "boost": 20.0, "dc_gain": 0.1} for die, ratio in enumerate(ratios, 1)}
    assert report.summary(dies, 2)["worst_die"] == worst


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\ncal_ba_tap31,tt sample 1,abc\n")
    with pytest.raises(report.ReportError):
        report.read_values(garbled)
    place = tmp_path / "place.csv"
    place.write_text("row,where,value\ncal_ba_tap31,tt die one,0.9\n")
    with pytest.raises(report.ReportError):
        report.read_values(place)
    twice = tmp_path / "twice.csv"
    twice.write_text("row,where,value\ncal_ba_tap31,tt sample 1,0.9\ncal_ba_tap31,tt sample 1,0.8\n")
    with pytest.raises(report.ReportError):
        report.read_values(twice)
    print("a die short of a figure, or fewer dies than drawn, fails")
    dies = report.read_values(CASE)
    with pytest.raises(report.ReportError):
        report.summary(dies["tt"], 50)
    del dies["tt"][2]["boost"]
    with pytest.raises(report.ReportError):
        report.summary(dies["tt"], 3)


def test_command_exit_codes(tmp_path):
    script = Path(report.__file__)
    outside = subprocess.run([sys.executable, script, CASE, "--dies", "3"], capture_output=True, text=True)
    assert outside.returncode == 1 and "worst die 3 at 0.990" in outside.stdout
    missing = subprocess.run([sys.executable, script, tmp_path / "absent.csv"], capture_output=True, text=True)
    assert missing.returncode == 2
