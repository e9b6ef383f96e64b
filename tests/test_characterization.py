"""Characterization parsing tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "characterization_wrdata.txt"

spec = importlib.util.spec_from_file_location("sweep", ROOT / "characterization" / "sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

QUANTITIES = sweep.DEVICE_QUANTITIES
VECTORS = [sweep.device_vector("xl0d0", "nfet_01v8", q) for q in QUANTITIES]


def read_case():
    raw = sweep.read_wrdata(CASE, ["v(g)", *VECTORS])
    return raw, {q: raw[v] for q, v in zip(QUANTITIES, VECTORS)}


def test_gmid_against_hand_values():
    raw, columns = read_case()
    rows = sweep.gmid_rows(columns, 0.15, 0.6, 5.0, raw["v(g)"])

    # 50 uA and 0.6 mS in 5 um, 6 fF with the overlaps
    assert rows[0]["vgs_v"] == pytest.approx(0.5)
    assert rows[0]["id_per_w_ua_um"] == pytest.approx(10.0)
    assert rows[0]["gm_id_per_v"] == pytest.approx(12.0)
    assert rows[0]["gds_id_per_v"] == pytest.approx(0.1)
    assert rows[0]["ft_ghz"] == pytest.approx(6e-4 / (2 * math.pi * 6e-15) / 1e9, rel=1e-6)
    assert rows[0]["ft_ghz"] == pytest.approx(15.915, rel=1e-3)
    assert rows[0]["cgg_per_w_ff_um"] == pytest.approx(1.2)

    # 200 uA and 1.6 mS, 8 fF with the overlaps
    assert rows[1]["vgs_v"] == pytest.approx(0.9)
    assert rows[1]["id_per_w_ua_um"] == pytest.approx(40.0)
    assert rows[1]["gm_id_per_v"] == pytest.approx(8.0)
    assert rows[1]["ft_ghz"] == pytest.approx(31.831, rel=1e-3)
    assert rows[1]["vth_v"] == pytest.approx(0.71)


def test_pfet_signs_give_magnitudes():
    raw, columns = read_case()
    flipped = {q: -values for q, values in columns.items()}
    rows = sweep.gmid_rows(flipped, 0.15, 0.6, 5.0, -raw["v(g)"])
    assert rows[0]["gm_id_per_v"] == pytest.approx(12.0)
    assert rows[1]["vgs_v"] == pytest.approx(0.9)
    assert rows[1]["ft_ghz"] > 0


def test_zero_current_fails():
    raw, columns = read_case()
    columns["id"] = np.zeros_like(columns["id"])
    with pytest.raises(sweep.SimulationError):
        sweep.gmid_rows(columns, 0.15, 0.6, 5.0, raw["v(g)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(sweep.SimulationError):
        sweep.read_wrdata(tmp_path / "absent.txt", ["v(g)"])


def test_missing_column_fails():
    with pytest.raises(sweep.SimulationError):
        sweep.read_wrdata(CASE, ["v(g)", sweep.device_vector("xl1d0", "nfet_01v8", "gm")])


@pytest.mark.parametrize("edit", ["garble", "truncate", "header_only", "nan"])
def test_damaged_file_fails(tmp_path, edit):
    lines = CASE.read_text().splitlines()
    if edit == "garble":
        lines[2] = lines[2].replace("1.600000e-03", "1.6oo000e-03")
    elif edit == "truncate":
        lines[2] = lines[2][: len(lines[2]) // 2]
    elif edit == "header_only":
        lines = lines[:1]
    elif edit == "nan":
        lines[1] = lines[1].replace("6.000000e-04", "nan")
    damaged = tmp_path / "damaged.txt"
    damaged.write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.SimulationError):
        sweep.read_wrdata(damaged, ["v(g)", *VECTORS])


def test_echo_values():
    text = "Doing analysis at TEMP = 27.0\ntphl = 3.99e-11\ntplh = 7.87e-11\ntphl_extra = 1\n"
    values = sweep.read_echo(text, ["tphl", "tplh"])
    assert values["tphl"] == pytest.approx(3.99e-11)
    assert values["tplh"] == pytest.approx(7.87e-11)


@pytest.mark.parametrize("text", [
    "tphl = 3.99e-11\n",
    "tphl = 3.99e-11\ntplh = \n",
    "tphl = 3.99e-11\ntplh = nan\n",
    "tphl = 3.99e-11\ntplh = [0]\n",
    "",
])
def test_echo_missing_or_garbled_fails(text):
    with pytest.raises(sweep.SimulationError):
        sweep.read_echo(text, ["tphl", "tplh"])


def test_resistor_fit_separates_head_from_body():
    lengths = [2.0, 5.0, 10.0]
    head, per_um = sweep.linear_fit(lengths, [500 + 100 * length for length in lengths])
    assert head == pytest.approx(500)
    assert per_um == pytest.approx(100)


def test_high_po_length_round_trip():
    length = sweep.high_po_length(200.0, 5.73)
    head = sweep.HIGH_PO_HEAD / (5.73 + 0.1558)
    body = sweep.HIGH_PO_SHEET * (length + sweep.HIGH_PO_DELTA_L) / (5.73 - 0.001)
    assert head + body == pytest.approx(200.0, abs=0.1)
    with pytest.raises(ValueError):
        sweep.high_po_length(50.0, 0.69)


def test_table_has_banner_and_refuses_empty(tmp_path):
    path = tmp_path / "table.csv"
    sweep.write_table(path, [{"a": 1.0, "b": "x"}], ["a", "b"])
    lines = path.read_text().splitlines()
    assert "characterization/sweep.py" in lines[0] and "do not edit" in lines[0]
    assert lines[1:] == ["a,b", "1,x"]
    with pytest.raises(sweep.SimulationError):
        sweep.write_table(tmp_path / "empty.csv", [], ["a"])


@pytest.mark.parametrize("stdout, code", [
    ("Reference value :  0.00000e+00Error: &tphl: no such variable.\n", 0),
    ("tran simulation(s) aborted\n", 0),
    ("tphl = 3.99e-11\n", 1),
])
def test_failed_run_raises(tmp_path, monkeypatch, stdout, code):
    class Result:
        returncode = code
        stderr = ""
    Result.stdout = stdout
    monkeypatch.setattr(sweep.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(sweep.SimulationError):
        sweep.run_deck(tmp_path, "deck", "* deck\n.end\n")


def test_clean_run_returns_output(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "tphl = 3.99e-11\n"
        stderr = ""
    monkeypatch.setattr(sweep.subprocess, "run", lambda *args, **kwargs: Result())
    assert sweep.run_deck(tmp_path, "deck", "* deck\n.end\n") == "tphl = 3.99e-11\n"
    assert (tmp_path / "deck.sp").read_text().startswith("* deck")
