"""Extracted net capacitance checks"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "net_capacitance_known.spice"

spec = importlib.util.spec_from_file_location("net_capacitance", ROOT / "layout" / "net_capacitance.py")
capacitance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(capacitance)


def test_known_loads():
    print("checking the summed loads of the stored netlist")
    load = capacitance.totals(CASE.read_text())
    assert load["sigp"] == pytest.approx(61.0)
    assert load["sign"] == pytest.approx(50.0)
    assert load["outn"] == pytest.approx(33.0)
    # a capacitor from a net to itself adds nothing
    assert load["nchain"] == pytest.approx(500.0)
    rows = capacitance.report(load)
    assert rows[0][:2] == ("sigp", "sign")
    assert rows[0][4] == pytest.approx(200 * 11 / 111)


@pytest.mark.parametrize("first, second", [(61.0, 50.0), (50.0, 61.0)])
def test_mismatch_either_order(first, second):
    print(f"checking the mismatch of {first} and {second} fF")
    assert capacitance.mismatch(first, second) == pytest.approx(200 * 11 / 111)


def test_main_prints_pairs(capsys, monkeypatch):
    print("checking the printed report")
    monkeypatch.setattr("sys.argv", ["net_capacitance", str(CASE)])
    assert capacitance.main() == 0
    output = capsys.readouterr().out
    assert "sigp = 61.00 fF, sign = 50.00 fF, 19.82 % apart" in output
    assert "outside 2 % of each other" in output


def test_missing_net_fails():
    print("checking that a netlist without sign fails")
    text = "\n".join(line for line in CASE.read_text().splitlines() if " sign " not in line + " ")
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.report(capacitance.totals(text))


@pytest.mark.parametrize("garbled", ["C2 sign vss", "C2 sign vss 40q", "C2 sign vss -40f"])
def test_garbled_capacitor_fails(garbled):
    print(f"checking that {garbled!r} fails")
    text = CASE.read_text().replace("C2 sign vss 40f", garbled)
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.totals(text)


def test_empty_or_missing_netlist_fails(tmp_path, monkeypatch):
    print("checking that an empty netlist and a missing file fail")
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.totals("* nothing\n")
    monkeypatch.setattr("sys.argv", ["net_capacitance", str(tmp_path / "absent.spice")])
    assert capacitance.main() == 1
