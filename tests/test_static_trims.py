"""Static trims agree across the benches"""
import re
import sys
from pathlib import Path

from lane.trims import STATIC_TRIMS

ROOT = Path(__file__).resolve().parent.parent


def test_equalizer_bench_sweeps_every_process_delay_code():
    deck = (ROOT / "benches/equalizer.sp").read_text()
    match = re.search(r"^foreach code ((?:\d+ ){2}\d+)$", deck, re.M)
    assert match, "equalizer bench has no delay-code loop"
    swept = {int(code) for code in match.group(1).split()}
    assert swept == {trims["delay"] for trims in STATIC_TRIMS.values()}


def test_interpolator_bench_band_code_follows_process():
    sys.path.insert(0, str(ROOT / "benches"))
    import interpolator

    windows = interpolator.schedule()
    times = interpolator.change_times(windows)
    for process, trims in STATIC_TRIMS.items():
        print(f"interpolator band pins for {process} at 1.8 V")
        deck = interpolator.deck("header", "cells", 1.8, interpolator.static_trims(process)["band"], windows, times)
        line = next(line for line in deck.splitlines() if line.startswith("xdut "))
        band_pins = line.split()[11:13]
        expected = ["vdd" if (trims["band"] >> bit) & 1 else "0" for bit in (1, 0)]
        assert band_pins == expected, process
