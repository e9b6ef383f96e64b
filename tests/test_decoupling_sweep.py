"""Decoupling sweep report tests"""
import pytest

import decoupling
from lane import characterise as ch

LOG = """lane bench at tt (tt, 1.8 V), static trims {'delay': 5}
cpu transient: 480.2 s
cpu_seconds = 612.4
bit_errors = 0
bits_compared = 256
supply_ripple_mvpp = 16.25
supply ripple at the die 16.2 mVpp, within the 20 mVpp budget (DR4)
"""



def write_run(out, scale, text):
    folder = out / "spec" / "lane" / f"tt_decap_scale_{scale}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_report_reads_known_figures(tmp_path):
    print("a passed run at 0.8 gives its ripple, bit errors, bits and CPU time")
    write_run(tmp_path, "0.8", LOG)
    rows = decoupling.report(tmp_path, "tt", ["0.8"])
    assert rows == [{"scale": 0.8, "supply_ripple_mvpp": 16.25, "bit_errors": 0.0, "bits_compared": 256.0,
                     "cpu_seconds": 612.4}]
    text = decoupling.table(rows, "tt")
    assert "16.2" in text and "within 20 mVpp" in text and "0 of 256" in text


def test_report_fails_on_failed_run_missing_or_garbled_figures(tmp_path):
    print("a run whose bench failed, a missing log and garbled figures all fail")
    write_run(tmp_path, "1.2", LOG + "lane bench: 3 edge bits differ from the equal data bits around them\n")
    with pytest.raises(decoupling.SweepError, match="failed"):
        decoupling.report(tmp_path, "tt", ["1.2"])
    with pytest.raises(decoupling.SweepError, match="no log"):
        decoupling.report(tmp_path, "tt", ["0.8"])
    write_run(tmp_path, "0.8", LOG.replace("supply_ripple_mvpp = 16.25", "supply_ripple_mvpp = 16.2.5"))
    with pytest.raises(decoupling.SweepError, match="supply_ripple_mvpp"):
        decoupling.report(tmp_path, "tt", ["0.8"])
    with pytest.raises(decoupling.SweepError, match="bit_errors"):
        decoupling.run_figures(LOG.replace("bit_errors = 0\n", ""))


def test_decap_scale_is_defined_once(tmp_path):
    print("the deck defines decap_scale = 1 only where the signoff header does not set it")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__conb_1 vgnd vnb vpb vpwr hi lo\n.ends\n")
    header = tmp_path / "header.spice"
    env = {"corner": "tt", "header": str(header), "netlist": str(netlist)}
    header.write_text(".temp 27\n.param vdd=1.8\n")
    assert ch.includes(env).count(".param decap_scale=1") == 1
    header.write_text(".temp 27\n.param vdd=1.8\n.param decap_scale=0.8\n")
    assert not [line for line in ch.includes(env) if line.startswith(".param")]
