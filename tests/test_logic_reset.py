"""Icarus reset test: count parser and runs."""

import shutil
import subprocess
from pathlib import Path

import pytest

import logic_reset

ROOT = Path(__file__).resolve().parent.parent
REGISTER_WITHOUT_RESET = ROOT / "tests" / "cases" / "registers_eye_min_reset.patch"

LOG = """in reset with unknown inputs: 0 outputs unknown
after reset with known inputs: 64 words, every register read, unknown reads in 1 of 16 registers
unknown_outputs = 3
tests/logic/reset_unknown.sv:103: $finish called at 736000 (1ps)
"""


def test_parser_reads_known_count():
    assert logic_reset.parse_unknown_outputs(LOG) == 3
    assert logic_reset.parse_unknown_outputs("unknown_outputs = 0\n") == 0
    assert logic_reset.parse_unknown_outputs("unknown_outputs = 12") == 12


def test_parser_fails_without_count_line():
    with pytest.raises(logic_reset.LogicResetError):
        logic_reset.parse_unknown_outputs("in reset with unknown inputs: 0 outputs unknown\n")
    with pytest.raises(logic_reset.LogicResetError):
        logic_reset.parse_unknown_outputs("")


@pytest.mark.parametrize("line", [
    "unknown_outputs = x",
    "unknown_outputs = ",
    "unknown_outputs = -1",
    "unknown_outputs = 3 of 12",
    "unknown_outputs: 3",
    "unknown_outputs = 3.0",
])
def test_parser_fails_on_garbled_line(line):
    with pytest.raises(logic_reset.LogicResetError):
        logic_reset.parse_unknown_outputs(line + "\n")


def test_parser_fails_on_two_counts():
    with pytest.raises(logic_reset.LogicResetError):
        logic_reset.parse_unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_reset.shutil, "which", lambda name: None)
    with pytest.raises(logic_reset.LogicResetError):
        logic_reset.unknown_outputs(ROOT, tmp_path)
    assert logic_reset.main(["--build", str(tmp_path)]) != 0


def test_missing_sources_fail(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(logic_reset.LogicResetError):
        logic_reset.unknown_outputs(tmp_path, tmp_path / "build")


def test_logic_resets_to_known_outputs(tmp_path):
    assert logic_reset.unknown_outputs(ROOT, tmp_path) == 0


def test_output_without_reset_is_counted(tmp_path):
    # Drop the reset of one output flop in a copy, which must leave that output unknown
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    (copy / "tests" / "logic").mkdir(parents=True)
    shutil.copy(ROOT / logic_reset.TESTBENCH, copy / logic_reset.TESTBENCH)
    top = copy / "rtl" / "rx_logic.sv"
    text = top.read_text()
    reset_line = "            trim_e1 <= '0;\n        end else if (manual) begin"
    assert reset_line in text
    top.write_text(text.replace(reset_line, "        end else if (manual) begin"))
    assert logic_reset.unknown_outputs(copy, tmp_path / "build") == 1


def test_register_without_reset_is_counted(tmp_path):
    # Apply the planted bug to a copy; the register's reads must count as unknown
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    (copy / "tests" / "logic").mkdir(parents=True)
    shutil.copy(ROOT / logic_reset.TESTBENCH, copy / logic_reset.TESTBENCH)
    assert REGISTER_WITHOUT_RESET.read_text().startswith("Deliberate test bug")
    print(f"applying {REGISTER_WITHOUT_RESET.name} to a copy of rtl/")
    with open(REGISTER_WITHOUT_RESET) as patch_file:
        applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], stdin=patch_file, cwd=copy,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout, applied.stdout
    assert logic_reset.unknown_outputs(copy, tmp_path / "build") > 0


def test_broken_source_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    (copy / "tests" / "logic").mkdir(parents=True)
    shutil.copy(ROOT / logic_reset.TESTBENCH, copy / logic_reset.TESTBENCH)
    (copy / "rtl" / "broken.sv").write_text("module broken (input logic a;\nendmodule\n")
    with pytest.raises(logic_reset.LogicResetError):
        logic_reset.unknown_outputs(copy, tmp_path / "build")
