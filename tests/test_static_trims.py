"""Static trims agree across the benches"""
import re
from pathlib import Path

from lane.trims import STATIC_TRIMS

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = {"ss": 1.71, "tt": 1.8, "ff": 1.89}


def test_equalizer_bench_sweeps_every_process_delay_code():
    deck = (ROOT / "benches/equalizer.sp").read_text()
    match = re.search(r"^foreach code ((?:\d+ ){2}\d+)$", deck, re.M)
    assert match, "equalizer bench has no delay-code loop"
    swept = {int(code) for code in match.group(1).split()}
    assert swept == {trims["delay"] for trims in STATIC_TRIMS.values()}


def test_interpolator_bench_band_code_follows_process_supply():
    deck = (ROOT / "benches/interpolator.sp").read_text()
    match = re.search(r"^\.param bandcode=\{vdd < ([\d.]+) \? (\d) : vdd > ([\d.]+) \? (\d) : (\d)\}", deck, re.M)
    assert match, "interpolator bench has no band-code rule"
    low, low_code, high, high_code, middle_code = match.groups()
    for process, supply in SUPPLY.items():
        if supply < float(low):
            code = int(low_code)
        elif supply > float(high):
            code = int(high_code)
        else:
            code = int(middle_code)
        assert code == STATIC_TRIMS[process]["band"], process
