"""ngspice log check of the lane benches"""
import subprocess
import sys
from pathlib import Path

import pytest

from lane import spice

CLEAN = "Circuit: * lane\nInitial Transient Solution\nNo. of Data Rows : 22704\n"

RECOVERED = (
    "Note: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed\n"
    "Note: Starting true gmin stepping\n"
    "Warning: singular matrix:  check node vss_die\n"
    "\n"
    "Note: True gmin stepping completed\n"
)


def test_clean_log_passes():
    assert spice.fatal(CLEAN) is None


def test_singular_matrix_inside_completed_gmin_stepping_passes():
    assert spice.fatal(CLEAN + RECOVERED) is None


def test_singular_matrix_without_completion_fails():
    text = CLEAN + "Warning: singular matrix:  check node vss_die\n\nWarning: True gmin stepping failed\n"
    assert spice.fatal(text) == "singular matrix"


def test_singular_matrix_in_the_transient_fails():
    text = RECOVERED + "Warning: singular matrix:  check node xlane.d0\n" + CLEAN
    assert spice.fatal(text) == "singular matrix"


def test_other_failures_still_fail():
    assert spice.fatal(CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").lower() == "timestep too small"
    assert spice.fatal("Error: 2.75944e+155, 2 out of range for ^\n" + RECOVERED) is not None
    assert spice.fatal(RECOVERED + "tran simulation(s) aborted\n") == "simulation(s) aborted"


CASES = Path(__file__).parent / "cases"


def test_transient_operating_point_fails():
    text = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert spice.fatal(text).lower() == "transient op started"


def test_operating_point_reads_node_voltages_only():
    voltages = spice.read_operating_point(CASES / "operating_point_ascii.txt")
    assert voltages == {"top": 1.8, "mid": 0.9, "x1.inner": 0.45}


def test_operating_point_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_operating_point(tmp_path / "none.raw")
    text = (CASES / "operating_point_ascii.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.replace("\t-9.000000000000000e-04\n", ""))
    with pytest.raises(spice.SimulationError):
        spice.read_operating_point(short)
    transient = tmp_path / "transient.raw"
    transient.write_text(text.replace("Plotname: Operating Point", "Plotname: Transient Analysis"))
    with pytest.raises(spice.SimulationError):
        spice.read_operating_point(transient)
    word = tmp_path / "word.raw"
    word.write_text(text.replace("9.000000000000000e-01", "nine"))
    with pytest.raises(spice.SimulationError):
        spice.read_operating_point(word)


def test_nodesets_carry_each_voltage():
    assert spice.nodesets({"top": 1.8, "x1.inner": 0.45}) == [".nodeset v(top)=1.8", ".nodeset v(x1.inner)=0.45"]


def test_cpu_seconds_counts_finished_children():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = spice.cpu_seconds() - before
    assert 0.25 < spent < 0.6


def test_singular_matrix_inside_completed_source_stepping_passes():
    print("a singular matrix that source stepping steps past passes; one it gives up on fails")
    recovered = ("Note: Starting source stepping\nWarning: singular matrix:  check node xeq.xfront_dumpgate\n\n"
                 "Note: Source stepping completed\n")
    assert spice.fatal(CLEAN + recovered) is None
    failed = ("Note: Starting source stepping\nWarning: singular matrix:  check node xeq.xfront_dumpgate\n\n"
              "Warning: source stepping failed\n")
    assert spice.fatal(CLEAN + failed) == "singular matrix"
