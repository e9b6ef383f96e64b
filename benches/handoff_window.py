"""Setup and hold windows of the lane's flops, by bisection of the data edge"""

import subprocess
from pathlib import Path

import numpy as np

from handoff_timing import crossings, read_raw, window_from_sweep

# instance line and extra output load of each flop the hand-offs use
FLOPS = {
    "retimer_flop": ("{clock} {data} {out} vdd vss retimer_flop", []),
    "deserializer_flop": ("{clock} {data} {out} vdd vss deserializer_flop", []),
    "clock_divider_flop": ("{clock} {data} vdd {out} vdd vss clock_divider_flop", []),
    # b held high, so qb is the inverse of a as captured. qb dips on every rising clock
    # edge, so the window is read after the divider's load driver, as the block delivers it.
    "clock_divider_load_flop": ("{clock} {data} vdd qb vdd vss clock_divider_load_flop", [
        "Xdriver_p out qb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "Xdriver_n out qb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "Cw_load out vss 145f"]),
    "dfxtp_1": ("{clock} {data} vss vss vdd vdd {out} sky130_fd_sc_hd__dfxtp_1", []),
}
PERIOD = 1.25e-9
FIRST_EDGE = 0.5e-9
EARLY = -500e-12
LATE = 500e-12
RESOLUTION = 2e-12


def single_deck(header, includes, cell, rising, offset):
    """One flop clocked like a deserializer bit, its D edge offset from the second clock edge."""
    test_edge = FIRST_EDGE + PERIOD
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    start = test_edge + offset - 90e-12
    flop = FLOPS[cell][0].format(clock="clock_local", data="data", out="out")
    return "\n".join([
        "flop window point", header, *[f".include {path}" for path in includes],
        "Vsupply vdd 0 {vdd}", "Vground vss 0 0",
        f"Vclock clock_source 0 pulse(0 {{vdd}} {FIRST_EDGE - 30e-12:.5g} 60p 60p "
        f"{PERIOD / 2 - 60e-12:.5g} {PERIOD:.5g})",
        "Rclock clock_source clock 50",
        "Xbuffer clock vss vss vdd vdd clock_local sky130_fd_sc_hd__clkbuf_4",
        # fifteen more clock pins and the spine, as in a deserializer
        "Cw_clock_local clock_local vss 47f",
        f"Vdata data_source vss pwl(0 {low} {start:.6g} {low} {start + 60e-12:.6g} {high})",
        # a small kit cell drives D so that its edge has a cell's slew
        "Xdriver data_source vss vss vdd vdd data sky130_fd_sc_hd__clkbuf_1",
        "Xflop " + flop,
        "Cw_out out vss 5f",
        *FLOPS[cell][1],
        ".save v(clock_local) v(data) v(out)",
        f".tran 2p {test_edge + PERIOD - 0.1e-9:.5g} 0 20p",
        ".control", "run", "write point.raw", ".endc", ".end", ""])


def classify(time, clock, out, vdd, rising, reference_delay):
    """new, old or bad for one flop at the test edge, with its clock-to-Q delay."""
    edges = crossings(time, clock, vdd / 2, +1)
    if edges.size < 2:
        raise ValueError("test edge missing")
    edge = edges[1]
    after = time >= edge
    old = 0.0 if rising else vdd
    new = vdd - old
    if abs(out[np.searchsorted(time, edge) - 1] - old) > 0.1 * vdd:
        raise ValueError("flop did not hold the old value before the test edge")
    moved = crossings(time[after], out[after], vdd / 2, +1 if rising else -1)
    if moved.size:
        delay = moved[0] - edge
        settled = abs(out[-1] - new) < 0.1 * vdd
        if settled and (reference_delay is None or delay <= 1.1 * reference_delay):
            return "new", delay
        return "bad", delay
    if max(abs(value - old) for value in out[after]) < 0.1 * vdd:
        return "old", None
    return "bad", None


def run_point(run_dir, header, includes, cell, rising, offset, vdd, reference):
    """Simulate one offset; returns (measured D minus clock time, outcome, delay)."""
    (run_dir / "point.sp").write_text(single_deck(header, includes, cell, rising, offset))
    raw = run_dir / "point.raw"
    if raw.exists():
        raw.unlink()
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=run_dir,
                            capture_output=True, text=True)
    if result.returncode != 0 or not raw.exists():
        (run_dir / "point.log").write_text(result.stdout + result.stderr)
        raise RuntimeError(f"window point failed, see {run_dir / 'point.log'}")
    waves = read_raw(raw)
    time = waves["time"]
    data_edges = crossings(time, waves["data"], vdd / 2)
    clock_edges = crossings(time, waves["clock_local"], vdd / 2, +1)
    if data_edges.size != 1 or clock_edges.size < 2:
        raise ValueError(f"{cell} at {offset * 1e12:.0f} ps: edges missing")
    outcome, delay = classify(time, waves["clock_local"], waves["out"], vdd, rising, reference)
    return data_edges[0] - clock_edges[1], outcome, delay


def measure_windows(run_dir, header, includes, vdd, cells=None, log=print):
    """Return {cell: (setup, hold)} in seconds, worst of rising and falling data."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    windows = {}
    for cell in cells or FLOPS:
        setups, holds = [], []
        for rising in (True, False):
            measured, outcomes = [], []

            def point(offset, reference):
                result = run_point(run_dir, header, includes, cell, rising, offset, vdd,
                                   reference)
                measured.append(result[0])
                outcomes.append(result[1])
                return result

            # reference clock-to-Q with data well ahead
            _, outcome, reference = point(EARLY, None)
            if outcome != "new":
                raise ValueError(f"{cell}: data {EARLY * 1e12:.0f} ps ahead was not captured")
            if point(LATE, reference)[1] != "old":
                raise ValueError(f"{cell}: data {LATE * 1e12:.0f} ps late disturbed the flop")

            # setup boundary, last new against first other
            passing, failing = EARLY, LATE
            while failing - passing > RESOLUTION:
                middle = 0.5 * (passing + failing)
                if point(middle, reference)[1] == "new":
                    passing = middle
                else:
                    failing = middle

            # hold boundary, first old against last other
            disturbed, holding = passing, LATE
            while holding - disturbed > RESOLUTION:
                middle = 0.5 * (disturbed + holding)
                if point(middle, reference)[1] == "old":
                    holding = middle
                else:
                    disturbed = middle

            setup, hold = window_from_sweep(measured, outcomes)
            log(f"    {cell} {'rising' if rising else 'falling'} D: setup {setup * 1e12:.0f} ps, "
                f"hold {hold * 1e12:.0f} ps, clock-to-Q {reference * 1e12:.0f} ps "
                f"({len(measured)} runs)")
            setups.append(setup)
            holds.append(hold)
        windows[cell] = (max(setups), max(holds))
    return windows
