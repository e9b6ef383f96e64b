"""Lane logic module testbenches, lint and synthesis."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCHES = ROOT / "tests" / "logic"


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not on PATH"
    return path


def simulate(testbench, sources, build, plusargs=()):
    image = build / f"{testbench}.vvp"
    print(f"compiling {testbench}")
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), "-s", testbench,
         str(TESTBENCHES / f"{testbench}.sv"), *map(str, sources)],
        capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    print(f"running {testbench} {' '.join(plusargs)}")
    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                         capture_output=True, text=True, timeout=900)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert not [line for line in lines if line.startswith("ERROR")], run.stdout
    assert "PASS" in lines, run.stdout
    return run.stdout


@pytest.mark.parametrize("testbench, sources", [
    ("tb_phase_detector", ["phase_detector.sv"]),
    ("tb_prbs7_checker", ["prbs7_checker.sv"]),
    ("tb_loop_filter", ["loop_filter.sv"]),
    ("tb_registers", None),
    ("tb_trim_mv", ["calibration.sv"]),
])
def test_module(testbench, sources, tmp_path):
    files = RTL if sources is None else [ROOT / "rtl" / name for name in sources]
    simulate(testbench, files, tmp_path)


@pytest.mark.parametrize("plusargs, outcome", [
    (["+ppm=200", "+phase=0.3"], "done"),
    (["+ppm=-200", "+phase=0.7", "+latency=4"], "done"),
    (["+pattern=none", "+expect=NO_SIGNAL"], "NO_SIGNAL"),
    (["+pattern=one", "+expect=NO_SIGNAL"], "NO_SIGNAL"),
    (["+pattern=alt", "+expect=CLOCK_PATTERN"], "CLOCK_PATTERN"),
    (["+unreachable=1", "+expect=TAP_UNREACHABLE"], "TAP_UNREACHABLE"),
    (["+pattern=none", "+expect=NO_SIGNAL", "+retrain=1"], "done"),
    (["+pattern=alt", "+expect=CLOCK_PATTERN", "+retrain=1"], "done"),
    (["+die=0.94"], "done"),
    (["+die=1.12"], "done"),
    (["+die=0.8", "+expect=GAIN_RANGE", "+load=20"], "GAIN_RANGE"),
    (["+die=1.25", "+expect=GAIN_RANGE"], "GAIN_RANGE"),
    (["+offset=40", "+expect=GAIN_RANGE", "+invalid=1"], "GAIN_RANGE"),
    (["+die=0.94", "+retrain=1", "+keep=1"], "done"),
    (["+die=1.05", "+load=50", "+softreset=1500"], "done"),
])
def test_training(plusargs, outcome, tmp_path):
    output = simulate("tb_training", RTL, tmp_path, plusargs)
    match = re.search(r"^training ended (\S+) after (\d+) words", output, re.MULTILINE)
    assert match, output
    assert match.group(1) == outcome
    assert int(match.group(2)) < 40000


def test_trim_table_follows_the_slicer_curve():
    # The gain search's table holds round(12.4 n / (1 + n / 160)) quarter millivolts a trim magnitude
    text = (ROOT / "rtl" / "calibration.sv").read_text()
    table = {int(code): int(value) for code, value in re.findall(r"6'd(\d+): trim_mv = 10'd(\d+);", text)}
    assert sorted(table) == list(range(64))
    assert table[1] == 12 and table[20] == 220 and table[63] == 561
    assert all(table[n] == round(12.4 * n / (1 + n / 160)) for n in range(64))


def test_gain_search_ends_at_code_0_from_above(tmp_path):
    # The high die is over the target down to code 1, so the search reads code 0 before GAIN_RANGE
    output = simulate("tb_training", RTL, tmp_path, ["+die=1.25", "+expect=GAIN_RANGE"])
    trials = [int(code) for code in re.findall(r"gain trial at code (\d+)", output)]
    assert trials[:6] == [32, 16, 8, 4, 2, 1], output
    assert trials[-1] == 0, output
    assert "(bounded)" in output


def test_testbench_catches_a_swapped_gain_decision(tmp_path):
    # Apply the planted bug to a copy of rtl/; the gain check of a normal training must fail
    patch = ROOT / "tests" / "cases" / "calibration_gain_sign.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    print(f"applying {patch.name} to a copy of rtl/")
    with open(patch) as patch_file:
        applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], stdin=patch_file, cwd=copy,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout, applied.stdout
    with pytest.raises(AssertionError):
        simulate("tb_training", sorted((copy / "rtl").glob("*.sv")), tmp_path, ["+die=0.94"])


def test_testbench_catches_a_wrong_loop_sign(tmp_path):
    # Reverse the integral path in a copy; the loop filter testbench must fail
    copy = tmp_path / "loop_filter.sv"
    text = (ROOT / "rtl" / "loop_filter.sv").read_text()
    original = "if (tracking && !hold && vote_up) frequency_next = frequency_up;"
    assert original in text
    copy.write_text(text.replace(original, "if (tracking && !hold && vote_up) frequency_next = frequency_down;"))
    with pytest.raises(AssertionError):
        simulate("tb_loop_filter", [copy], tmp_path)


def test_rx_logic_lints_clean():
    result = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", "rx_logic", *map(str, RTL)],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


def test_phase_detector_lints_alone():
    result = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", str(ROOT / "rtl" / "phase_detector.sv")],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr


def test_rx_logic_synthesises_without_latches(tmp_path):
    sources = " ".join(str(path) for path in RTL)
    script = f"read_slang {sources}; synth -top rx_logic; select -assert-none t:$dlatch t:$_DLATCH_*; stat"
    result = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    log = (tmp_path / "yosys.log").read_text()
    assert re.search(r"\$_DFF", log), "no flops in the synthesised netlist"
