"""Training code against a register file mock"""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# The mock holds a stale STATUS until a start, shows busy a set number of words after it (never if
# negative), raises STATUS to its final value after a set number of words and logs every write.
MOCK = r"""
#include <stdio.h>
#include <stdlib.h>
#include "registers.h"
#include "training.h"

static uint32_t registers[16];
static unsigned long words;
static unsigned long finish_after;
static uint32_t final_status;
static long busy_delay;
static unsigned long started_at;
static int started;

static void advance(unsigned long count)
{
    words += count;
    if (finish_after && words >= finish_after)
        registers[REG_STATUS] = final_status;
    else if (started && busy_delay >= 0 && words >= started_at + (unsigned long)busy_delay)
        registers[REG_STATUS] = STATUS_BUSY | 3u;
}

uint32_t reg_read(uint32_t address) { advance(1); return registers[address & 0xF]; }
void reg_write(uint32_t address, uint32_t value)
{
    advance(1);
    printf("write %u %u\n", address, value);
    if (address != REG_CONTROL)
        registers[address & 0xF] = value;
    else if (value & CONTROL_START) {
        started = 1;
        started_at = words;
    }
}
void wait_words(uint32_t count) { advance(count); }

int main(int argc, char **argv)
{
    struct rx_training_config config = {7, 0, 2, -1, -1, -1, -1, -1, 0, 0, 0, 0};
    struct rx_training_result result;
    int outcome;

    if (argc != 8 && argc != 9)
        return 2;
    if (argc == 9) {
        config.gain_hold = 1;
        config.gain_code = (uint32_t)strtoul(argv[8], 0, 0);
    }
    registers[REG_ID] = (uint32_t)strtoul(argv[1], 0, 0);
    finish_after = strtoul(argv[2], 0, 0);
    final_status = (uint32_t)strtoul(argv[3], 0, 0);
    config.poll_budget = (uint32_t)strtoul(argv[4], 0, 0);
    config.poll_interval = (uint32_t)strtoul(argv[5], 0, 0);
    registers[REG_STATUS] = (uint32_t)strtoul(argv[6], 0, 0);
    busy_delay = strtol(argv[7], 0, 0);
    registers[REG_EQUALIZER] = 16;
    registers[REG_PHASE] = 5;
    registers[REG_ACQUIRE_LIMIT] = 4000;
    registers[REG_TAP_LIMIT] = 20000;
    registers[REG_OFFSET_D0] = 0x45;
    registers[REG_OFFSET_E1] = 0x05;
    registers[REG_EYE] = (17u << 8) | 42u;
    registers[REG_CONTROL] = CONTROL_GAIN(37u);
    outcome = rx_training_run(&config, &result);
    printf("outcome %d status %u fail %u tap %u d0 %d e1 %d code %u eye %u eye_tap %u words %u budget %u "
           "gain %u mock_words %lu\n", outcome, result.status, result.fail_code, result.tap, result.trim[0],
           result.trim[3], result.data_code, result.eye, result.eye_tap, result.words, result.budget, result.gain,
           words);
    return 0;
}
"""


@pytest.fixture(scope="module")
def firmware(tmp_path_factory):
    folder = tmp_path_factory.mktemp("firmware")
    (folder / "mock.c").write_text(MOCK)
    program = folder / "mock"
    print("compiling firmware/training.c with the register mock")
    subprocess.run(["gcc", "-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", f"-I{ROOT / 'firmware'}",
                    str(ROOT / "firmware" / "training.c"), str(folder / "mock.c"), "-o", str(program)], check=True)
    return program


def run(firmware, finish_after, status, budget=0, interval=0, identity=0x7258, stale=0, busy_delay=0, hold=None):
    held = [] if hold is None else [str(hold)]
    output = subprocess.run([str(firmware), str(identity), str(finish_after), str(status), str(budget),
                             str(interval), str(stale), str(busy_delay)] + held,
                            check=True, capture_output=True, text=True).stdout
    writes = [tuple(int(value) for value in line.split()[1:]) for line in output.splitlines()
              if line.startswith("write")]
    fields = output.splitlines()[-1].split()
    summary = {fields[i]: int(fields[i + 1]) for i in range(0, len(fields), 2)}
    return writes, summary


def test_done_returns_codes(firmware):
    writes, result = run(firmware, 500, 0x10)
    assert result["outcome"] == 0 and result["fail"] == 0
    assert result["tap"] == 16 and result["code"] == 5
    assert result["d0"] == -5 and result["e1"] == 5
    assert result["eye"] == 42 and result["eye_tap"] == 17
    assert result["gain"] == 37
    # every call is one word and the training code counts them all
    assert result["words"] == result["mock_words"]
    assert 500 <= result["words"] < 520


def test_static_codes_and_start_written(firmware):
    writes, _ = run(firmware, 500, 0x10)
    equalizer = [value for address, value in writes if address == 3]
    phase = [value for address, value in writes if address == 8]
    assert equalizer == [16 | (7 << 5)]
    assert phase == [5 | (2 << 6)]
    assert writes[-1] == (1, 1)


def test_held_gain_code_is_loaded_before_a_start_without_gain_cal(firmware):
    writes, held = run(firmware, 500, 0x10, hold=21)
    control = [value for address, value in writes if address == 1]
    assert control == [(1 << 14) | (21 << 8) | 4, 0, 1 | (1 << 7)]
    _, calibrated = run(firmware, 500, 0x10)
    assert calibrated["budget"] - held["budget"] == 4096


def test_gain_range_reports_fail_code_7(firmware):
    _, result = run(firmware, 900, 0x20 | (7 << 6) | (1 << 11) | 10)
    assert result["outcome"] == 1 and result["fail"] == 7


def test_failure_reports_fail_code(firmware):
    # failed with TAP_UNREACHABLE (3)
    _, result = run(firmware, 900, 0x20 | (3 << 6))
    assert result["outcome"] == 1 and result["fail"] == 3


def test_failed_wins_over_done(firmware):
    _, result = run(firmware, 900, 0x30 | (4 << 6))
    assert result["outcome"] == 1 and result["fail"] == 4


def test_budget_exhausted(firmware):
    _, result = run(firmware, 0, 0, budget=1000, interval=7)
    assert result["outcome"] == 2
    assert 1000 <= result["words"] - 12 <= 1010


def test_budget_longer_than_step_limits(firmware):
    _, result = run(firmware, 0, 0, interval=100)
    assert result["budget"] > 2 * 4000 + 20000 + 4096 + 1024 + 512 + 1024 + 2048
    assert result["outcome"] == 2 and result["words"] >= result["budget"]


def test_wrong_id_is_no_logic(firmware):
    writes, result = run(firmware, 10, 0x10, identity=0x1234)
    assert result["outcome"] == 3 and writes == []


@pytest.mark.parametrize("stale, final, outcome, fail_code", [
    (0x20 | (1 << 6) | 9, 0x10 | 8, 0, 0),
    (0x10 | 8, 0x20 | (3 << 6) | 9, 1, 3),
])
def test_retraining_waits_for_the_new_run(firmware, stale, final, outcome, fail_code):
    # STATUS still holds the last run's end for a word after the start
    print(f"stale STATUS 0x{stale:03x}, final 0x{final:03x}")
    _, result = run(firmware, 900, final, stale=stale, busy_delay=2)
    assert result["outcome"] == outcome and result["fail"] == fail_code
    assert result["status"] == final
    assert result["words"] >= 900


def test_start_never_shown(firmware):
    _, result = run(firmware, 0, 0, stale=0x10 | 8, busy_delay=-1)
    assert result["outcome"] == 4
    assert result["status"] == 0x10 | 8
    assert result["words"] < 40
