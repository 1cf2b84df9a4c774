import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

FAKE_BUS = r"""
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "rx_bus.h"
#include "rx_regs.h"
#include "rx_train.h"

static uint32_t registers[64];
static uint32_t lane[64];
static uint32_t id_value = RX_ID_VALUE;
static uint32_t final_status;
static int polls_to_done, status_reads, error, unmapped_after = -1, accesses;
static uint32_t clocks;

static int mapped(uint32_t address)
{
    return address <= RX_ID && (address & 3u) == 0;
}

uint32_t reg_read(uint32_t address)
{
    error = !mapped(address) || accesses++ == unmapped_after;
    if (error)
        return 0;
    if (address == RX_ID)
        return id_value;
    if (address == RX_STATUS) {
        if (!(registers[RX_CTRL / 4] & RX_CTRL_START))
            return RX_PHASE_IDLE;
        return ++status_reads > polls_to_done ? final_status : RX_PHASE_BIAS;
    }
    if (address >= RX_CTLE_CODE && address <= RX_TRIM_EO)
        return lane[address / 4];
    return registers[address / 4];
}

void reg_write(uint32_t address, uint32_t value)
{
    error = !mapped(address) || accesses++ == unmapped_after;
    if (!error)
        registers[address / 4] = value;
    if (!error && address == RX_CTRL && (value & RX_CTRL_ABORT))
        printf("abort\n");
}

void wait_clocks(uint32_t count)
{
    clocks += count;
}

int reg_error(void)
{
    return error;
}

int main(int argc, char **argv)
{
    struct rx_train_settings settings;
    struct rx_train_result result;
    const char *scenario = argv[1];

    (void)argc;
    rx_train_defaults(&settings);
    polls_to_done = 3;
    final_status = RX_STATUS_DONE | RX_PHASE_DONE | (RX_RESULT_LOCKED << 4);
    lane[RX_FE_OFFSET / 4] = 0x3D;
    lane[RX_TRIM_EO / 4] = 0x1F;
    lane[RX_CTLE_CODE / 4] = 0xB;

    if (!strcmp(scenario, "cal_fail"))
        final_status = RX_STATUS_DONE | RX_STATUS_CAL_FAIL | RX_PHASE_DONE | (RX_RESULT_CAL_FAIL << 4);
    else if (!strcmp(scenario, "bad_result"))
        final_status = RX_STATUS_DONE | RX_PHASE_DONE | (9u << 4);
    else if (!strcmp(scenario, "bad_id"))
        id_value = 0x52534E40u;
    else if (!strcmp(scenario, "never_done"))
        polls_to_done = 1 << 30;
    else if (!strcmp(scenario, "slverr"))
        unmapped_after = 3;
    else if (!strcmp(scenario, "wide_code"))
        lane[RX_DFE_TAP / 4] = 0x40;
    else if (!strcmp(scenario, "bad_gain"))
        settings.gain_tap = 16;
    else if (!strcmp(scenario, "held"))
        final_status |= RX_STATUS_CTLE_HELD;

    rx_train(&settings, &result);
    printf("status %s\n", rx_train_status_name(result.status));
    printf("ctle_held %d\n", result.ctle_held);
    printf("ctrl 0x%X\n", registers[RX_CTRL / 4]);
    printf("lms_gain 0x%X\n", registers[RX_LMS_GAIN / 4]);
    printf("clocks %u budget %u\n", clocks, rx_poll_budget(&settings));
    for (int index = 0; index < RX_CODE_COUNT; index++)
        printf("code %s %d\n", rx_code_fields[index].name, result.codes.value[index]);
    return 0;
}
"""

# Pure helpers, table driven, with a bus that must not be touched
HELPERS = r"""
#include <stdio.h>
#include <stdlib.h>

#include "rx_bus.h"
#include "rx_train.h"

uint32_t reg_read(uint32_t address) { (void)address; abort(); }
void reg_write(uint32_t address, uint32_t value) { (void)address; (void)value; abort(); }
void wait_clocks(uint32_t count) { (void)count; abort(); }
int reg_error(void) { abort(); }

int main(void)
{
    static const unsigned raws[] = {0x00, 0x01, 0x1F, 0x20, 0x21, 0x3F, 0x7F};
    for (unsigned index = 0; index < sizeof raws / sizeof raws[0]; index++)
        printf("value %u %d %d\n", raws[index], rx_code_value(raws[index], 6, 1), rx_code_value(raws[index], 6, 0));
    printf("rail %d %d %d %d\n", rx_code_on_rail(-32, 6, 1), rx_code_on_rail(31, 6, 1), rx_code_on_rail(-31, 6, 1),
           rx_code_on_rail(30, 6, 1));
    printf("rail %d %d %d %d\n", rx_code_on_rail(0, 4, 0), rx_code_on_rail(15, 4, 0), rx_code_on_rail(1, 4, 0),
           rx_code_on_rail(14, 4, 0));
    for (int status = 0; status <= 8; status++) {
        const char *name = rx_train_status_name((enum rx_train_status)status);
        printf("name %d %s\n", status, name ? name : "-");
    }
    return 0;
}
"""


def build(tmp_path, name, source):
    if shutil.which("gcc") is None:
        pytest.fail("gcc is not on PATH")
    path = tmp_path / f"{name}.c"
    path.write_text(source)
    program = tmp_path / name
    subprocess.run(["gcc", "-std=gnu11", "-O1", "-Wall", "-Werror", f"-I{ROOT / 'sw'}", str(path),
                    str(ROOT / "sw/rx_train.c"), "-o", str(program)], check=True)
    return program


@pytest.fixture(scope="module")
def fake(tmp_path_factory):
    return build(tmp_path_factory.mktemp("sw"), "fake_bus", FAKE_BUS)


def train(fake, scenario):
    done = subprocess.run([str(fake), scenario], capture_output=True, text=True, check=False)
    lines = dict(line.split(" ", 1) for line in done.stdout.splitlines() if " " in line)
    return done, lines


def test_a_locked_run_reports_codes_with_their_signs(fake):
    done, lines = train(fake, "locked")
    assert done.returncode == 0
    assert lines["status"] == "locked"
    assert "code fe_offset -3" in done.stdout
    assert "code trim_eo 31" in done.stdout
    assert "code ctle_code 11" in done.stdout
    assert "abort" not in done.stdout


def test_the_ctle_hold_is_read_from_status_bit_11(fake):
    _, lines = train(fake, "locked")
    assert lines["ctle_held"] == "0"
    _, lines = train(fake, "held")
    assert lines["status"] == "locked"
    assert lines["ctle_held"] == "1"


def test_the_control_word_starts_the_sequencer_with_prbs7_and_every_loop(fake):
    _, lines = train(fake, "locked")
    assert lines["ctrl"] == "0x71"
    assert lines["lms_gain"] == "0x864"


def test_the_result_code_names_the_failure(fake):
    _, lines = train(fake, "cal_fail")
    assert lines["status"] == "cal_fail"


def test_a_sequencer_that_never_ends_is_stopped_at_its_budget(fake):
    done, lines = train(fake, "never_done")
    assert lines["status"] == "sw_error"
    assert "abort" in done.stdout
    clocks, budget = lines["clocks"].split(" budget ")
    assert int(budget) == 2000 + 1200 + 12000 + 800 + 4096
    assert int(budget) <= int(clocks) < int(budget) + 256


@pytest.mark.parametrize("scenario", ["bad_result", "bad_id", "slverr", "wide_code", "bad_gain"])
def test_what_must_hold_is_asserted(fake, scenario):
    done, _ = train(fake, scenario)
    assert done.returncode != 0
    assert "Assertion" in done.stderr


def test_helpers(tmp_path):
    program = build(tmp_path, "helpers", HELPERS)
    output = subprocess.run([str(program)], capture_output=True, text=True, check=True).stdout.splitlines()
    values = {int(line.split()[1]): (int(line.split()[2]), int(line.split()[3])) for line in output if line.startswith("value")}
    assert values[0x1F] == (31, 31)
    assert values[0x20] == (-32, 32)
    assert values[0x21] == (-31, 33)
    assert values[0x3F] == (-1, 63)
    assert values[0x7F] == (-1, 63)
    rails = [line for line in output if line.startswith("rail")]
    assert rails == ["rail 1 1 0 0", "rail 1 1 0 0"]
    names = dict(line.split()[1:] for line in output if line.startswith("name"))
    assert names["0"] == "-" and names["8"] == "-"
    assert names["1"] == "locked" and names["3"] == "cal_fail" and names["6"] == "lock_timeout"
    assert names["7"] == "sw_error"
