"""Merged fingers against Magic's own netlist"""

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from fingers import merge  # noqa: E402
from fingers_check import (CheckError, compare_currents, compare_static, pair_up, read_netlist,  # noqa: E402
                           read_values)

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "fingers_check.py"


def netlists(transform=None):
    raw = (CASES / "fingers_extracted.spice").read_text()
    merged = "\n".join(merge(raw.splitlines(keepends=True))[0])
    if transform:
        merged = transform(merged)
    return read_netlist(raw)[2], read_netlist(merged)[2]


def values(name):
    return read_values((CASES / name).read_text(), ended=True)


def test_every_finger_pairs_with_its_merged_transistor():
    raw, merged = netlists()
    assert pair_up(raw, merged) == {"X0": ["X0", "X1"], "X2": ["X2"], "X3": ["X3"], "X4": ["X4", "X5"],
                                    "X7": ["X7"]}


def test_merged_totals_equal_the_fingers():
    difference, _ = compare_static(*netlists())
    assert difference < 1e-6


def test_doubled_finger_count_is_caught():
    raw, merged = netlists(lambda text: text.replace("m=2 mult=2", "m=4 mult=4", 1))
    difference, key = compare_static(raw, merged)
    # inp drives 5 + 5 + 3 um of gate, and the doubled X0 makes it 20 + 3
    assert key == ("gate", "inp", "sky130_fd_pr__nfet_01v8", 0.15)
    assert difference == pytest.approx(10 / 13)


def test_equal_currents_give_no_difference():
    raw, merged = netlists()
    difference, name, total, value = compare_currents(pair_up(raw, merged), values("fingers_check_raw_currents.txt"),
                                                      values("fingers_check_merged_currents.txt"))
    assert difference == pytest.approx(0, abs=1e-9)


def test_half_current_reads_fifty_percent():
    raw, merged = netlists()
    merged_values = values("fingers_check_merged_currents.txt")
    merged_values["id_x0"] = 1e-4
    difference, name, total, value = compare_currents(pair_up(raw, merged), values("fingers_check_raw_currents.txt"),
                                                      merged_values)
    assert name == "X0"
    assert total == pytest.approx(2e-4)
    assert difference == pytest.approx(0.5)


def test_worst_is_picked_in_either_order():
    raw, merged = netlists()
    groups = pair_up(raw, merged)
    raw_values = values("fingers_check_raw_currents.txt")
    for small, large in (("id_x2", "id_x0"), ("id_x0", "id_x2")):
        merged_values = values("fingers_check_merged_currents.txt")
        merged_values[small] *= 1.1
        merged_values[large] *= 1.3
        difference, name, _, _ = compare_currents(groups, raw_values, merged_values)
        assert name == large[3:].upper()
        assert difference == pytest.approx(0.3)


def test_tiny_currents_are_judged_against_the_floor():
    raw, merged = netlists()
    merged_values = values("fingers_check_merged_currents.txt")
    merged_values["id_x4"] = 6e-12
    difference, _, _, _ = compare_currents(pair_up(raw, merged), values("fingers_check_raw_currents.txt"),
                                           merged_values)
    assert difference < 1e-5


def test_summed_width_pairs_and_shows_its_current():
    # the merge that ER3 found wrote one finger of the summed width
    raw, merged = netlists(lambda text: text.replace("w=2.2 l=0.5 m=2 mult=2", "w=4.4 l=0.5 m=1 mult=1"))
    groups = pair_up(raw, merged)
    assert groups["X4"] == ["X4", "X5"]
    merged_values = values("fingers_check_merged_currents.txt")
    merged_values["id_x4"] = 1.15e-6
    raw_values = values("fingers_check_raw_currents.txt")
    raw_values["id_x4"], raw_values["id_x5"] = 0.4e-6, 0.6e-6
    difference, name, _, _ = compare_currents(groups, raw_values, merged_values)
    assert name == "X4"
    assert difference == pytest.approx(0.15)


def test_missing_current_fails():
    raw, merged = netlists()
    merged_values = values("fingers_check_merged_currents.txt")
    del merged_values["id_x3"]
    with pytest.raises(CheckError):
        compare_currents(pair_up(raw, merged), values("fingers_check_raw_currents.txt"), merged_values)
    raw_values = values("fingers_check_raw_currents.txt")
    del raw_values["id_x1"]
    with pytest.raises(CheckError):
        compare_currents(pair_up(raw, merged), raw_values, values("fingers_check_merged_currents.txt"))


def test_garbled_or_cut_values_fail():
    text = (CASES / "fingers_check_raw_currents.txt").read_text()
    with pytest.raises(CheckError):
        read_values(text.replace("end\n", ""), ended=True)
    with pytest.raises(CheckError):
        read_values(text.replace("id_x2 = 1.5", "id_x2 = 1.5.5"), ended=True)
    with pytest.raises(CheckError):
        read_values(text.replace("id_x3 = 2.000000000000e-05", "id_x3 = nan"), ended=True)
    with pytest.raises(CheckError):
        read_values("end\n", ended=True)


def test_finger_without_merged_transistor_fails():
    raw, merged = netlists()
    with pytest.raises(CheckError):
        pair_up(raw, [device for device in merged if device.name != "X2"])


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "none.spice"),
                          "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "no raw netlist" in run.stderr
