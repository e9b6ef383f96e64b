"""Merging the fingers of an extracted netlist"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from fingers import FingerError, diodes_only, merge, number  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fingers_extracted.spice")


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def field(line, key):
    for token in line.split():
        if token.startswith(key + "="):
            return float(token.split("=")[1])
    raise KeyError(key)


def test_numbers_take_spice_suffixes():
    assert number("2.447k") == pytest.approx(2447)
    assert number("1.5e-15") == pytest.approx(1.5e-15)
    assert number("2.25f") == pytest.approx(2.25e-15)
    assert number("3meg") == pytest.approx(3e6)
    with pytest.raises(FingerError):
        number("1.2.3")


def test_fingers_of_one_transistor_become_one():
    with open(CASE) as handle:
        written, before, after = merge(handle.readlines())
    merged = devices(written)
    assert (before, after) == (7, 5)
    assert set(merged) == {"X0", "X2", "X3", "X4", "X6", "X7", "X8"}
    x0 = merged["X0"]
    assert x0.split()[1:5] == ["outn", "inp", "tail", "vss"]
    assert field(x0, "w") == pytest.approx(5)
    assert field(x0, "m") == 2
    assert field(x0, "mult") == 2
    # X1 is drawn the other way round, so its source side adds to X0's drain side, then halves per finger
    assert field(x0, "ad") == pytest.approx((0.5 + 0.75) / 2)
    assert field(x0, "as") == pytest.approx((1 + 0.25) / 2)
    assert field(x0, "pd") == pytest.approx((3 + 4) / 2)
    assert field(x0, "ps") == pytest.approx((6 + 2) / 2)


def test_other_gate_length_or_width_stays_apart():
    with open(CASE) as handle:
        merged = devices(merge(handle.readlines())[0])
    for name, width in (("X2", 5), ("X3", 5), ("X7", 3)):
        assert field(merged[name], "w") == pytest.approx(width)
        assert field(merged[name], "m") == 1
    assert field(merged["X7"], "ad") == pytest.approx(0.3)


def test_varactor_fingers_share_their_lumped_areas():
    with open(CASE) as handle:
        merged = devices(merge(handle.readlines())[0])
    assert field(merged["X4"], "w") == pytest.approx(2.2)
    assert field(merged["X4"], "m") == 2
    assert field(merged["X4"], "as") == pytest.approx(2447 / 2)
    assert field(merged["X4"], "ad") == pytest.approx(0.3)


def test_capacitors_and_resistors_pass_unchanged():
    with open(CASE) as handle:
        written = merge(handle.readlines())[0]
    assert "Cw0 outp outn 1.5e-15" in written
    assert "Cw1 outp vss 2.25f" in written
    assert "X6 outp tail vss sky130_fd_pr__res_high_po_1p41 l=1.83" in written
    assert written[-1] == ".ends pair"


def test_diode_area_and_perimeter_become_metres():
    with open(CASE) as handle:
        merged = devices(merge(handle.readlines())[0])
    diode = merged["X8"]
    assert diode.split()[1:4] == ["vss", "inp", "sky130_fd_pr__diode_pw2nd_05v5"]
    # 0.66 um square: 0.4356 um2 and 2.64 um
    assert field(diode, "area") == pytest.approx(0.4356e-12)
    assert field(diode, "perim") == pytest.approx(2.64e-6)


def test_diodes_only_keeps_every_finger():
    with open(CASE) as handle:
        lines = handle.readlines()
    written, count = diodes_only(lines)
    assert count == 1
    kept = devices(written)
    assert set(kept) == {"X0", "X1", "X2", "X3", "X4", "X5", "X6", "X7", "X8"}
    assert kept["X1"] == lines[3].rstrip("\n")
    assert field(kept["X8"], "area") == pytest.approx(0.4356e-12)
    with pytest.raises(FingerError):
        diodes_only(["X8 vss inp sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e-6 area=0.4356e-12\n"])


def test_garbled_or_rescaled_diode_fails():
    with pytest.raises(FingerError):
        merge(["X8 vss inp sky130_fd_pr__diode_pw2nd_05v5 area=0.4356\n"])
    with pytest.raises(FingerError):
        merge(["X8 vss inp sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e-6 area=0.4356e-12\n"])
    with pytest.raises(FingerError):
        merge(["X8 vss sky130_fd_pr__diode_pw2nd_05v5 perim=2.64 area=0.4356\n"])
    # Magic's own units, square picometres
    with pytest.raises(FingerError):
        merge(["X8 vss inp sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.356e+11\n"])


def test_garbled_transistor_fails():
    with pytest.raises(FingerError):
        merge(["X0 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1\n"])
    with pytest.raises(FingerError):
        merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"])
    with pytest.raises(FingerError):
        merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1 junk\n"])
    with pytest.raises(FingerError):
        merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1 m=2\n"])


def test_missing_or_empty_input_fails(tmp_path):
    script = os.path.join(ROOT, "layout", "fingers.py")
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    run = subprocess.run([sys.executable, script, str(empty), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
